# Excess loop delay study

## Eq. (38) recomputed

Section VII-C of the ELD paper compensates the delay of the double-integration loop (Fig. 8) with a
third feedback, an hrz branch k_h1 into the second integrator beside the nrz branches k_n2 and
k_n1, and prints the coefficients that should return eq. (7) at any delay as eq. (38). We solved the
same three delayed branches with `solve` (src/tinsel/transforms.py), which matches the sampled
pulse response of the branches to the impulse response of eq. (7).

| delay (Ts) | printed k_n2, k_n1, k_h1 | recomputed k_n2, k_n1, k_h1 | numerator of the printed set over z (z - 1)^2 |
|---|---|---|---|
| 0.1 | -1.01005, -2.45422, 1.54467 | -1.00000, -3.15000, 3.10000 | -2 z^2 + 0.904045 z + 0.0859045 |
| 0.25 | -1.06452, -2.99798, 2.19153 | -1.00000, -3.37500, 3.25000 | -2 z^2 + 0.767137 z + 0.168347 |
| 0.35 | -1.13049, -3.29507, 2.53741 | -1.00000, -3.52500, 3.35000 | -2 z^2 + 0.67357 z + 0.195937 |

The table was printed by `.venv/bin/python -m tinsel.paper` at commit 4f8f0a6 on 2026-12-19. That
command is now `python -m tinsel.study eq38`, which printed the same table at commit d6e0be2 on
2026-12-20.

Eq. (7) over z (z - 1)^2 has the numerator -2 z^2 + z. The printed set keeps the z^2 term but not
the other two, so it does not return eq. (7) at any of the three delays, and a loop built with it
keeps a third-order H(z). The recomputed set returns eq. (7) exactly. Solved symbolically from eqs.
(17), (18) and (36) with sympy, it is k_n2 = -1, k_n1 = -(3 + 1.5 delay) and k_h1 = 3 + delay for 0
< delay <= 0.5 (both in tests/test_loop.py). At zero delay the nrz and hrz branches into the second
integrator are linearly dependent, and `solve` returns the least-norm solution of the consistent
system.

The two inner branches work against each other. At 35 % delay the nrz branch carries -3.525 and the
hrz branch +3.35, against -1.5 for the single inner branch of the ideal loop, so each inner DAC
needs more than twice the current and a mismatch between them enters the loop at that gain. The
plan cannot use an hrz slice in any case (design review S1).

The paper also states that an rz pulse cannot take the place of the hrz pulse, because it does not
reach the constant term of the numerator. That argument only shows that k_n2 and k_n1 must set the
constant term between them, which one ratio does. `solve` returns eq. (7) with an rz branch into the
second integrator at every delay we tried (0.1, 0.25, 0.35 and 0.5), with k_n2 = -1, k_n1 = -delay /
2 and k_r1 = -(3 + delay). tests/test_loop.py also checks the sampled pulse responses of that set by
quadrature, apart from src/tinsel/transforms.py. Every slice of that set starts at the sampling
edge, so the pulse-set study of the compensation step should weigh it beside the direct term
through Rz.

## Compensation on the circuit's branches

The loop is the cascade of Fig. 8 with a resonator from the second integrator to the first and a
resistor Rz in series with C2. We hold it in units of the DAC1 step per period at the first
integrator (I_DAC1 Ts / C1) and of the quantizer's unit V_unit at the second, with time in Ts.

| state | equation |
|---|---|
| x1, first integrator | dx1/dt = u - y1 - rho xc |
| xc, voltage on C2 | dxc/dt = gm x1 - dac2 y2 |
| x, quantizer input | x = xc + tz (gm x1 - dac2 y2) |

Here gm = I_DAC1 Gm2 Ts^2 / (C1 C2 V_unit), dac2 = I_DAC2 Ts / (C2 V_unit), tz = Rz C2 / Ts, and
y1 and y2 are the DAC outputs with their own pulses. The loop filter is
H(s) = -(gm + (gm tz + dac2) s + dac2 tz s^2) / (s^2 + gm rho), so k2 = -gm, k1 = -(gm tz + dac2)
and k0 = -dac2 tz, and c = dac2 / gm = I_DAC2 C1 / (Gm2 I_DAC1 Ts).

`solve_circuit` (src/tinsel/transforms.py) works on the four branches of the circuit: DAC1 into C1
(1/D), DAC1 through Gm2 and Rz (s/D), DAC2 into C2 (s/D) and DAC2 through Rz (s^2/D, whose constant
part reaches the quantizer directly). Each DAC's two branches take that DAC's pulse and delay. The
direct part is sampled as the pulse stands just before each sampling edge, so a delayed nrz pulse
gives k0 z^-1, and an rz pulse that ends before the next edge gives nothing. The four gains are
linear, and the exact solutions form a line. Both Rz branches share tz, so the gains must satisfy
g0 g3 = g1 g2, which is a quadratic along that line. Its two roots are the two circuits of design
review C4, and the one with the smaller tz is returned. The resonator is set by the target's pole
pair, gm rho = omega0^2.

| DAC1 delay | DAC2 delay | tz | c | other root (tz, c) | k1 | k0 |
|---|---|---|---|---|---|---|
| 0.25 | 0.25 | 0.27552 | 1.47448 | 1.47448, 0.27552 | -1.75 | -0.40625 |
| 0.0864 | 0.0864 | 0.08905 | 1.49735 | 1.49735, 0.08905 | -1.5864 | -0.13333 |
| 0.1 | 0.1 | 0.10358 | 1.49642 | | -1.6 | -0.155 |
| 0.1 | 0.15 | 0.15745 | 1.44255 | | -1.6 | -0.22713 |

These are for the double-integration loop with rectangular nrz pulses (tests/test_loop.py). Equal
delays give the closed form of the plan, k1 = -(1.5 + d) and k0 = -(1.5 d + d^2 / 2), and tz is the
small root of t^2 - k1 t + k0 = 0. A later DAC2 moves tz and c and still returns the target NTF.
The quadratic has no real root from a delay of 0.63 on, and `solve_circuit` says so.

## Measured pulses

The DAC current does not switch like a rectangle. `tinsel delay` reads the waveforms that the delay
testbench writes at each corner (1 mV of overdrive, after a long run of equal decisions) and
normalises the differential current of each DAC to a step s(t) from 0 to 1, averaged over both
directions. The pulse of one decision is s(t) from the sampling edge and 1 - s(t - 1) one period
later, on a 10 ps grid. `s_to_z` and `solve` integrate each linear piece exactly through the impulse
response, from the moments of a + b tau. A pulse with vertical edges equals the rectangle to 1e-9
over four filters, four pulses and four delays, and a ramped pulse matches scipy quad to 1e-10
(tests/test_loop.py).

| corner | DAC | 50 % point | centroid | up minus down |
|---|---|---|---|---|
| tt | DAC1 | 182.1 ps (7.28 %) | 173.3 ps (6.93 %) | +6.0 ps |
| tt | DAC2 | 178.6 ps (7.14 %) | 160.6 ps (6.43 %) | +6.0 ps |
| slow | DAC1 | 216.5 ps (8.66 %) | 207.5 ps (8.30 %) | +5.6 ps |
| slow | DAC2 | 212.5 ps (8.50 %) | 193.4 ps (7.74 %) | +5.6 ps |
| fast | DAC1 | 149.4 ps (5.98 %) | 141.2 ps (5.65 %) | +6.7 ps |
| fast | DAC2 | 146.5 ps (5.86 %) | 130.1 ps (5.20 %) | +6.7 ps |

