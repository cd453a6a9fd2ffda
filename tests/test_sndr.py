import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tinsel import sndr, spectrum

ROOT = Path(__file__).resolve().parents[1]
PERIOD = sndr.PERIOD
BENCH = sndr.Bench(100e-6, 10e-6, 0.5e-12, 0.06, 0.04, (4.35, 11.085), (0.64, 0.55))
SMALL = sndr.Run(settle=8, points=64, signal_bin=5, osr=2)


def mod2(cycles, points, signal_bin, amplitude=0.5):
    """Decisions of a second-order DT modulator, +1 and -1."""
    first = second = 0.0
    bits = np.zeros(cycles, dtype=int)
    for n in range(cycles):
        bits[n] = 1 if second >= 0 else -1
        second += first - 2 * bits[n]
        first += amplitude * np.sin(2 * np.pi * signal_bin * n / points) - bits[n]
    return bits


def synthetic(bits, x1=0.1, xc=0.2, x=0.3):
    """Bench columns whose output steps to each decision in the first half period after its edge, with the
    states held at x1, xc and x volts of the decision's sign."""
    rows = [(0.0, -1, 0.3)]
    previous = -1
    for n, bit in enumerate(bits):
        edge = sndr.edge_time(n)
        rows += [(edge - 0.05 * PERIOD, previous, -0.3), (edge + 0.05 * PERIOD, previous, 0.3),
                 (edge + 0.45 * PERIOD, bit, 0.3), (edge + 0.55 * PERIOD, bit, -0.3)]
        previous = bit
    rows.append((sndr.stop_time(len(bits)), previous, 0.0))
    time = np.array([row[0] for row in rows])
    state = np.array([row[1] for row in rows], dtype=float)
    columns = {"out": 0.3 * state, "clk": np.array([row[2] for row in rows]), "x1": x1 * state,
               "xc": xc * state, "x": x * state, "ivcc": -5e-3 * np.ones_like(time)}
    return time, columns


def write_wave(path, time, columns):
    table = np.column_stack([time] + [columns[name] for name in sndr.COLUMNS])
    np.savetxt(path, table, fmt="%.9g", header="time " + " ".join(sndr.COLUMNS), comments="")


# RUNS

def test_the_sndr_run_is_the_specification_s_record():
    run = sndr.SNDR_RUN
    assert (run.cycles, run.settle, run.points, run.signal_bin) == (4224, 128, 4096, 11)
    assert run.amplitude == pytest.approx(0.630957, rel=1e-6)
    assert run.frequency == pytest.approx(1.07421875e6)
    assert run.spectral and not sndr.OVERLOAD_RUN.spectral
    assert sndr.OVERLOAD_RUN.amplitude == pytest.approx(1.412538, rel=1e-6)
    assert (sndr.OVERLOAD_RUN.off, sndr.OVERLOAD_RUN.cycles) == (400, 800)


def test_the_input_stops_at_the_sampling_edge_of_its_last_cycle():
    assert sndr.gate(sndr.SNDR_RUN) == "1"
    assert "t_off" in sndr.gate(sndr.OVERLOAD_RUN)
    assert sndr.edge_time(400) == pytest.approx(sndr.FIRST_EDGE + 401 * PERIOD)


# NETLIST AND DECK

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    return sndr.read_block(sndr.schematic(folder))


def test_the_block_s_netlist_gives_every_hbt_and_the_latch(block):
    assert len(block.probes) == 44
    assert block.masters == ("xdut.xqdac.xcmp.map", "xdut.xqdac.xcmp.man")
    assert block.nodes == {"x2p": "xdut.x2p", "x2n": "xdut.x2n", "za": "xdut.xgm2.za", "zb": "xdut.xgm2.zb"}


