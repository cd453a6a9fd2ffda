.subckt tinsel_qdac vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n
XQ1 outp
.ends