Runs: `signoff sim signoff/photodiode_400m.toml delay --samples 0` on the extracted tinsel_qdac with
the cascode bleeds and the bias nets routed between the supplies, then `tinsel delay --from` its three
corner folders, commit dd36214, 2026-12-20. The pulses are in runs/delay_pulses.txt. The centroid is
the delay of the rectangle with the same area and first moment. The 50 % points here are those of
the differential current, so they read 8 ps to 14 ps below the loop_delay row, which takes the later of
the two single-ended outputs. The differential current starts to move soon after the clock edge
(s = 0.17 for DAC1 and 0.23 for DAC2 at 100 ps at tt), so the centroid lies 8 ps to 19 ps before the
50 % point, more for DAC2, whose step starts earlier in the present layout. The coefficients come
from the pulses, and the row is left as it is.

The pulses of the cell before the bleeds (commit 2b34b76) had their 50 % points 36 ps to 39 ps later
(219.0 ps, 255.3 ps and 185.5 ps for DAC1) and the opposite skew (-8.8 ps, -9.5 ps and -7.9 ps),
because the output that turned on after a long hold had to pull its floating cascode source down
first (design review B4). The tables below that name an earlier commit were made with those pulses.

## RC spread from the kit

c and tz both scale with the product kappa of the rppd and cap_cmim factors, because Gm2 is set by
rppd. We read the factors from the kit's ngspice model files (src/tinsel/kit.py), relative to
typical at 27 C.

| value | typ | bcs | wcs | where |
|---|---|---|---|---|
| rppd sheet resistance | 260 ohm | 234 ohm | 286 ohm | rsh_rppd, cornerRES.lib |
| rppd tc1, tc2 | 170e-6 /K, 0.4e-6 /K^2 | same | same | res_rppd card, resistors_mod.lib; tnom 27 C from the r3_cmc default |
| cap_cmim area capacitance | 1.5 fF/um^2 | x 0.9 | x 1.1 | cap_carea, cornerCAP.lib |
| cap_cmim tc1, tc2 | 3.6e-6 /K, 2e-9 /K^2 | same | same | cmim_core card, capacitors_mod.lib |

| corner | rppd | cap_cmim | kappa |
|---|---|---|---|
| tt, 27 C | 1 | 1 | 1 |
| slow, wcs, 85 C | 1.11233 | 1.10024 | 1.22382 |
| fast, bcs, -40 C | 0.89137 | 0.89979 | 0.80204 |

The end resistance and width offset of rppd do not change with the corner, and the perimeter
capacitance of cap_cmim (40 aF/um, the same at every corner) moves kappa by 0.0004 for a 30 um square.
An ngspice run of a 2 um by 200 um rppd and a 30 um square cap_cmim at each corner gave 1.22318 and
0.80257.

Solved at each corner's own pulses and scale, the exact values would be these. The nominal columns
are the values a designer would have to draw at tt for the loop to be exact at that corner.

| corner | DAC1 edge | DAC2 edge | c | tz | nominal c | nominal tz |
|---|---|---|---|---|---|---|
| tt | 0.0789 | 0.0798 | 1.50099 | 0.08154 | 1.50099 | 0.08154 |
| slow | 0.0926 | 0.0936 | 1.50020 | 0.09603 | 1.22583 | 0.07846 |
| fast | 0.0665 | 0.0673 | 1.50159 | 0.06851 | 1.87221 | 0.08542 |

The edges are the centroids of the measured pulses, and the target is the spread-zero NTF at OSR 32
(resonator gm rho = 3.22e-3). Nominal c has to cover 1.23 to 1.87, which no single value does, so
the coefficients are chosen for the spread (design review C3).

## Noise and jitter

The DAC tails are sg13_hv_nmos mirrors (w = 4 um, l = 1 um, 50 uA a slice) of one reference device.
benches/dac_tail_noise.sp gives XMT at tt gm = 213.5 uS, so its white channel noise is
4 k T (2/3) gm = 2.36e-24 A^2/Hz, and the reference device mirrored with gain 1 adds 2.33e-24
A^2/Hz. The .noise density at 100 MHz is 6.15e-24 A^2/Hz, 1.3 times that sum, because it also
counts the gate and resistance terms that the hand figure leaves out. In the band from 293 kHz to
6.25 MHz flicker noise matters (its corner is at 2 MHz), and .noise integrates 5.99e-9 A rms from XMT
and 5.92e-9 A rms from the reference. Runs: `ngspice -b benches/dac_tail_noise.sp` with PDK set to
ihp-sg13g2, and copies with the ss and ff model sections at 85 C and -40 C, deck committed in
2b0b881, 2026-12-20.

The two DAC1 slices add their own noise in power and the shared reference noise in amplitude:
2 (5.99e-9)^2 + 4 (5.92e-9)^2 = 2.12e-16 A^2, which is -73.7 dBFS against (100 uA)^2 / 2 at tt,
-73.6 dBFS at slow and -74.1 dBFS at fast. The white part alone by hand gives -77.8 dBFS. An rz DAC1
has four slices that reach the integrator half the time, 0.5 (4 (5.99e-9)^2 + 16 (5.92e-9)^2), which
is -71.5 dBFS. DAC2 feeds C2, so its noise reaches the input divided by the first integrator. The
input-referred current is i2 (I_FS / I_DAC2) c omega Ts, whose mean square over the band is
(100/152)^2 c^2 (0.0982)^2 / 3 = -23.9 dB of i2 at c = 1.71. Three slices give 4.23e-16 A^2, so DAC2
adds -94.6 dBFS and is left out of the runs below.

Clock jitter of 1 ps rms (4e-4 Ts) moves each DAC edge. An nrz DAC steps by y - y_prev, 0 or 2 full
scales, so the error of one period is white with power 4 p sigma^2, where p is the share of periods
whose decision changes. At -4 dBFS p is 0.53 to 0.58, so the in-band error is 4 p sigma^2 / OSR
against 1/2, -76.7 to -76.4 dBFS. An rz DAC moves both of its edges every period with a 2 I_FS tail,
8 sigma^2 / OSR, which is -71.0 dBFS. The DT model carries the jitter as a charge at each DAC's edge
through that DAC's branches. At 0.02 Ts of jitter it agrees with the hand figure to 0.2 dB over 40
seeds (tests/test_dtsim.py).