def test_a_netlist_without_hbts_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt tinsel_pd400 vcc vss\nXM1 vcc vcc vss vss sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(sndr.BenchError, match="no npn13G2"):
        sndr.read_block(path)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(sndr.BenchError, match="tinsel_int1.spice is missing"):
        (tmp_path / "cells").mkdir()
        for name in ("tinsel_cmp", "tinsel_dac", "tinsel_qdac"):
            (tmp_path / "cells" / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
        sndr.schematic(tmp_path, tmp_path / "cells")


def test_the_template_is_filled_completely(block, tmp_path):
    fields = sndr.deck_fields(sndr.SNDR_RUN, BENCH, block, tmp_path / "header.spice", 3.3)
    deck = sndr.fill(sndr.TEMPLATE.read_text(), fields)
    assert "@" not in deck
    assert deck.splitlines()[0].startswith("* tinsel sndr testbench")
    assert ".ic v(xdut.xqdac.xcmp.map)={vdd-0.3} v(xdut.xqdac.xcmp.man)={vdd}" in deck
    assert f"tran 2p {sndr.stop_time(4224):.9g} 0 100p" in deck
    assert ".options reltol=1e-4 chgtol=1e-16\n" in deck
    assert "XDUT vcc vss ibias iinp iinn clkp clkn outp outn  tinsel_pd400" in deck
    assert deck.count("meas tran vce_") == 44
    assert "let d_vce_xdut_xqdac_xdac2c_xqb = v(xdut.xqdac.xdac2c.coln) - v(xdut.xqdac.xdac2c.tail)" in deck
    assert "Iref vcc ibias 50u" in deck
    assert "I = (i_photo - 0.5 * amplitude * full_scale * sin(2 * pi * frequency * time) * 1)\n" in deck
    assert ".param edge=3e-11" in deck and "{tclk+0.5*period-0.5*edge} {edge} {edge}" in deck
    assert "Vvcc vcc 0 {vdd}\n" in deck and "Vclkp clkp 0 PULSE({vdd} {vdd-vswing} " in deck
    assert "Rclkp" not in deck and "Vphase" not in deck


def test_the_overload_deck_stops_its_input(block, tmp_path):
    fields = sndr.deck_fields(sndr.OVERLOAD_RUN, BENCH, block, tmp_path / "header.spice", 2.97)
    deck = sndr.fill(sndr.TEMPLATE.read_text(), fields)
    assert f".param t_off={sndr.edge_time(400):.9g}" in deck
    assert "tanh((time - t_off)" in deck
    assert ".param amplitude=1.41253754" in deck
    assert "I = (i_photo - 0.5 * amplitude * full_scale * 1 * 0.5 * (1 - tanh(" in deck


# WAVEFORMS

def test_a_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(sndr.BenchError, match="was not written"):
        sndr.read_wave(tmp_path / "none.txt")
    path = tmp_path / "wave.txt"
    path.write_text("time out\n1e-9 0.3 x\n")
    with pytest.raises(sndr.BenchError, match="garbled"):
        sndr.read_wave(path)
    path.write_text("time a b\n0 1 2\n1 1 2\n")
    with pytest.raises(sndr.BenchError, match="columns expected"):
        sndr.read_wave(path)
    time, columns = synthetic([1, -1])
    columns["x1"][3] = np.nan
    write_wave(path, time, columns)
    with pytest.raises(sndr.BenchError, match="not finite"):
        sndr.read_wave(path)


def test_the_bitstream_is_read_from_the_wave(tmp_path):
    bits = mod2(40, 64, 5)
    path = tmp_path / "wave.txt"
    write_wave(path, *synthetic(bits))
    time, columns = sndr.read_wave(path)
    assert np.array_equal(sndr.bitstream(time, columns, 40), bits)


def test_a_run_that_ends_early_fails():
    time, columns = synthetic(mod2(40, 64, 5))
    with pytest.raises(sndr.BenchError, match="holds 40 decisions, 41 expected"):
        sndr.bitstream(time, columns, 41)


def test_a_decision_read_near_zero_fails():
    time, columns = synthetic([1, -1, 1, 1])
    columns["out"] = columns["out"] * (sndr.OUTPUT_LEVEL - 1e-3) / 0.3
    with pytest.raises(sndr.BenchError, match="within 50 mV of zero"):
        sndr.bitstream(time, columns, 4)
    columns["out"] = columns["out"] * (sndr.OUTPUT_LEVEL + 2e-3) / (sndr.OUTPUT_LEVEL - 1e-3)
    assert list(sndr.bitstream(time, columns, 4)) == [1, -1, 1, 1]


def test_a_reading_while_the_clock_is_high_fails():
    time, columns = synthetic([1, -1, 1])
    columns["clk"] = -columns["clk"]
    with pytest.raises(sndr.BenchError, match="clkp is high"):
        sndr.bitstream(time, columns, 3)


# FIGURES

def test_the_sndr_is_spectrum_s_on_the_measured_decisions():
    bits = mod2(SMALL.cycles, SMALL.points, SMALL.signal_bin)
    time, columns = synthetic(bits)
    results, read = sndr.figures(time, columns, SMALL, BENCH, (1.2, "xdut.xq"))
    expected = spectrum.sndr(bits[8:72], 5, 2, 64)
    assert np.array_equal(read, bits)
    assert results["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-12)
    assert results["hd2_dbc"] == pytest.approx(expected.hd2_dbc, abs=1e-12)
    assert results["hd3_dbc"] == pytest.approx(expected.hd3_dbc, abs=1e-12)
    assert results["vce_max_v"] == 1.2
    assert results["ivcc_ma"] == pytest.approx(5.0)


def test_the_peak_states_are_node_volts_over_the_volts_per_unit():
    time, columns = synthetic(mod2(SMALL.cycles, SMALL.points, SMALL.signal_bin), x1=0.12, xc=0.2, x=0.28)
    results, _ = sndr.figures(time, columns, SMALL, BENCH, (1.2, "xdut.xq"))
    assert (results["peak_x1"], results["peak_xc"], results["peak_x"]) == pytest.approx((2.0, 5.0, 7.0))
    assert results["stable_dbfs"] == SMALL.level


@pytest.mark.parametrize("where", ["x1", "xc"])
def test_a_state_just_past_its_window_is_not_stable(where):
    edge = {"x1": BENCH.windows[0] * BENCH.v1, "xc": BENCH.windows[1] * BENCH.v_unit}[where]
    inside = {"x1": 0.1, "xc": 0.2, where: edge * 0.999}
    outside = {**inside, where: edge * 1.001}
    bits = mod2(SMALL.cycles, SMALL.points, SMALL.signal_bin)
    results, _ = sndr.figures(*synthetic(bits, **inside), SMALL, BENCH, (1.2, "x"))
    assert results["stable_dbfs"] == SMALL.level
    results, _ = sndr.figures(*synthetic(bits, **outside), SMALL, BENCH, (1.2, "x"))
    assert results["stable_dbfs"] == -99.0


def test_the_peak_is_the_largest_magnitude_in_either_order():
    time = np.linspace(0, 10e-9, 5)
    for values in ([0.0, -0.18, 0.12, 0.0, 0.0], [0.0, 0.12, -0.18, 0.0, 0.0], [0.0, 0.18, -0.12, 0.0, 0.0]):
        columns = {"x1": np.array(values), "xc": np.zeros(5), "x": np.zeros(5)}
        assert sndr.peaks(time, columns, BENCH, 0.0)[0] == pytest.approx(3.0)


def test_the_mean_current_is_drawn_current_in_milliamperes():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([-4e-3, -4e-3, -6e-3, -6e-3])  # ngspice's sign for a current drawn from the source
    assert sndr.mean_current_ma(time, current, 0.0, 3e-9) == pytest.approx(5.0)
    assert sndr.mean_current_ma(time, current, 2e-9, 3e-9) == pytest.approx(6.0)
    with pytest.raises(sndr.BenchError, match="no time points"):
        sndr.mean_current_ma(time, current, 4e-9, 5e-9)


# RECOVERY

def quiet_bits(count):
    return np.array([1, -1] * (count // 2))


def test_recovery_counts_the_cycles_until_the_states_stay_inside():
    bits = quiet_bits(200)
    x1, xc = np.zeros(200), np.zeros(200)
    x1[:130] = 5.0  # outside until cycle 130
    assert sndr.recovery(bits, x1, xc, BENCH.windows, 100) == 30
    xc[:150] = -12.0
    assert sndr.recovery(bits, x1, xc, BENCH.windows, 100) == 50


def test_recovery_waits_for_the_bitstream_s_mean():
    bits = quiet_bits(300)
    bits[120:140] = 1  # ten decisions turned from -1 to +1, each adding 2 to the sum of a block
    zeros = np.zeros(300)
    found = sndr.recovery(bits, zeros, zeros, BENCH.windows, 100)
    assert found == 36  # from cycle 136 a block holds two of them, a mean of 4 / 32


def test_a_block_mean_just_past_the_limit_is_not_recovered():
    block = sndr.RECOVERY_BLOCK
    bits = quiet_bits(400)
    zeros = np.zeros(400)
    at_limit, past_limit = bits.copy(), bits.copy()
    at_limit[200:204] = 1  # two extra ones: mean 2 / 32 ... 4 / 32
    past_limit[200:206] = 1  # three extra ones: 6 / 32 in some block
    assert sndr.recovery(at_limit, zeros, zeros, BENCH.windows, 0, block) == 0
    assert sndr.recovery(past_limit, zeros, zeros, BENCH.windows, 0, block) > 0


def test_a_loop_that_never_recovers_gives_none_and_a_late_stop_fails():
    bits = np.ones(200, dtype=int)
    zeros = np.zeros(200)
    assert sndr.recovery(bits, zeros, zeros, BENCH.windows, 100) is None
    with pytest.raises(sndr.BenchError, match="after the run's 200 cycles"):
        sndr.recovery(bits, zeros, zeros, BENCH.windows, 200)


def test_the_overload_figures_hold_the_recovery():
    bits = quiet_bits(60)
    time, columns = synthetic(bits)
    run = sndr.Run(level=3.0, off=10, total=60)
    results, _ = sndr.figures(time, columns, run, BENCH, (1.3, "x"))
    assert results["recovery_cycles"] == 0
    assert "sndr_db" not in results and "ivcc_ma" not in results
    assert results["vce_max_v"] == 1.3


# TIME-STEP STUDY

def test_the_opened_block_takes_the_comparator_input_from_two_ports(block):
    text = sndr.opened(block.path.read_text())
    assert ".subckt tinsel_pd400 vcc vss ibias iinp iinn clkp clkn outp outn qinp qinn" in text
    assert "XQDAC vcc vss ibias qinp qinn clkp clkn outp outn iinp iinn x2p x2n tinsel_qdac" in text
    assert text.count("x2p x2n tinsel_qdac") == 1


def test_a_block_without_its_quantizer_cannot_be_opened():
    with pytest.raises(sndr.BenchError, match="no XQDAC"):
        sndr.opened(".subckt tinsel_pd400 vcc vss\nXINT1 a b tinsel_int1\n.ends\n")
    with pytest.raises(sndr.BenchError, match="takes its input from x2n x2p"):
        sndr.opened(".subckt tinsel_pd400 vcc\nXQDAC vcc vss ibias x2n x2p clkp\n.ends\n")


def pwl_value(line, time):
    numbers = [float(word) for word in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return np.interp(time, numbers[0::2], numbers[1::2])


def test_the_pattern_sets_each_decision_before_its_sampling_edge():
    bits = [1, -1, -1, 1, -1]
    positive, negative = sndr.pattern_lines(bits, 2.75).splitlines()
    for n, bit in enumerate(bits):
        edge = sndr.edge_time(n)
        difference = pwl_value(positive, edge) - pwl_value(negative, edge)
        assert difference == pytest.approx(bit * sndr.PATTERN_SWING)
        assert pwl_value(positive, edge) + pwl_value(negative, edge) == pytest.approx(5.5)


def test_a_garbled_or_short_bit_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n-1\n1\n")
    assert list(sndr.read_bits(path, 2)) == [1, -1]
    with pytest.raises(sndr.BenchError, match="3 decisions, 4 needed"):
        sndr.read_bits(path, 4)
    path.write_text("1\n0\n1\n")
    with pytest.raises(sndr.BenchError, match="other than -1 and 1"):
        sndr.read_bits(path, 3)
    path.write_text("1\nx\n")
    with pytest.raises(sndr.BenchError):
        sndr.read_bits(path, 2)
    with pytest.raises(sndr.BenchError):
        sndr.read_bits(tmp_path / "none.txt", 2)


def test_the_state_errors_are_in_units_at_the_edges_and_over_the_run():
    time, columns = synthetic([1, -1, 1, 1])
    other = {name: values.copy() for name, values in columns.items()}
    other["x1"] = other["x1"] + 0.0006  # 0.01 units of x1
    other["x"] = other["x"] - 0.0008  # 0.02 units of x
    edges, wave = sndr.state_errors((time, columns), (time, other), BENCH, 4)
    assert edges == pytest.approx((0.01, 0.0, 0.02))
    assert wave == pytest.approx((0.01, 0.0, 0.02))


def test_a_setting_just_past_the_accepted_error_is_refused():
    limit = sndr.ACCEPTED_ERROR
    at = sndr.StudyRow(("", "100p"), 1.0, 10, (limit, 0.0, 0.0), (0.1, 0.0, 0.0), True)
    assert at.accepted
    assert not replace(at, edge_errors=(0.0, limit * 1.01, 0.0)).accepted
    assert not replace(at, ended=False).accepted
    table = sndr.study_table([at, replace(at, ended=False, edge_errors=(math.inf,) * 3)], 100)
    assert "| yes |" in table and "stopped early" in table


def test_the_study_deck_drives_the_opened_block_by_the_pattern(block, tmp_path):
    bits = np.array([1, -1, 1])
    fields = sndr.deck_fields(sndr.Run(total=3), BENCH, block, tmp_path / "header.spice", 3.3, sndr.REFERENCE, bits)
    deck = sndr.fill(sndr.TEMPLATE.read_text(), fields)
    assert "XDUT vcc vss ibias iinp iinn clkp clkn outp outn qinp qinn tinsel_pd400" in deck
    assert "Vqinp qinp 0 PWL(0 2.8 " in deck and "Vqinn qinn 0 PWL(0 2.7 " in deck
    assert ".options reltol=1e-5 chgtol=1e-16" in deck and " 0 5p\n" in deck


# RECORD

def run_folder(path, bench="sndr", corner="tt", lines=("sndr_db = 57.2", "ivcc_ma = 5.81"), netlist="block"):
    path.mkdir(parents=True)
    (path / sndr.FIGURES).write_text("\n".join([f"{bench} {corner}", *lines, "* options: reltol=1e-4"]) + "\n")
    (path / "tinsel_pd400.spice").write_text(netlist)
    (path / "tinsel_pd400_open.spice").write_text("opened")
    return path


def test_the_record_collects_every_run_and_reads_back(tmp_path):
    folders = [run_folder(tmp_path / "tt"), run_folder(tmp_path / "slow", "overload", "slow", ("vce_max_v = 1.31",))]
    text = sndr.record_text(folders, "from runs, abc1234, 2026-12-20")
    path = tmp_path / "record.txt"
    path.write_text(text)
    digest, found = sndr.read_record(path)
    assert digest == sndr.netlist_digest(folders[0] / "tinsel_pd400.spice")
    assert found == {("tt", "sndr"): {"sndr_db": 57.2, "ivcc_ma": 5.81}, ("slow", "overload"): {"vce_max_v": 1.31}}


def test_runs_on_different_netlists_fail(tmp_path):
    folders = [run_folder(tmp_path / "tt"), run_folder(tmp_path / "fast", corner="fast", netlist="other")]
    with pytest.raises(sndr.BenchError, match="2 different netlists"):
        sndr.record_text(folders, "made")


def test_an_unfinished_or_garbled_run_fails(tmp_path):
    with pytest.raises(sndr.BenchError, match="did not finish"):
        sndr.read_figures(tmp_path)
    with pytest.raises(sndr.BenchError, match="not 'name = value'"):
        sndr.read_figures(run_folder(tmp_path / "a", lines=("sndr_db = 57.2", "ivcc_ma: 5.81")))
    with pytest.raises(sndr.BenchError, match="given twice"):
        sndr.read_figures(run_folder(tmp_path / "b", lines=("sndr_db = 57.2", "sndr_db = 56.0")))
    with pytest.raises(sndr.BenchError, match="does not name the bench"):
        sndr.read_figures(run_folder(tmp_path / "c", bench="noise run"))
    with pytest.raises(sndr.BenchError, match="does not name the bench"):
        sndr.read_figures(run_folder(tmp_path / "d", bench="Ramp-20ns"))
    assert sndr.read_figures(run_folder(tmp_path / "e", bench="ramp_20ns"))[:2] == ("ramp_20ns", "tt")


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    with pytest.raises(sndr.BenchError, match="No such file"):
        sndr.read_record(path)
    path.write_text("tt sndr sndr_db 57\n")
    with pytest.raises(sndr.BenchError, match="not a record"):
        sndr.read_record(path)
    path.write_text(f"{sndr.RECORD_HEAD} x\nnetlists abc\ntt sndr sndr_db\n")
    with pytest.raises(sndr.BenchError, match="not 'corner bench figure value'"):
        sndr.read_record(path)
    path.write_text(f"{sndr.RECORD_HEAD} x\nnetlists abc\ntt sndr sndr_db 57\ntt sndr sndr_db 56\n")
    with pytest.raises(sndr.BenchError, match="given twice"):
        sndr.read_record(path)


# PEAK STATES AGAINST NGSPICE'S OWN MEASURES

def measure_log(x1=(0.15, -0.174), xc=(0.3, -0.2), x=(0.31, -0.35)):
    lines = []
    for name, (high, low) in (("x1", x1), ("xc", xc), ("x", x)):
        lines += [f"{name}_high              =  {high:.6e} at=  1.0e-06",
                  f"{name}_low               =  {low:.6e} at= 2e-6"]
    return "\n".join(lines) + "\n"


def test_the_peaks_agree_with_ngspice_s_measures():
    results = {"peak_x1": 0.174 / 0.06, "peak_xc": 0.3 / 0.04, "peak_x": 0.35 / 0.04}
    sndr.check_peaks(results, measure_log(), BENCH)


@pytest.mark.parametrize("wrong", [{"peak_x1": 2 * 0.174 / 0.06}, {"peak_xc": 0.35 / 0.04},
                                   {"peak_x": 0.35 / 0.06}])
def test_a_peak_off_by_a_factor_or_a_column_fails(wrong):
    results = {"peak_x1": 0.174 / 0.06, "peak_xc": 0.3 / 0.04, "peak_x": 0.35 / 0.04, **wrong}
    with pytest.raises(sndr.BenchError, match="ngspice measured"):
        sndr.check_peaks(results, measure_log(), BENCH)


def test_a_missing_measure_fails():
    results = {"peak_x1": 0.174 / 0.06, "peak_xc": 0.3 / 0.04, "peak_x": 0.35 / 0.04}
    with pytest.raises(sndr.BenchError, match="no xc_high or xc_low"):
        sndr.check_peaks(results, measure_log().replace("xc_high", "xc_hig"), BENCH)


# THE RECORD OF THE SCHEMATIC RUNS

RECORD = ROOT / "runs" / "sndr_photodiode_400m.txt"
CORNERS = ("tt", "slow", "fast")


def operating_point_current_ma(corner):
    """tinsel_qdac's and the loop filter cells' vcc currents at their operating points, and ibias."""
    from tinsel import cellbench, size

    qdac = size.read_vce(ROOT / "runs" / "vce_photodiode_400m.txt", list(CORNERS)).supplies[corner]
    cells = cellbench.read_record(ROOT / "runs" / "cells_photodiode_400m.txt", list(CORNERS), cellbench.FIGURES)
    filters = sum(value[0] for name, value in cells.results[corner].items() if name.startswith("supply:"))
    return qdac + 1e3 * filters + 1e3 * sndr.BIAS_CURRENT


def test_the_record_was_made_on_the_written_cells(tmp_path):
    digest, found = sndr.read_record(RECORD)
    assert digest == sndr.netlist_digest(sndr.schematic(tmp_path))
    assert set(found) == {(corner, "sndr") for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_the_block_current_is_the_sum_of_the_cells_operating_points(corner):
    _, found = sndr.read_record(RECORD)
    assert found[corner, "sndr"]["ivcc_ma"] == pytest.approx(operating_point_current_ma(corner), rel=0.02)


def test_the_sum_of_the_operating_points_tells_a_factor_of_two_and_a_sign():
    total = operating_point_current_ma("tt")
    assert 5.8 < total < 6.3
    assert 2 * total != pytest.approx(total, rel=0.02) and -total != pytest.approx(total, rel=0.02)
