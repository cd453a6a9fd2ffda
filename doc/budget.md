# Budget

The budget of the block is kept here line by line, each with the run that measured it. The thermal
noise of the DAC tails, the jitter and the corner drift of the coefficients come from the DT model
with the measured pulses. The lines that belong to parts not built yet (the integrators' noise and
HD3) are added with those parts.

## Loop delay

The loop delay row allows 25 % of Ts (625 ps). The delay testbench on the extracted tinsel_qdac
gives the figures below (`signoff run signoff/photodiode_400m.toml`, commit dd36214, 2026-12-20).
The latest edge is the later output of either DAC branch, either direction, 1 mV beyond the
comparator's own threshold, with 1 pF on each bitstream output, after a long run of equal decisions.

| corner | latest edge | loop delay | at 10 mV | largest VCE | vcc current |
|---|---|---|---|---|---|
| tt | 190.9 ps | 7.63 % | 7.38 % | 1.28 V | 4.32 mA |
| slow | 226.9 ps | 9.08 % | 8.67 % | 1.29 V | 4.33 mA |
| fast | 156.9 ps | 6.27 % | 6.15 % | 1.32 V | 4.26 mA |
| tt, 10 mismatch samples | 192.1 to 199.2 ps | 7.68 % to 7.97 % | 7.41 % to 7.67 % | 1.27 V to 1.29 V | 4.17 mA to 4.36 mA |

The cascode bleeds of tinsel_dac (design review B4) took 52 ps to 58 ps off the latest edge at every
corner. Before them the same testbench read 245.2 ps (9.81 %), 284.9 ps (11.40 %) and 208.6 ps
(8.34 %), and 9.50 % to 9.97 % over the samples (commit 60b8726, 2026-12-19), because the output
that turns on after a long hold had to pull its floating cascode source down first. With the bleeds
the long hold is no longer the slowest history, and the edge after one period off agrees with it
within 0.3 ps (doc/sizing_qdac.md, Off time of the DAC outputs). The turn-on edge on the schematic
is 79.2 ps at tt, so extraction adds about 110 ps. The extracted tinsel_qdac carries 1028 fF of
wiring capacitance (signoff's pex figure of the same run, 871 fF before the bleeds and the routing
of the bias nets between the supplies). The vcc current does not include the DAC tails and bleeds,
which the testbench feeds from its own sources. The margin to the row is left to the compensation
study, which solves the coefficients for the measured edges.

## SNDR statistics of the DT model

The sndr row is signed off with one 4096-point coherent FFT per corner at -4 dBFS, so each loop is
held to its mean minus three standard deviations over seeds (design review R3). The DT model
(src/tinsel/dtsim.py) runs every loop from 100 random initial states, seeds 0 to 99, each state set
by 32 samples of random input from rest. The input is a sine in bin 11 after 128 settling cycles,
and the band ends at 6.25 MHz (bin 64). The delayed loops are the ideal double-integration filter
-(1 + 1.5 s)/s^2 with its nrz pulses delayed by the loop delay of the table above and no
compensation.

| loop at -4 dBFS | mean | standard deviation | worst of 100 | mean - 3 sigma |
|---|---|---|---|---|
| double integration, nrz, no delay | 56.09 dB | 1.41 dB | 52.32 dB | 51.86 dB |
| spread zeros (resonator 3.2e-3), nrz, no delay | 60.09 dB | 1.36 dB | 56.28 dB | 56.01 dB |
| double integration, 9.81 % delay (tt), uncompensated | 52.08 dB | 1.62 dB | 48.58 dB | 47.22 dB |
| double integration, 11.40 % delay (slow), uncompensated | 50.97 dB | 1.38 dB | 47.56 dB | 46.83 dB |
| double integration, 8.34 % delay (fast), uncompensated | 52.87 dB | 1.38 dB | 50.22 dB | 48.73 dB |

Runs: `tinsel loop --order 2 --ntf NTF --dac nrz --delay D --osr 32 --sndr 100 --levels`, with NTF
double-integration or spread and D the delay in periods, commit 0ea68e3, 2026-12-20, one core each.
The delays of the testbench before commit 3b84f31 (8.64 %, 10.21 % and 7.17 %) give means of
52.56 dB, 51.83 dB and 53.23 dB in the same runs without `--levels`.

Left uncompensated, the measured delay costs the ideal loop 3.2 dB to 5.1 dB of mean SNDR, which is
what the compensation wins back (Compensated loop over the corners, below). The spread zeros add 4.0 dB to the mean, a little more than
the 3 dB of the plan. Only the spread-zero loop clears 52 dB at mean minus three sigma with no
delay, with 4.0 dB to spare for the other losses of the budget.

The mean SNDR against input level shows where -4 dBFS sits. The same runs give:

| level | double integration | spread zeros | double integration, 9.81 % delay |
|---|---|---|---|
| -12 dBFS | 50.76 dB | 54.70 dB | 49.91 dB |
| -10 dBFS | 52.75 dB | 56.70 dB | 51.76 dB |
| -8 dBFS | 53.81 dB | 57.85 dB | 52.17 dB |
| -6 dBFS | 55.18 dB | 59.22 dB | 52.01 dB |
| -5 dBFS | 55.19 dB | 59.56 dB | 52.07 dB |
| -4 dBFS | 56.09 dB | 60.09 dB | 52.08 dB |
| -3 dBFS | 55.59 dB | 60.22 dB | 52.16 dB |
| -2 dBFS | 54.63 dB | 59.79 dB | 52.74 dB (8 of 100 unstable) |
| -1 dBFS | 48.91 dB (4 unstable) | 56.39 dB | 48.39 dB (29 unstable) |
| 0 dBFS | every run unstable | every run unstable | every run unstable |

