* tinsel cell bench: input-referred noise of tinsel_int1 with DAC1
.include "@HEADER@"
.include "@CELLS@"

* CONDITIONS
.param vdd=@VDD@
@VALUES@
.param state=1
.csparam f_low={f_low}
.csparam f_band={f_band}
.csparam full_power={full_scale*full_scale/2}

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Iref vcc vbn 50u
XMREF vbn vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
Btemp temp 0 V=temper

* STARTING POINT
* The fast corner does not converge from zero, so every cell node starts near its tt level.
.nodeset v(vbn)=1.1 v(vbp1)={vdd-1.17} v(vbp2)={vdd-0.88} v(vcm1)={vdd-0.64} v(vcm2)={vdd-0.58}
.nodeset v(x1p)={vdd-0.66} v(x1n)={vdd-0.66} v(x2p)={vdd-0.52} v(x2n)={vdd-0.52}
.nodeset v(xi1.fc)={vdd-0.72} v(xi1.fp)={vdd-1.41} v(xi1.fn)={vdd-1.41} v(xi1.fr)={vdd-1.39}
+ v(xi1.cm)={vdd-1.41} v(xi1.qy)={vdd-1.72} v(xi1.cea)={vdd-2.16}
+ v(xi1.ceb)={vdd-2.15} v(xi1.cx)={vdd-0.99} v(xi1.cy)={vdd-1.06}
.nodeset v(xg2.ga)={vdd-1.17} v(xg2.gb)={vdd-1.17} v(xg2.ea)={vdd-1.49} v(xg2.eb)={vdd-1.49}
+ v(xg2.za)={vdd-0.52} v(xg2.zb)={vdd-0.52} v(xg2.ra)={vdd-1.72} v(xg2.rb)={vdd-1.72}
+ v(xg2.fc)={vdd-0.72} v(xg2.fp)={vdd-1.27} v(xg2.fn)={vdd-1.27} v(xg2.fr)={vdd-1.33}
+ v(xg2.cm)={vdd-1.27} v(xg2.qy)={vdd-1.13} v(xg2.cea)={vdd-2.03}
+ v(xg2.ceb)={vdd-2.07} v(xg2.cx)={vdd-0.95} v(xg2.cy)={vdd-0.81}
.nodeset v(xdac1a.tail)={vdd-1.8} v(xdac1a.colp)={vdd-1.1-0.09*state} v(xdac1a.coln)={vdd-1.1+0.09*state}
+ v(xdac1b.tail)={vdd-1.8} v(xdac1b.colp)={vdd-1.1-0.09*state} v(xdac1b.coln)={vdd-1.1+0.09*state}

* CELLS
XB vcc vss vbn vbp1 vbp2 vcm1 vcm2 vcas2 tinsel_bias
XI1 vcc vss vbn vbp1 vcm1 x1p x1n tinsel_int1
XG2 vcc vss vbn vbp2 vcm2 vcas2 x1p x1n x2p x2n tinsel_gm2

* DAC1 HELD IN ONE DECISION
* State 1 drives drvp high, so both slices sink their current from x1p.
Vdrvp drvp 0 {vdd-1.18+0.15*state}
Vdrvn drvn 0 {vdd-1.18-0.15*state}
XDAC1A vcc vss vbn drvp drvn x1p x1n tinsel_dac
XDAC1B vcc vss vbn drvp drvn x1p x1n tinsel_dac

* INPUT
* Iin is the differential current (into x1p minus into x1n), the unit of the full scale and of the
* DAC's 100 uA. A floating source carrying it directly would count it twice, so Fin carries half.
Iin 0 in dc {state*i_dac1} ac 1
Vin in 0 0
Fin x1n x1p Vin 0.5
Cinp x1p 0 {c_in}
Cinn x1n 0 {c_in}
Iphp x1p 0 {i_photo}
Iphn x1n 0 {i_photo}

* DAC2 STAND-INS
Id2p x2p 0 {i_dac2/2}
Id2n x2n 0 {i_dac2/2}

* DIFFERENTIAL SERVOS
* A 1 Hz low-pass of each differential voltage drives a floating current between the nodes, which
* holds the DC without touching the common mode. Rs1 and Rs2 add under 1e-6 of the in-band noise.
Es1 s1 0 x1p x1n 1
Rs1 s1 f1 1Meg
Cs1 f1 0 159n
Gs1 x1p x1n f1 0 10m
Es2 s2 0 x2p x2n 1
Rs2 s2 f2 1Meg
Cs2 f2 0 159n
Gs2 x2p x2n f2 0 10m

