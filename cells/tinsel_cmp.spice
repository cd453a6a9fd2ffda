* written by tinsel size from specs/photodiode_400m.toml
.subckt tinsel_cmp vcc vss vbn inp inn clkp clkn outp outn drvp drvn

* CLOCK BUFFER
XQCP vcc clkp ckp vss npn13G2 Nx=1
XQCN vcc clkn ckn vss npn13G2 Nx=1
XMCP ckp vbn vss vss sg13_hv_nmos w=32u l=1u ng=2 m=1
XMCN ckn vbn vss vss sg13_hv_nmos w=32u l=1u ng=2 m=1

* PREAMPLIFIER
* The shared load resistor lowers both collectors, which keeps the input pair inside the VCE window at an input common mode of vcc - 0.6 V.
XRPS vcc pcom vss rppd w=2u l=2.8u b=0 m=1
XRPA pcom pan vss rppd w=2u l=4.4u b=0 m=1
XRPB pcom pap vss rppd w=2u l=4.4u b=0 m=1
XQPA pan inp pe vss npn13G2 Nx=1
XQPB pap inn pe vss npn13G2 Nx=1
XMPT pe vbn vss vss sg13_hv_nmos w=40u l=1u ng=4 m=1

* MASTER LATCH
XRMA vcc man vss rppd w=2u l=2.6u b=0 m=1
XRMB vcc map vss rppd w=2u l=2.6u b=0 m=1
XQMA man pap mtrack vss npn13G2 Nx=1
XQMB map pan mtrack vss npn13G2 Nx=1
XQMC man map mhold vss npn13G2 Nx=1
XQMD map man mhold vss npn13G2 Nx=1
XQMT mtrack ckn mtail vss npn13G2 Nx=1
XQMH mhold ckp mtail vss npn13G2 Nx=1
XMMT mtail vbn vss vss sg13_hv_nmos w=64u l=1u ng=4 m=1

* SLAVE LATCH
XRSA vcc sln vss rppd w=2u l=2.6u b=0 m=1
XRSB vcc slp vss rppd w=2u l=2.6u b=0 m=1
XQSA sln map strack vss npn13G2 Nx=1
XQSB slp man strack vss npn13G2 Nx=1
XQSC sln slp shold vss npn13G2 Nx=1
XQSD slp sln shold vss npn13G2 Nx=1
XQST strack ckp stail vss npn13G2 Nx=1
XQSH shold ckn stail vss npn13G2 Nx=1
XMST stail vbn vss vss sg13_hv_nmos w=64u l=1u ng=4 m=1

* DAC DRIVE
* The series resistors drop the drive a further 0.2 V, because the DAC cascodes (gates at vcc) hold the collectors about 1.1 V below vcc.
XQDP vcc slp dfp vss npn13G2 Nx=1
XQDN vcc sln dfn vss npn13G2 Nx=1
XRDP dfp drvp vss rppd w=2u l=4.8u b=0 m=1
XRDN dfn drvn vss rppd w=2u l=4.8u b=0 m=1
XMDP drvp vbn vss vss sg13_hv_nmos w=24u l=1u ng=2 m=1
XMDN drvn vbn vss vss sg13_hv_nmos w=24u l=1u ng=2 m=1

* OUTPUT BUFFER
* The bitstream leaves through this pair, so a load on outp and outn adds no loop delay.
XRBA vcc outn vss rppd w=2u l=2.6u b=0 m=1
XRBB vcc outp vss rppd w=2u l=2.6u b=0 m=1
XQBA outn slp btail vss npn13G2 Nx=1
XQBB outp sln btail vss npn13G2 Nx=1
XMBT btail vbn vss vss sg13_hv_nmos w=64u l=1u ng=4 m=1
.ends tinsel_cmp
