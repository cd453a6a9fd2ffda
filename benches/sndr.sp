* tinsel sndr testbench: tinsel_pd400 in closed loop, driven by differential input currents
.include "@HEADER@"
.include "@NETLIST@"

* BENCH CONDITIONS
.param vdd=@VDD@
.param period=2.5n
.param tclk=@TCLK@
.param vswing=0.3
.param edge=@EDGE@
.param full_scale=@FULL_SCALE@
.param i_photo=@PHOTOCURRENT@
.param c_in=@INPUT_CAPACITANCE@
.param amplitude=@AMPLITUDE@
.param frequency=@FREQUENCY@
.param t_off=@TOFF@

* SUPPLIES AND REFERENCE
* ibias is drawn from vcc, so the mean vcc current includes the bias reference.
@SUPPLY@
Vvss vss 0 0
@IBIAS@

* CML CLOCK, CLKP RISING IS THE SAMPLING EDGE, FIRST RISING EDGE AT TCLK + PERIOD
@CLOCK@

* FIRST DECISION AND EMPTY INTEGRATORS
@INITIAL@
* In the operating point a 1 S servo holds each integrator's differential voltage at zero, so the held DAC
* current does not rail the nodes; the servos let go at the first time step and the common modes are the
* cells' own.
Bservo1 iinp iinn I = (time < 1f ? 1 : 0) * v(iinp, iinn)
Bservo2 @X2P@ @X2N@ I = (time < 1f ? 1 : 0) * v(@X2P@, @X2N@)
* Newton's first guess: the integrator nodes at their common-mode references in the first pass, which
* only solves the operating point, and every node at the first pass's solution in the run.
.nodeset v(iinp)={vdd-@CM1@} v(iinn)={vdd-@CM1@} v(@X2P@)={vdd-@CM2@} v(@X2N@)={vdd-@CM2@}
.include "@NODESETS@"

* INPUTS
* Each source sinks the photocurrent and half of the differential signal, so a positive signal raises iinp
* and its differential current into the block is amplitude x full_scale x sin. The overload run holds
* the peak of its sine instead and stops it at t_off over about 20 ps.
Binp iinp 0 I = (i_photo - 0.5 * amplitude * full_scale * @SHAPE@ * @GATE@)
Binn iinn 0 I = (i_photo + 0.5 * amplitude * full_scale * @SHAPE@ * @GATE@)
Cinp iinp 0 {c_in}
Cinn iinn 0 {c_in}
* Each input's photodiode junction, cathode on the input, which holds it near ground while vcc is low; c_in
* is its capacitance.
Dinp 0 iinp photodiode
Dinn 0 iinn photodiode
.model photodiode D(is=1e-15)

XDUT vcc vss ibias iinp iinn clkp clkn outp outn @PINS@ tinsel_pd400

* COMPARATOR INPUT
@PATTERN@

* BITSTREAM LOAD
Cloadp outp 0 1p
Cloadn outn 0 1p

.options @OPTIONS@
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clkp clkn iinp iinn @X2P@ @X2N@ @ZA@ @ZB@ vvcc#branch @SAVES@
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
rusage totaltime
let out = v(outp) - v(outn)
let clk = v(clkp) - v(clkn)
let x1 = v(iinp) - v(iinn)
let xc = v(@ZA@) - v(@ZB@)
let x = v(@X2P@) - v(@X2N@)
let ivcc = i(vvcc)
wrdata @WAVE@ out clk x1 xc x ivcc
* STATE EXTREMES FROM THE MEASURED START
meas tran x1_high max x1 from=@FROM@
meas tran x1_low min x1 from=@FROM@
meas tran xc_high max xc from=@FROM@
meas tran xc_low min xc from=@FROM@
meas tran x_high max x from=@FROM@
meas tran x_low min x from=@FROM@
* VCE OF EVERY NPN13G2
@VCE@
quit
.endc
.end
