* written by tinsel size from specs/photodiode_400m.toml
.subckt tinsel_qdac vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n

* BIAS REFERENCE
XMREF ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

* COMPARATOR
XCMP vcc vss ibias inp inn clkp clkn outp outn drvp drvn tinsel_cmp

* DAC1
XDAC1A vcc vss ibias drvp drvn i1p i1n tinsel_dac
XDAC1B vcc vss ibias drvp drvn i1p i1n tinsel_dac

* DAC2
XDAC2A vcc vss ibias drvp drvn i2p i2n tinsel_dac
XDAC2B vcc vss ibias drvp drvn i2p i2n tinsel_dac
XDAC2C vcc vss ibias drvp drvn i2p i2n tinsel_dac
.ends tinsel_qdac
