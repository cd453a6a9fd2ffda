# Sizing of tinsel_qdac

tinsel_qdac is the feedback path of the second-order modulator: the ECL comparator tinsel_cmp and
five DAC slices (tinsel_dac), two for DAC1 and three for DAC2, all biased from the one ibias input.
We sized these cells by hand. `tinsel size` comes later and must reproduce or replace this table.

The figures below come from the design decks benches/design/op.sp and benches/design/tran.sp, which
src/tinsel/design.py writes and runs on the schematic with ngspice-45 and the IHP SG13G2 corner
libraries (one ngspice thread and one run folder per run). `make design` runs them at tt, slow and
fast and writes the tables to build/design/report.md, and `make design DESIGN_CORNERS=tt` runs one
corner. Every table of the decks was made in one run, named under the table. It took 5.5 minutes on
six cores (23 core-minutes). Earlier runs at commit 3acf811, on a clean clone and in the work tree,
gave the same tables apart from the held decisions, whose input pattern was corrected after them.

## Design

The comparator is a preamplifier followed by a master and a slave ECL latch. Each latch is a track
pair and a cross-coupled hold pair on a clock pair, with rppd loads to vcc. The data pairs take their
bases straight from the collectors above them, so only the clock pairs sit one level lower. The CML
clock (clkp, clkn) reaches the clock pairs through two emitter followers, and each follower drives
both latches with opposite phase. The sampling edge is clkp rising: the master holds and the slave
becomes transparent, so the slave output (outp, outn) changes once per period (nrz).

- The preamplifier loads meet in a shared 400 ohm resistor to vcc. It lowers both collectors by
  0.2 V, which keeps the input pair inside the VCE window with the input common mode at vcc - 0.6 V.
  The master track pair inherits the lower level, which costs its clock transistor some VCE (see
  Headroom).
- The slave outputs drive two emitter followers. Each follower emitter reaches the DAC drive node
  (drvp, drvn) through a 670 ohm rppd, so the drive sits one Vbe plus 0.2 V below the slave output.
- The slave outputs also drive a CML output buffer (XQBA, XQBB, 800 uA, 375 ohm loads), whose
  collectors are the bitstream outputs outp and outn. A user's load on the bitstream therefore stays
  outside the loop. The outputs may carry at most 1 pF each, and the delay testbench applies that load.
- A DAC slice is an npn13G2 pair on a 50 uA sg13_hv_nmos tail. Both collectors are held by
  sg13_hv_nmos cascodes whose gates are tied to vcc, and the cascode drains are the current outputs.
- All tails are sg13_hv_nmos with l = 1 um, mirrored from the diode-connected reference
  (w = 4 um, l = 1 um) that carries ibias in tinsel_qdac. The DAC tails have one 4 um finger like the
  reference, and the larger tails use fingers of 10 um to 16 um, which keeps the extracted netlist
  small. The mirror ratio of the wide fingers is about 3 % below the drawn width ratio. Every HBT is npn13G2 with Nx = 1.

The DAC drive is lower than the planned one Vbe on purpose. With its body at vss, the cascode
source sits about 2 V above the body, and the body effect raises its Vgs at 50 uA to 1.03 V to
1.25 V (w = 40 um down to 4 um). With the gate at vcc, which is as high as any gate in the cell can go,
the HBT collector therefore sits at least 1.03 V below vcc. With the DAC emitters only two Vbe below
vcc, the on transistor had 0.44 V of VCE at tt and less at slow (first version of the decks). The 0.2 V
drop in the follower emitter moves the whole slice down and leaves room for the off collector, whose
cascode floats up by about 0.4 V when its current stops. The resistor added 10 ps to 12 ps to the
loop delay at tt and fast. The mirror error, the cascode Vgs, the first VCE and the delay cost of the resistor
in this section come from the first version of the decks, which was not kept, and `make design` does
not repeat them.

## Branch currents

