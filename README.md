# tinsel

tinsel sizes continuous-time delta-sigma front ends on IHP SG13G2. A sensor specification becomes a
loop filter (the impulse-invariant CT/DT mapping with excess loop delay), a sized npn13G2 and
sg13_hv transistor netlist, a KLayout layout generated from that netlist, and a block that the
sign-off command passes. The first block is photodiode_400m, a second-order modulator clocked at
400 MHz with an oversampling ratio of 32 on a 3.3 V supply.

## What is built

| cell | contents |
|---|---|
| tinsel_cmp | ECL latched comparator at CML levels: preamplifier, master and slave latches, clock buffer, DAC drive followers |
| tinsel_dac | one 50 uA DAC slice: npn13G2 pair on an sg13_hv_nmos tail, sg13_hv_nmos cascodes with a 3 uA bleed on each source |
| tinsel_qdac | the bias reference, tinsel_cmp, DAC1 (two slices) and DAC2 (three slices) |
| tinsel_int1 | the first integrator: C1 on cap_cmim between the input nodes, sg13_hv_pmos loads, CMFB, clamps |
| tinsel_gm2 | the second integrator: followers that shift x1 one Vbe down, a degenerated npn13G2 pair cascoded into C2 and Rz, the resonator, loads, CMFB, clamps |
| tinsel_bias | the load bias lines, the common-mode references and Gm2's cascode gate line, mirrored from the ibias line |
| tinsel_pd400 | the block: tinsel_bias, tinsel_int1, tinsel_gm2 and tinsel_qdac wired as the loop |

`tinsel size` writes these netlists from the specification specs/photodiode_400m.toml and the
loop file runs/loop_photodiode_400m.toml (doc/sizing_qdac.md and doc/sizing_integrators.md give
the reasons). The block runs in closed loop on the schematic at every corner (doc/budget.md, Closed
loop of the block); the layout of the loop filter and of the top cell come in later issues. What is
not met or not built yet is listed in signoff/pending, which CI prints.

## Use on a fresh machine

```
make demo     # generates the layouts and runs the sign-off whole
make check    # runs the tests
```