The runs below add the tail noise of DAC1 as white input noise of the same in-band power (-73.6 dBFS
for nrz and -71.4 dBFS for rz, the slow corner's figures) and 1 ps of jitter on every edge.

## Pulse sets

Every set starts its pulses at the sampling edge (design review S1). We compare three sets at the
measured pulses and kappa of tt, slow and fast.

- nrz on both DACs with k0 through Rz, the baseline of the plan.
- rz on both DACs with k1 retuned and no Rz, with a DAC1 tail of 2 I_FS. The rz pulses are built from
  each measured turn-on step s(t) and its copy half a period later, s(t) - s(t - 0.5). We assume that
  the return to zero is switched through the same path as the data, because no rz slice has been
  drawn.
- nrz with only k1 and k2, no Rz.

For each set `tune_circuit` (src/tinsel/tune.py) runs the steepest descent on the least mean SNDR
over the three corners (40 seeds a corner, -4 dBFS, with noise and jitter), moving dac2 and tz for
the first set and dac2 alone for the others. It starts from the values exact at tt. The chosen
values are then judged on 100 seeds a corner (seeds 0 to 99, which include the 40 of the descent),
with the MSA of 50 ramps and HD2 (the signal's second harmonic over 20 seeds, which also holds the
noise of its five bins). Peak states are read at four points of every period after the settling
cycles, so a peak between them can be a little higher.

### Symmetric edges

The first run gives every DAC the mean of its rising and falling steps, with no difference between
them, as the schematic has them.

| set | coefficients | corner | kappa | mean | sigma | worst | mean - 3 sigma | MSA | peak x1 | peak xc | peak x |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nrz with Rz | exact at its corner | tt | 1.000 | 59.13 dB | 1.14 dB | 56.81 dB | 55.70 dB | -0.54 dBFS | 2.65 | 5.26 | 5.26 |
| nrz with Rz | exact at its corner | slow | 1.224 | 59.25 dB | 1.23 dB | 56.60 dB | 55.56 dB | -0.52 dBFS | 2.67 | 5.36 | 5.36 |
| nrz with Rz | exact at its corner | fast | 0.802 | 59.25 dB | 1.36 dB | 56.03 dB | 55.18 dB | -0.52 dBFS | 2.65 | 5.29 | 5.29 |
| nrz with Rz | exact at tt | slow | 1.224 | 59.18 dB | 1.17 dB | 55.82 dB | 55.66 dB | -0.26 dBFS | 2.37 | 3.40 | 3.40 |
| nrz with Rz | exact at tt | fast | 0.802 | 55.55 dB | 1.28 dB | 52.42 dB | 51.72 dB | -2.97 dBFS | 2.97 | 8.52 | 8.52 |
| nrz with Rz | tuned | tt | 1.000 | 60.08 dB | 0.95 dB | 57.45 dB | 57.23 dB | -0.50 dBFS | 2.55 | 4.59 | 4.60 |
| nrz with Rz | tuned | slow | 1.224 | 58.47 dB | 1.28 dB | 54.62 dB | 54.63 dB | -0.27 dBFS | 2.37 | 3.29 | 3.29 |
| nrz with Rz | tuned | fast | 0.802 | 58.26 dB | 1.19 dB | 55.24 dB | 54.67 dB | -1.28 dBFS | 2.90 | 7.39 | 7.40 |
| rz | exact at tt | tt | 1.000 | 58.79 dB | 1.00 dB | 55.36 dB | 55.80 dB | -0.54 dBFS | 1.36 | 5.33 | 5.33 |
| rz | exact at tt | fast | 0.802 | 55.81 dB | 1.27 dB | 52.98 dB | 52.01 dB | -2.66 dBFS | 1.52 | 8.19 | 8.19 |
| rz | tuned | tt | 1.000 | 59.19 dB | 0.95 dB | 55.83 dB | 56.33 dB | -0.51 dBFS | 1.32 | 4.37 | 4.37 |
| rz | tuned | slow | 1.224 | 57.77 dB | 1.00 dB | 55.11 dB | 54.76 dB | -0.27 dBFS | 1.26 | 3.33 | 3.33 |
| rz | tuned | fast | 0.802 | 58.24 dB | 0.97 dB | 56.07 dB | 55.34 dB | -0.87 dBFS | 1.49 | 6.88 | 6.88 |
| nrz without Rz | exact at tt | tt | 1.000 | 56.77 dB | 1.28 dB | 54.14 dB | 52.92 dB | -0.61 dBFS | 2.84 | 6.31 | 6.31 |
| nrz without Rz | exact at tt | fast | 0.802 | 53.32 dB | 0.96 dB | 51.36 dB | 50.43 dB (15 unstable) | -4.42 dBFS | 3.48 | 9.90 | 9.90 |
| nrz without Rz | tuned | tt | 1.000 | 59.49 dB | 1.08 dB | 56.60 dB | 56.25 dB | -0.51 dBFS | 2.65 | 4.46 | 4.46 |
| nrz without Rz | tuned | slow | 1.224 | 57.91 dB | 1.11 dB | 54.42 dB | 54.57 dB | -0.27 dBFS | 2.64 | 3.56 | 3.56 |
| nrz without Rz | tuned | fast | 0.802 | 58.43 dB | 0.98 dB | 56.00 dB | 55.48 dB | -0.90 dBFS | 3.14 | 7.90 | 7.90 |

"Exact at tt" for the set without Rz is the zero-delay solution, because two nrz gains cannot be
exact at any delay. x1 is in DAC1 steps, xc and x in quantizer units. The rz set's x1 is half that
of the others because its DAC1 step is twice as large. Unstable runs are left out of the statistics
and counted.

Run: `python -m tinsel.study pulses`, commit 81416bf, before the DT model took the skew,
2026-12-20, one core, about eight minutes.

Values exact at tt lose 3.6 dB of mean at fast, as design review C3 found, and the uncentred set
without Rz goes unstable there. Once each set is tuned for the spread, the three sets land within
0.5 dB of each other at every corner, which is little more than the scatter of a mean over 100 seeds
(0.1 dB to 0.2 dB). Every tuned set keeps mean - 3 sigma at 54.6 dB or more at its worst corner, with
thermal noise and jitter included. Against each corner's own exact values the centring costs 1.0 dB
of mean at fast and 0.8 dB at slow.

### The measured skew

The extracted tinsel_qdac turns its DAC current on faster in one direction than in the other. After
a long hold the rising step's centroid comes 8.8 ps before the falling one at tt, 9.5 ps at slow and
7.9 ps at fast, on both DACs, where the schematic has none (0.0 ps at every corner from
`signoff sim signoff/photodiode_400m.toml delay --schematic --samples 0` and `tinsel delay` on its
folders, commit a46543b), so the asymmetry comes from the layout. An nrz DAC then
adds -skew |y - y_prev| / 2 of charge at every change of the data, which depends on the signal and
shows as HD2. An rz DAC moves by |y| = 1 every period, so the skew only offsets it.

The skew lies in the output that turns on, whose edge depends on how long it was off (design review
B4), so in the loop it depends on the run of equal decisions before each change. It is smallest
after a single decision, the most common case, and larger than the long-hold figure after four or
more (The skew in the closed loop, below). The DT model therefore takes the skew of each run length
that the closed-loop transistor runs show (runs/loop_skews.txt). tests/test_dtsim.py checks the
offset skew p against a run, the same with a skew by run length, and that an rz loop gains no HD2.
The second run repeats the study with the skew of the loop.

| set | coefficients | corner | kappa | mean dB | sigma dB | worst dB | mean - 3 sigma | unstable | MSA dBFS | HD2 dBc | peak x1 | peak xc | peak x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nrz with Rz | exact at its corner | fast | 0.802 | 58.20 | 1.22 | 55.37 | 54.55 | 0 | -0.54 | -64.8 | 2.64 | 5.24 | 5.24 |
| nrz with Rz | exact at its corner | slow | 1.224 | 58.41 | 1.03 | 56.11 | 55.31 | 0 | -0.51 | -65.3 | 2.62 | 5.13 | 5.13 |
| nrz with Rz | exact at its corner | tt | 1.000 | 58.12 | 1.02 | 55.69 | 55.06 | 0 | -0.50 | -64.0 | 2.65 | 5.26 | 5.26 |
| nrz with Rz | exact at tt | fast | 0.802 | 54.91 | 1.31 | 52.55 | 50.96 | 0 | -2.93 | -63.8 | 2.98 | 8.54 | 8.54 |
| nrz with Rz | exact at tt | slow | 1.224 | 58.17 | 0.91 | 55.72 | 55.43 | 0 | -0.27 | -65.7 | 2.34 | 3.26 | 3.26 |
| nrz with Rz | exact at tt | tt | 1.000 | 58.12 | 1.02 | 55.69 | 55.06 | 0 | -0.50 | -64.0 | 2.65 | 5.26 | 5.26 |
| nrz with Rz | tuned | fast | 0.802 | 57.39 | 1.01 | 55.26 | 54.35 | 0 | -1.19 | -63.1 | 2.93 | 7.50 | 7.51 |
| nrz with Rz | tuned | slow | 1.224 | 57.54 | 0.99 | 54.73 | 54.57 | 0 | -0.27 | -65.0 | 2.38 | 3.28 | 3.28 |
| nrz with Rz | tuned | tt | 1.000 | 58.35 | 1.00 | 55.86 | 55.34 | 0 | -0.50 | -64.0 | 2.56 | 4.55 | 4.55 |
| rz | exact at tt | fast | 0.802 | 55.63 | 1.25 | 51.92 | 51.89 | 0 | -2.73 | -64.7 | 1.53 | 8.40 | 8.40 |
| rz | exact at tt | slow | 1.224 | 58.42 | 1.19 | 55.32 | 54.85 | 0 | -0.25 | -78.7 | 1.20 | 3.39 | 3.39 |
| rz | exact at tt | tt | 1.000 | 58.63 | 1.20 | 55.88 | 55.03 | 0 | -0.50 | -73.9 | 1.36 | 5.35 | 5.35 |
| rz | tuned | fast | 0.802 | 58.00 | 1.09 | 54.71 | 54.72 | 0 | -0.92 | -67.4 | 1.50 | 7.05 | 7.05 |
| rz | tuned | slow | 1.224 | 58.05 | 1.08 | 55.67 | 54.81 | 0 | -0.26 | -80.3 | 1.25 | 3.32 | 3.32 |
| rz | tuned | tt | 1.000 | 59.19 | 1.04 | 56.72 | 56.06 | 0 | -0.48 | -74.6 | 1.34 | 4.55 | 4.55 |
| nrz without Rz | exact at tt | fast | 0.802 | 53.13 | 1.18 | 50.75 | 49.58 | 12 | -4.17 | -61.5 | 3.49 | 9.70 | 9.70 |
| nrz without Rz | exact at tt | slow | 1.224 | 57.65 | 1.04 | 55.15 | 54.53 | 0 | -0.26 | -66.9 | 2.59 | 4.17 | 4.17 |
| nrz without Rz | exact at tt | tt | 1.000 | 56.09 | 1.31 | 52.82 | 52.16 | 0 | -0.62 | -64.7 | 2.85 | 6.36 | 6.36 |
| nrz without Rz | tuned | fast | 0.802 | 57.53 | 1.21 | 54.45 | 53.92 | 0 | -0.84 | -63.6 | 3.13 | 7.91 | 7.91 |
| nrz without Rz | tuned | slow | 1.224 | 57.39 | 1.16 | 53.89 | 53.93 | 0 | -0.27 | -66.2 | 2.62 | 3.53 | 3.53 |
| nrz without Rz | tuned | tt | 1.000 | 58.28 | 0.89 | 55.91 | 55.61 | 0 | -0.51 | -64.1 | 2.66 | 4.57 | 4.57 |

Run: `python -m tinsel.study pulses`, commit 230a4cd, 2026-12-20, one core, about five minutes.

With the skew of the loop, HD2 of -63 dBc to -66 dBc takes 0.5 dB to 1.7 dB of mean from the tuned
nrz sets. Every tuned set keeps mean - 3 sigma at 53.9 dB or more at its worst corner, which is fast
for all three (nrz with Rz 54.35 dB, rz 54.72 dB, nrz without Rz 53.92 dB). The rz set keeps HD2
below -67 dBc. The run of commit dc76b45 took the long-hold skew for every change. It gave HD2 of
-58 dBc to -62 dBc and left both tuned nrz sets below 52 dB of mean - 3 sigma at fast (51.9 dB and
51.6 dB), which the closed-loop runs do not bear out.

The chosen values below were tuned with symmetric edges. Under the skew of the loop they keep
53.83 dB of mean - 3 sigma at fast, 0.5 dB below the values tuned with it. Under the long-hold skew
they had done better than the values tuned with that (52.57 dB against 51.93 dB). The choice was not
revisited here.

| skew | corner | mean | sigma | mean - 3 sigma | HD2 |
|---|---|---|---|---|---|
| 0 ps | fast | 58.28 dB | 1.19 dB | 54.71 dB | -66.3 dBc |
| 0 ps | slow | 58.45 dB | 1.26 dB | 54.67 dB | -79.7 dBc |
| 0 ps | tt | 60.09 dB | 0.96 dB | 57.22 dB | -73.8 dBc |
| 1 ps | fast | 57.84 dB | 1.21 dB | 54.23 dB | -66.6 dBc |
| 1 ps | slow | 58.31 dB | 1.24 dB | 54.60 dB | -75.8 dBc |
| 1 ps | tt | 60.21 dB | 1.00 dB | 57.22 dB | -73.0 dBc |
| 2 ps | fast | 57.79 dB | 0.96 dB | 54.91 dB | -66.4 dBc |
| 2 ps | slow | 58.41 dB | 1.19 dB | 54.83 dB | -70.4 dBc |
| 2 ps | tt | 59.66 dB | 0.97 dB | 56.75 dB | -69.5 dBc |
| 3 ps | fast | 57.84 dB | 1.14 dB | 54.42 dB | -65.4 dBc |
| 3 ps | slow | 57.98 dB | 1.18 dB | 54.46 dB | -67.5 dBc |
| 3 ps | tt | 59.48 dB | 0.92 dB | 56.74 dB | -67.9 dBc |
| 4 ps | fast | 57.30 dB | 1.16 dB | 53.81 dB | -63.9 dBc |
| 4 ps | slow | 57.50 dB | 0.98 dB | 54.57 dB | -64.9 dBc |
| 4 ps | tt | 58.81 dB | 0.88 dB | 56.18 dB | -65.2 dBc |
| 6 ps | fast | 56.93 dB | 1.15 dB | 53.50 dB | -62.6 dBc |
| 6 ps | slow | 56.50 dB | 0.95 dB | 53.66 dB | -61.4 dBc |
| 6 ps | tt | 58.03 dB | 0.83 dB | 55.54 dB | -62.3 dBc |
| 8.8 ps | fast | 55.64 dB | 1.07 dB | 52.44 dB | -59.5 dBc |
| 8.8 ps | slow | 55.21 dB | 0.61 dB | 53.36 dB | -58.1 dBc |
| 8.8 ps | tt | 56.29 dB | 0.67 dB | 54.29 dB | -58.9 dBc |
| long hold | fast | 55.97 dB | 1.13 dB | 52.57 dB | -59.7 dBc |
| long hold | slow | 54.75 dB | 0.64 dB | 52.82 dB | -57.5 dBc |
| long hold | tt | 56.23 dB | 0.72 dB | 54.07 dB | -59.0 dBc |
| in the loop | fast | 57.39 dB | 1.18 dB | 53.83 dB | -62.9 dBc |
| in the loop | slow | 57.46 dB | 1.06 dB | 54.29 dB | -65.0 dBc |
| in the loop | tt | 58.47 dB | 0.89 dB | 55.79 dB | -63.6 dBc |

Run: `python -m tinsel.study skew`, commit 230a4cd, 2026-12-20, 100 seeds with the DAC1 tail noise
and 1 ps of jitter. The rows of a fixed skew take it for every change. The long-hold rows take the
pulse file's skew for every change, and they and the fixed rows repeat the run of commit 2608707
exactly. The rows "in the loop" take the skew by run length of runs/loop_skews.txt.

At tt and slow HD2 stays below -68 dBc, the budget's allowance for HD3, up to a skew of about
2.5 ps. At fast its five bins hold -66 dBc of quantization noise even without skew. The skew of the
loop costs the chosen values 0.9 dB to 1.6 dB of mean against symmetric edges, and its worst corner
is fast with mean - 3 sigma = 53.83 dB.

### Sensitivity to the edge time

| set | edges moved by | least mean SNDR | at | least MSA |
|---|---|---|---|---|
| nrz with Rz | 0 | 57.62 dB | slow | -1.19 dBFS |
| nrz with Rz | -0.008 Ts | 57.33 dB | fast | -1.25 dBFS |
| nrz with Rz | +0.02 Ts | 56.66 dB | fast | -1.22 dBFS |
| nrz with Rz | +0.04 Ts | 56.27 dB | fast | -1.67 dBFS |
| rz | 0 | 58.17 dB | slow | -0.92 dBFS |
| rz | -0.008 Ts | 57.68 dB | slow | -0.88 dBFS |
| rz | +0.02 Ts | 57.98 dB | slow | -0.92 dBFS |
| rz | +0.04 Ts | 57.92 dB | fast | -0.96 dBFS |
| nrz without Rz | 0 | 57.44 dB | fast | -0.84 dBFS |
| nrz without Rz | -0.008 Ts | 57.00 dB | slow | -0.83 dBFS |
| nrz without Rz | +0.02 Ts | 56.89 dB | fast | -0.86 dBFS |
| nrz without Rz | +0.04 Ts | 56.02 dB | fast | -1.02 dBFS |

The tuned values of the run with the skew are kept and every DAC edge is moved (40 seeds a corner).
A later edge stands for wire resistance (+0.77 % of Ts at tt) or a slower layout. An earlier one
stands for the shorter history of design review B4, because the pulses were measured after a long
run of equal decisions and the turn-on edge comes up to 19 ps (0.008 Ts) sooner after a short one.
Same run as the pulse-set table with the skew of the loop (commit 230a4cd). With symmetric edges the
chosen values (run of commit 81416bf) go from a least mean of 58.48 dB to 58.10 dB with every edge
0.008 Ts earlier and to 56.55 dB with every edge 0.04 Ts later.

### Choice

We choose nrz with k0 through Rz, with the values centred for the spread with symmetric edges.

- Its pulses are measured on the cells that exist, and the closed-loop transistor run below uses them.
  The rz set rests on pulses made from the nrz steps, with a return edge that no slice has produced.
- With symmetric edges it matches the other sets and holds the smallest second state of the nrz sets
  at fast (7.4 units against 7.9), and the C2 node is the one whose headroom is short (design review
  C2). Its NTF is exact at the centre of the spread, so its behaviour at other levels follows the
  designed loop.
- The skew that costs it HD2 comes from the layout, and the A* router's equal-length routing of the
  differential nets is the fix (design review B6). At 3 ps the loss is about 0.6 dB of mean.
- The rz set would need twice the DAC tail currents (+0.25 mA), 2.2 dB more tail noise and 5.5 dB
  more jitter error (-71.0 dBFS, at the edge of the -70 dBFS allowance). It is the least sensitive to
  the skew and to more delay, so it is the fallback if B6 cannot be fixed.

The chosen values are gm = 0.99706, dac2 = 1.70132, tz = 0.12444 and rho = 3.2223e-3, that is
k2 = -0.99706, k1 = -1.82539 and k0 = -0.21172 (c = 1.70634). The centring puts c at 1.137 times and
tz at 1.526 times their values exact at tt. With the DAC currents of tinsel_qdac (I_DAC2 / I_DAC1 =
1.5) this is Gm2 Ts / C1 = 1.5 / c = 0.879 and Rz C2 = 0.124 Ts = 311 ps.

The pulses of the cell with the cascode bleeds are 36 ps to 39 ps earlier. Tuned on them, with the
long-hold skew of each corner, the noise and the jitter, the same descent gives dac2 = 1.69287 and
tz = 0.12530 (k1 = -1.81780, k0 = -0.21212, c = 1.69787), 0.5 % and 0.7 % from the chosen values, and
mean - 3 sigma of 55.48 dB at tt, 54.32 dB at slow and 53.61 dB at fast (`python -m tinsel.study
pulses --loop-skews none`, commit 66d5250, 2026-12-20, doc/budget.md). The closed-loop transistor
runs below keep the chosen values. The flow now takes the retune: `tinsel tune
specs/photodiode_400m.toml` repeats the same descent on runs/delay_pulses.txt, gives the same
values and figures to every printed digit, and writes them to runs/loop_photodiode_400m.toml
(commit 5e1f35f, 2026-12-20, 16 s on one core). `tinsel size` reads that file, so the integrators
will be sized for the retuned values (Gm2 Ts / C1 = 1.5 / 1.69787 = 0.883, Rz C2 = 313 ps).

With symmetric edges the worst corner is slow, with mean - 3 sigma = 54.63 dB, and no trim is needed
(the pulses before the bleeds). With the pulses and the long-hold skew of the cell with the bleeds
the chosen values keep 53.42 dB at fast, 1.4 dB above the row, before the HD3 allowance (-68 dBc at
-4 dBFS). A capacitor trim would take back the drift: C1 and C2 trimmed in 5 % steps over -18 % to
+25 % leave at most 2.5 % of kappa, and with each corner's own exact values that keeps mean - 3 sigma
at 54.0 dB or more with the skew.

| corner | kappa left by the trim | mean | sigma | mean - 3 sigma |
|---|---|---|---|---|
| fast | 0.975 | 57.25 dB | 1.07 dB | 54.04 dB |
| fast | 1.025 | 57.56 dB | 0.87 dB | 54.93 dB |
| slow | 0.975 | 57.75 dB | 1.04 dB | 54.64 dB |
| slow | 1.025 | 58.13 dB | 1.05 dB | 54.98 dB |
| tt | 0.975 | 57.62 dB | 0.93 dB | 54.82 dB |
| tt | 1.025 | 57.99 dB | 1.00 dB | 54.98 dB |

Run: `python -m tinsel.study trim --loop-skews none`, commit 66d5250, 2026-12-20. The runs of commit
230a4cd with the cell before the bleeds and its skew by run length gave 54.4 dB or more, and the run
of commit dfeb914 with its long-hold skew 53.4 dB or more.

## Closed-loop transistor run

benches/closed_loop.sp closes the loop around the extracted tinsel_qdac with ideal testbench
integrators that follow the equations of the circuit above (states in units, 0.125 V per unit at the
comparator, the DAC currents sensed at the integrator common mode and divided by their settled full
scales, 101.3 uA and 152.0 uA). The comparator's master latch is set by `.ic`, the input is a sine at
-4 dBFS in bin 11, and the bitstream is read 0.75 Ts after each sampling edge, once the output buffer
has settled into its 1 pF load. The SNDR comes from spectrum.py over cycles 128 to 4223.

| circuit | corner | transistor run SNDR | HD2 | HD3 | peak x1, xc | DT model, symmetric edges | DT model, long-hold skew | DT model, skew of the loop |
|---|---|---|---|---|---|---|---|---|
| chosen, nrz with Rz | tt | 57.13 dB | -61.3 dBc | -77.9 dBc | 2.58, 4.39 | 61.01 +- 1.14 dB (58.03 to 63.32), HD2 -73.8 dBc | 56.53 +- 0.64 dB (54.84 to 58.24), HD2 -59.0 dBc | 58.98 +- 0.84 dB (57.00 to 60.84), HD2 -63.6 dBc |
| chosen, nrz with Rz | slow | 58.62 dB | -63.4 dBc | -79.9 dBc | 2.62, 3.17 | 58.94 +- 1.27 dB (55.99 to 62.90), HD2 -79.7 dBc | 54.92 +- 0.65 dB (53.45 to 56.16), HD2 -57.5 dBc | 57.93 +- 1.00 dB (54.96 to 60.03), HD2 -65.0 dBc |
| chosen, nrz with Rz | fast | 56.45 dB | -61.5 dBc | -66.9 dBc | 2.59, 6.44 | 58.32 +- 1.14 dB (55.88 to 61.07), HD2 -66.3 dBc | 56.17 +- 1.11 dB (53.30 to 59.64), HD2 -59.7 dBc | 57.42 +- 1.31 dB (54.60 to 61.80), HD2 -62.9 dBc |
| double integration, exact for 0.073 Ts | tt | 55.09 dB | -63.0 dBc | -68.9 dBc | 2.61, 4.78 | 55.79 +- 1.26 dB (52.26 to 59.55), HD2 -77.8 dBc | 54.37 +- 1.05 dB (50.60 to 56.44), HD2 -60.7 dBc | 55.14 +- 1.05 dB (52.75 to 57.84), HD2 -64.8 dBc |

Runs at tt: `python -m tinsel.closedloop --netlist NETLIST --corner tt --out FOLDER --a 0.99706
--c 1.70634 --tz 0.12444 --rho 0.0032223`, and `--a 1 --c 1.49813 --tz 0.07487 --rho 0` for the
second, on the tinsel_qdac netlist that `signoff extract` wrote for the delay runs above, commit
da309e8, 2026-12-20. Each took about 1040 core-seconds (99 core-seconds per microsecond) with reltol
1e-3, a 100 ps maximum step and chgtol 1e-16, because the first attempt without chgtol stopped
early. The slow and fast runs scale the testbench integrators by each corner's kit factors, as
`Circuit.scaled` does for the DT model: `--corner slow --a 0.74048 --c 2.08825 --tz 0.15229 --rho
0.0028969` and `--corner fast --a 1.38161 --c 1.36855 --tz 0.09981 --rho 0.003615`. The three runs of
the chosen loop were repeated on a fresh extraction (`signoff extract signoff/photodiode_400m.toml
tinsel_qdac`) at commit 49aa5f0 on 2026-12-20 and gave the figures of the table to the last digit, in
357, 394 and 250 core-seconds at tt, slow and fast. HD2 and HD3 of the transistor runs: `python -m
tinsel.study bits` on their bitstream files (the harmonic's five bins against the signal's). The DT
model: `python -m tinsel.study transistor --corner CORNER`, commit 230a4cd, 2026-12-20, 100 seeds
with the measured pulses and no noise or jitter, because the transient has neither. The columns with
a skew take the pulse file's long-hold skew for every change, or the skew by run length of
runs/loop_skews.txt.

The chosen loop's first transistor run at tt fell 0.9 dB below the least of 100 DT runs with
symmetric edges, and its spectrum showed a second harmonic at -61 dBc that the DT model did not
have. That is how the skew of the measured steps was found. The long-hold skew then put the tt runs
inside the model's spread, but the slow run lay 5.7 standard deviations above it. With the skew of
the loop the slow run lies 0.7 standard deviations above the model, the fast run 0.7 below, and the
double-integration run on the model's mean. The chosen loop at tt lies 2.2 standard deviations
below, inside the range of its 100 seeds (The skew in the closed loop, below). The peak states of
each transistor run lie within 2 % of, or below, the DT model's largest over 100 seeds. The
testbench holds x1 in units of the corner's own C1, so x1 of the slow and fast runs is divided by
the cap_cmim factor (1.10024 and 0.89979) for that comparison.

## The skew in the closed loop

The closed-loop runs at slow and fast did not follow the DT model with the long-hold skew of the
pulse file. At slow the transistor run gave 58.62 dB with HD2 at -63.4 dBc, against 54.92 +- 0.65 dB
and -57.5 dBc from the model. At fast it gave 56.45 dB and -61.5 dBc, inside the model's spread.
Either the skew in the pulse file, the way the DT model applies it, or the testbench at slow was
wrong. We separated them as follows.

- The testbench. The repeated runs gave the same figures. The slow integrator coefficients are the
  chosen values scaled as the DT model scales them (a = gm / (R C^2), b = dac2 / C, tz times kappa,
  rho / R, with x1 in the units of the corner's own C1, where R and C are the rppd and cap_cmim
  factors). The DAC currents at slow are 99.56 uA and 149.30 uA against the tt full scales that the
  testbench divides by, so the slow run sits at -3.85 dBFS, which moves its SNDR by about 0.1 dB. The
  smallest bitstream output at the reading time is 322 mV at slow and 267 mV at fast, so no decision
  is misread. The spectrum is the code of the DT model.
- The sign. The closed-loop runs show the rising edge before the falling one at every corner and run
  length, as the pulse file has it. The kernel adds -skew |y - y_prev| / 2 for a rising edge late
  by skew / 2 and a falling edge early by as much, and on a synthetic testbench wave with a known
  skew the charge of each period matches that to 1e-9 (tests/test_closedloop.py). A skew of the
  other sign only flips the sign of the even error, so it leaves the power of HD2 as it is.
- The history. The skew lies in the output that turns on. Split by output, the long-hold steps of
  DAC1 turn on 14.9 ps, 16.3 ps and 13.4 ps later into i1n than into i1p at tt, slow and fast, and
  turn off within 1.3 ps to 3.7 ps of each other (50 % points, `tinsel design --testbench` on the
  delay testbench folders of `signoff sim signoff/photodiode_400m.toml delay --samples 0`, commit
  49aa5f0, 2026-12-20). The turn-on edge depends on how long the output was off (design review B4),
  and the pulse file holds only the long hold, while the loop changes mostly after one or two equal
  decisions.

The closed-loop runs therefore measure the skew that the loop sees.
`python -m tinsel.closedloop skews` fits the mean DAC current of every period between sampling edges
by least squares to the pulse (a linear term in the last 12 decisions), an even and an odd charge of
the changes after each run length, an even charge in each of the 12 periods after a change, and an
offset. The skew of a run length is minus the even charge of its changes, the following periods
included, which is the charge that the DT model adds for it. On synthetic testbench waves the fit
returns the edges and skews it was given to 1e-9 and counts an even charge after the change in the
skew (tests/test_closedloop.py).

| corner | after 1 decision | after 2 | after 3 | after 4 or more | changes after 1 | long hold | charge the fit leaves |
|---|---|---|---|---|---|---|---|
| tt | -6.0 ps | -9.4 ps | -11.7 ps | -13.3 ps | 59 % | -8.8 ps | -71.9 dBFS |
| slow | -5.6 ps | -8.5 ps | -10.8 ps | -12.8 ps | 62 % | -9.5 ps | -70.1 dBFS |
| fast | -5.5 ps | -9.1 ps | -11.0 ps | -13.1 ps | 56 % | -7.9 ps | -68.5 dBFS |

Run: `python -m tinsel.closedloop skews build/cl/tt build/cl/slow build/cl/fast --out
runs/loop_skews.txt` on the folders of the three runs of the chosen loop, commit 230a4cd,
2026-12-20. The skews are those of DAC1, and DAC2 has the same to 0.03 ps. The long hold is the
pulse file's figure.

Averaged over the changes of the loop the skew is 8.1 ps at tt, 7.4 ps at slow and 7.7 ps at fast,
close to the long-hold figure at tt and fast but 2.1 ps below it at slow. It also grows with the run
length. Near zero input the loop changes after almost every decision, with the smallest skew, and
near the peaks it changes less often but after longer runs, with more. The even error then follows
the signal less than a constant skew would, and HD2 falls further than the mean skew suggests. The
mean edge of both directions moves with the run length as B4 describes, from 182.6 ps to 189.5 ps at
tt, 213.6 ps to 220.4 ps at slow and 156.7 ps to 164.1 ps at fast, 10 ps to 18 ps before the
long-hold pulse after one decision. The DT model does not carry that part (B4).

The wrong part was therefore the skew of the pulse file, measured in a history that the loop rarely
sees. The correction is in code. The DT kernel counts the run of equal decisions before each change
and takes the skew of that run length (tests/test_dtsim.py checks it against the mean shift of a run
and by hand), the closed-loop driver measures the skews, and the study reads them from
runs/loop_skews.txt. tests/test_study.py keeps the three transistor bitstreams with copies of the
pulse and skew files, holds each run within three standard deviations of the DT model with the skew
of the loop, and checks that the long-hold skew puts the slow run outside that. When the DAC cell
changes, the three closed-loop runs and the skew file must be made again with the pulse file.

Two things remain. The chosen loop at tt lies 2.2 standard deviations below the model, and every
transistor run holds 1.4 dB to 2.3 dB more HD2 than the model's mean. The fit also leaves -68.5 dBFS
to -71.9 dBFS of charge error in band that the DT model does not carry, about the DAC1 tail noise
(-73.6 dBFS) or more. By hand, added as white noise to the noise and distortion of the chosen values
with the skew of the loop (Pulse sets), it would cost 0.5 dB of mean at tt and 0.8 dB at fast. It is
not integration noise. The tt run repeated with reltol 1e-4 (the driver's deck with only reltol
changed, `ngspice -b`, 818 core-seconds, 2026-12-20) left -69.9 dBFS, gave skews within 0.7 ps of
those above, and gave 58.13 dB with HD2 at -63.4 dBc, 1.0 standard deviation below the model. A
change of tolerance thus moves a single run by about the spread of the seeds. A probe that was not
committed found part of that charge to follow the comparator input at the sampling edge, which
points at a decision time that depends on the overdrive. It is not priced yet.

### The cell with the cascode bleeds

The cascode bleeds of tinsel_dac (design review B4) hold the source of the off cascode, so the
edge no longer depends on how long an output was off. The three runs of the chosen loop were made
again on the extraction of the cell with the bleeds. The first extraction routed the DAC tails' gate
line beside drvn and gave 44.14 dB, 44.91 dB and 43.20 dB at tt, slow and fast, each with HD2 near
-44 dBc (design review B7). With the bias nets routed between the supplies:

| corner | transistor run SNDR | HD2 | HD3 | peak x1, xc | option set | core-seconds | DT model, long-hold skew |
|---|---|---|---|---|---|---|---|
| tt | 58.24 dB | -60.5 dBc | -78.1 dBc | 2.40, 3.87 | reltol 1e-3 | 334 | 58.19 +- 0.86 dB (55.90 to 60.40), HD2 -61.8 dBc |
| fast | 55.48 dB | -60.3 dBc | -67.2 dBc | 2.56, 6.27 | method=gear trtol=1 | 740 | 57.01 +- 1.10 dB (54.68 to 59.47), HD2 -62.2 dBc |

Runs: `python -m tinsel.closedloop --netlist NETLIST --corner CORNER --out build/cl/final/CORNER` with
the coefficients of each corner above, on the extraction that `signoff extract` wrote at commit
dd36214 (tt with the driver of that commit, fast with the third option set of commit cbadcbe after
the first two stopped early), and `python -m tinsel.study transistor --corner CORNER --loop-skews
none` at commit 66d5250, 2026-12-20. The model has no noise and no jitter, as the transient has
neither. The tt run lies 0.1 standard deviations above the model and the fast run 1.4 below it.

The run at slow stopped early with a time step too small under 30 option sets (reltol 1e-3 and 1e-4,
the trapezoidal and gear methods, trtol 1 to 20, chgtol 1e-16, xmu 0.3 to 0.45, gmin, abstol and
vntol, maximum steps of 10 ps to 200 ps), either in its first picosecond or at a clock edge in the
first 260 ns, at the output buffer (XQBB), the preamplifier or the ibias node. The cell before the bleeds ran
at slow with the first set. The cause is not found, and the slow corner has no closed-loop figure.

| corner | skew after 1 decision | after 2 | after 3 | after 4 or more | long hold | charge the fit leaves |
|---|---|---|---|---|---|---|
| tt | 7.8 ps | 8.1 ps | 8.4 ps | 8.8 ps | 6.0 ps | -74.4 dBFS |
| fast | 7.2 ps | 7.7 ps | 8.1 ps | 7.7 ps | 6.7 ps | -69.8 dBFS |

Run: `python -m tinsel.closedloop skews build/cl/final/tt build/cl/final/fast --out
runs/loop_skews.txt` at commit cbadcbe, 2026-12-20. The skews are those of DAC1, and DAC2 has the
same to 0.01 ps. The mean edge moves by 2.0 ps (tt) and 3.4 ps (fast) from one to four or more
equal decisions, against 7 ps before the bleeds.

With the bleeds the skew has the other sign, because it follows the wiring of the drive nets
(82 fF on drvp against 124 fF on drvn, 137 fF against 87 fF before), and it no longer grows with the
run. The loop sees 0.5 ps to 2.8 ps more than the long hold. Because the slow run is missing and the
skew is flat, the study now takes the long-hold skew of the pulse file by default
(`--loop-skews none`), and the model with it holds both runs above. A skew 2 ps larger costs 0.6 dB
to 1.1 dB of mean (the skew table of doc/budget.md). runs/loop_skews.txt holds tt and fast only, which
tests/test_study.py keeps as a listed miss. The charge that the fit leaves in band fell by 2.5 dB at
tt and 1.3 dB at fast with the bleeds, and at fast it is still near the DAC1 noise.

## Tuning the bandpass loop

`tune` (src/tinsel/tune.py, also `from tinsel.loop import tune` and `tinsel tune`) is the steepest
descent of Section VII-B on DR. Each pulse feeds every path of the loop's chain, here the
resonators omega s / (s^2 + omega^2) and its square, so rz and hrz give the four gains of eq. (27).
The start is the exact solution at zero delay. Each step takes central differences of 5 % of every
gain's scale (its starting magnitude, at least 0.5) and moves twice that far along the gradient,
halving the move up to three times until DR improves. A step that finds no improvement halves the
step size. Every DR draws its initial states from one seed (1 unless `--seed` gives another), so a
run repeats exactly. The input enters as in the DT prototype
(G = -H), so the STF stays fixed while the gains move.

| delay | kr2 | kr4 | kh2 | kh4 | DR at the start | DR tuned | steps |
|---|---|---|---|---|---|---|---|
| 0 | -2.1585 | -1.3338 | 1.5264 | 0.4212 | 12.47 bits | 13.30 bits | 8 |
| 0.1 | -2.1072 | -1.1255 | 1.5599 | 0.4311 | 12.24 bits | 12.64 bits | 6 |
| 0.2 | -2.1399 | -1.0898 | 1.5000 | 0.4603 | 11.63 bits | 12.01 bits | 7 |
| 0.3 | -2.1741 | -1.0632 | 1.4840 | 0.4713 | 10.80 bits | 11.35 bits | 5 |
| 0.35 | -2.2015 | -1.0193 | 1.5584 | 0.4889 | unstable runs (-1.56 bits) | 11.33 bits | 6 |
| 0.4 | -2.1898 | -0.9993 | 1.6260 | 0.5091 | unstable runs (-5.71 bits) | 11.12 bits | 6 |
| 0.5 | -2.2196 | -0.7572 | 1.6279 | 0.4791 | unstable runs (-10.44 bits) | 10.60 bits | 7 |

Run: `python -m tinsel.study bandpass4`, commit 2b0b881, 2026-12-20, OSR 64, DR from 64
periodograms and 64 ramps, at most 20 steps, about 15 minutes on one core.

| printed | kr2 | kr4 | kh2 | kh4 | DR |
|---|---|---|---|---|---|
| eq. (27), zero digital delay | -2.13388 | -1.08678 | 1.48744 | 0.45016 | 13 bits at zero delay (Fig. 12) |
| Table 2 and eq. (35), one digital delay | -0.633883 | -0.450158 | 2.98744 | 1.08678 | |
| eq. (33), tuned at 0.35 | -1.83 | -0.87 | 1.89 | 0.48 | 11.3 bits |
| Section VII-B, tuned at 0.5 | | | | | 10.8 bits |

Our tuned DR agrees with the paper's at 0.35 (11.33 bits against 11.3) and comes close at 0.5
(10.60 bits against 10.8). The gains we reach at 0.35 are not those of eq. (33). Our kr2 moves away
from the one-delay value of Table 2 while the paper's moves toward it, and the DR is the same. The DR surface is flat near its top and its estimate from 64 periodograms scatters, so the
descent stops wherever the scatter outweighs the slope. At zero delay the descent gains 0.8 bits
over eq. (27), which we read as idle-tone luck of the zero-input IBN rather than a better loop. A
descent can climb on that scatter, so tests/test_tune.py judges a tuned loop again with more runs
than the descent saw.

The loop with its nominal gains goes unstable from 0.35 as before (Comparison with Sections III and
IV), and tuning recovers it to 11.3 bits. Table 1 of the multi-feedback paper is the second-order
loop, whose zero-delay rz and hrz gains `solve` reproduces (-1.70711 and 0.70711). DR is no figure
for that loop. With those gains its zero-input runs hold so little power in band that DR reads 31 to
34 bits at every delay from 0 to 0.5 (`python -m tinsel.study bandpass2 --iterations 0`, commit
81416bf), so it is not tuned.

## Printed tables

The paper's tables and worked examples were compared with the entries that src/tinsel/transforms.py
computes, which tests/test_loop_tables.py checks against sympy's symbolic transform, a numeric
convolution of the pulse with the impulse response (scipy quad) and 50-digit mpmath. The worked
examples agree to 1e-4 or better: eqs. (9), (10), (17) to (20), (26), (27), (32) and (35) of the ELD
paper, and eqs. (6) and (8) and Tables 1 and 2 of the multi-feedback paper. The tables agree except
for the four entries below, in the text of the paper that the project keeps.

| entry | as printed | recomputed |
|---|---|---|
| Table III, third order, y2 | + s_k^2 (1 - beta)^2 / 2 in each bracket | - s_k^2 (1 - beta)^2 / 2 |
| Table III, third order, y1 | the terms in (-1 - 2 beta + 2 beta^2) stand outside the brackets, without s_k^2 / 2 | z_k^(2 - beta) [2 - s_k (1 - 2 beta) + s_k^2 (-1 - 2 beta + 2 beta^2) / 2] minus the same in alpha |
| Table III, third order, limit at s_k = 0, y1 | (beta^3 - alpha^3)/3 - (beta^2 - alpha^2)/2 - (beta - alpha)/2 | the negative of it |
| Table II, second order, r0 | q1 s_k^2 | -q1 s_k^2 |

The limit entry is easy to confirm by hand. 1/s^3 with an nrz pulse gives
(z^2 + 4 z + 1) / (6 (z - 1)^3), whose z coefficient is +2/3. The second-order r0 must tend to the
limit column's 1/(beta - alpha) as z_k tends to 1, which only the negative sign gives. transforms.py
uses the recomputed forms, and tests/test_loop.py pins these four differences so that the table
above stays true.

The multi-feedback paper writes the rz response in its eq. (7) with -(1 - 1/sqrt(2)) z^-1, where its
eq. (6) has -(1/sqrt(2)) z^-1. Table III gives eq. (6), and the coefficients of its Table 1 follow
from eq. (6).

## Comparison with Sections III and IV

The DT model (src/tinsel/dtsim.py) repeats the paper's IBN, MSA and DR method on the
double-integration loop and on the fs/4 multi-feedback loop with the coefficients of eq. (27), at
OSR 64. IBN averages 256 Hann periodograms of 16384 points with zero input and scales the band's
power by the window's mean square (0.375), as Section III-A does. MSA is the mean of 200 ramps from
0 to 1 over 1e5 steps, and a run counts as unstable once |x| exceeds 10. The bandpass ramp is a
cosine at fs/4, and its input is fed as G = -H_BP(z) so that its STF is 1 at fs/4. These are
comparisons, not pass marks.

| figure | paper | tinsel |
|---|---|---|
| IBN at zero delay | -85.06 dB | -86.38 dB |
| MSA at zero delay | 0.92 | 0.920 |
| DR at zero delay | 77.07 dB | 78.39 dB |
| DR at 33 % delay | 11 bits | 11.02 bits |
| largest delay that keeps 12 bits | about 20 % | 20 % |
| MSA near zero | about 50 % | below 0.05 from 50 % |
| lowpass instability | about 65 % | first unstable run at 45 %, every run unstable from 75 % |
| bandpass instability | about 50 % | first unstable runs at 35 %, every run unstable from 55 % |
| bandpass at 35 % delay, nominal coefficients | IBN -78 dB, MSA 0.34, 9.9 bits | 15 of 256 zero-input runs unstable, MSA 0.186 |

| delay | lowpass DR | lowpass MSA | bandpass DR | bandpass MSA |
|---|---|---|---|---|
| 0 | 12.73 bits | 0.920 | 12.41 bits | 0.926 |
| 0.10 | 12.63 bits | 0.848 | 12.16 bits | 0.792 |
| 0.20 | 12.29 bits | 0.686 | 11.82 bits | 0.739 |
| 0.25 | 11.82 bits | 0.609 | 11.48 bits | 0.700 |
| 0.30 | 11.36 bits | 0.547 | 10.89 bits | 0.539 |
| 0.35 | 10.86 bits | 0.419 | unstable | 0.186 |
| 0.40 | 10.01 bits | 0.256 | unstable | 0.026 |
| 0.45 | 8.58 bits | 0.112 | unstable | 0.005 |
| 0.50 | 5.94 bits | 0.020 | unstable | 0.002 |

Run: `tinsel loop --compare`, commit 0ea68e3, 2026-12-20, which prints the whole sweep of 21
delays from 0 to 1 for both loops.

The lowpass loop follows the paper closely. MSA at zero delay, DR at 33 %, the delay that keeps
12 bits and the delay where MSA vanishes all agree. IBN with zero input is set by idle tones whose
level depends on the initial states, so it moves from -84.6 dB to -89.1 dB between seeds 1 to 6 of
our own runs, and the paper's -85.06 dB lies inside that spread. The paper does not say how its
initial states were drawn. Its instability delay of about 65 % falls between our first unstable run
and the delay at which every run is unstable, which fits a definition by a share of runs.

The bandpass loop does not follow the paper. It tracks the lowpass DR to within about 0.5 bits up to
30 % delay, as Section IV says, but it loses stability from 35 % where the paper keeps 9.9 bits. We
have not found the cause. The delayed bandpass H(z) is built from the same transforms that reproduce
eqs. (26), (27) and (35) and pass the quadrature tests with complex poles and delays, so the
difference lies in the simulation setup (the input path, the initial states or the instability
count) or in the paper. The compensation step does not rest on it, because the photodiode loop is
lowpass.
