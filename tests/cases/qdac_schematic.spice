* small hierarchical netlist in the form of cells/
.subckt pair vcc vss inp inn outp outn tail nb
XQ1 outp inp tail vss npn13G2 Nx=1
XQ2 outn inn tail vss npn13G2 Nx=1
XR1 vcc outp vss rppd w=0.5u l=1u b=0 m=1
XR2 vcc outn vss rppd w=0.5u l=1u b=0 m=1
XM1 tail nb vss vss sg13_hv_nmos w=2u l=0.45u ng=2 m=1
.ends
.subckt tinsel_qdac vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n
XM0 ibias ibias vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xpre vcc vss inp inn mid_p mid_n tail_pre ibias pair
Xout vcc vss mid_p mid_n outp outn tail_out ibias pair
XQ9 vcc clkp
+ emitter vss npn13G2 Nx=1
.ends