The seed-averaged mean of the double-integration loop peaks at -4 dBFS, and the spread-zero loop is
within 0.13 dB of its peak there. At -2 dBFS the delayed loop already loses runs to instability
(|x| > 10), and at -1 dBFS the ideal loop does too, so -4 dBFS keeps 2 dB to 3 dB from the first
unstable runs while giving up nothing of the mean. The unstable runs are left out of the means in
the table.

## Compensated loop over the corners

The chosen loop (doc/eld_study.md, Pulse sets) has nrz DACs with k0 through Rz and coefficients
centred for the RC spread (k2 = -0.99706, k1 = -1.82539, k0 = -0.21172, spread-zero resonator
3.22e-3). The DT model runs it with the measured pulses, long-hold skew and kappa of each corner,
the DAC1 noise and 1 ps rms of jitter on every DAC edge, over 100 seeds at -4 dBFS. The pulse-set
study tunes the coefficients again on the pulses of the cell with the cascode bleeds and lands
within 0.7 % of the chosen values (dac2 1.69287 and tz 0.12530 against 1.70132 and 0.12444).
`tinsel tune specs/photodiode_400m.toml` repeats that descent and writes the same values and
figures to runs/loop_photodiode_400m.toml, the loop file that `tinsel size` reads:

| corner | kappa | mean | standard deviation | worst of 100 | mean - 3 sigma | MSA | HD2 | peak x1 | peak xc | peak x |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.000 | 57.87 dB | 0.80 dB | 56.19 dB | 55.48 dB | -0.53 dBFS | -61.9 dBc | 2.54 | 4.60 | 4.60 |
| slow | 1.224 | 56.88 dB | 0.85 dB | 54.33 dB | 54.32 dB | -0.27 dBFS | -61.8 dBc | 2.36 | 3.29 | 3.30 |
| fast | 0.802 | 56.81 dB | 1.07 dB | 53.44 dB | 53.61 dB | -1.22 dBFS | -61.3 dBc | 2.84 | 7.07 | 7.07 |

Run: `python -m tinsel.study pulses --loop-skews none`, commit 66d5250, 2026-12-20, the tuned rows of
the set nrz with Rz. x1 is in DAC1 steps per period (I_DAC1 Ts / C1), xc (the C2 voltage) and x (the
quantizer input) in quantizer units. The run of commit 81416bf, on the pulses before the bleeds with
symmetric edges, gave 57.23 dB, 54.63 dB and 54.67 dB of mean - 3 sigma and the peaks |x1| = 2.90 and
|xc| = 7.39 at fast, which set the clamp windows and the volts per unit of the integrators (design
review C2). The new peaks are below those.

| line | figure | allowance | source |
|---|---|---|---|
| coefficient drift over corners, after centring | 0.7 dB of mean at fast, 1.1 dB at slow | 2 dB | the same run against each corner's own exact values |
| DAC1 tail and bleed noise, in band | -73.50 dBFS (slow), -73.60 dBFS (tt), -73.98 dBFS (fast) | -70 dBFS | benches/dac_tail_noise.sp, doc/sizing_qdac.md (Off time of the DAC outputs) |
| DAC2 tail noise, referred to the input | -94.6 dBFS | | hand calculation, doc/eld_study.md |
| jitter, 1 ps rms on every DAC edge | -76.4 dBFS to -76.7 dBFS | -70 dBFS | 4 p sigma^2 / OSR, p = 0.53 to 0.58 at -4 dBFS |
| HD2 from the skew of the DAC edges (5.6 ps to 6.7 ps after a long hold) | -61.8 dBc to -62.2 dBc | none yet | `python -m tinsel.study skew --loop-skews none`, commit 66d5250; design review B6 |
| DAC charge error that the skew fit leaves, in band | -69.8 dBFS (fast), -74.4 dBFS (tt), slow not run | none yet | `python -m tinsel.closedloop skews`, commit cbadcbe; doc/eld_study.md, The cell with the cascode bleeds |

The noise figures come from `ngspice -b benches/dac_tail_noise.sp` (tt, and copies with the slow and
fast model sections) at commit e854112 on 2026-12-20. Noise and jitter together cost 0.9 dB of mean
at tt (61.01 dB without them, `python -m tinsel.study transistor`, commit 1868f2e). The worst corner
keeps mean - 3 sigma at 53.6 dB with the retuned values, 1.6 dB above the row before the HD3
allowance.

The extracted DAC slices switch faster in one direction than in the other (design review B6), and
the skew adds HD2. With the cascode bleeds the skew no longer grows with the run of equal decisions
(doc/eld_study.md, The cell with the cascode bleeds), so the model takes each corner's long-hold skew
for every change. The chosen coefficients then give:

| corner | skew | mean | standard deviation | mean - 3 sigma | HD2 | without the skew |
|---|---|---|---|---|---|---|
| tt | 6.0 ps | 57.93 dB | 0.87 dB | 55.31 dB | -61.8 dBc | 59.82 dB, 56.16 dB |
| slow | 5.6 ps | 56.72 dB | 1.04 dB | 53.60 dB | -61.8 dBc | 58.07 dB, 54.36 dB |
| fast | 6.7 ps | 56.63 dB | 1.07 dB | 53.42 dB | -62.2 dBc | 58.18 dB, 54.90 dB |

Run: `python -m tinsel.study skew --loop-skews none`, commit 66d5250, 2026-12-20; the last column
gives the mean and the mean - 3 sigma with symmetric edges. The margin to the row is 1.4 dB at fast,
before the HD3 allowance and the charge error that the fit leaves. The closed loop sees 0.5 ps to
2.8 ps more skew than the long hold at tt and fast, and 2 ps more cost 0.6 dB to 1.1 dB of mean in
the same run. The runs of commit 230a4cd, with the cell before the bleeds and its skew by run length,
gave 53.83 dB at fast and 54.29 dB at slow. A capacitor trim keeps 54.0 dB or more
(doc/eld_study.md, Choice).

