# Sizing of tinsel_qdac

tinsel_qdac is the feedback path of the second-order modulator: the ECL comparator tinsel_cmp and
five DAC slices (tinsel_dac), two for DAC1 and three for DAC2, all biased from the one ibias input.
We sized these cells by hand, and this note gives the reasons and the design decks' figures.
`tinsel size specs/photodiode_400m.toml` now writes the three netlists from the specification and
the loop file. The device sizes chosen here are named constants in src/tinsel/size.py (`Choices`),
and the values that follow from the specification (the DAC slice counts, the tail widths from the
branch currents) are computed. The generated table doc/sizing_photodiode_400m.md lists both, with
the VCE of every npn13G2 at the three corners.

The comparator keeps the currents of this note at any clock. A specification with a slower clock
(the second specification in tests/cases runs at 200 MHz) gets the same comparator, which is then
faster than it needs to be. Scaling its currents with the clock is left until a block at another
clock is signed off.

The figures below come from the design decks benches/design/op.sp and benches/design/tran.sp, which
src/tinsel/design.py writes and runs on the schematic with ngspice-45 and the IHP SG13G2 corner
libraries (one ngspice thread and one run folder per run). `make design` runs them at tt, slow and
fast and writes the tables to build/design/report.md, and `make design DESIGN_CORNERS=tt` runs one
corner. Every table of the decks was made in one run, named under the table, on two cores.
`tinsel design --netlist FILE` runs the same decks on one netlist in place of cells/, such as
signoff's extraction of tinsel_qdac.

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
  Each cascode source carries a bleed of about 3 uA to vss (XMBP, XMBN, w = 0.4 um, l = 2 um on the
  tail mirror's gate), so the cascode of the side that is off keeps conducting (Off time of the DAC
  outputs, below).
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
collector rose about 0.4 V above the on side's when its current stopped, before the bleeds were
added (0.17 V with them, the DAC pair rows of the Headroom table). The resistor added 10 ps to 12 ps to the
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
| cascode bleeds | XMBP, XMBN in every slice | 10 x 3.2 uA | w = 0.4 um, l = 2 um |

The design sum from vcc is 4.55 mA (ibias itself comes from the testbench source). The DAC tails and
the bleeds are drawn through the DAC outputs, so in the block they come from the integrator loads. The rppd loads
are 375 ohm for the latches (w = 2 um, l = 2.6 um), 600 ohm for the preamplifier (l = 4.4 um),
400 ohm common (l = 2.8 um) and 670 ohm in the drive followers (l = 4.8 um).

| corner | vcc current, static | vcc current, clocked | DAC1 step | DAC2 step | DAC1 off output | latch swing |
|---|---|---|---|---|---|---|
| tt | 4.33 mA | 4.33 mA | 101.7 uA | 152.6 uA | 6.36 uA | 0.293 V |
| slow | 4.34 mA | 4.34 mA | 100.0 uA | 150.0 uA | 5.91 uA | 0.320 V |
| fast | 4.27 mA | 4.27 mA | 103.5 uA | 155.3 uA | 7.58 uA | 0.262 V |

Run: `make design JOBS=2` at commit e854112, 2026-12-20.

Static figures are the mean over the four operating points of a corner (two decisions, two clock
phases) with the DAC outputs at vcc - 0.6 V. Clocked figures are the mean over the measured periods
of the alternating transient at 10 mV beyond the threshold, without output load. A step is the on
output's current minus the off output's, which is the differential full scale of the branch. The off
output carries the bleeds of its slices (3.0 uA to 3.8 uA each), which the on output carries as
well, so they cancel in the step.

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
| XQA, every slice | DAC pair, drvp | 0.62 | 0.79 | 0.52 | 0.72 | 0.74 | 0.89 |
| XQB, every slice | DAC pair, drvn | 0.79 | 0.62 | 0.72 | 0.52 | 0.89 | 0.74 |

Run: `make design JOBS=2` at commit e854112, 2026-12-20.

The largest static VCE is 1.20 V (fast, preamplifier). Devices that carry current keep at least
0.53 V (tt), 0.46 V (slow) and 0.62 V (fast) of VCE. The lowest is always XQMT, the track-side clock
transistor of the master, whose collector follows the lowered preamplifier level. At slow its
base-collector junction is forward biased by 0.48 V at most (85 C). We accept this because the
slow delay shows no penalty. A smaller preamplifier shift would ease it, at the cost of preamplifier
VCE at fast. Lower VCE values in the decks
(0.21 V to 0.34 V) belong to the data pair whose clock transistor is off, which carries no current.