.control
set num_threads=1
setplot new
set results = $curplot
let plus_a2 = -1
let minus_a2 = -1
let plus_density = -1
let minus_density = -1
let plus_hand = -1
let minus_hand = -1

set state = 1
foreach decision plus minus
  let held = 0
  alterparam state=$state
  reset
  op
  set opplot = $curplot

* SERVO CHECK
* A servo that carries more than 10 uA means the DAC is not cancelled or an integrator has railed.
  let held = abs(v(f1)) lt 1m and abs(v(f2)) lt 1m and abs(v(x1p) - v(x1n)) lt 10m
  let drop = v(vcc) - v(x1p)
  let servo1 = v(f1) * 10m
  let servo2 = v(f2) * 10m
  echo "$decision: x1 at vcc - $&drop V, servo currents $&servo1 A on x1 and $&servo2 A on x2"

* HAND FIGURE
* XMREF reaches x1p through both tails in phase, so it counts (gm_ta + gm_tb)^2 / gm_ref.
* The channel noise factor is taken as 1, the usual hand value for these channels (the model gives about 0.9).
  let gm_lp = @n.xi1.xmlp.nsg13_hv_pmos[gm]
  let gm_ln = @n.xi1.xmln.nsg13_hv_pmos[gm]
  let gm_cp = @n.xi1.xmcp.nsg13_hv_pmos[gm]
  let gm_cn = @n.xi1.xmcn.nsg13_hv_pmos[gm]
  let gm_ta = @n.xdac1a.xmt.nsg13_hv_nmos[gm]
  let gm_tb = @n.xdac1b.xmt.nsg13_hv_nmos[gm]
  let gm_ref = @n.xmref.nsg13_hv_nmos[gm]
  let gm_ba = @n.xdac1a.xmbp.nsg13_hv_nmos[gm] + @n.xdac1a.xmbn.nsg13_hv_nmos[gm]
  let gm_bb = @n.xdac1b.xmbp.nsg13_hv_nmos[gm] + @n.xdac1b.xmbn.nsg13_hv_nmos[gm]
  let gm_bleeds = gm_ba + gm_bb
  let gm_shared = (gm_ta + gm_tb)^2 / gm_ref
  let gm_sum = gm_lp + gm_ln + gm_cp + gm_cn + gm_ta + gm_tb + gm_shared + gm_bleeds
  let white = 4 * boltz * (v(temp) - kelvin) * gm_sum
  echo "$decision: gm in S of XMLP $&gm_lp XMLN $&gm_ln XMCP $&gm_cp XMCN $&gm_cn XMT $&gm_ta $&gm_tb XMREF $&gm_ref bleeds $&gm_bleeds"
  echo "$decision: reference (XMT + XMT)^2 / XMREF $&gm_shared S, sum $&gm_sum S, 4kT sum $&white A^2/Hz"

* DENSITIES
  noise v(x1p,x1n) Iin lin 1 $&f_low $&f_low
  echo "$decision: density $&inoise_spectrum A/rtHz at f_low"
  noise v(x1p,x1n) Iin lin 1 5Meg 5Meg
  let density = inoise_spectrum
  set densityplot = $curplot
  echo "$decision: density $&density A/rtHz at 5 MHz"

* IN-BAND INTEGRAL
  noise v(x1p,x1n) Iin lin 2000 $&f_low $&f_band
  set totals = $curplot
  echo "$decision: $&inoise_total A rms from f_low to f_band"

  setplot $results
  let held = {$opplot}.held
  if held
    let {$decision}_a2 = {$totals}.inoise_total^2
    let {$decision}_density = {$densityplot}.density
    let {$decision}_hand = {$opplot}.white
  else
    echo "$decision: servo check failed, no figures"
  end
  set state = -1
end

* FIGURES
setplot $results
if plus_a2 gt 0 and minus_a2 gt 0
  let noise_dbfs = 10 * log10((plus_a2 + minus_a2) / 2 / full_power)
  echo figure noise_plus_a2 $&plus_a2
  echo figure noise_minus_a2 $&minus_a2
  echo figure noise_dbfs $&noise_dbfs
end
if plus_density gt 0 and minus_density gt 0 and plus_hand gt 0 and minus_hand gt 0
  let density = sqrt((plus_density^2 + minus_density^2) / 2)
  let hand = sqrt((plus_hand + minus_hand) / 2)
  let ratio = (density / hand)^2
  echo figure noise_density_5mhz $&density
  echo figure noise_hand_density $&hand
  echo figure noise_hand_ratio $&ratio
end
quit
.endc
.end