## Speed of the DT model

The sweep of Fig. 7 of the ELD paper (21 delays, each with 256 periodograms of 16384 points and 200
ramps of 1e5 steps) must take less than 60 s on one core. `make benchmark BENCH_CORE=1` at commit
0ea68e3 on 2026-12-20 (one core of an 8-core Intel Xeon at 2.00 GHz, CPython 3.11.7, numba 0.68)
printed:

| figure | value |
|---|---|
| numba kernel | 1.87e7 samples/s |
| NumPy copy of the same loop | 6.95e4 samples/s |
| ratio | 268 |
| Fig. 7 sweep | 22.3 s |

The loop is the double-integration filter with a 0.35 delay (three states) and a 0.5 sine input. The
same run on a core shared with a CI run took 52.6 s for the sweep, so the 60 s hold with little
margin on a busy machine.

## Supply current

tinsel_qdac draws 4.32 mA at tt, 4.33 mA at slow and 4.26 mA at fast, and 4.17 mA to 4.36 mA over the
mismatch samples (the runs of Loop delay, mean over the edge transients). The DAC tails (0.25 mA) and
the cascode bleeds (32 uA at tt, 38 uA at fast) are drawn through the DAC outputs, so in the block
they come from the integrator loads. The block's limit is 8 mA, and the plan's target is 6 mA.

## Wire resistance

The sign-off configuration extracts wiring capacitance only (parasitics "c"). We measured once what
wire resistance adds, with the delay testbench on the extracted tinsel_qdac at tt. The study
configuration signoff/study_rc.toml includes the locked limits and the same delay bench and sets
parasitics "rc". It also raises patience, because the rc run costs about five times as much as the
c run and comes near the bench's own time-out on a slower machine.

| parasitics | loop delay at tt | worst edge | largest VCE | vcc current | ngspice CPU | devices | nets |
|---|---|---|---|---|---|---|---|
| c | 9.81 % (245.2 ps) | DAC2 falling, 245.2 ps | 1.275 V | 4.31 mA | 129 s | 81 | 60 |
| rc | 10.58 % (264.4 ps) | DAC1 falling, 264.4 ps | 1.257 V | 3.73 mA | 646 s | 81 | 259 |

Runs: `signoff sim signoff/photodiode_400m.toml delay --corner tt --samples 0` and the same command
on signoff/study_rc.toml, commit 3b84f31, 2026-12-19, one ngspice thread. The CPU time is the
ngspice span read from the run folder's file times.

Both netlists hold the same 81 devices and 871 fF of wiring capacitance. The rc netlist adds 1503
resistors, and its extraction takes 5 s instead of 3 s. Wire resistance delays the falling edges by
17 ps to 20 ps and the rising edges by at most 3 ps.

Most of the shift is a bias error rather than RC delay. In a probe of the rc netlist (not committed)
the vss wiring dropped 24 mV to 27 mV between the bias reference and the comparator tails, which
then carried 12 % to 15 % less current. The DAC full scale fell by 1.0 % (DAC1) and 1.4 % (DAC2).

We sign off with "c", because the loop delay moves by 0.77 % of Ts, below the 2 % (50 ps) that would
call for "rc", and the rc netlist costs five times the simulation time, which neither the loop delay
rows nor the sndr runs of tinsel_pd400 can afford in CI. The bias error is open in the design
review (B5), and the study is repeated when the vss and vcc distribution changes.

## Run time

Design review R5 asked for an estimate of the sndr run from the central cells. The probe runs one
microsecond of the extracted tinsel_qdac at tt with the clock running and an input that toggles the
comparator most cycles (`make runtime`, benches/runtime.sp, one ngspice thread).

The runs were made on commit 64f9c9c with `chgtol=1e-16` added to benches/runtime.sp (committed
next), because the plain trapezoidal run stopped at 65 ns with a time step too small at a clock
follower. Core-seconds are ngspice's user time, 2026-12-19.

| maximum step | reltol | core-seconds per microsecond | time points | one sndr run of tinsel_qdac alone (10.56 us) |
|---|---|---|---|---|
| 25 ps | 1e-4 | 152.9 | 78,610 | 27 core-minutes |
| 100 ps | 1e-4 | 115.0 | 54,605 | 20 core-minutes |
| 100 ps | 1e-3 | 54.6 | 29,120 | 10 core-minutes |

The maximum step is a weak lever here, because the clock edges set the step for most of each
period. At reltol 1e-4, the comparator and DAC slices alone cost 20 to 27 core-minutes for one sndr
run (4224 cycles), against the plan's 8 core-minutes for the whole block, and the integrators, Gm2
and the bias cell will add to that. Three corners would then take at least 30 minutes of CI's 60 on
two cores. The sndr issue must therefore choose its tolerances by the waveform comparison of design
review R4 (reltol 1e-3 halves the cost, but its accuracy has not been checked) and may need a
comparator with fewer devices. This is the largest open risk to the CI time budget.

## Run time of the delay testbench

One run of the delay testbench (one corner or one mismatch sample of the extracted tinsel_qdac) costs
about 20 core-seconds, against 47 to 60 before. Every edge that the loop delay row reads stays
within 0.08 ps of the earlier run, and the largest VCE within 1.5 mV.

| run | core-seconds before | core-seconds after | latest edge before | latest edge after | largest change of an edge | largest VCE before | largest VCE after |
|---|---|---|---|---|---|---|---|
| tt | 49.1 | 18.5 | 245.2 ps (9.81 %) | 245.1 ps (9.80 %) | 0.06 ps | 1.2748 V | 1.2748 V |
| slow | 60.5 | 20.7 | 284.9 ps (11.40 %) | 284.8 ps (11.39 %) | 0.06 ps | 1.2777 V | 1.2771 V |
| fast | 59.3 | 22.2 | 208.6 ps (8.34 %) | 208.6 ps (8.34 %) | 0.03 ps | 1.3189 V | 1.3204 V |
| tt, 10 mismatch samples | 47.4 to 59.0 | 19.3 to 26.3 | 237.5 to 249.3 ps | 237.5 to 249.3 ps | 0.08 ps | 1.2615 V to 1.2812 V | 1.2616 V to 1.2812 V |

