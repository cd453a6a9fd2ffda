.subckt inner c b vss
XQ1 c b e vss npn13G2 params: Nx=1
XR1 e vss vss rppd params: w=0.5u l=1u
.ends inner
.subckt tinsel_qdac x y vss
X1 x y vss inner params:
.ends tinsel_qdac
