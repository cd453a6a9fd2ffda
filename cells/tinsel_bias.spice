* written by tinsel size from specs/photodiode_400m.toml
.subckt tinsel_bias vcc vss vbn vbp1 vbp2 vcm1 vcm2 vcas2

* LOAD BIAS
* vbn is the gate line of the ibias diode in tinsel_qdac. While ibias is absent the idle
* line sits at vcc, and XMPD and XMPC draw a current from the load diodes; a copy of ibias
* takes the line to vss.
XMB1 vbp1 vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMP1 vbp1 vbp1 vcc vcc sg13_hv_pmos w=28u l=2u ng=1 m=1
XMB2 vbp2 vbn vss vss sg13_hv_nmos w=8u l=1u ng=2 m=1
XMP2 vbp2 vbp2 vcc vcc sg13_hv_pmos w=44u l=0.5u ng=2 m=1
XMIU idle vss vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMID idle vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMPD vbp1 idle vss vss sg13_hv_nmos w=0.5u l=5u ng=1 m=1
XMPC vbp2 idle vss vss sg13_hv_nmos w=0.5u l=20u ng=1 m=1

* COMMON-MODE REFERENCES
XRR2 vcc vcm2 vss rppd w=1u l=40.264u b=0 m=1
XRR1 vcm2 vcm1 vss rppd w=1u l=6.362u b=0 m=1
XMB3 vcm1 vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

* GM2 CASCODE GATES
* A string of their own, so that the cascodes' gate capacitance does not move vcm2.
XRR3 vcc vcas2 vss rppd w=1u l=25.524u b=0 m=1
XMB4 vcas2 vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XCAS vcc vcas2 cap_cmim w=25.77u l=25.77u
.ends tinsel_bias
