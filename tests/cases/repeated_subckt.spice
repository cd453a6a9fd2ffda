.subckt inner a b vss
XQ1 a b e vss npn13G2 Nx=1
.ends inner
.subckt inner a b vss
XR1 a b vss rppd w=0.5u l=1u b=0
.ends inner
