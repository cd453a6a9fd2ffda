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
.param downward=0
.param vpre={100m*downward-50m}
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

* OPERATING POINT OF THE FIRST PASS
* Newton fails from zero under the .ic, and gmin stepping then takes nearly as long as a search run,
* so every node starts from the first pass's solution for its direction.
.include "@NODESETS@"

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

* FIRST PASS, THE OPERATING POINT OF EACH DIRECTION
if @FIRST_PASS@
  foreach side 0 1
    alterparam downward = $side
    reset
    tran 1p 1p
    echo operating point $side
  end
  quit
end

* THRESHOLD SEARCH, PREVIOUS DECISION LOW THEN HIGH
* Bisection narrows the window, then regula falsi (Illinois) on the signed regeneration speed of the
* master latch closes in. The speed is exp(-(t - tfrom)/tau), t the time at which |map - man|
* reaches qread, and the threshold is interpolated on it between the last low and high decisions.
let tfrom = @TFROM@
let tread = @TREAD@
let qread = @QREAD@
let tau = @TAU@
foreach direction up down
  strcmp other $direction up
  if $other = 0
    alterparam downward = 0
  else
    alterparam downward = 1
  end
  let lo = -@WINDOW@
  let hi = @WINDOW@
  let slo = -1
  let shi = 1
  let flo = slo
  let fhi = shi
  let moved = 0
  let step = 0
  while step < @STEPS@
    let width = hi - lo
    if step < @HALVINGS@
      let mid = 0.5*(lo+hi)
    else
      let mid = lo - flo*width/(fhi-flo)
      if mid < lo + width/16
        let mid = lo + width/16
      end
      if mid > hi - width/16
        let mid = hi - width/16
      end
    end
    alterparam vtest = $&mid
    reset
    tran 2p @TSEARCH@ 0 @SEARCH_MAXSTEP@
    let q = v(@MASTER_P@) - v(@MASTER_N@)
    let aq = abs(q)
    meas tran decision find q at=$&tread
    meas tran qfrom find aq at=$&tfrom
    meas tran qend find aq at=$&tread
    let regenerated = tread
    if qfrom >= qread
      let regenerated = tfrom
    else
      if qend >= qread
        * A from= bound makes this when report out of interval, so the last rising crossing is
        * taken. It comes after tfrom, where |q| is still below qread.
        meas tran crossing when aq=$&qread rise=last
        let regenerated = crossing
      end
    end
    set last = $curplot
    setplot const
    let verdict = {$last}.decision
    let speed = exp((tfrom - {$last}.regenerated)/tau)
    destroy {$last}
    if verdict > 0
      let hi = mid
      let shi = speed
      let fhi = speed
      if moved > 0
        let flo = 0.5*flo
      end
      let moved = 1
    else
      let speed = -speed
      let lo = mid
      let slo = speed
      let flo = speed
      if moved < 0
        let fhi = 0.5*fhi
      end
      let moved = -1
    end
    if step < @HALVINGS@
      let moved = 0
    end
    echo search $direction $&mid $&verdict $&speed
    let step = step + 1
  end
  if $other = 0
    let vth_up = lo - slo*(hi-lo)/(shi-slo)
    echo threshold up $&vth_up
  else
    let vth_down = lo - slo*(hi-lo)/(shi-slo)
    echo threshold down $&vth_down
  end
end

* EDGES AT EACH OVERDRIVE AND DIRECTION
foreach overdrive @OVERDRIVES@
  foreach direction up down
    strcmp other $direction up
    if $other = 0
      alterparam downward = 0
      let level = vth_up + $overdrive
    else
      alterparam downward = 1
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