| branch | devices | design | mirror |
|---|---|---|---|
| reference | XMREF | 50 uA from ibias | w = 4 um, ng = 1 |
| clock buffer | XQCP, XQCN | 2 x 400 uA | w = 32 um, ng = 2 |
| preamplifier | XQPA, XQPB | 500 uA | w = 40 um, ng = 4 |
| master latch | XQMA to XQMH | 800 uA | w = 64 um, ng = 4 |
| slave latch | XQSA to XQSH | 800 uA | w = 64 um, ng = 4 |
| DAC drive followers | XQDP, XQDN | 2 x 300 uA | w = 24 um, ng = 2 |
| output buffer | XQBA, XQBB | 800 uA | w = 64 um, ng = 4 |
| DAC1 | 2 slices | 2 x 50 uA | w = 4 um, ng = 1 each |
| DAC2 | 3 slices | 3 x 50 uA | w = 4 um, ng = 1 each |

The design sum from vcc is 4.55 mA (ibias itself comes from the testbench source). The rppd loads
are 375 ohm for the latches (w = 2 um, l = 2.6 um), 600 ohm for the preamplifier (l = 4.4 um),
400 ohm common (l = 2.8 um) and 670 ohm in the drive followers (l = 4.8 um).

| corner | vcc current, static | vcc current, clocked | DAC1 on current | DAC2 on current | latch swing |
|---|---|---|---|---|---|
| tt | 4.33 mA | 4.33 mA | 101.7 uA | 152.6 uA | 0.293 V |
| slow | 4.34 mA | 4.34 mA | 100.0 uA | 150.0 uA | 0.320 V |
| fast | 4.27 mA | 4.27 mA | 103.6 uA | 155.3 uA | 0.262 V |

Run: `make design JOBS=6` on a clean clone of commit 60b8726, 2026-12-19.

Static figures are the mean over the four operating points of a corner (two decisions, two clock
phases) with the DAC outputs at vcc - 0.6 V. Clocked figures are the mean over the measured periods
of the alternating transient at 10 mV beyond the threshold, without output load. The output of a
branch that is off leaks 0.3 nA (fast) to 8 nA (slow, DAC2).

## Headroom

The operating points hold the clock still in each phase with the comparator in each decision. A plain
operating point lands on either state of the holding latch or on its metastable point. The deck
therefore first runs 10 ns of transient with the clock held and the latch outputs set by `.ic`
(settle.sp), and then solves the operating point with every node set by `.nodeset` from the last
point of that transient (op.sp). The input is 20 mV, the comparator input and DAC output common modes
are vcc - 0.6 V. Each entry is the larger VCE of the two clock phases for that decision, in volts.

| device | role | tt + | tt - | slow + | slow - | fast + | fast - |
|---|---|---|---|---|---|---|---|
| XQCP, XQCN | clock followers | 1.14 | 1.14 | 1.10 | 1.10 | 1.18 | 1.18 |
| XQPA | preamplifier, inp | 1.02 | 1.11 | 0.95 | 1.03 | 1.10 | 1.20 |
| XQPB | preamplifier, inn | 1.11 | 1.02 | 1.03 | 0.95 | 1.20 | 1.10 |
| XQMA | master track | 0.90 | 1.15 | 0.90 | 1.13 | 0.91 | 1.16 |
| XQMB | master track | 1.15 | 0.90 | 1.13 | 0.90 | 1.16 | 0.91 |
| XQMC | master hold | 0.57 | 0.87 | 0.52 | 0.84 | 0.64 | 0.91 |
| XQMD | master hold | 0.87 | 0.57 | 0.84 | 0.52 | 0.91 | 0.64 |
| XQMT | master clock, track side | 0.83 | 0.83 | 0.75 | 0.75 | 0.92 | 0.92 |
| XQMH | master clock, hold side | 1.11 | 1.11 | 1.05 | 1.05 | 1.18 | 1.18 |
| XQSA | slave track | 0.57 | 0.87 | 0.52 | 0.84 | 0.64 | 0.91 |
| XQSB | slave track | 0.87 | 0.57 | 0.84 | 0.52 | 0.91 | 0.64 |
| XQSC | slave hold | 0.57 | 0.87 | 0.52 | 0.84 | 0.64 | 0.91 |
| XQSD | slave hold | 0.87 | 0.57 | 0.84 | 0.52 | 0.91 | 0.64 |
| XQST | slave clock, track side | 1.11 | 1.11 | 1.05 | 1.05 | 1.18 | 1.18 |
| XQSH | slave clock, hold side | 1.13 | 1.13 | 1.10 | 1.10 | 1.18 | 1.18 |
| XQDP | DAC drive follower | 0.83 | 1.12 | 0.79 | 1.11 | 0.88 | 1.14 |
| XQDN | DAC drive follower | 1.12 | 0.83 | 1.11 | 0.79 | 1.14 | 0.88 |
| XQBA | output buffer, outn | 0.57 | 0.87 | 0.51 | 0.84 | 0.64 | 0.91 |
| XQBB | output buffer, outp | 0.87 | 0.57 | 0.84 | 0.51 | 0.91 | 0.64 |
| XQA, every slice | DAC pair, drvp | 0.63 | 1.02 | 0.53 | 0.96 | 0.75 | 1.12 |
| XQB, every slice | DAC pair, drvn | 1.02 | 0.63 | 0.96 | 0.53 | 1.12 | 0.75 |