We also solved the operating point with all four DAC outputs at vcc (an integrator railed by
overload) and at vcc - 0.9 V (same run). The DAC pair VCE then spans 0.54 V to 0.91 V and 0.51 V to
0.88 V over the corners, and the slice currents stay within 0.01 % of the values above, so the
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
| tt | none | 1 mV | 79.0 | 80.1 | 79.0 | 80.1 | 3.20 |
| tt | none | 10 mV | 77.2 | 77.2 | 77.2 | 77.2 | 3.09 |
| tt | 1 pF | 1 mV | 78.4 | 79.6 | 78.4 | 79.6 | 3.18 |
| tt | 1 pF | 10 mV | 76.7 | 76.7 | 76.7 | 76.7 | 3.07 |
| slow | none | 1 mV | 98.7 | 100.2 | 98.7 | 100.2 | 4.01 |
| slow | none | 10 mV | 95.1 | 95.2 | 95.1 | 95.2 | 3.81 |
| slow | 1 pF | 1 mV | 97.9 | 99.4 | 97.9 | 99.4 | 3.98 |
| slow | 1 pF | 10 mV | 94.4 | 94.5 | 94.4 | 94.5 | 3.78 |
| fast | none | 1 mV | 61.8 | 62.6 | 61.8 | 62.6 | 2.50 |
| fast | none | 10 mV | 61.4 | 61.4 | 61.4 | 61.4 | 2.46 |
| fast | 1 pF | 1 mV | 61.4 | 62.1 | 61.4 | 62.1 | 2.48 |
| fast | 1 pF | 10 mV | 61.0 | 61.0 | 61.0 | 61.0 | 2.44 |

Run: `make design JOBS=2` at commit e854112, 2026-12-20.

The earlier output of each pair (the one turning off) settles 15 ps to 24 ps sooner (60 ps at tt,
75 ps at slow and 47 ps at fast, at 1 mV with 1 pF). The output turning on is later, because its
cascode source must fall about 0.17 V from the level that its bleed holds before the cascode carries
the tail. Before the bleeds were added that fall was about 0.4 V, and the turning-on output came 35 ps
to 42 ps after the other. Both DAC branches hang on the same drive nodes, so their edges agree to
0.1 ps. The 1 pF output load moves every edge by less than 1 ps, so the output buffer keeps the
user's load out of the loop as intended.

The largest VCE over the whole transient, any HBT, either overdrive, is 1.27 V at tt, 1.28 V at slow
(XQMA, master track) and 1.33 V at fast (XQST, slave clock, track side), same run. The transient
peaks sit 0.12 V to 0.15 V above the static values. They occur at the clock edges, where the common
emitter of a pair dips while the collector of the turning-on side is still high.

## Off time of the DAC outputs

Each cascode source of a DAC slice carries a bleed of about 3 uA to vss, so the cascode of the side
that is off keeps conducting and its source sits at vcc minus the cascode's Vgs at the bleed current
(2.295 V at tt). That level is reached within a fraction of a period after the side turns off, so the
output that turns on next finds the same level whatever the data did before.

Without the bleeds the cascode source of the off side floated up, charged through the cascode's
subthreshold current, by about 20 mV for each doubling of the off time, and it was still rising after
16 periods. The output that turned on next had to pull it down first, so its edge came 9 ps to 14 ps
later after 16 equal decisions than after one, and 16 ps to 25 ps later after a long hold on the
schematic (22 ps to 43 ps on the extracted cell), while the turn-off edge did not move. The loop saw
the difference as an error at its input that noise shaping does not suppress (design review B4).

The tables give the turn-on edge of DAC1 after one and sixteen equal decisions at 20 mV and after a
decision held since the operating point (long), with 1 pF on the bitstream outputs, without and with
the bleeds. The long hold sets the latch outputs by `.ic` from the held decision, as the delay
testbench does. The extracted netlist is signoff's extraction of each layout
(`signoff extract signoff/photodiode_400m.toml tinsel_qdac`).

Schematic, ps after the sampling edge:

| corner | equal decisions before | without bleeds, to + | to - | with bleeds, to + | to - | with bleeds, turning off |
|---|---|---|---|---|---|---|
| tt | 1 | 93.4 | 93.5 | 76.8 | 76.8 | 57.0 |
| tt | 16 | 105.0 | 105.0 | 76.7 | 76.7 | 57.0 |
| tt | long | 113.8 | 113.8 | 76.8 | 76.8 | 57.2 |
| slow | 1 | 113.0 | 112.9 | 94.3 | 94.3 | 69.8 |
| slow | 16 | 127.0 | 127.0 | 94.2 | 94.2 | 69.8 |
| slow | long | 129.2 | 129.2 | 94.4 | 94.4 | 70.0 |
| fast | 1 | 76.4 | 76.4 | 61.1 | 61.1 | 46.0 |
| fast | 16 | 85.2 | 85.2 | 61.1 | 61.1 | 45.9 |
| fast | long | 101.6 | 101.6 | 61.2 | 61.2 | 46.1 |

Extracted tinsel_qdac, ps after the sampling edge:

| corner | equal decisions before | without bleeds, to + | to - | with bleeds, to + | to - | with bleeds, turning off, to + | to - |
|---|---|---|---|---|---|---|---|
| tt | 1 | 198.5 | 203.2 | 185.0 | 184.2 | 151.3 | 141.7 |
| tt | 16 | 212.8 | 222.0 | 184.8 | 183.9 | 151.2 | 141.4 |
| tt | long | 224.6 | 239.1 | 185.0 | 184.1 | 151.4 | 141.7 |
| slow | 1 | 231.0 | 236.7 | 216.9 | 216.6 | 175.7 | 166.0 |
| slow | 16 | 248.7 | 259.8 | 216.6 | 216.3 | 175.6 | 165.9 |
| slow | long | 252.9 | 267.2 | 216.9 | 216.6 | 175.8 | 166.1 |
| fast | 1 | 167.7 | 171.4 | 154.4 | 153.0 | 128.6 | 119.2 |
| fast | 16 | 178.6 | 185.8 | 154.3 | 152.8 | 128.4 | 118.9 |
| fast | long | 199.1 | 214.1 | 154.5 | 153.0 | 128.6 | 119.1 |

Runs: with the bleeds, `make design JOBS=2` (schematic) at commit e854112 and `tinsel design --corners
tt,slow,fast --parts history --histories 1,16,long --netlist build/b4/ext_shield/tinsel_qdac.spice`
(extraction written by `signoff extract signoff/photodiode_400m.toml tinsel_qdac --to build/b4/ext_shield`)
at commit dd36214; without them, the same two commands on the cells of commit 49aa5f0 with the decks
of commit 13b7b67; 2026-12-20.

With the bleeds the turn-on edges of the three histories agree within 0.2 ps on the schematic and
within 0.3 ps in each direction on the extracted cell at every corner, against the 2.5 ps that design
review B4 allows. The cascode source before the edge is the same after every history to 1 mV
(2.294 V at tt, 1.962 V at slow and 2.631 V at fast). On the extracted cell the two directions of the
turn-on edge now differ by at most 1.5 ps, where they differed by 4 ps to 15 ps without the bleeds,
so much of the edge skew of design review B6 came from the same floating node. The turn-off edges
differ by 9.5 ps between the directions in the present layout, which B6 keeps open.

The first layout with the bleeds put the tail mirror's gate line (ibias, vbn in the cells) beside
drvn over about 100 um of Metal4 and Metal3 in tinsel_qdac, 61 fF against 9 fF beside drvp. Each
decision then kicked the gate of every DAC tail in the direction of the decision, the new on current
settled over about five periods, and the turn-on edges of the extracted cell still moved by 1.6 ps
with the history. In the closed loop this was an even error of the DAC that gave HD2 of -43 dBc to
-45 dBc (design review B7). The router now runs every bias net between the vcc and vss columns and
trunks, which leaves 1.1 fF beside drvp and 1.4 fF beside drvn.

The bleeds move the turn-on edge 15 ps to 40 ps earlier on the schematic, because the cascode source
has less to fall. Their cost is small:

- Current: ten bleeds of 3.0 uA to 3.8 uA over the corners (32 uA at tt), drawn through the DAC
  outputs. In the block the integrator loads carry them with the DAC tails.
- Noise: the two bleeds of a slice add their own noise to the differential output, while the noise
  that the shared reference puts in them is common to both outputs. benches/dac_tail_noise.sp gives
  1.21 nA rms in band for one bleed at tt (gm = 11.8 uS at 3.18 uA; the white part by hand,
  4kT (2/3) gm over 293 kHz to 6.25 MHz, is 0.88 nA, and flicker noise makes up the rest). The DAC1
  noise of doc/eld_study.md (Noise and jitter) rises from -73.72 dBFS to -73.60 dBFS at tt, from
  -73.61 dBFS to -73.50 dBFS at slow and from -74.13 dBFS to -73.98 dBFS at fast. Runs:
  `ngspice -b benches/dac_tail_noise.sp` (tt) and copies with the mos_ss section at 85 C and the
  mos_ff section at -40 C, commit e854112, 2026-12-20.
- Headroom: the off collector sits lower, so the DAC pair's largest VCE falls from 1.12 V to 0.89 V
  at fast (Headroom table).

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
| tt | 79.2 ps | 76.4 ps | 3.17 % | 1.28 V | 4.33 mA |
| slow | 99.1 ps | 94.2 ps | 3.96 % | 1.28 V | 4.34 mA |
| fast | 61.9 ps | 60.7 ps | 2.48 % | 1.33 V | 4.27 mA |
| tt, 10 mismatch samples | 78.7 to 82.7 ps | 76.1 to 80.4 ps | 3.15 % to 3.31 % | 1.27 V to 1.30 V | 4.21 mA to 4.42 mA |

Runs: `signoff sim signoff/photodiode_400m.toml delay --schematic --samples 0` for the corners and
`signoff sim signoff/photodiode_400m.toml delay --schematic --corner tt --samples 10` for the
mismatch samples, commit e854112, 2026-12-20. The thresholds are 3.64 mV at tt, 3.36 mV at slow and
4.08 mV at fast, and the mismatch samples move them by 4.6 mV (one sigma). Rise and fall agree to
0.01 ps at every corner. The testbench reads the long-hold case, which with the bleeds lies within
0.4 ps of the alternating input of the decks with the same load (19 ps to 20 ps later before the
bleeds, commit 3b84f31). The extracted figures are signoff's and are given in doc/budget.md.

## The two delay questions

This section traces the first sizing's figures, before the cascode bleeds were added.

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
