.subckt cell a b vss
XM1 a b vss vss sg13_hv_nmos w=1u l
.ends cell
