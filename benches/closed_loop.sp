* tinsel closed-loop testbench: tinsel_qdac in a second-order loop of ideal integrators
.include "@HEADER@"
.include "@NETLIST@"

* BENCH CONDITIONS
.param vdd=@VDD@
.param period=2.5n
.param tclk=@TCLK@
.param vswing=0.3
.param vcm={vdd-0.6}

* LOOP COEFFICIENTS, STATES IN UNITS OF FULL SCALE
.param a=@A@
.param b=@B@
.param tz=@TZ@
.param rho=@RHO@
.param vu=@VU@
.param full1=@FULL1@
.param full2=@FULL2@
.param amplitude=@AMPLITUDE@
.param frequency=@FREQUENCY@

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Vref ref 0 {vdd}
Iref ref ibias 50u
.nodeset v(ibias)=1.0

* CML CLOCK, CLKP RISING IS THE SAMPLING EDGE, FIRST RISING EDGE AT TCLK + PERIOD
Vclkp clkp 0 PULSE({vdd} {vdd-vswing} {tclk+0.5*period-15p} 30p 30p {0.5*period-30p} {period})
Vclkn clkn 0 PULSE({vdd-vswing} {vdd} {tclk+0.5*period-15p} 30p 30p {0.5*period-30p} {period})

* FIRST DECISION
* The operating point leaves the slave latch undecided, so the master latch, holding while clkp is
* high, starts from a low decision (q < 0) and the integrators start empty.
.ic v(@MASTER_P@)={vdd-0.3} v(@MASTER_N@)={vdd} v(x1)=0 v(xc)=0

* DAC OUTPUTS HELD AT THE INTEGRATOR COMMON MODE
Vi1p i1p 0 {vcm}
Vi1n i1n 0 {vcm}
Vi2p i2p 0 {vcm}
Vi2n i2n 0 {vcm}

XDUT vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n tinsel_qdac

* BITSTREAM LOAD
Cloadp outp 0 1p
Cloadn outn 0 1p

* DAC OUTPUTS IN UNITS
* A decision q > 0 (inp above inn) sets map, slp, drvp and outp high, so the DAC slices sink their
* current from i1p and i2p, and a probe at tt showed i(vi1p) = -101.6 uA with outp high. y = +1 is
* therefore taken as i(vi1n) - i(vi1p) over the full scale, and it enters both integrators with a
* minus sign.
By1 y1 0 V = (i(vi1n) - i(vi1p)) / full1
By2 y2 0 V = (i(vi2n) - i(vi2p)) / full2
Vu u 0 SIN(0 {amplitude} {frequency})

* LOOP FILTER
* Each integrator is a capacitor of one period in farads charged by a current in amperes equal to
* its derivative in units per period, so its voltage is the state in units.
Bx1 0 x1 I = v(u) - v(y1) - rho * v(xc)
Cx1 x1 0 {period}
Bxc 0 xc I = a * v(x1) - b * v(y2)
Cxc xc 0 {period}
Bq q 0 V = v(xc) + tz * (a * v(x1) - b * v(y2))

* QUANTIZER INPUT
Binp inp 0 V = vcm + vu * v(q) / 2
Binn inn 0 V = vcm - vu * v(q) / 2

.options reltol=1e-3 @OPTIONS@
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clkp clkn x1 xc q vvcc#branch vi1p#branch vi1n#branch vi2p#branch vi2n#branch
tran 2p @TSTOP@ 0 @MAXSTEP@
let out = v(outp) - v(outn)
let clk = v(clkp) - v(clkn)
wrdata @WAVE@ out clk v(x1) v(xc) v(q) i(vvcc) i(vi1p) i(vi1n) i(vi2p) i(vi2n)
quit
.endc
.end