Run: `make design JOBS=6` on a clean clone of commit 60b8726, 2026-12-19.

The largest static VCE is 1.20 V (fast, preamplifier). Devices that carry current keep at least
0.53 V (tt), 0.46 V (slow) and 0.62 V (fast) of VCE. The lowest is always XQMT, the track-side clock
transistor of the master, whose collector follows the lowered preamplifier level. At slow its
base-collector junction is forward biased by 0.48 V at most (85 C). We accept this because the
slow delay shows no penalty. A smaller preamplifier shift would ease it, at the cost of preamplifier
VCE at fast. Lower VCE values in the decks
(0.21 V to 0.34 V) belong to the data pair whose clock transistor is off, which carries no current.

We also solved the operating point with all four DAC outputs at vcc (an integrator railed by
overload) and at vcc - 0.9 V (same run). The DAC pair VCE then spans 0.55 V to 1.13 V and 0.51 V to
0.99 V over the corners, and the slice currents stay within 0.01 % of the values above, so the
cascodes hold the HBT collectors. Below about vcc - 0.9 V the cascode leaves saturation and the on HBT loses VCE, so the
integrator clamps must keep the DAC outputs above that level.

## Loop delay

The transient deck (tran.sp) uses a 400 MHz clock from vcc to vcc - 0.3 V with 30 ps edges and holds
the DAC outputs with ideal sources at vcc - 0.6 V. The input alternates sign every period, changing
0.2 ns after each sampling edge, so each edge makes the comparator flip. The first six periods run
at +-20 mV to settle the self-heating of the latches, and the last four edges are measured. The delay
runs from the 50 % point of the rising clkp edge to the 50 % point of each output current step (the
current through the holding source). Each run is made without a load on the bitstream outputs, as
the first sizing was, and again with the 1 pF of the datasheet.

The threshold is the smallest alternating amplitude at which every measured decision flips, found
by eight bisection steps from 0 to 5 mV. It is 1.09 mV at tt, 1.23 mV at slow and 0.96 mV at fast
without load (1.11 mV, 1.29 mV and 0.98 mV with 1 pF). The schematic has no mismatch, so this is
hysteresis. It comes from the self-heating of the latch transistors, which favours the last
decision. After a long run of equal decisions it grows to 3.4 mV to 4.1 mV (delay testbench below).
Against the 125 mV quantizer step at the comparator input (see C2 below) it is 1 % to 3 %.

Later output of each branch in ps (i1p or i1n, i2p or i2n), for a decision to + and to -, at the
threshold plus the overdrive:

| corner | load | overdrive | DAC1 to + | DAC1 to - | DAC2 to + | DAC2 to - | worst, % of Ts |
|---|---|---|---|---|---|---|---|
| tt | none | 1 mV | 95.5 | 96.7 | 95.5 | 96.7 | 3.87 |
| tt | none | 10 mV | 93.9 | 93.9 | 93.9 | 93.9 | 3.76 |
| tt | 1 pF | 1 mV | 95.0 | 96.1 | 95.0 | 96.1 | 3.84 |
| tt | 1 pF | 10 mV | 93.4 | 93.4 | 93.4 | 93.4 | 3.74 |
| slow | none | 1 mV | 117.2 | 118.7 | 117.2 | 118.7 | 4.75 |
| slow | none | 10 mV | 113.7 | 113.8 | 113.7 | 113.8 | 4.55 |
| slow | 1 pF | 1 mV | 116.4 | 117.9 | 116.4 | 117.9 | 4.72 |
| slow | 1 pF | 10 mV | 113.0 | 113.1 | 113.0 | 113.1 | 4.52 |
| fast | none | 1 mV | 77.0 | 77.7 | 77.0 | 77.7 | 3.11 |
| fast | none | 10 mV | 76.7 | 76.6 | 76.7 | 76.6 | 3.07 |
| fast | 1 pF | 1 mV | 76.6 | 77.3 | 76.6 | 77.3 | 3.09 |
| fast | 1 pF | 10 mV | 76.3 | 76.3 | 76.3 | 76.3 | 3.05 |

