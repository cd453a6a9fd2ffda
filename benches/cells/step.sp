* tinsel cell bench: current steps into the two integrators and their impedance
.include "@HEADER@"
.include "@CELLS@"
.param vdd=@VDD@
@VALUES@
.param step1=0 step2=0 ac1=0 ac2=0 hold1=1t hold2=1m start=1n

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Iref vcc vbn 50u
XMREF vbn vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

* CELLS
XB vcc vss vbn vbp1 vbp2 vcm1 vcm2 vcas2 tinsel_bias
XI1 vcc vss vbn vbp1 vcm1 x1p x1n tinsel_int1
XG2 vcc vss vbn vbp2 vcm2 vcas2 x1p x1n x2p x2n tinsel_gm2

* INPUTS AND DAC STAND-INS
Cinp x1p 0 {c_in}
Cinn x1n 0 {c_in}
Iphp x1p 0 {i_photo}
Iphn x1n 0 {i_photo}
Id1p x1p 0 {i_dac1/2}
Id1n x1n 0 {i_dac1/2}
Id2p x2p 0 {i_dac2/2}
Id2n x2n 0 {i_dac2/2}

* STEPS AND THE IMPEDANCE SOURCES
* Each source drives step into the p node and out of the n node.
Istep1 x1n x1p pwl(0 0 {start} 0 {start+10p} {step1}) ac {ac1}
Istep2 x2n x2p pwl(0 0 {start} 0 {start+10p} {step2}) ac {ac2}

* HOLDS
* A milliohm across one integrator keeps its differential still while the other is measured.
Rh1 x1p x1n {hold1}
Rh2 x2p x2n {hold2}

* SLOW DIFFERENTIAL SERVOS
* A 1 Hz low-pass keeps them out of every figure above 10 Hz; they only hold the DC.
Es1 s1 0 x1p x1n 1
Rs1 s1 f1 1meg
Cs1 f1 0 159n
Gs1 x1p x1n f1 0 10u
Es2 s2 0 x2p x2n 1
Rs2 s2 f2 1meg
Cs2 f2 0 159n
Gs2 x2p x2n f2 0 10u

* The node shunts let the operating point converge; at 1 Gohm they leak 1/2000 of the first integrator's own
* conductance.
* Newton's first guess for the bias lines, at their levels at tt; without it the operating point of the cells
* with the idle line in tinsel_bias does not converge.
.nodeset v(vbn)=1.1 v(vbp1)={vdd-1.17} v(vbp2)={vdd-0.88} v(vcm1)={vdd-0.64} v(vcm2)={vdd-0.55} v(vcas2)={vdd-0.35}
.options reltol=1e-5 rshunt=1e9
.control
set num_threads=1

* V1
alterparam step1=5u
reset
tran 1p 4.5n
let xd = v(x1p)-v(x1n)
linearize xd
wrdata @FOLDER@/step1.txt xd

* RZ AND C2
alterparam step1=0
alterparam step2=10u
alterparam hold1=1m
alterparam hold2=1t
reset
tran 1p 4.5n
let xd = v(x2p)-v(x2n)
linearize xd
wrdata @FOLDER@/step2.txt xd

* LEAK OF EACH INTEGRATOR
alterparam step2=0
alterparam ac1=1
alterparam hold1=1t
alterparam hold2=1m
reset
ac dec 1 10k 10meg
let y = 1/(v(x1p)-v(x1n))
let conductance = real(y[0])
let susceptance = imag(y[3])
echo figure leak1_conductance $&conductance
echo figure leak1_susceptance $&susceptance
alterparam ac1=0
alterparam ac2=1
alterparam hold1=1m
alterparam hold2=1t
reset
ac dec 1 10k 10meg
let y = 1/(v(x2p)-v(x2n))
let conductance = real(y[0])
let susceptance = imag(y[3])
echo figure leak2_conductance $&conductance
echo figure leak2_susceptance $&susceptance
quit
.endc
.end
