* tinsel cell bench: operating point of the loop filter and the DAC slices at one corner of the windows
.include "@HEADER@"
.include "@CELLS@"
.param vdd=@VDD@
@VALUES@
.param x1=@X1@ x2=@X2@ decision=@DECISION@ servo=@SERVO@

* SUPPLIES, ONE PER CELL
Vvcc_int1 vcc_int1 0 {vdd}
Vvcc_gm2 vcc_gm2 0 {vdd}
Vvcc_bias vcc_bias 0 {vdd}
Vvcc_dac vcc_dac 0 {vdd}
Vvss vss 0 0

* REFERENCE
* The diode stands in for the one that ibias feeds in tinsel_qdac.
Vref ref 0 {vdd}
Iref ref vbn 50u
XMREF vbn vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

* CELLS
XB vcc_bias vss vbn vbp1 vbp2 vcm1 vcm2 vcas2 tinsel_bias
XI1 vcc_int1 vss vbn vbp1 vcm1 x1p x1n tinsel_int1
XG2 vcc_gm2 vss vbn vbp2 vcm2 vcas2 x1p x1n x2p x2n tinsel_gm2

* DAC SLICES, DRIVE HELD
Vdrvp drvp 0 {decision > 0 ? vdd-1.03 : vdd-1.32}
Vdrvn drvn 0 {decision > 0 ? vdd-1.32 : vdd-1.03}
XDAC1A vcc_dac vss vbn drvp drvn x1p x1n tinsel_dac
XDAC1B vcc_dac vss vbn drvp drvn x1p x1n tinsel_dac
XDAC2A vcc_dac vss vbn drvp drvn x2p x2n tinsel_dac
XDAC2B vcc_dac vss vbn drvp drvn x2p x2n tinsel_dac
XDAC2C vcc_dac vss vbn drvp drvn x2p x2n tinsel_dac

* INPUTS
Cinp x1p 0 {c_in}
Cinn x1n 0 {c_in}
Iphp x1p 0 {i_photo}
Iphn x1n 0 {i_photo}

* DIFFERENTIAL SERVOS
* They hold each window corner and leave the common mode to the cells; servo = 0 opens them.
Gs1 x1n x1p value={servo*0.1*(x1-v(x1p,x1n))}
Gs2 x2n x2p value={servo*0.1*(x2-v(x2p,x2n))}

* The node shunts let the operating point converge with the DAC slices in place. At 1 Gohm they leak 1/2000
* of the first integrator's own conductance.
* Newton's first guess for the bias lines, at their levels at tt; without it the operating point of the cells
* with the idle line in tinsel_bias does not converge.
.nodeset v(vbn)=1.1 v(vbp1)={vdd-1.17} v(vbp2)={vdd-0.88} v(vcm1)={vdd-0.64} v(vcm2)={vdd-0.55} v(vcas2)={vdd-0.35}
.options reltol=1e-4 rshunt=1e9
.control
set num_threads=1
op
@PROBES@
quit
.endc
.end