The change of an edge is taken for each of the four 1 mV edges (DAC1 and DAC2, rising and falling)
of a run against the same run before, and the table gives the largest. The 10 mV edges moved by at
most 0.03 ps, and the largest VCE of a mismatch sample by at most 0.7 mV.

Runs: `signoff sim signoff/photodiode_400m.toml delay --samples 0 -j 2 --out FOLDER` for the corners
and `signoff sim signoff/photodiode_400m.toml delay --corner tt --samples 10 -j 2 --out FOLDER` for
the samples, both under `taskset -c 2,3`, before at commit 49aa5f0 and after at commit b781c73,
2026-12-20. The machine is an 8-core AMD EPYC shared with other runs. The core-seconds are the user
time of `/usr/bin/time` around each ngspice call (a wrapper ahead of ngspice on the path), summed
over the calls of a run. The 13 runs took 690 core-seconds before and 282 after, and signoff's own
wall time fell from 111 s to 43 s for the corners and from 314 s to 136 s for the samples.

The user time moves with the load of the machine, which other runs share. The kept decks of the
tt, slow and fast runs were timed again, with the old and the new deck of a corner side by side or
one after the other on one core. The old decks then took 54 s to 86 s and the new ones 16 s to 24 s,
a ratio of 3.0 to 4.3 corner by corner. The 130 core-seconds of the earlier sign-off run were
measured on another machine, where the same deck took about 2.6 times as long (129 s at tt, Wire
resistance). By the ratios of these repeated timings a run should cost 30 s to 43 s there. The
signoff runs in the table, made at different loads, give ratios of 2.1 to 2.9 run by run, and the
lowest of them would put a run at 63 s.

