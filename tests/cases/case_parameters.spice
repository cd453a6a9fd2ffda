.subckt cell a b vss
XQ1 a b e vss npn13G2 NX=2
XM1 a b vss vss sg13_hv_nmos W=4u L=0.45u NG=2 M=2
XR1 a e vss rppd W=0.5u L=1u B=1
.ends cell
