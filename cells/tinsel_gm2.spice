* written by tinsel size from specs/photodiode_400m.toml
.subckt tinsel_gm2 vcc vss vbn vbp2 vcm2 vcas2 x1p x1n x2p x2n

* LEVEL SHIFT
* Followers put Gm2's bases one Vbe below x1, so its pair stays out of saturation
* when an overload drives x1 to its clamp.
XQSA fs x1p sa vss npn13G2 Nx=1
XQSB fs x1n sb vss npn13G2 Nx=1
XRFS vcc fs vss rppd w=1u l=17.341u b=0 m=1
XRFT fs vss vss rppd w=1u l=127.414u b=0 m=1
XMSA sa vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1
XMSB sb vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1

* TRANSCONDUCTOR
XQGA ga sa ea vss npn13G2 Nx=1
XQGB gb sb eb vss npn13G2 Nx=1
XRE ea eb vss rppd w=2u l=8.325u b=0 m=1
XMTA ea vbn vss vss sg13_hv_nmos w=24u l=1u ng=2 m=1
XMTB eb vbn vss vss sg13_hv_nmos w=24u l=1u ng=2 m=1

* CASCODES
* Gates on vcas2 hold the pair's collectors about 1.5 V below vcc.
XMGA x2n vcas2 ga vss sg13_hv_nmos w=48u l=0.45u ng=4 m=1
XMGB x2p vcas2 gb vss sg13_hv_nmos w=48u l=0.45u ng=4 m=1

* INTEGRATING CAPACITOR AND RZ
* DAC2 joins at x2p and x2n.
XRZP x2p za vss rppd w=8u l=1.534u b=0 m=1
XC2 za zb cap_cmim w=42.17u l=42.17u
XRZN zb x2n vss rppd w=8u l=1.534u b=0 m=1

* RESONATOR
* A rise of x2p pulls x1p down.
XMRA x1p x2p ra vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMRB x1n x2n rb vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XRR ra rb vss rppd w=0.5u l=396.108u b=0 m=1
XMRTA ra vbn vss vss sg13_hv_nmos w=0.8u l=1u ng=1 m=1
XMRTB rb vbn vss vss sg13_hv_nmos w=0.8u l=1u ng=1 m=1

* LOADS
XMLP x2p vbp2 vcc vcc sg13_hv_pmos w=144.57u l=0.5u ng=7 m=1
XMLN x2n vbp2 vcc vcc sg13_hv_pmos w=144.57u l=0.5u ng=7 m=1

* COMMON-MODE FEEDBACK
XQFP fc x2p fp vss npn13G2 Nx=1
XQFN fc x2n fn vss npn13G2 Nx=1
XQFR fc vcm2 fr vss npn13G2 Nx=1
XMFP fp vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1
XMFN fn vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1
XMFR fr vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1
XRFC vcc fc vss rppd w=1u l=20.276u b=0 m=1
XRFD fc vss vss rppd w=1u l=148.695u b=0 m=1
XRAP fp cm vss rppd w=1u l=77.114u b=0 m=1
XRAN fn cm vss rppd w=1u l=77.114u b=0 m=1
XCAP cm fp cap_cmim w=8.11u l=8.11u
XCAN cm fn cap_cmim w=8.11u l=8.11u
XQCA qx cm cea vss npn13G2 Nx=1
XQCB qy fr ceb vss npn13G2 Nx=1
XRSX cx qx vss rppd w=1u l=57.768u b=0 m=1
XRSY cy qy vss rppd w=1u l=57.768u b=0 m=1
XRCD cea ceb vss rppd w=1u l=1.664u b=0 m=1
XMCA cea vbn vss vss sg13_hv_nmos w=2.4u l=1u ng=1 m=1
XMCB ceb vbn vss vss sg13_hv_nmos w=2.4u l=1u ng=1 m=1
XMDX cx cx vcc vcc sg13_hv_pmos w=13.5u l=0.5u ng=1 m=1
XMDY cy cy vcc vcc sg13_hv_pmos w=13.5u l=0.5u ng=1 m=1
XMCP x2p cy vcc vcc sg13_hv_pmos w=13.5u l=0.5u ng=1 m=1
XMCN x2n cy vcc vcc sg13_hv_pmos w=13.5u l=0.5u ng=1 m=1

* CLAMPS
XMKP vcc vcc x2p vss sg13_hv_nmos w=40u l=0.45u ng=1 m=1
XMKN vcc vcc x2n vss sg13_hv_nmos w=40u l=0.45u ng=1 m=1
.ends tinsel_gm2
