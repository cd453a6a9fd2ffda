* written by tinsel size from specs/photodiode_400m.toml
.subckt tinsel_dac vcc vss vbn drvp drvn ioutp ioutn

* SWITCH PAIR
XQA colp drvp tail vss npn13G2 Nx=1
XQB coln drvn tail vss npn13G2 Nx=1

* CASCODES
* Gates tie to vcc, so each collector sits one cascode Vgs (body effect included) below vcc at every corner.
XMCP ioutp vcc colp vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMCN ioutn vcc coln vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1

* BLEEDS
* About 3 uA through each cascode holds its source a fixed level below vcc while its side is off, so
* the turn-on edge does not depend on how long the output was off.
XMBP colp vbn vss vss sg13_hv_nmos w=0.4u l=2u ng=1 m=1
XMBN coln vbn vss vss sg13_hv_nmos w=0.4u l=2u ng=1 m=1

* TAIL
XMT tail vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends tinsel_dac
