Design review
=============

The architecture was read by three reviewers before any cell was drawn (findings R1 to R12), and a
second reading of the plan and the specification added S1 to S3. The review of the changed plan
added C1 to C4, and the review of the built central cells added B1 and B2. B3 and B4 were found
while the delay figures were traced to their causes, B5 by the wire resistance study, and B6 and B7
by closed-loop transistor runs. The review of the integrator plan added D1 to D5. The closed-loop
runs of the whole block on the schematic added B8 to B10, its start-up run B11, its power-up and
idle runs B12, and its supply ramps with ibias following vcc B13. Each
finding is kept here with the test or run that covers it and its state in the tree. A finding whose
part is not built yet stays open, and the part's own pending row in signoff/pending keeps it
visible.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - R1
     - An emitter follower in front of a pair whose collector can reach vcc puts two Vbe across the
       off transistor, 1.57 V to 1.79 V over corners, above the 1.5 V row and the model's vce_max.
     - high
     - CML levels inside tinsel_cmp. Latch and preamplifier pairs take their bases from the
       collectors above them, only the clock pairs are shifted down, and followers drive only the
       DAC pairs, whose collectors are held by cascodes.
     - vce_delay row at tt, slow and fast on the extracted tinsel_qdac; VCE table of
       doc/sizing_qdac.md
     - fixed in tinsel_cmp and tinsel_dac
   * - R2
     - An input past MSA holds one bit for tens of cycles, an integrator node rails to vcc and the
       off DAC transistor sees about 1.7 V at -40 C.
     - high
     - sg13_hv_nmos cascodes between the DAC collectors and the integrator nodes, clamps on both
       integrators, an overload testbench at +3 dBFS for 400 cycles.
     - vce_overload row; the overload testbench (``make overload``); the delay testbench holds the
       DAC outputs at the integrator common mode
     - cascodes, clamps and the overload testbench built; the overload runs end at slow and fast
       since the level shift of B8, and the row waits for the extraction
   * - R3
     - One 4096-point SNDR has a spread of about 1.3 dB, and the budget put the mean on the limit,
       so a third of single runs would miss 52 dB.
     - high
     - Spread NTF zeros, a design target of mean minus three standard deviations, tighter noise,
       jitter and distortion allowances, sign-off at a fixed -4 dBFS.
     - DT model statistics in doc/budget.md (100 seeds: 56.09 dB mean and 1.41 dB standard
       deviation for the ideal loop, 60.09 dB and 1.36 dB with spread zeros, and the mean against
       level that puts its peak at -4 dBFS), the sndr row
     - statistics recorded; the sndr testbench runs the schematic block at three corners beside
       the DT model's spread (doc/budget.md, Closed loop of the block); the row in signoff waits
       for the layout
   * - R4
     - Two accurate runs with different time steps give different bitstreams after a few hundred
       samples, so comparing SNDR cannot accept a time step.
     - medium
     - Integrator waveforms over the first 100 cycles, driven by a recorded bit pattern, are
       compared with a reference run.
     - time-step study in doc/budget.md (Time step of the block)
     - done: reltol 1e-4 with a 100 ps maximum step keeps x1, xc and x within 0.006 units of a
       reltol 1e-5, 5 ps reference over 100 cycles
   * - R5
     - The plan's CI took 85 to 147 minutes on two cores.
     - high
     - .ci/run planned at 50 minutes, at most 8 core-minutes per sndr run, no separate MSA run,
       ``minutes`` set per testbench, a run-time estimate on tinsel_qdac.
     - CI time printed by .ci/run; the estimate in doc/budget.md
     - estimate made on the extracted tinsel_qdac: 20 to 27 core-minutes for the comparator and
       DAC slices alone at reltol 1e-4; the schematic block takes 35 to 39 core-minutes a run
       at the tolerance that R4 accepted (doc/budget.md, Run time of the block); still open
   * - R6
     - The hrz branch was solved with DAC1's delay, although its edges come from another path.
     - high
     - The delay testbench measures both edges of every DAC branch; ``solve`` and ``tune`` take one
       pulse per branch; the dump pair is clocked from a replica of the latch path.
     - per-branch edges printed by the delay testbench (dac1, dac2, rise and fall) and the measured
       pulse of each branch (runs/delay_pulses.txt); tests/test_loop.py
       (test_unequal_delay_on_dac2_moves_the_solution_and_keeps_the_target,
       test_measured_pulses_solve_to_the_target)
     - fixed in transforms.py: ``solve_circuit`` and ``tune_circuit`` take each DAC's own pulse
   * - R7
     - Table III loses every digit near s = 0 and for nearly repeated poles.
     - high
     - Roots that a root finder splits are merged when their spread fits the multiplicity
       (100 eps^(1/m)), and a z-domain pole within 1e-9 of z = 1 is snapped onto it. The entries are
       summed as power series in s_k for a magnitude of s_k below 1 rather than 1e-2, because the closed form of a
       third-order entry is still off by 2.6e-9 at a magnitude of 1e-2 against 50-digit mpmath
       (src/tinsel/transforms.py). Poles closer than the merge tolerance that are truly distinct are
       merged too, a listed miss in tests/test_loop.py.
     - tests/test_loop_tables.py: 50-digit mpmath for s_k from 1e-10 to 1e-2, numpy's roots of
       (z - 1)^3, continuity across the series switch
     - fixed in transforms.py
   * - R8
     - With the clock held, the noise testbench rails the integrators.
     - high
     - Open-loop noise testbench with the DAC data held by testbench sources in each state.
     - noise testbench (not built)
     - not built yet
   * - R9
     - Eq. (19) minus eq. (20) vanishes at delay 1 as well as at 0.
     - low
     - The test asserts a difference of delay (1 - delay) / (2 z) for 0 < delay < 1 and agreement
       at 0 and 1.
     - tests/test_loop.py (test_delayed_pulse_differs_from_the_modified_z_transform and
       test_delayed_pulse_and_modified_z_agree_at_whole_periods); fault modified_z
     - fixed in the tests
   * - R10
     - Equal bitstreams over 2000 cycles cannot be asked of two correct models.
     - medium
     - Open-loop comparison with a recorded bit pattern and closed-loop statistics.
     - Verilog-A test (not built)
     - not built yet
   * - R11
     - The first issue needed a router, and the Monte Carlo needed hours of two cores.
     - medium
     - A simple channel router in the first issue, the A* router later, the Monte Carlo in its own
       issue on eight cores.
     - signoff drc and lvs of the three central cells
     - simple router built
   * - R12
     - Eq. (38) of the ELD paper does not return eq. (7).
     - information
     - Printed and recomputed coefficients side by side. The recomputed set is k_n2 = -1,
       k_n1 = -(3 + 1.5 delay), k_h1 = 3 + delay, and the printed one leaves a numerator other than
       that of eq. (7) at every delay shown. An rz branch in place of the hrz one also returns
       eq. (7), which the paper's text denies, and is left to the pulse-set study.
     - doc/eld_study.md; tests/test_loop.py (test_eq_38_recomputed_returns_the_ideal_loop,
       test_printed_eq_38_does_not_return_the_ideal_loop, test_eq_38_recomputed_in_closed_form,
       test_rz_beside_the_nrz_pair_also_returns_the_ideal_loop)
     - confirmed; the pulse-set study weighs the inner coefficients
   * - S1
     - An hrz slice starts its pulse half a period after the sampling edge, so the loop-delay row,
       which takes the latest edge of every slice, reads 50 % plus the circuit delay.
     - high
     - Every DAC slice of the block must start its pulse at the sampling edge (nrz or rz). The
       pulse-set study may not choose an hrz slice; delay compensation uses an nrz branch.
     - the loop_delay row, which measures every branch of tinsel_qdac
     - rule written; the present cells have nrz slices only
   * - S2
     - The bitstream outputs are the slave latch outputs, which also drive the DAC followers, so a
       user's load on them adds loop delay that no testbench sees.
     - high
     - A CML output buffer in tinsel_cmp (800 uA) drives outp and outn, so the slave latch drives
       only the DAC followers and the buffer's input. The largest output load is 1 pF on each
       output, and the delay testbench applies it. The sndr and overload testbenches must apply it
       too.
     - loop_delay and vce_delay rows with the 1 pF load; the sndr and overload testbenches (not
       built)
     - fixed in tinsel_cmp and the delay testbench
   * - S3
     - 0 dBFS as "the DAC1 full-scale current" can be read as +-50 uA or +-100 uA on each input.
     - medium
     - 0 dBFS is defined as a peak differential input current, peak (i_inp - i_inn) = I_FS =
       100 uA, so each input carries +-50 uA. An nrz DAC1 then has a tail of I_FS, and an rz DAC1,
       which is on for half the period, a tail of 2 I_FS.
     - the specification file and the sndr testbench (not built)
     - rule written; not built yet
   * - C1
     - The CI table did not match the measured run times. The comparator and DACs alone take 691 to
       1069 core-seconds per sndr run, so three corners, two rounds and the inner-DAC fault exceed
       the table before the integrators are added.
     - high
     - The sndr run is held to 10 core-minutes by the tolerance study of R4, and each testbench's
       ``minutes`` comes from a measured run of the whole block.
     - CI time printed by .ci/run; the time-step study (not built)
     - not built yet
   * - C2
     - At 62.5 mV per unit per side the second state reaches about 7.6 units at fast and the C2
       node comes within 0.06 V of vcc, where an uncascoded Gm2 collector sees about 1.7 V.
     - high
     - The volts per unit at the C2 node are set from the largest state at the worst corner times
       the clamp margin, and Gm2's collectors are cascoded.
     - vce_sndr and vce_overload rows (not built)
     - not built yet
   * - C3
     - k1 and k0 both scale with the RC product, which moves from 0.80 (fast) to 1.22 (slow), so
       exact coefficients at tt lose 3.8 dB at fast.
     - high
     - ``tune_circuit`` maximises the least mean SNDR over tt, slow and fast, each with its own
       measured pulses and its kappa from the kit (0.802 to 1.224). The chosen values put c at 1.137
       times and tz at 1.526 times their values exact at tt. The centring costs 1.0 dB of mean at
       fast against that corner's own exact values. With symmetric DAC edges the worst corner keeps
       mean - 3 sigma at 54.6 dB and needs no trim. With the pulses and edge skew of the cell with the
       cascode bleeds (B4, B6) the chosen values keep 53.4 dB at fast, a tune on those pulses moves
       c by -0.5 % and tz by +0.7 %, and a capacitor trim in 5 % steps would bring the worst corner
       to 54.0 dB. ``tinsel tune specs/photodiode_400m.toml`` now writes that retune to the loop file
       runs/loop_photodiode_400m.toml, from which ``tinsel size`` sizes the cells.
     - pulse-set study in doc/eld_study.md (``python -m tinsel.study pulses``); the loop file and
       its figures per corner (``tinsel tune``, tests/test_flow.py); the sndr row at three corners
       (not built)
     - coefficients chosen; the sndr row is not built yet
   * - C4
     - Both Rz branches share tz, so k1 and k0 are bilinear in the coefficients and a linear
       ``solve`` at a fixed Rz reports "not controllable".
     - medium
     - ``solve_circuit`` solves the four linear branch gains on their line of exact solutions and
       imposes the shared tz as a quadratic along it. For equal pulses this is t^2 - k1 t + k0 = 0,
       and the small root is returned.
     - tests/test_loop.py (test_circuit_values_for_equal_nrz_delays at 0.25 and 0.0864,
       test_both_roots_are_found_and_the_small_one_is_returned,
       test_no_real_tz_past_the_limit_is_an_error)
     - fixed in transforms.py
   * - B1
     - The loop_delay row has mismatch samples, and a row with samples is judged at the typical
       corner alone, so the slow corner's delay was simulated but never held against the limit.
     - medium
     - A second locked row, loop_delay_corners, holds the same figure to the same limit at tt,
       slow and fast without mismatch.
     - loop_delay_corners row of ``signoff run`` on the extracted tinsel_qdac
     - fixed; figures in doc/budget.md
   * - B2
     - Extraction more than doubled the delay of tinsel_qdac (95 ps to 216 ps at tt, 871 fF of
       wiring), and at 9 % of uncompensated delay the ideal loop's mean SNDR falls to about 52 dB.
     - high
     - Compensation from the measured edges is required (k0 through Rz), and the layout aims at an
       extracted delay within 1.5 times the schematic's.
     - the loop_delay rows; the pulse-set study in doc/eld_study.md; the sndr row (not built)
     - compensation chosen (nrz with k0 through Rz, centred for the RC spread); A* router not built
       yet
   * - B3
     - The delay testbench started both directions from an operating point whose slave latch state
       was arbitrary. At slow it held one decision, so the two directions saw different histories
       (122 ps rising against 138 ps falling on the symmetric schematic). At tt it sat on the
       metastable point, so neither direction saw a long hold and the delay read 15 ps low.
     - medium
     - The operating point is solved with the master latch holding, its outputs set by ``.ic`` from
       the previous decision, so both directions start from a long run of equal decisions.
     - tests/test_delay.py (deck and latch node names); rise and fall agree at every corner in the
       delay testbench
     - fixed in benches/delay.sp
   * - B4
     - The DAC output that turns on waits for its floating cascode source to fall, and that node
       rises for as long as the output is off. The turn-on edge is therefore 9 ps to 14 ps later
       after 16 equal decisions than after one, and about 19 ps later after a long hold, while the
       turn-off edge does not move. The DAC pulse then depends on the data history, which the loop
       sees as an error at the input that is not shaped.
     - high
     - A bleed of about 3 uA on each cascode source of tinsel_dac (XMBP, XMBN) keeps the cascode of
       the off side conducting, so its source sits at a level that the bleed sets instead of
       floating up. The turn-on edges after one, sixteen and a long run of equal decisions agree
       within 0.2 ps on the schematic and within 0.3 ps on the extracted tinsel_qdac at every
       corner, against 2.5 ps allowed, and come 15 ps to 40 ps sooner on the schematic. The
       latest edge of the delay testbench falls by 52 ps to 58 ps. The bleeds cost 32 uA of DAC
       output current and 0.1 dB of DAC1 noise.
     - history tables of doc/sizing_qdac.md (Off time of the DAC outputs: ``tinsel design --parts
       history --histories 1,16,long`` on the schematic and with ``--netlist`` on signoff's
       extraction, tt, slow and fast); the loop_delay rows
     - fixed in tinsel_dac
   * - B5
     - Sign-off extracts wiring capacitance only. With wire resistance the vss wiring between the
       bias reference and the comparator tails drops about 25 mV at tt, so every comparator tail
       carries 12 % to 15 % less current, the vcc current falls from 4.31 mA to 3.73 mA, the DAC
       full scale falls by 1.0 % (DAC1) and 1.4 % (DAC2), and the loop delay grows by 19 ps.
     - medium
     - Sign-off stays with "c", because the loop delay moves by 0.77 % of Ts, under the 2 % that
       would call for "rc", at a fifth of the run time. The vss and vcc distribution moves to
       TopMetal1 and TopMetal2 with the A* router, and the study is repeated then.
     - wire resistance study in doc/budget.md (signoff/study_rc.toml)
     - open

   * - B6
     - The extracted tinsel_qdac switches its DAC current sooner in one direction than in the
       other, where the schematic has no difference. Before the cascode bleeds the skew lay in the
       output that turns on and grew with the run of equal decisions (B4), from 5.5 ps after one
       decision to 13.3 ps after four or more in the closed loop, and the long-hold figure of the
       pulse file (7.9 ps to 9.5 ps) put the slow corner 5.7 standard deviations below its
       transistor run. With the bleeds it has the other sign and no longer grows with the run: 6.0 ps,
       5.6 ps and 6.7 ps after a long hold, 7.2 ps to 8.8 ps in the closed loop at tt and fast. It
       follows the drive nets' wiring, 82 fF on drvp against 124 fF on drvn (137 fF against 87 fF
       before). An nrz DAC then adds charge at every change of the data, which shows as HD2 of about
       -62 dBc and costs the chosen loop 1.4 dB to 1.9 dB of mean SNDR.
     - high
     - The DT model takes the skew of each corner, by run length where the closed-loop runs give it.
       The layout must route the differential drive and output nets of the DAC slices with equal
       length and load, so that the skew stays below about 2.5 ps. With the present skew the chosen
       loop keeps mean - 3 sigma at 53.4 dB (fast), and a capacitor trim in 5 % steps would bring it
       to 54.0 dB. An rz DAC turns the skew into an offset and is the fallback.
     - skew lines of runs/delay_pulses.txt (``tinsel delay``) and runs/loop_skews.txt (``python -m
       tinsel.closedloop skews``); the closed-loop transistor runs and the skew table of
       doc/eld_study.md; tests/test_dtsim.py
       (test_edge_skew_of_an_rz_dac_is_an_offset_without_second_harmonic,
       test_skew_by_run_length_shifts_the_mean_output_by_its_mean_charge); tests/test_closedloop.py
       (test_the_bench_charge_of_a_skew_is_the_edge_error_of_the_dt_model,
       test_the_edges_of_each_run_length_are_recovered); tests/test_study.py
       (test_the_dt_model_with_the_skew_of_the_loop_holds_each_transistor_run,
       test_the_long_hold_skew_puts_the_slow_transistor_run_outside_the_model)
     - open; the A* router is not built yet
   * - B7
     - The first layout with the cascode bleeds routed the tail mirror's gate (ibias, vbn in the
       cells) beside drvn over about 100 um in tinsel_qdac, 61 fF against 9 fF beside drvp. Every
       decision kicked the gates of all DAC tails in its own direction, the new on current settled
       over about five periods, and the DAC error was even in the data. The closed-loop transistor
       runs gave 44.1 dB to 44.9 dB with HD2 of -43 dBc to -45 dBc at the three corners.
     - high
     - The router runs every bias net (only MOS gates, diode-connected drains and the bias ports of
       cells) between the vcc and vss columns and trunks, or beside an empty place where a
       supply has none. The coupling to ibias falls to 1.1 fF from drvp and 1.4 fF from drvn, the
       on current of the extracted cell settles like the schematic's, and the closed-loop runs give
       58.24 dB at tt and 55.48 dB at fast with HD2 at -60.5 dBc and -60.3 dBc. The run at slow
       stops early under every option set tried, which is open.
     - tests/test_layout.py (test_bias_column_stands_between_the_supply_columns and the bias trunk
       tests); ``tinsel design --parts history`` on the extraction (doc/sizing_qdac.md, Off time
       of the DAC outputs); the closed-loop transistor runs of doc/eld_study.md
     - fixed in the router
   * - B8
     - In the overload run (+3 dBFS) the first integrator leaves its window. At slow one base of
       Gm2's input pair rises to vcc - 0.53 V while its collector falls to vcc - 1.32 V, because the
       second integrator's node falls below its window and takes the cascode into triode. The
       pair's base-collector junction is then forward biased by 0.79 V, and the transient of the
       block stops with a time step too small during a clock edge under every option set tried at
       slow and fast: 28 ns to 100 ns into the run with the input held at 1.41 times full scale,
       68 ns to 313 ns with a +3 dBFS sine (15 option sets at slow). With testbench limiters holding
       x1 within 0.2 V and x2 within 0.4 V the sine run goes on, and with x1 at 0.3 V it stops.
     - high
     - npn13G2 followers put Gm2's bases one Vbe below x1, and the cascodes take their gates from a
       bypassed line 0.35 V below vcc, so the pair rests at 0.66 V to 0.88 V of VCE and stays out of
       saturation and under 1.4 V in overload. The runs that traced the cause ruled out the smaller
       levers: no option set helps, 60 ps clock edges help only a sine at slow, Gm2 cascodes four
       times wider do not help, the first integrator's common mode can fall by 31 mV only, and the
       followers alone put 1.53 V to 1.64 V across the pair.
     - ``make overload`` at slow and fast (doc/budget.md, Overload of the block); the overload rows
       of the cell record (``--cell-benches``)
     - fixed in tinsel_gm2 and tinsel_bias; the vce_overload row waits for the extraction
   * - B9
     - HD3 of the schematic block is -72.0 dBc at tt and -70.9 dBc at slow, beyond the worst of 100
       seeds of the DT model (-76.4 dBc and -76.5 dBc) for those corners with the schematic's earlier
       edges. Before the level shift of B8 only tt lay outside (-74.6 dBc). The peak x1 at slow
       and the peak xc at fast lie 2 % to 3 % outside the model's spread as well.
     - low
     - Open. The suspects are the level-shift followers and Gm2's static curve (1.9 % to 3.2 % from
       its line at the x1 window's edge), which the DT model lacks. The repairs of the loop model
       give the DT model the measured cells and compare these runs again. HD3 keeps 2.9 dB to 4 dB
       to R3's allowance of -68 dBc at tt and slow. At fast it reads -67.9 dBc, above the allowance
       but inside the model's own spread (mean -68.8 dBc), which points at the loop's coefficients
       at that corner rather than at the transistors.
     - the sndr runs of runs/sndr_photodiode_400m.txt beside ``python -m tinsel.study block``
       (doc/budget.md, Closed loop of the block)
     - open; traced in the repairs of the loop model
   * - B10
     - With the level shift of B8 first in place, Gm2's CMFB settled a common-mode current step to 5 %
       in 6.1 ns at fast against one period (2.1 ns at tt and slow), its loop gain at fast down from
       22.5 dB to 16.4 dB.
     - medium
     - Gm2's tails, their drains 0.8 V lower behind the level shift, carry 291 uA instead of 300 uA at
       tt, and the controlled load fell from 29 uA to 19 uA at fast. The fixed loads are now sized for
       the tails' current (copy gain 0.97), and the step settles in 1.6 ns to 2.4 ns.
     - the CMFB rows of the cell record; tests/test_cellbench.py
       (test_the_committed_record_meets_every_row)
     - fixed in tinsel size
   * - B11
     - ibias absent or rising after vcc: x1 on its clamp, follower collectors at vcc, 1.65 V to 1.78 V VCE.
     - high
     - Dividers hold those collector lines 0.4 V below vcc.
     - vce_startup row
     - fixed in tinsel size
   * - B12
     - Power-up or idle without ibias: x1 clamped, CMFB collectors at vcc; ibias back: x2 1.1 V below
       vcc; up to 1.9 V VCE.
     - high
     - Load diodes precharged while ibias is absent; first CMFB pair floored; Gm2's follower line divided.
     - vce_powerup, vce_idle rows
     - fixed in tinsel size
   * - B13
     - Supply ramps of 200 ns to 10 us with ibias following vcc, at fast: first integrator's CMFB pair
       at 1.48 V to 1.53 V VCE, its collector floating up while its tail is in triode.
     - low
     - B12's floors on the first integrator's CMFB diodes hold it: 1.483 V at most.
     - make startup ramp runs (runs/startup_photodiode_400m.txt)
     - fixed in tinsel size

   * - D1
     - The quantizer input window did not fit the preamplifier's VCE limit. At +-1.0 V differential
       the off collector of the preamplifier pair sees 1.59 V at fast once the Gm2 and DAC2 loads
       keep 0.2 V.
     - high
     - V_unit is bounded by the preamplifier as well as by the window. The window's fit between the
       DAC2 cascodes (vcc - 0.88 V) and Gm2's loads with the 10 % spread of the rppd reference
       binds first, so V_unit is 40 mV (+-0.22 V a node around vcc - 0.55 V). The operating points
       of benches/design hold the comparator input at the window's edge in both directions.
     - VCE table of doc/sizing_photodiode_400m.md (``tinsel size --operating-points``: largest
       1.20 V, XQPA at fast); headroom rows of the same table (``--cell-benches``)
     - fixed in the sizing
   * - D2
     - The plan's capacitor formulas were off by two for floating capacitors and left out the
       input's 0.5 pF, so gm fell to 0.50 and the DT model lost 5 dB to 7 dB.
     - high
     - C1 = I_DAC1 Ts / (2 V1) - C_in / 2 - C_node / 2 and C2 = I_DAC2 Ts / (2 dac2 V_unit) -
       C_node / 2, with the device capacitance of each node measured at tt. Rz is referred to the
       floating C2 alone.
     - step.sp: V1 within 0.2 % and dac2 within 0.1 % at tt; tests/test_integrators.py
       (test_the_floating_capacitors_follow_the_hand_numbers); planted fault floating_c1 in
       ``signoff run``
     - fixed in tinsel size
   * - D3
     - The plan mapped k2 to I_DAC1 Ts / (C1 V_unit), which gives 1.28 and leaves out Gm2 and C2.
     - medium
     - k2 = -(I_DAC1 Ts / 2 C1)(Gm2 Ts / 2 C2) / V_unit. The sizing table recomputes k2, k1 and k0
       from the drawn values, and the loop of the measured V1, Gm2, dac2 and tz is shown at every
       corner.
     - tests/test_integrators.py (test_the_drawn_values_return_the_loop_file_within_1e_3,
       test_k2_follows_the_plan_formula_from_the_drawn_devices); tests/test_cellbench.py
       (test_the_measured_loop_of_the_targets_is_the_loop_file)
     - fixed in tinsel size
   * - D4
     - The sndr run of the extracted block cannot fit its 10 core-minutes at the measured cost of
       the extracted tinsel_qdac once the loop filter is added.
     - medium
     - The sndr run is held to 10 core-minutes, measured first on the schematic block; the
       inner-DAC-sign fault runs at one corner; the delay testbench drops to 60 core-seconds a run.
     - the closed loop of the schematic block (doc/budget.md, Run time of the block)
     - open: the schematic block already costs 286 to 322 core-seconds per microsecond, tinsel_qdac
       alone 86; no tolerance or solver setting closes the gap, so fewer devices in the comparator
       and DAC drive, or a sign-off that runs slow and fast at review, must be chosen
   * - D5
     - The windows might cover only 1.35 times the peak states in volts at fast, if the peaks were
       in DAC steps.
     - rejected
     - None. The study's ``Circuit.scaled`` keeps states in nominal units, so the peaks of 2.90 and
       7.39 units already hold the capacitor spread.
     - the headroom rows at fast use the nominal-unit windows (``--cell-benches``)
     - rejected with its reason

Also found
----------

The first CMFB testbench measured the loop gain with a current injection alone at the pair's output
collector. On tinsel_gm2 it read the phase margin 7 to 10 degrees high, because the resistor and
diode beside the break are not small against the collector at 200 MHz, and it showed 78 degrees
for a loop whose step overshot by a third. cmfb.sp now adds a voltage run at the same break (double
injection), which a second break at the base of the pair's input transistor confirmed within
0.5 degree on that sizing (doc/sizing_integrators.md).

A PCell fault list was misquoted in the plan. The layout generator refuses the parameters that
``signoff help drawn`` lists as PCell faults before it draws anything.
