# Budget

The budget of the block is kept here line by line, each with the run that measured it. Lines that
belong to parts not built yet (the DT model's SNDR statistics, thermal noise, jitter, HD3 and the
corner drift of the coefficients) are added with those parts.

## Loop delay

The loop delay row allows 25 % of Ts (625 ps). The delay testbench on the extracted tinsel_qdac
gives the figures below (`signoff run signoff/photodiode_400m.toml`, commit 64f9c9c, 2026-12-19).
The latest edge is the later output of either DAC branch, either direction, 1 mV beyond the
comparator's own threshold, with 1 pF on each bitstream output.

| corner | latest edge | loop delay | at 10 mV |
|---|---|---|---|
| tt | 216.0 ps | 8.64 % | 8.37 % |
| slow | 255.3 ps | 10.21 % | 9.79 % |
| fast | 179.4 ps | 7.17 % | 7.04 % |
| tt, 10 mismatch samples | 209.6 to 249.0 ps | 8.52 % to 9.96 % | 8.28 % to 9.68 % |

Extraction adds about 120 ps at tt to the schematic's 94.5 ps (doc/sizing_qdac.md). The extracted
tinsel_qdac carries 871 fF of wiring capacitance (signoff's pex figure of the same run). The margin
to the row is left to the compensation study, which solves the coefficients for the measured edges.

## Supply current

tinsel_qdac draws 4.36 mA at tt, 4.34 mA at slow and 4.30 mA at fast (same runs, mean over the
edge transients). The block's limit is 8 mA, and the plan's target is 6 mA.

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
