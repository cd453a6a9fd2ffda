.subckt tinsel_qdac c b
XQ1 c b npn13G2
.ends tinsel_qdac