`make demo` first writes the netlists and the sizing table again from the specification into
build/size and fails if they differ from the committed cells/*.spice and
doc/sizing_photodiode_400m.md (`make netlists`). Both commands need the machine's EDA tools on PATH (ngspice, KLayout, Magic, Netgen), the IHP kit under
PDK_ROOT, Python 3.11, and `signoff`, the project's sign-off command, installed on the machine.
`make check` creates a virtual environment in .venv. Only a last line `SIGNOFF PASS` from
`signoff run` means the block is signed off; `SIGNOFF OPEN` means that every failing item is on the
pending list.

## The flow

A block is made from its specification file by these steps, each reading what the step before wrote:

| command | writes |
|---|---|
| `tinsel size specs/photodiode_400m.toml` | cells/*.spice and doc/sizing_photodiode_400m.md |
| `tinsel delay specs/photodiode_400m.toml` | runs/delay_pulses.txt, the measured DAC pulses of the extracted tinsel_qdac at every corner through `signoff sim` (`--schematic` for the schematic; about 100 core-seconds) |
| `tinsel tune specs/photodiode_400m.toml` | runs/loop_photodiode_400m.toml, the loop tuned over the corners of those pulses, with the DAC slice counts (about 20 s) |
| `make layout` | build/gds/*.gds |
| `make signoff` | build/signoff/, the verdict |

`tinsel size` checks the VCE of every npn13G2 in both decisions at tt, slow and fast against 1.4 V,
from runs/vce_photodiode_400m.txt, and exits non-zero when one exceeds it or when that record was
made on other netlists. `tinsel size SPEC --operating-points` runs the operating-point decks of
benches/design on the written netlists (about 120 core-seconds) and writes the record again.
`--cell-benches` runs the testbenches of the loop filter (benches/cells, about 145 core-seconds) and writes runs/cells_photodiode_400m.txt, from which the table shows headroom,
coefficients, CMFB, clamps, noise and current at every corner against their bars. A figure that is
not met is printed and listed in signoff/pending; a record made on other netlists, or one that lacks
a figure, makes `tinsel size` exit non-zero. `make records` runs both again into build/size/records
and fails when a figure differs from the committed record; CI runs it. A
second specification with another full scale or clock (tests/cases/photodiode_200m.toml) writes its
own netlists in the same way.

## Loop tools

`tinsel loop` designs a loop filter in z, maps it to s for a DAC pulse with Table II of the ELD
paper and back to z with the pulse delayed (Table III and the split of its eq. (15)), and prints
H(s), the H(z) of each branch, the NTF and the STF, then IBN, MSA and DR from a discrete-time run
of the delayed loop, for example
`tinsel loop --order 2 --ntf double-integration --dac nrz --delay 0.35`. `--sndr 100` adds the
SNDR statistics of one 4096-point FFT over 100 seeds, and `--compare` prints the ELD paper's values
beside ours with the sweeps of its Figs. 7 and 12 (about a minute). The same functions are
`from tinsel.loop import s_to_z, z_to_s, solve` (their code is in src/tinsel/transforms.py),
and the simulator is tinsel.dtsim. `python -m tinsel.study eq38` prints the paper's eq. (38)
beside the recomputed values (doc/eld_study.md), and `make benchmark` times the simulator on one
core (doc/budget.md).

`tinsel delay --from FOLDER... --out FILE` turns the waveforms that the delay testbench leaves in
each corner's run folder into the measured DAC pulses (runs/delay_pulses.txt holds those of the
extracted tinsel_qdac). `solve_circuit` in tinsel.loop gives the loop's circuit values for those
pulses, and `tinsel tune` retunes the feedback gains of a delayed loop by steepest descent on DR,
for example `tinsel tune --delay 0.25 --direct`. `python -m tinsel.study pulses` repeats the
pulse-set study of doc/eld_study.md over the three corners (a few minutes), and
`python -m tinsel.study bandpass4` the bandpass table beside the multi-feedback paper.
`python -m tinsel.study block` gives the DT model's spread over 100 seeds for the closed-loop runs of
tinsel_pd400 at every corner, from the loop file of `tinsel tune` and the measured pulses, with and
without their skew. `--earlier PS` adds a case with every DAC edge PS picoseconds earlier.
`python -m tinsel.closedloop --netlist NETLIST --out FOLDER` runs tinsel_qdac in a closed loop of
ideal testbench integrators (benches/closed_loop.sp, about 18 core-minutes for 4224 cycles) and
prints its SNDR from the same spectrum code. `python -m tinsel.closedloop skews FOLDER... --out FILE`
fits the DAC edge skew by run length from finished runs in folders named after their corners
(runs/loop_skews.txt holds those of the chosen loop, which the study's DT model takes).

`python -m tinsel.sndr --corner CORNER --out FOLDER` runs the sndr testbench (benches/sndr.sp) on the
block: a -4 dBFS sine of input current in bin 11 of 4096 points after 128 settling cycles, printing
SNDR, HD2, HD3, the mean vcc current, the largest VCE of every npn13G2 and the peak states. One run
on the schematic takes about 50 to 57 core-minutes. `make sndr` runs the three corners side by side and
writes runs/sndr_photodiode_400m.txt, `make overload` runs the overload testbench (`--overload`) at
slow and fast, and `make sndr-probe`, which CI runs, takes the first 20 cycles at tt.
`python -m tinsel.sndr steps --bits benches/sndr_study_bits.txt --out FOLDER` is the time-step study
that chose the bench's tolerances.

`python -m tinsel.startup --corner CORNER --out FOLDER` runs the start-up testbench on the same
deck: vcc, the clock and the photocurrents with a -6 dBFS sine run throughout, while ibias is taken to
zero for 200 ns and brought back linearly over 1 us (`--rise` sets another time). It prints the
largest VCE of every npn13G2 over the whole run, at zero and while ibias rises, and the decisions and
states of the last 100 cycles. `--powerup T` ramps vcc from zero over T with ibias at zero, which
comes up `--zero` after vcc and over `--rise`; `--idle` starts with ibias at zero in the operating
point and gives it back over `--rise`; `--ramp T` ramps vcc from zero over T with ibias and the clock
levels in proportion to it. signoff runs the bias run, the power-up with a 2 us ramp and the two idle
runs (1 us and 5 ns) at every corner as the startup, powerup and idle benches (benches/startup.py, the
vce_startup, vce_powerup and vce_idle rows), 31 to 36 core-minutes a corner. `make startup` runs
these, the 5 ns return of ibias, ramps of 20 ns, 200 ns, 500 ns, 1 us and 2 us, and at fast the
power-up and the ramp with ibias following over 10 us, and writes runs/startup_photodiode_400m.txt
(about 290 core-minutes).

`make design` runs the design decks of tinsel_qdac on the schematic at tt, slow and fast (about
25 core-minutes, `JOBS=N` runs N decks at a time) and writes build/design/report.md, the source of
the tables in doc/sizing_qdac.md. The `tinsel` command (in .venv/bin) runs the same decks as
`tinsel design` and names the steps of the flow that are not built yet. `tinsel design --netlist
FILE` runs them on one netlist such as signoff's extraction of tinsel_qdac, and `--parts history
--histories 1,16,long` gives the DAC edges after each history of equal decisions.

## Layout of the repository

| folder | contents |
|---|---|
| cells | SPICE subcircuits of the cells |
| benches | ngspice testbenches and their drivers |
| src/tinsel | Python package: loop mathematics, the DT simulator and spectrum, printed values of the papers, netlist reading, bench drivers, the layout generator |
| benchmarks | speed of the DT simulator, run by `make benchmark` |
| signoff | the configuration, the locked limits and the pending list |
| doc | sizing notes, budget, design review |
| tests | pytest, with own inputs in tests/cases, outside files in tests/fixtures and planted faults in tests/faults |