Run: `make design JOBS=6` on a clean clone of commit 60b8726, 2026-12-19.

The earlier output of each pair (the one turning off) settles 35 ps to 42 ps sooner (61 ps at tt,
76 ps at slow and 48 ps at fast, at 1 mV with 1 pF). The output turning on is later, because its
cascode source must fall about 0.4 V before the cascode conducts. Both DAC branches hang on the same
drive nodes, so their edges agree to 0.1 ps. The 1 pF output load moves every edge by less than 1 ps,
so the output buffer keeps the user's load out of the loop as intended.

The largest VCE over the whole transient, any HBT, either overdrive, is 1.27 V at tt and slow
(XQMA, master track) and 1.33 V at fast (XQST, slave clock, track side), same run. The transient
peaks sit 0.12 V to 0.15 V above the static values. They occur at the clock edges, where the common
emitter of a pair dips while the collector of the turning-on side is still high.

## Off time of the DAC outputs

The output that turns on is late by a different amount after each history. While an output is off,
its cascode source (colp or coln of tinsel_dac) floats up, charged by the leakage of the off HBT and
the cascode, and the longer it floats the further it must fall before the cascode conducts again.
The table gives the edges of a flip after a number of equal decisions at 20 mV, with 1 pF on the
outputs, and the level of that cascode source (first DAC1 slice) just before the edge.

| corner | equal decisions before | DAC1 turning on, to + | to - | DAC1 turning off | cascode source |
|---|---|---|---|---|---|
| tt | 1 | 93.4 | 93.5 | 58.1 | 2.398 V |
| tt | 2 | 96.6 | 96.6 | 58.1 | 2.420 V |
| tt | 4 | 99.5 | 99.5 | 58.1 | 2.440 V |
| tt | 8 | 102.3 | 102.3 | 58.1 | 2.459 V |
| tt | 16 | 105.0 | 105.0 | 58.1 | 2.477 V |
| slow | 1 | 113.0 | 112.9 | 70.9 | 2.072 V |
| slow | 2 | 116.9 | 116.8 | 70.9 | 2.097 V |
| slow | 4 | 120.5 | 120.4 | 70.9 | 2.121 V |
| slow | 8 | 123.9 | 123.9 | 70.8 | 2.143 V |
| slow | 16 | 127.0 | 127.0 | 70.8 | 2.162 V |
| fast | 1 | 76.4 | 76.4 | 47.3 | 2.727 V |
| fast | 2 | 78.7 | 78.7 | 47.3 | 2.745 V |
| fast | 4 | 81.0 | 81.0 | 47.3 | 2.761 V |
| fast | 8 | 83.1 | 83.1 | 47.3 | 2.776 V |
| fast | 16 | 85.2 | 85.2 | 47.3 | 2.791 V |

Run: `make design JOBS=6` on a clean clone of commit 60b8726, 2026-12-19.

Each doubling of the off time raises the node by about 20 mV and delays the turn-on edge by 2 ps to
4 ps, and the node is still rising after 16 periods.

After a hold that is long against the leakage time constant (the delay testbench below, at 1 mV), the
turn-on edge reaches 114.8 ps at tt, 137.5 ps at slow and 95.8 ps at fast. It then lags the turn-off
edge by 19 ps more than after a single period off, at every corner. The turn-off edge does not move
with the history. The DAC1 pulse therefore depends on the
data history, by up to 0.8 % of Ts, and the loop sees the difference as an error at its input
that noise shaping does not suppress. The loop_delay rows read the slowest case. The cost in SNDR
and a fix (a bleed current or a clamp on each cascode source) are open in the design review (B4).

