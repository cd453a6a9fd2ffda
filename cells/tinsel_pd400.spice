* written by tinsel size from specs/photodiode_400m.toml
.subckt tinsel_pd400 vcc vss ibias iinp iinn clkp clkn outp outn

* BIAS
* ibias feeds the reference diode in tinsel_qdac; its gate line is vbn of the other cells.
XBIAS vcc vss ibias vbp1 vbp2 vcm1 vcm2 vcas2 tinsel_bias

* FIRST INTEGRATOR
* The input currents enter at iinp and iinn, the nodes of C1.
XINT1 vcc vss ibias vbp1 vcm1 iinp iinn tinsel_int1

* SECOND INTEGRATOR
XGM2 vcc vss ibias vbp2 vcm2 vcas2 iinp iinn x2p x2n tinsel_gm2

* QUANTIZER AND DACS
* A decision with x2p above x2n sinks DAC1 from iinp and DAC2 from x2p.
* The DAC1 pins (iinp iinn) and the DAC2 pins (x2p x2n) are the last four.
XQDAC vcc vss ibias x2p x2n clkp clkn outp outn iinp iinn x2p x2n tinsel_qdac
.ends tinsel_pd400
