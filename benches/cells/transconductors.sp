* tinsel cell bench: Gm2 and the resonator swept over their windows with both integrators held
.include "@HEADER@"
.include "@CELLS@"
.param vdd=@VDD@
@VALUES@

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Iref vcc vbn 50u
XMREF vbn vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

* CELLS
XB vcc vss vbn vbp1 vbp2 vcm1 vcm2 vcas2 tinsel_bias
XI1 vcc vss vbn vbp1 vcm1 x1p x1n tinsel_int1
XG2 vcc vss vbn vbp2 vcm2 vcas2 x1p x1n x2p x2n tinsel_gm2

* INTEGRATOR NODES HELD
* Each node sits at its reference common mode plus half of the swept differential; the 0 V sources read the
* currents the cells draw.
Vd1 d1 0 0
Vd2 d2 0 0
B1p h1p 0 v=v(vcm1)+v(d1)/2
B1n h1n 0 v=v(vcm1)-v(d1)/2
B2p h2p 0 v=v(vcm2)+v(d2)/2
B2n h2n 0 v=v(vcm2)-v(d2)/2
Vm1p h1p x1p 0
Vm1n h1n x1n 0
Vm2p h2p x2p 0
Vm2n h2n x2n 0

.options reltol=1e-5
.control
set num_threads=1

* GM2
dc Vd1 @SWEEP1@
let drawn = i(vm2n)-i(vm2p)
wrdata @FOLDER@/gm2.txt drawn

* RESONATOR
dc Vd2 @SWEEP2@
let drawn = i(vm1p)-i(vm1n)
wrdata @FOLDER@/resonator.txt drawn
quit
.endc
.end
