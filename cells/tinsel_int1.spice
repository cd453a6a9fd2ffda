* written by tinsel size from specs/photodiode_400m.toml
.subckt tinsel_int1 vcc vss vbn vbp1 vcm1 x1p x1n

* INTEGRATING CAPACITOR
* The input currents, DAC1 and the resonator join at x1p and x1n.
XC1 x1p x1n cap_cmim w=34.74u l=34.74u

* LOADS
XMLP x1p vbp1 vcc vcc sg13_hv_pmos w=19.2u l=2u ng=1 m=1
XMLN x1n vbp1 vcc vcc sg13_hv_pmos w=19.2u l=2u ng=1 m=1

* COMMON-MODE FEEDBACK
XQFP fc x1p fp vss npn13G2 Nx=1
XQFN fc x1n fn vss npn13G2 Nx=1
XQFR fc vcm1 fr vss npn13G2 Nx=1
XMFP fp vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1
XMFN fn vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1
XMFR fr vbn vss vss sg13_hv_nmos w=1.6u l=1u ng=1 m=1
XRFC vcc fc vss rppd w=1u l=20.276u b=0 m=1
XRFD fc vss vss rppd w=1u l=148.695u b=0 m=1
XRAP fp cm vss rppd w=1u l=57.768u b=0 m=1
XRAN fn cm vss rppd w=1u l=57.768u b=0 m=1
XQCA qx cm cea vss npn13G2 Nx=1
XQCB qy fr ceb vss npn13G2 Nx=1
XRSX cx qx vss rppd w=1u l=43.258u b=0 m=1
XRSY cy qy vss rppd w=1u l=43.258u b=0 m=1
XMFX cx vcc vss vss sg13_hv_nmos w=0.5u l=40u ng=1 m=1
XMFY cy vcc vss vss sg13_hv_nmos w=0.5u l=40u ng=1 m=1
XRCD cea ceb vss rppd w=1u l=1.664u b=0 m=1
XMCA cea vbn vss vss sg13_hv_nmos w=3.2u l=1u ng=1 m=1
XMCB ceb vbn vss vss sg13_hv_nmos w=3.2u l=1u ng=1 m=1
XMDX cx cx vcc vcc sg13_hv_pmos w=7u l=0.5u ng=1 m=1
XMDY cy cy vcc vcc sg13_hv_pmos w=7u l=0.5u ng=1 m=1
XMCP x1p cy vcc vcc sg13_hv_pmos w=7u l=0.5u ng=1 m=1
XMCN x1n cy vcc vcc sg13_hv_pmos w=7u l=0.5u ng=1 m=1

* CLAMPS
* Each clamp starts to conduct about 0.3 V below the window's bottom.
XMKP vcc vcc x1p vss sg13_hv_nmos w=16u l=0.45u ng=1 m=1
XMKN vcc vcc x1n vss sg13_hv_nmos w=16u l=0.45u ng=1 m=1
.ends tinsel_int1