The earlier run held 24 transients at a 5 ps maximum step: 20 search runs of 6.9 ns (10 bisection
steps for each direction, the decision read at the bitstream output 1.25 ns after the sampling edge)
and 4 edge runs of 8 ns. Every transient began with an operating point that needed gmin stepping
(0.4 s, 1200 Newton iterations), because Newton fails from zero under the `.ic` of the master latch.
At tt a search run took 2.26 s and an edge run 2.27 s (ngspice's `rusage`, one core). The run now
differs as follows.

- A first pass solves the operating point of each direction once (about 1 s). Every node of the
  main pass starts from it by `.nodeset`, and its operating points converge without gmin stepping.
- Each direction takes 5 bisection steps down to a 1 mV window and then 2 regula falsi (Illinois)
  steps on the signed regeneration speed of the master latch, exp(-(t - t0) / 10 ps). Here t is the
  time at which |map - man| reaches 0.1 V and t0 lies 10 ps after the sampling edge. The threshold
  is interpolated on the speed between the last low and the last high decision.
- A search run reads its decision from the master latch 150 ps after the sampling edge, ends 10 ps
  later and uses a 20 ps maximum step. It costs about 0.55 s.
- The clock starts 1.5 ns sooner, because the held state before its first falling edge is already
  the operating point. With only this change and fixed thresholds, the edges at tt moved by 0.002 ps.
- The edge runs keep their 5 ps maximum step, overdrives and load. They are 6.5 ns long and cost
  about 1.7 s each.

A 17-step bisection (0.24 uV) at tt, slow, fast and mismatch samples 3 and 5 placed the thresholds
within 9 uV of the interpolated ones (decks not committed). The earlier search read the middle of a
31 uV bracket, so the thresholds moved by up to 16 uV, which shifts a 1 mV edge by less than 0.05 ps
at its slope of about 3 ps per mV. The mean vcc current of the edge runs reads about 0.004 mA lower
in every run (4.304 mA at tt), because the runs hold the quiet state 1.5 ns less.

The bench's time-out is 5 minutes. A run that needs every option set costs about 100 core-seconds
here (at tt, the second set 25 s and the third, with a 2 ps maximum step throughout, 52 s), which is
about 4.3 minutes at the 2.6 times slower machine. None of the 13 runs needed more than the first
set.

The rc study (Wire resistance) now costs 106 core-seconds at tt, 9 s of them in the first pass
(`signoff sim signoff/study_rc.toml delay --corner tt --samples 0`, commit b781c73 with the bench's
time-out in signoff/study_rc.toml also set to 5 minutes, 2026-12-20). It reads 264.5 ps (10.58 %,
DAC1 falling), 1.257 V and 3.72 mA, as in the table of that section.

## Closed loop of the block

benches/sndr.sp runs tinsel_pd400 on the schematic with testbench sources only: vcc, ibias from an
ideal 50 uA source fed from vcc, the CML clock with 30 ps edges (as in the delay testbench), 0.5 pF
and 10 uA of photocurrent on each input, a differential input current of 0.631 times the 100 uA full
scale in bin 11 (1.0742 MHz), and 1 pF on each bitstream output. The master latch starts from a low
decision. In the operating point a 1 S testbench servo holds each integrator's differential voltage
at zero, and it lets go at the first time step, so both integrators start empty. A first pass
solves the operating point alone and hands every node to the run as a `.nodeset`, because Newton
from the common-mode guesses alone failed the time-step study's deck. The bitstream is read 0.75 of
a period after each sampling edge, and the 4096 decisions after 128 settling cycles go through
spectrum.py, the DT model's own code. The run fails if it ends early, if a decision reads within
50 mV of zero or while clkp is high, or if the netlist holds no npn13G2.

| corner | SNDR | HD2 | HD3 | vcc current | largest VCE | peak x1 | peak xc | peak x | core-seconds | time points |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60.21 dB | -68.9 dBc | -71.2 dBc | 6.117 mA | 1.284 V (comparator, master latch) | 2.49 | 3.91 | 3.92 | 3084 | 565,849 |
| slow | 58.02 dB | -72.4 dBc | -77.5 dBc | 6.049 mA | 1.286 V (master latch) | 2.41 | 3.04 | 3.23 | 3019 | 559,654 |
| fast | 57.89 dB | -67.3 dBc | -67.1 dBc | 6.167 mA | 1.335 V (slave latch) | 2.67 | 5.17 | 5.18 | 3400 | 559,590 |

Runs: `make sndr`, that is `python -m tinsel.sndr --corner CORNER --out build/sndr/sndr_CORNER`, one
core each, on the cells of commit 3654409 (code of commit 99a9809), 2026-12-21, collected into
runs/sndr_photodiode_400m.txt at commit 4e7c50a, all at reltol 1e-4 with a 100 ps maximum step. The
three runs shared the 8-core machine with four start-up runs, three of them for their first 10
minutes and one for their first 40. Peaks are in units (60 mV of differential x1, 40 mV of xc and x,
the volts of a unit at tt) over the measured cycles. The states stay inside their windows (4.35 and
11.1 units), so each run also bounds MSA from below at -4 dBFS.

The block before the level shift in front of Gm2 (design review B8) gave 59.95 dB, 60.08 dB and
58.61 dB, HD3 of -74.6 dBc, -80.2 dBc and -67.3 dBc, and peak x1 of 2.39, 2.36 and 2.71 at tt, slow
and fast (commits ea9e914 and 7dbe478).

The DT model of the same loop (the loop file), with the extraction's measured pulses moved earlier by
the difference between the extracted and the schematic delay of each corner (111.7 ps, 127.8 ps and
95.0 ps, doc/sizing_qdac.md) and no skew, because the schematic's rising and falling edges agree to
0.01 ps, gives over 100 seeds:

| corner | SNDR mean, sigma, least | HD2 mean, least, largest | HD3 mean, least, largest | peak x1 mean, least, greatest | peak xc | peak x |
|---|---|---|---|---|---|---|
| tt | 60.69, 1.09, 58.30 dB | -74.3, -81.0, -70.1 dBc | -80.3, -84.8, -76.4 dBc | 2.40, 2.28, 2.54 | 4.00, 3.55, 4.52 | 4.05, 3.58, 4.57 |
| slow | 58.56, 1.36, 54.84 dB | -79.8, -87.1, -72.9 dBc | -84.1, -91.5, -76.5 dBc | 2.30, 2.18, 2.35 | 3.09, 2.87, 3.24 | 3.21, 3.11, 3.29 |
| fast | 58.91, 1.16, 56.44 dB | -68.6, -78.3, -61.9 dBc | -68.8, -74.9, -63.9 dBc | 2.69, 2.50, 2.82 | 5.98, 5.15, 6.65 | 6.01, 5.19, 6.70 |

Run: `python -m tinsel.study block --earlier tt=111.7,slow=127.8,fast=95`, commit 7422247,
2026-12-20, the rows "ps earlier" without skew. Neither model nor transient has noise or jitter.

Every SNDR lies inside the model's spread: tt 0.4 sigma below its mean, slow 0.4 sigma below, fast
0.9 sigma below. Five figures lie outside the model's spread, and every other lies inside:

- HD2 at tt (-68.9 dBc) and at slow (-72.4 dBc) is larger than the worst of the 100 seeds (-70.1 dBc
  and -72.9 dBc).
- HD3 at tt (-71.2 dBc) is larger than the worst of the seeds (-76.4 dBc; design review B9). HD3 at
  fast (-67.1 dBc) lies inside the model's spread but above the -68 dBc allowance of design review R3,
  where the model's own mean is -68.8 dBc. A single run reads HD2 and HD3 loosely: the fast run before
  the level shift, repeated with only the operating-point guesses changed, moved HD3 by 8 dB (-67.3 dBc
  and -75.4 dBc).
- The peak x1 at slow is 2.41 units against the model's greatest of 2.35. The step testbench measured
  V1 at slow at 0.920 of its tt value against the kit's 0.909 (doc/sizing_photodiode_400m.md), which
  explains 1 % of the 3 %.
- The peak x at fast (5.18 units) lies just below the model's least (5.19).

The DT model takes the measured cells in the repairs of the loop model, which compare these runs
again.

The vcc current of each run agrees with the sum of the operating-point currents of tinsel_qdac and the
loop filter's cells (runs/vce_photodiode_400m.txt and runs/cells_photodiode_400m.txt) plus the 50 uA of
ibias within 0.05 % (6.119 mA, 6.050 mA and 6.169 mA); a test holds it to 2 %. Each peak state is
checked inside the run against ngspice's own maximum and minimum of the same node difference divided
by the volts per unit, to 0.1 %.

## Time step of the block

The sndr testbench takes its tolerances from a study of the block on the schematic at tt. The
comparator follows a recorded pattern of 100 decisions (benches/sndr_study_bits.txt, the first 100 of a
closed-loop run), so that every option set sees the same DAC currents. Its input is taken from two
testbench sources at 50 mV either side of the second integrator's common mode, and the block keeps
its input current, clock and load. Each set is compared with a reference run at reltol 1e-5 and a
5 ps maximum step. A set is accepted when x1, xc and x at every sampling edge stay within 0.01 units
of the reference (0.6 mV at C1, 0.4 mV at C2).

| options | maximum step | core-seconds | per microsecond | time points | x1, xc, x at the edges (units) | largest over the run (units) | accepted |
|---|---|---|---|---|---|---|---|
| reltol=1e-5 chgtol=1e-16 | 5p | 196.2 | 775 | 69673 | reference | reference | |
| reltol=1e-4 chgtol=1e-16 | 100p | 61.9 | 245 | 15615 | 0.0000, 0.0003, 0.0003 | 0.0001, 0.0005, 0.0016 | yes |
| reltol=1e-4 chgtol=1e-16 | 25p | 78.1 | 309 | 21894 | 0.0000, 0.0001, 0.0001 | 0.0001, 0.0003, 0.0013 | yes |
| reltol=1e-3 chgtol=1e-16 | 100p | 11.0 | | stopped early | | | no |
| reltol=1e-3 chgtol=1e-16 method=gear | 100p | 4.9 | | stopped early | | | no |
| reltol=1e-4 chgtol=1e-16 trtol=20 | 100p | 49.3 | 195 | 11708 | 0.0000, 0.0006, 0.0006 | 0.0003, 0.0010, 0.0025 | yes |
| reltol=1e-4 chgtol=1e-16 trtol=20 | 250p | 47.0 | 186 | 10558 | 0.0000, 0.0009, 0.0009 | 0.0003, 0.0025, 0.0029 | yes |
| reltol=1e-4 chgtol=1e-16 trtol=20 klu | 250p | 2.9 | | stopped early | | | no |

Run: `python -m tinsel.sndr steps --bits benches/sndr_study_bits.txt --out build/sndr/steps`,
commit 004636f, 2026-12-20, one core. The core-seconds include the operating-point pass of each run.
reltol 1e-3 stops within the first 10 ns with a time step too small during a clock edge. KLU stops at
once: its operating point needs a `.nodeset` on ibias, and with the `.nodeset` on every node that
the bench gives it, ngspice reports that it is out of memory. The same study on the block before
the level shift in front of Gm2 (commit 9c82878) accepted the same sets, with errors up to 0.0063
units at the edges, ten times larger, which came from reltol rather than the step.

The sndr testbench runs reltol 1e-4 with a 100 ps maximum step and falls back to a 25 ps step if a
run stops early. trtol 20 with a 250 ps step is accepted by the waveforms and costs a quarter less
(half before the level shift), but in the sndr runs at commit ea9e914 it stopped early 257 ns into
the run at tt and 32 ns into the run at slow, so it is not used.

## Run time of the block

One sndr run of the schematic block (4224 cycles, 10.56 us) costs 50 to 57 core-minutes at the
accepted setting (Closed loop of the block). That is 286 to 322 core-seconds per microsecond against
the 57 that design review D4 allows the extracted block. The trace below was taken on earlier cells,
whose runs cost 200 to 223 core-seconds per microsecond. The time was traced with probes (decks not
committed): 250 ns copies (100 cycles) of an early tt deck of this bench, with the same options,
input and operating-point guesses, each option set run beside a baseline on another core, because
the CPU time of one deck moved by ±20 % from run to run on the shared machine while its Newton
iterations did not.

| deck, 250 ns at tt | core-seconds per microsecond | time points | Newton iterations | equations |
|---|---|---|---|---|
| the block, reltol 1e-4, 100 ps | 217 (median of 16 runs, 173 to 249) | 13376 | 55580 | 1124 |
| tinsel_qdac alone, integrator nodes held by sources | 82 to 92 | 13462 | 54575 | 619 |
| the loop filter alone, DAC currents from sources | 24 to 26 | 5037 | 13630 | 530 |
| the block, trtol 20 | 114 to 172 | 10157 | 43356 | 1124 |
| the block, trtol 20 and 250 ps | 139 to 178 | 8909 | 40786 | 1124 |
| the block, KLU with a `.nodeset` on ibias, trtol 20 and 250 ps | 129 to 144 | 8912 | 40244 | 1124 |
| the block, method=gear | 228 to 273 | 16918 | 67969 | 1124 |
| the block, 25 ps | 302 | 19783 | 73904 | 1124 |

The clock edges of the comparator set the time step. tinsel_qdac alone needs as many time points
and iterations as the whole block, and the loop filter alone a quarter of the iterations. Three
quarters of the time goes into evaluating the devices (42 npn13G2, 73 MOSFETs and 29 rppd
resistors), a sixth into factoring the matrix. Every device is evaluated at every time point that
the comparator forces, so the loop filter's 12 npn13G2 and 40 MOSFETs take more than half of the
CPU although they set none of the steps. The default Sparse solver and `.options sparse` give the
same iterations. KLU cuts the factoring time by a third, but its operating point fails without a
`.nodeset` on ibias ("singular matrix" at the clock buffer), and with more than about 75
`.nodeset` lines or with `uic` ngspice stops with "out of memory". Looser settings (reltol 1e-3,
trtol 50, reltol 2e-4 or 3e-4 with trtol 20, the default chgtol) stop with a time step too small 4 ps
to 7 ps into a clock edge, each naming tinsel_int1's CMFB follower. The probes ran on 2026-12-20 with one
ngspice thread each, their core time taken from `/usr/bin/time`.

Three corners of the extracted block would therefore cost far more than CI allows. tinsel_qdac
alone costs 86 core-seconds per microsecond on the schematic, above the 57 allowed for the whole
extracted block, and extraction raised its cost by about 2 times. Taking tinsel_qdac's share of each
iteration (0.42 ms of 1.0 ms) twice and the rest once, the extracted block would need about 1.4 times
the schematic's time per microsecond at the same time points, about 70 to 79 core-minutes a run, and
more if the slower extracted edges add time points.

| part of CI | minutes on 2 cores |
|---|---|
| the plan (design review D4): sndr at three corners in two rounds of 10 core-minutes | 20 |
| sndr at three corners on the schematic, as measured (two rounds) | 101 to 113 |
| sndr at three corners after extraction, estimated (two rounds) | 141 to 159 |
| signoff's startup, powerup and idle benches at three corners, as measured | 44 to 51 |
| `.ci/run` whole, with no sndr bench, as measured | 57 to 67 |

No tolerance or solver setting closes that gap: the cheapest accepted set saves a third to a half and
does not finish every run. The levers left are in the circuit and the flow, and they belong to the
design review (D4 stays open): fewer devices in the comparator and the DAC drive (the step is set
there), a comparator whose clock edges force fewer time points, or a sign-off configuration that
runs the sndr row at tt in CI and the other corners at review, as the Monte Carlo configuration
does.

The last two rows: `.ci/run` on clean clones of commits 4a5b90a and 579e9fa, which differ in
documents and in an argument that no caller passed, with an empty HOME, on two cores of the 8-core
machine (`taskset -c 0,1`) with nothing else running, 2026-12-21. The two runs took 67 and 57
minutes, their spec groups 56 and 48. The nine start-up runs took 92 and 78 core-minutes (380 s to
721 s each; the same run took up to 1.4 times as long in one as in the other), and 51 and 44 minutes
from the first to the last, because the ninth ran alone. The delay bench took 5 minutes, and the
tests, the netlists and records and the layouts the first 10. On this machine that is up to 7
minutes over the hour that CI allows, before any sndr bench is added. The project's CI took 0.64 and
0.71 of the time here in its last two passing runs (1110 s against 29 minutes at commit 8a3efae,
382 s against 9 minutes at commit 768fe12).

## Start-up of the block

The start-up testbench is the sndr testbench (benches/sndr.sp) driven by `python -m tinsel.startup`:
tinsel_pd400 on the schematic, the CML clock with 50 ps edges from 400 ohm on each side, 10 uA of
photocurrent drawn from each input from the start with 0.5 pF and a photodiode junction to ground
and a -6 dBFS sine on top, and 1 pF on each output. Each run ends with 200 cycles at full bias and
prints the largest VCE of every npn13G2 over the whole run and over each of its stretches.

- The bias run (the vce_startup row, signoff's startup bench): vcc at its value and ibias at 50 uA;
  after 100 cycles, while the sine draws more from iinn than from iinp, ibias falls to zero in 5 ns,
  stays there for 200 ns and comes back linearly over 1 us, or in 5 ns.
- The power-up (vce_powerup, the powerup bench): vcc ramped from zero over 2 us, or 10 us, with the
  clock's levels following it; ibias at zero until 200 ns after vcc is up, then rising linearly to
  50 uA over 1 us.
- The idle runs (vce_idle, the idle bench): vcc at its value and ibias at zero in the operating
  point; after 20 cycles ibias rises linearly to 50 uA over 1 us, or in 5 ns.
- The ramps: vcc from zero with ibias and the clock's levels in proportion to vcc.

| run, largest VCE | tt | slow | fast |
|---|---|---|---|
| ibias away for 200 ns, back over 1 us (vce_startup) | 1.29 V (level shift, XQSA) | 1.33 V (Gm2's pair, XQGB) | 1.32 V (comparator's slave latch, XQSH) |
| ibias away for 200 ns, back in 5 ns | 1.29 V (Gm2's pair, XQGB) | 1.26 V (level shift, XQSB) | 1.32 V (comparator's slave latch, XQSH) |
| power-up, 2 us ramp (vce_powerup) | 1.25 V (comparator's master latch, XQMB) | 1.25 V (comparator's master latch, XQMB) | 1.30 V (Gm2's CMFB pair, XQCA) |
| power-up, 10 us ramp |  |  | 1.30 V (Gm2's CMFB pair, XQCA) |
| idle, ibias back over 1 us (vce_idle) | 1.30 V (level shift, XQSB) | 1.33 V (level shift, XQSB) | 1.27 V (Gm2's CMFB pair, XQCA) |
| idle, ibias back in 5 ns (vce_idle) | 1.27 V (Gm2's CMFB pair, XQCB) | 1.29 V (Gm2's CMFB pair, XQCA) | 1.34 V (Gm2's CMFB pair, XQCB) |
| vcc and ibias from zero in 20 ns | 1.93 V (first integrator's CMFB pair, XQCA) | 1.81 V (first integrator's CMFB pair, XQCA) | 1.95 V (first integrator's CMFB pair, XQCA) |
| vcc and ibias from zero in 200 ns | 1.37 V (first integrator's CMFB pair, XQCB) | 1.31 V (level shift, XQSB) | 1.48 V (comparator's preamplifier, XQPB) |
| vcc and ibias from zero in 500 ns | 1.33 V (level shift, XQSB) | 1.30 V (level shift, XQSB) | 1.42 V (Gm2's CMFB pair, XQCB) |
| vcc and ibias from zero in 1 us | 1.31 V (level shift, XQSB) | 1.29 V (level shift, XQSA) | 1.42 V (Gm2's CMFB pair, XQCB) |
| vcc and ibias from zero in 2 us | 1.33 V (level shift, XQSB) | 1.29 V (level shift, XQSB) | 1.41 V (Gm2's CMFB pair, XQCB) |
| vcc and ibias from zero in 10 us |  |  | 1.38 V (Gm2's CMFB pair, XQCB) |

Runs: `make startup`, that is `python -m tinsel.startup --name NAME [--rise T]
[--powerup T | --idle | --ramp T] --corner CORNER`, on the cells of commit 3654409, 2026-12-21, one
core each at the bench's first option set, collected into runs/startup_photodiode_400m.txt at commit
314877a (199 core-minutes for the runs of 20 ns to 1 us ramps and before; the 2 us ramps took 9 to
10 core-minutes each and the 10 us ramp 37). Every run ends with each of its last 100 decisions read
clear of zero and both states inside their windows: the loop is back in normal operation.

With ibias absent every tail is off. The idle line of tinsel_bias then precharges both load diodes
(doc/sizing_integrators.md, Circuits): the first integrator's fixed loads outrun the photocurrent
and Gm2's loads pull x2 up, so x1 and x2 sit near vcc instead of x1 on its clamp, and when ibias
returns Gm2's loads come on with its tails, which keeps x2 near its working level under the
comparator's preamplifier. The dividers on the follower lines and the floors on the first
integrator's CMFB diodes keep the collectors of devices that carry nothing below vcc. So the bias,
power-up and idle rows hold at every corner with 0.16 V or more to spare, as do the power-up with a
10 us ramp at fast and the ramps of 200 ns to 2 us, and of 10 us at fast. A 20 ns ramp with ibias
following vcc puts 1.81 V to 1.95 V on the first integrator's CMFB pair (XQCA) while the supply
rises.

## Overload of the block

The overload testbench is the sndr testbench with the input held at the peak of a +3 dBFS sine (1.41
times full scale) for 400 cycles and then stopped at the 400th sampling edge (`python -m tinsel.sndr
--overload`, `make overload`). It prints the largest VCE of the run, the peak states, and the cycles
after the input stops until both states stay inside their windows (4.35 units of x1, 11.1 units of
xc) and every later block of 32 decisions has a mean within 1/8 of full scale.

| corner | largest VCE | peak x1 | peak xc | recovery | core-seconds |
|---|---|---|---|---|---|
| slow | 1.283 V (comparator, master latch) | 12.5 units | 28.3 units | 20 cycles | 626 |
| fast | 1.345 V (Gm2's pair, XQGB) | 13.1 units | 26.8 units | 21 cycles | 712 |

Runs: `python -m tinsel.sndr --overload --corner CORNER` (as `make overload`), commit beace56 (the
cells of 3654409), 2026-12-21, one core each on the shared machine, at the bench's first option set. In overload x1 runs to about three
times its window and xc to two and a half times, held by the clamps, and every npn13G2 stays below
1.4 V. The loop is back inside both windows with a settled bitstream 20 and 21 cycles after the input
stops.

Before the level shift in front of Gm2 (doc/sizing_integrators.md, Circuits) the run did not reach
its end at slow or at fast (design review B8). As soon as the first integrator left its window, the
second integrator's node fell below its own window, Gm2's cascode entered triode and the Gm2 input
transistor on the high side saturated. At slow its base sat 0.53 V below vcc and its collector 1.32 V
below vcc, a base-collector forward bias of 0.79 V, and the transient stopped with a time step too
small during a clock edge, naming that transistor, its CMFB follower or the first integrator's CMFB
pair. These runs traced the cause:

| run | corner | option sets | where it stopped |
|---|---|---|---|
| input held at +1.41 full scale | slow, fast | both of the bench | 28 ns to 69 ns into the run |
| the same with 60 ps clock edges | slow, fast | both of the bench | 48 ns to 100 ns |
| a +3 dBFS sine, then zero | slow | the bench's three sets at the time, and 12 more: itl4 100, abstol 1e-10 with vntol 1e-5, trtol 20, trtol 1, gear with maxord 2, gear with itl4 100, gear with trtol 1, gmin 1e-15, xmu 0.4, abstol 1e-14 with vntol 1e-7, itl4 50 with xmu 0.4 and trtol 20, reltol 1e-5 | 68 ns to 313 ns |
| a +3 dBFS sine, then zero | fast | the bench's three sets at the time | stopped early (times not kept) |
| a +3 dBFS sine, with 60 ps clock edges | fast | both of the bench | 260 ns and 297 ns |
| a +3 dBFS sine, with testbench limiters of x1 at 0.3 V and x2 at 0.6 V or 0.4 V | slow | the first | 182 ns and 286 ns, the pair saturated (0.71 V) |
| a +3 dBFS sine, with limiters of x1 at 0.2 V and x2 at 0.4 V | slow | the first | ran to its 400 ns end |
| a +3 dBFS sine, with 60 ps clock edges | slow | the first | ran to its end: largest VCE 1.24 V, peaks of 7.4 units (x1) and 26 units (xc) |
| input held at +1.41 full scale, Gm2's cascodes 2 and 4 times wider | slow, fast | both of the bench | 52 ns to 187 ns |
| input held at +1.41 full scale, Gm2's bases behind npn13G2 followers (20 uA, collectors 0.27 V below vcc) | slow, fast | the first | ran to its end: recovery in 20 and 21 cycles, but 1.53 V and 1.64 V of VCE on Gm2's pair |

The runs with 60 ps clock edges and with limiters are diagnostics of the cause, not figures of the
block. The run at slow with a sine and 60 ps edges shows what the clamps allow: x1 reaches 7.4 units
(0.45 V) and xc 26 units, far beyond their windows, and the largest VCE stays at 1.24 V. It read a
recovery of zero cycles, because its sine had come back inside full scale when it stopped, so the
bench now holds the sine's peak until the input stops. Lowering the
first integrator's common mode by 0.14 V (a longer common-mode reference resistor) let the sine run
go past 400 ns at slow, and by 0.08 V it did not, but the DAC1 cascodes keep only 31 mV of headroom at
the window's bottom at slow, so the common mode cannot move that far. Gm2's cascodes two and four times
wider, which lift the pair's collectors by a smaller overdrive, did not let the held-input run go on
either. Runs: `python -m tinsel.sndr
--overload --corner CORNER [--edge 60e-12]`, 2026-12-20, with the held input on the code of commit
135aa21 and with the sine before it, and copies of their decks and netlists with the options,
limiters, cascodes and followers above (`--netlist FILE`; the copies are not committed).

The followers alone, a full Vbe of shift, let the loop recover but moved the stress to the pair's VCE
on the other side (1.53 V and 1.64 V). With the cascode gates 0.35 V below vcc as well, the pair's
VCE in overload falls back under 1.4 V, and at rest the pair runs at 0.66 V to 0.88 V of VCE over the
corners instead of about 0.3 V.
