* tinsel design deck: tinsel_qdac clocked with a pattern of input decisions
.include "@HEADER@"
.include "@CELLS@"

* CONDITIONS
.param vdd=@VDD@
.param period=2.5n
.param tclk=@TCLK@
.param vswing=0.3
.param vdac=@VDAC@

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Vref ref 0 {vdd}
Iref ref ibias 50u
.nodeset v(ibias)=1.0

* LATCH STATES AT THE OPERATING POINT
@STATE@

* CML CLOCK, CLKP RISING IS THE SAMPLING EDGE
Vclkp clkp 0 PULSE({vdd-vswing} {vdd} {tclk-15p} 30p 30p {0.5*period-30p} {period})
Vclkn clkn 0 PULSE({vdd} {vdd-vswing} {tclk-15p} 30p 30p {0.5*period-30p} {period})

* INPUT, ONE DECISION PER PERIOD, CHANGING 0.2 NS AFTER EACH SAMPLING EDGE
Vinp inp 0 PWL(@INP@)
Vinn inn 0 PWL(@INN@)

* DAC OUTPUTS HELD AT THE INTEGRATOR COMMON MODE
Vi1p i1p 0 {vdac}
Vi1n i1n 0 {vdac}
Vi2p i2p 0 {vdac}
Vi2n i2n 0 {vdac}

XDUT vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n tinsel_qdac

* BITSTREAM LOAD
@LOAD@

* VCE OF EVERY NPN13G2
.include "@VCE@"

.options reltol=1e-4 @OPTIONS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p @TSTOP@ 0 @MAXSTEP@
let clk = v(clkp) - v(clkn)
let out = v(outp) - v(outn)
wrdata wave.txt clk out i(vi1p) i(vi1n) i(vi2p) i(vi2n) i(vvcc) @SOURCES@
quit
.endc
.end