## C2 and the DAC2 slice count

With per-side capacitances and differential currents, the inner-to-outer coefficient ratio is
k1/k2 = I_DAC2 C1 / (I_DAC1 Gm2 Ts). We assume C1 = 2 pF per side and Gm2 = 0.8 mS (differential
output current over differential input voltage), so Gm2 Ts / C1 = 1. The outer coefficient k2 = 1
then sets the first integrator's unit at I_DAC1 Ts / C1 = 125 mV, and k1 = 1.5 of the
double-integration loop -1.5/s - 1/s^2 (eq. (16) of Excess Loop Delay in Continuous-Time
Delta-Sigma Modulators) needs I_DAC2 = 150 uA, which is three slices.

C2 only scales the comparator input, because the quantizer has one bit. We choose C2 = 2 pF per side,
so the second integrator's unit is (I_DAC2 / 1.5) Ts / C2 = 125 mV. A state of three units keeps
the comparator input within +-0.375 V differential around vcc - 0.6 V. By hand, the preamplifier
then keeps about 0.7 V of VCE on its on side and about 1.1 V on its off side, but this range was not
simulated. The exact DAC2 current follows from the pulse-set
study, which includes the delay compensation. It will change the slice count, not the slice.

## Common modes

| node | level | limits |
|---|---|---|
| DAC outputs (i1p, i1n, i2p, i2n) | vcc - 0.6 V | vcc - 0.9 V to vcc |
| comparator input (inp, inn) | vcc - 0.6 V (the C2 common mode) | preamplifier VCE at most 1.4 V |
| clock (clkp, clkn) | vcc high, vcc - 0.3 V low | |

## Ports

tinsel_qdac:

| port | direction | description |
|---|---|---|
| vcc | supply | 3.3 V |
| vss | supply | ground and substrate |
| ibias | input | 50 uA reference current into the cell |
| inp, inn | input | comparator input voltage |
| clkp, clkn | input | CML clock, sampling on clkp rising |
| outp, outn | output | bitstream at CML levels from the output buffer, vcc high, vcc - 0.3 V low, at most 1 pF each |
| i1p, i1n | output | DAC1 current, 100 uA sunk into i1p while outp is high, into i1n otherwise |
| i2p, i2n | output | DAC2 current, 150 uA, same polarity as DAC1 |

tinsel_cmp:

| port | direction | description |
|---|---|---|
| vcc, vss | supply | |
| vbn | input | gate of the ibias reference, for the tail mirrors |
| inp, inn | input | comparator input |
| clkp, clkn | input | CML clock |
| outp, outn | output | bitstream from the output buffer |
| drvp, drvn | output | DAC drive, one Vbe plus 0.2 V below the slave outputs |

tinsel_dac:

| port | direction | description |
|---|---|---|
| vcc, vss | supply | vcc also biases the cascode gates |
| vbn | input | gate of the ibias reference, for the 50 uA tail |
| drvp, drvn | input | drive from tinsel_cmp |
| ioutp, ioutn | output | cascode drains, 50 uA sunk into ioutp while drvp is high |

## Simulation notes

- Some transients stop on "Timestep too small" at a clock edge, reported at the clock follower
  XQCP, and the same deck passes with other tolerances. The transient decks therefore reuse the
  delay testbench's fixed list of option sets (chgtol = 1e-16 first, then xmu = 0.4, then a 2 ps
  maximum step) and rerun a deck that stopped with the next set. Every deck kept from the run above
  passed with the first set.
- The operating points converge without rshunt, because every node starts from the settling
  transient.
- `make design` at three corners costs 23 core-minutes, most of it in the threshold searches. The
  testbenches set one thread, and doc/budget.md gives the run time of the extracted cell.
- Not run here: the Monte Carlo of the sndr row, and any check of the DAC2 value against the
  pulse-set study.

## Delay testbench

