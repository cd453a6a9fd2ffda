.subckt tinsel_qdac vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n
XM0 ibias ibias vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XR1 vcc outp vss rppd w=0.5u l=1u b=0 m=1
.ends
