* flat tinsel_qdac in the form of signoff's extraction, the inner nets named by their place
.subckt tinsel_qdac vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n
X0 xcmp_map vcc vss rppd l=2.6u w=2u b=0
X1 xcmp_man vcc vss rppd l=2.6u w=2u b=0
X2 xcmp_slp vcc vss rppd l=2.6u w=2u b=0
X3 xcmp_sln vcc vss rppd l=2.6u w=2u b=0
X4 net_70_335_10_52 vcc i1p vss sg13_hv_nmos w=4u l=0.45u
X5 i1n vcc net_72_335_10_52 vss sg13_hv_nmos w=4u l=0.45u
X6 i2p vcc net_90_335_10_52 vss sg13_hv_nmos w=4u l=0.45u
X7 net_70_335_10_52 ibias vss vss sg13_hv_nmos w=0.4u l=2u
XCMP_XQMA xcmp_man inp xcmp_mtrack vss npn13g2 nx=1
XQ1 net_70_335_10_52 xcmp_slp emitter__ vss npn13g2 nx=1
XQ2 net_72_335_10_52 xcmp_sln emitter__ vss npn13g2 nx=1
.ends tinsel_qdac