The sign-off testbench benches/delay.sp measures the same edges by another method. Its operating
point is solved with the master latch holding and its outputs set by `.ic` from the previous
decision, so that decision has been held since long before the run. The clock's first falling edge
comes 0.235 ns into the run, and the edge under test is the second sampling edge. The input steps
one period before it, and each bitstream output carries 1 pF. The threshold of each direction is
searched inside the run, first by bisection down to a 1 mV window and then by regula falsi on the
regeneration speed of the master latch (Budget, Run time of the delay testbench). Each DAC output
is timed on its own and the later output of a branch counts. On the schematic it gives:

| corner | latest edge, 1 mV | latest edge, 10 mV | loop delay | largest VCE | vcc current |
|---|---|---|---|---|---|
| tt | 114.8 ps | 112.2 ps | 4.59 % | 1.28 V | 4.33 mA |
| slow | 137.5 ps | 132.8 ps | 5.50 % | 1.28 V | 4.34 mA |
| fast | 95.8 ps | 94.7 ps | 3.83 % | 1.33 V | 4.27 mA |
| tt, 10 mismatch samples | 115.0 to 121.3 ps | 112.2 to 117.4 ps | 4.60 % to 4.85 % | 1.27 V to 1.30 V | 4.21 mA to 4.42 mA |

Runs: `signoff sim signoff/photodiode_400m.toml delay --schematic --samples 0` for the corners and
`signoff sim signoff/photodiode_400m.toml delay --schematic --corner tt --samples 10` for the
mismatch samples, commit 3b84f31, 2026-12-19. The thresholds are 3.64 mV at tt, 3.36 mV at slow and
4.08 mV at fast, and the mismatch samples move them by 4.6 mV (one sigma). Rise and fall agree to
0.01 ps at every corner. The testbench reads the long-hold case, 19 ps to 20 ps later than the
alternating input of the decks with the same load. The extracted figures are signoff's and are given in doc/budget.md.

## The two delay questions

The first sizing found that the delay testbench read 20 ps later than the alternating-input decks at
slow (4 ps at tt and fast), and that the testbench timed the turning-on output at slow 16 ps later
rising than falling on a symmetric schematic. Both come from the off time of the output that turns
on. The table splits each edge at slow, 1 mV beyond each method's own threshold.

| method | output load | history of the output turning on | turning off | turning on |
|---|---|---|---|---|
| decks, alternating | none | off for one period | 77.2 | 118.7 |
| decks, alternating | 1 pF | off for one period | 76.3 | 117.9 |
| testbench before the fix, rising | 1 pF | off for 5 ns after an operating point with the output on | 76.5 | 122.0 |
| testbench before the fix, falling | 1 pF | off since the operating point | 76.4 | 137.8 |
| testbench after the fix, both | 1 pF | off since the operating point | 76.0 | 137.5 |

Runs: the decks as above; the testbench with `signoff sim signoff/photodiode_400m.toml delay
--schematic --corner slow --samples 0`, before the fix at commit 98d0cf4 and after it at commit
3b84f31, split into turning-on and turning-off outputs with `tinsel design --testbench FOLDER` (the
run's folder under build/signoff), 2026-12-19.

- The output load adds nothing (the 1 pF rows are 1 ps earlier), and the threshold reference adds
  nothing either, because the comparator's own part, the turning-off edge, agrees within 1 ps
  between the methods although their thresholds differ (1.29 mV against 4.05 mV).
- The whole 20 ps is the off time. The decks turn each output on after one period off. The
  testbench's falling run turned on an output that had been off since the operating point.
- The rising run was faster because the operating point had put the slave latch in the high state,
  against the held decision. Its output then turned off at the first clock edge and had floated for
  only 5 ns at the edge under test. At tt the operating point sat on the metastable point of the
  slave latch, so both directions turned on an output that had floated for about 5 ns, and the
  testbench read 99.6 ps in both directions instead of the 114.8 ps of a long hold. Both operating
  points were seen by printing the slave latch outputs and the cascode sources in a copy of the
  testbench before the fix, which is not committed.

The testbench measured the right quantity but from an operating point that chance decided, so it
has been fixed at the cause. The operating point is now solved with the master latch holding, its
outputs set by `.ic` from the previous decision, and the first sampling edge comes one period later.
Both directions then start from a long run of equal decisions, the slowest case, and rise and fall
agree at every corner (tests in tests/test_delay.py cover the deck and the latch node names).
