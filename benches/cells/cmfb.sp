* tinsel cell bench: common-mode feedback loops of tinsel_int1 and tinsel_gm2
.include "@HEADER@"
.include "@CELLS_OPEN@"

* CONDITIONS
.param vdd=@VDD@
@VALUES@
.param cm_step=5u
.param tstep=5n
.param tstop=300n
.csparam tstep={tstep}
.csparam tstop={tstop}

* LOOP UNDER TEST
* The opened cells with both injections at zero are the closed circuit, so they also serve the step.
.param inj1=0 inj2=0
.param held1=0 held2=0 step1=0 step2=0

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Iref vcc vbn 50u
XMREF vbn vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

XB vcc vss vbn vbp1 vbp2 vcm1 vcm2 vcas2 tinsel_bias
XI1 vcc vss vbn vbp1 vcm1 x1p x1n tinsel_int1
XG2 vcc vss vbn vbp2 vcm2 vcas2 x1p x1n x2p x2n tinsel_gm2

* INPUT AND DAC STAND-INS
Cinp x1p 0 {c_in}
Cinn x1n 0 {c_in}
Iphp x1p 0 {i_photo}
Iphn x1n 0 {i_photo}
Id1p x1p 0 {i_dac1/2}
Id1n x1n 0 {i_dac1/2}
Id2p x2p 0 {i_dac2/2}
Id2n x2n 0 {i_dac2/2}

* DIFFERENTIAL SERVOS
Es1 s1 0 x1p x1n 1
Rs1 s1 h1 1meg noisy=0
Cs1 h1 0 159n
Gs1 x1p x1n h1 0 5u
Es2 s2 0 x2p x2n 1
Rs2 s2 h2 1meg noisy=0
Cs2 h2 0 159n
Gs2 x2p x2n h2 0 5u

* COMMON-MODE STEPS
* The held level sets the operating point of the settled step, the step level the pulse of the transient.
Ist1p 0 x1p PULSE({held1*cm_step} {step1*cm_step} {tstep} 10p 10p 1 2)
Ist1n 0 x1n PULSE({held1*cm_step} {step1*cm_step} {tstep} 10p 10p 1 2)
Ist2p 0 x2p PULSE({held2*cm_step} {step2*cm_step} {tstep} 10p 10p 1 2)
Ist2n 0 x2n PULSE({held2*cm_step} {step2*cm_step} {tstep} 10p 10p 1 2)

* Newton's first guess for the bias lines, at their levels at tt; without it the operating point of the cells
* with the idle line in tinsel_bias does not converge.
.nodeset v(vbn)=1.1 v(vbp1)={vdd-1.17} v(vbp2)={vdd-0.88} v(vcm1)={vdd-0.64} v(vcm2)={vdd-0.55} v(vcas2)={vdd-0.35}
.options reltol=1e-4 itl1=1000 itl2=1000
.control
set num_threads=1

* LOOP GAIN OF TINSEL_INT1
* A unit current into qyb returns i(v.xi1.vbrk) from the collector, and a unit voltage across vbrk leaves
* v(xi1.qyb) on the resistor side. The two runs give 1 / (1 + T) = 1 + i - v whatever the impedance on
* either side of the break, so T = (v - i) / (1 + i - v), and negative feedback shows as a positive real T
* at low frequency.
alterparam inj1=1
reset
ac dec 50 1 10g
let back = i(v.xi1.vbrk)
set forward = $curplot
alterparam inj1=0
reset
alter @v.xi1.vbrk[acmag] = 1
ac dec 50 1 10g
let back = {$forward}.back
let loop = (v(xi1.qyb) - back) / (1 + back - v(xi1.qyb))
let gain = db(loop)
let phase = 180 / pi * cph(loop)
let negative = real(loop[0]) gt 0
let gain_low = gain[0]
let unity = -1
let cross = -1e30
meas ac unity when gain=0 fall=1
meas ac cross find phase when gain=0 fall=1
let margin = 180 + cross
if negative
  echo figure cmfb1_gain_db $&gain_low
  if gain_low > 0
    if unity > 0
      echo figure cmfb1_unity_hz $&unity
    end
    if cross > -1e29
      echo figure cmfb1_phase_margin_deg $&margin
    end
  end
end
destroy all

* LOOP GAIN OF TINSEL_GM2
alterparam inj2=1
reset
ac dec 50 1 10g
let back = i(v.xg2.vbrk)
set forward = $curplot
alterparam inj2=0
reset
alter @v.xg2.vbrk[acmag] = 1
ac dec 50 1 10g
let back = {$forward}.back
let loop = (v(xg2.qyb) - back) / (1 + back - v(xg2.qyb))
let gain = db(loop)
let phase = 180 / pi * cph(loop)
let negative = real(loop[0]) gt 0
let gain_low = gain[0]
let unity = -1
let cross = -1e30
meas ac unity when gain=0 fall=1
meas ac cross find phase when gain=0 fall=1
let margin = 180 + cross
if negative
  echo figure cmfb2_gain_db $&gain_low
  if gain_low > 0
    if unity > 0
      echo figure cmfb2_unity_hz $&unity
    end
    if cross > -1e29
      echo figure cmfb2_phase_margin_deg $&margin
    end
  end
end
destroy all

* SETTLED STEP ON TINSEL_INT1
alterparam held1=1
reset
op
let final = -1e30
let final = (v(x1p) + v(x1n)) / 2
set final1 = "$&final"
destroy all

* STEP ON TINSEL_INT1
* Settling counts from the step to the last exit from a band of 5 % of the final deviation, and only
* a run that reaches tstop inside that band gives a figure.
alterparam held1=0
alterparam step1=1
reset
tran 5p $&tstop 0 20p
let final = -1e30
let final = $final1
let common = (v(x1p) + v(x1n)) / 2
let deviation = final - common[0]
let error = abs(common - final)
let band = 0.05 * abs(deviation)
let last = length(time) - 1
let complete = time[last] gt 0.999 * tstop
let inside = error[last] lt band
let leave = -1
meas tran leave when error=band cross=last
let settle = leave - tstep
if final > -1e29
  if complete
    echo figure cmfb1_step_v $&deviation
    if inside
      if leave > 0
        echo figure cmfb1_settle_s $&settle
      end
    end
  end
end
destroy all

* SETTLED STEP ON TINSEL_GM2
alterparam step1=0
alterparam held2=1
reset
op
let final = -1e30
let final = (v(x2p) + v(x2n)) / 2
set final2 = "$&final"
destroy all

* STEP ON TINSEL_GM2
alterparam held2=0
alterparam step2=1
reset
tran 5p $&tstop 0 20p
let final = -1e30
let final = $final2
let common = (v(x2p) + v(x2n)) / 2
let deviation = final - common[0]
let error = abs(common - final)
let band = 0.05 * abs(deviation)
let last = length(time) - 1
let complete = time[last] gt 0.999 * tstop
let inside = error[last] lt band
let leave = -1
meas tran leave when error=band cross=last
let settle = leave - tstep
if final > -1e29
  if complete
    echo figure cmfb2_step_v $&deviation
    if inside
      if leave > 0
        echo figure cmfb2_settle_s $&settle
      end
    end
  end
end
quit
.endc
.end
