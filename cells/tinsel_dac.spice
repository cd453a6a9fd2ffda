.subckt tinsel_dac vcc vss vbn drvp drvn ioutp ioutn

* SWITCH PAIR
XQA colp drvp tail vss npn13G2 Nx=1
XQB coln drvn tail vss npn13G2 Nx=1

* CASCODES
* Gates tie to vcc, so each collector sits one cascode Vgs (body effect included) below vcc at every corner.
XMCP ioutp vcc colp vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMCN ioutn vcc coln vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1

* TAIL
XMT tail vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends tinsel_dac
