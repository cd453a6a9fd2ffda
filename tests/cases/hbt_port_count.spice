.subckt inner a b
XQ1 a b b vss npn13G2
.ends inner
.subckt tinsel_qdac x
X1 x inner
.ends tinsel_qdac
