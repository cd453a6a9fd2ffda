* tinsel DAC tail noise: XMREF mirrored into one slice tail XMT and one bleed XMB, drain current noise
.lib cornerMOShv.lib mos_tt
.temp 27

.param vdd=3.3
.param vtail=1.5
.param vbleed=2.3
Vref ref 0 {vdd}
Iref ref ibias dc 50u ac 1

* MIRROR AS IN TINSEL_QDAC AND TINSEL_DAC
XMREF ibias ibias 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XMT tail ibias 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

* TAIL DRAIN HELD, CURRENT READ AS 1 V PER A
Vsense tail drain 0
Vdrain drain 0 {vtail}
Hmeas meas 0 Vsense 1

* ONE BLEED OF THE SLICE, DRAIN HELD AT ITS CASCODE SOURCE LEVEL
XMB bleed ibias 0 0 sg13_hv_nmos w=0.4u l=2u ng=1 m=1
Vbsense bleed bdrain 0
Vbdrain bdrain 0 {vbleed}
Hbmeas bmeas 0 Vbsense 1

.control
set num_threads=1

* OPERATING POINT
op
echo "XMT operating point"
print @n.xmt.nsg13_hv_nmos[ids] @n.xmt.nsg13_hv_nmos[gm] @n.xmt.nsg13_hv_nmos[gmb] @n.xmt.nsg13_hv_nmos[gds]
print @n.xmt.nsg13_hv_nmos[vgs] @n.xmt.nsg13_hv_nmos[vds] @n.xmt.nsg13_hv_nmos[vth] @n.xmt.nsg13_hv_nmos[vdss]
print @n.xmt.nsg13_hv_nmos[sid] @n.xmt.nsg13_hv_nmos[sfl] @n.xmt.nsg13_hv_nmos[fknee]
echo "XMB operating point"
print @n.xmb.nsg13_hv_nmos[ids] @n.xmb.nsg13_hv_nmos[gm] @n.xmb.nsg13_hv_nmos[vgs] @n.xmb.nsg13_hv_nmos[vdss]
echo "XMREF operating point"
print @n.xmref.nsg13_hv_nmos[ids] @n.xmref.nsg13_hv_nmos[gm] @n.xmref.nsg13_hv_nmos[gds] @n.xmref.nsg13_hv_nmos[sid]
let kt = boltz * (27 - kelvin)
let white_hand = 4 * kt * 2 / 3 * @n.xmt.nsg13_hv_nmos[gm]
echo "4kT(2/3)gm of XMT in A^2/Hz"
print white_hand

* FULL SWEEP
noise v(meas) Iref dec 50 1k 1G 1
echo "Total noise current 1 kHz to 1 GHz in A rms"
print onoise_total

* DENSITIES IN A/SQRT(HZ)
foreach freq 300k 1meg 6.25meg 100meg
  noise v(meas) Iref lin 1 $freq $freq 1
  echo "Density at $freq: total, XMT, XMREF, XMT channel white, XMT flicker"
  print onoise_spectrum onoise_n.xmt.nsg13_hv_nmos onoise_n.xmref.nsg13_hv_nmos onoise_n.xmt.nsg13_hv_nmos_idid onoise_n.xmt.nsg13_hv_nmos_flicker
end

* IN-BAND INTEGRAL IN A RMS
* The shares are integrated here because ngspice's own per-device totals do not add up to
* onoise_total. A linear sweep ends exactly at 6.25 MHz, which a decade sweep from 293 kHz misses.
noise v(meas) Iref lin 2000 293k 6.25meg 1
echo "Integral 293 kHz to 6.25 MHz by ngspice"
print onoise_total
setplot previous
let last = length(frequency) - 1
let total = sqrt(integ(onoise_spectrum^2))
let own = sqrt(integ(onoise_n.xmt.nsg13_hv_nmos^2))
let mirrored = sqrt(integ(onoise_n.xmref.nsg13_hv_nmos^2))
let channel = sqrt(integ(onoise_n.xmt.nsg13_hv_nmos_idid^2))
let flicker = sqrt(integ(onoise_n.xmt.nsg13_hv_nmos_flicker^2))
echo "Integral 293 kHz to 6.25 MHz: total, XMT, XMREF, XMT channel white, XMT flicker"
print total[last] own[last] mirrored[last] channel[last] flicker[last]

* BLEED, OWN NOISE IN BAND
noise v(bmeas) Iref lin 2000 293k 6.25meg 1
setplot previous
let last = length(frequency) - 1
let bleed_own = sqrt(integ(onoise_n.xmb.nsg13_hv_nmos^2))
echo "Integral 293 kHz to 6.25 MHz: XMB"
print bleed_own[last]
quit
.endc
.end
