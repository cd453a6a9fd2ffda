* tinsel delay testbench: sampling clock edge to DAC current step of tinsel_qdac
.include "@HEADER@"
.include "@NETLIST@"

* BENCH CONDITIONS
.param vdd=@VDD@
.param period=2.5n
.param tclk=@TCLK@
.param tstep=@TSTEP@
.param tstop=@TSTOP@
.param vswing=0.3
.param vcm_in=@VCM_IN@
.param vdac=@VDAC@
.param vpre=-50m
.param vtest=0

* SUPPLIES AND REFERENCE
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Vref ref 0 {vdd}
Iref ref ibias 50u
* The operating point of the HBT mismatch samples diverges (NaN in the self-heating node)
* unless the bias node starts near its value.
.nodeset v(ibias)=1.0

* PREVIOUS DECISION HELD SINCE LONG BEFORE THE RUN
* The operating point is solved with the master latch holding (clkp high), its outputs set from vpre.
* Both directions then start from the settled state of a long run of equal bits, where the cascode
* source of the off DAC output has floated to its highest level.
.ic v(@MASTER_P@)={vdd-0.15+3*vpre} v(@MASTER_N@)={vdd-0.15-3*vpre}

* CML CLOCK, CLKP RISING IS THE SAMPLING EDGE, FIRST RISING EDGE AT TCLK + PERIOD
Vclkp clkp 0 PULSE({vdd} {vdd-vswing} {tclk+0.5*period-15p} 30p 30p {0.5*period-30p} {period})
Vclkn clkn 0 PULSE({vdd-vswing} {vdd} {tclk+0.5*period-15p} 30p 30p {0.5*period-30p} {period})

* INPUT STEP ONE PERIOD BEFORE THE SAMPLING EDGE UNDER TEST
Vinp inp 0 PWL(0 {vcm_in+vpre/2} {tstep} {vcm_in+vpre/2} {tstep+20p} {vcm_in+vtest/2})
Vinn inn 0 PWL(0 {vcm_in-vpre/2} {tstep} {vcm_in-vpre/2} {tstep+20p} {vcm_in-vtest/2})

* DAC OUTPUTS HELD AT THE INTEGRATOR COMMON MODE
Vi1p i1p 0 {vdac}
Vi1n i1n 0 {vdac}
Vi2p i2p 0 {vdac}
Vi2n i2n 0 {vdac}

XDUT vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n tinsel_qdac

* LARGEST OUTPUT LOAD OF THE DATASHEET
Cloadp outp 0 1p
Cloadn outn 0 1p

* VCE OF EVERY NPN13G2
.include "@VCE@"

.options reltol=1e-4 @OPTIONS@
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
let tread = @TREAD@

* THRESHOLD SEARCH, PREVIOUS DECISION LOW THEN HIGH
foreach direction up down
  strcmp other $direction up
  if $other = 0
    alterparam vpre = -50m
  else
    alterparam vpre = 50m
  end
  let lo = -@WINDOW@
  let hi = @WINDOW@
  let step = 0
  while step < @STEPS@
    let mid = 0.5*(lo+hi)
    alterparam vtest = $&mid
    reset
    tran 2p @TSEARCH@ 0 @MAXSTEP@
    let out = v(outp) - v(outn)
    meas tran decision find out at=$&tread
    set last = $curplot
    setplot const
    let verdict = {$last}.decision
    echo search $direction $&mid $&verdict
    if verdict > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy {$last}
    let step = step + 1
  end
  if $other = 0
    let vth_up = 0.5*(lo+hi)
  else
    let vth_down = 0.5*(lo+hi)
  end
end
echo threshold $&vth_up $&vth_down

* EDGES AT EACH OVERDRIVE AND DIRECTION
foreach overdrive @OVERDRIVES@
  foreach direction up down
    strcmp other $direction up
    if $other = 0
      alterparam vpre = -50m
      let level = vth_up + $overdrive
    else
      alterparam vpre = 50m
      let level = vth_down - $overdrive
    end
    alterparam vtest = $&level
    reset
    tran 2p @TSTOP@ 0 @MAXSTEP@
    let clk = v(clkp) - v(clkn)
    let out = v(outp) - v(outn)
    wrdata edge_{$direction}_{$overdrive}.txt clk out i(vi1p) i(vi1n) i(vi2p) i(vi2n) i(vvcc)
    set last = $curplot
    setplot const
    echo edge $direction $overdrive $&level
    destroy {$last}
  end
end
quit
.endc
.end
