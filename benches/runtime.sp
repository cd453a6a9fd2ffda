* tinsel run-time probe: extracted tinsel_qdac with its clock running
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include "@NETLIST@"
.temp 27
.options reltol=1e-4 chgtol=1e-16

.param vdd=3.3
.param period=2.5n
Vvcc vcc 0 {vdd}
Vvss vss 0 0
Vref ref 0 {vdd}
Iref ref ibias 50u
Vclkp clkp 0 PULSE({vdd-0.3} {vdd} 0.485n 30p 30p {0.5*period-30p} {period})
Vclkn clkn 0 PULSE({vdd} {vdd-0.3} 0.485n 30p 30p {0.5*period-30p} {period})

* INPUT THAT TOGGLES THE COMPARATOR MOST CYCLES
Vinp inp 0 SIN({vdd-0.6} 15m 37.3M)
Vinn inn 0 SIN({vdd-0.6} -15m 37.3M)
Vi1p i1p 0 {vdd-0.9}
Vi1n i1n 0 {vdd-0.9}
Vi2p i2p 0 {vdd-0.9}
Vi2n i2n 0 {vdd-0.9}
XDUT vcc vss ibias inp inn clkp clkn outp outn i1p i1n i2p i2n tinsel_qdac

.control
set num_threads=1
tran 2p 1u 0 @MAXSTEP@
rusage totaltime
quit
.endc
.end
