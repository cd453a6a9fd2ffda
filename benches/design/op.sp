* tinsel design deck: operating point of tinsel_qdac with the clock held in one phase
.include "@HEADER@"
.include "@CELLS@"

* CONDITIONS
.param vdd=@VDD@
.param decision=@DECISION@
.param offset=@OFFSET@
.param vcm_in=@VCM_IN@
.param vdac=@VDAC@

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Vref ref 0 {vdd}
Iref ref ibias 50u

* LATCH STATES
@STATE@

* CLOCK HELD, INPUT OFFSET ON EACH SIDE, POSITIVE IN THE DIRECTION OF THE DECISION
Vclkp clkp 0 @CLKP@
Vclkn clkn 0 @CLKN@
Vinp inp 0 {vcm_in+offset*decision}
Vinn inn 0 {vcm_in-offset*decision}

* DAC OUTPUTS
Vi1p i1p 0 {vdac}
Vi1n i1n 0 {vdac}
Vi2p i2p 0 {vdac}
Vi2n i2n 0 {vdac}

XDUT vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n tinsel_qdac

.options reltol=1e-4
.control
set num_threads=1
set filetype=ascii
@ANALYSIS@
quit
.endc
.end
