.subckt first a b vss
XQ1 a b e vss npn13G2 Nx=1
.ends second
