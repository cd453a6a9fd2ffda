import re
from pathlib import Path

import numpy as np
import pytest

from tinsel import closedloop, dtsim, spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WAVE = CASES / "closed_loop_wave.txt"
PERIOD = closedloop.PERIOD
SMALL = closedloop.Record(settle=8, points=64, signal_bin=5, osr=2)
CYCLES = SMALL.cycles
FLAT = ".subckt tinsel_qdac vcc vss\nX0 xcmp_man xcmp_map e vss npn13G2\n.ends\n"


def mod2(cycles, points, signal_bin, amplitude=0.5):
    """Decisions of a second-order DT modulator, +1 and -1."""
    first = second = 0.0
    bits = np.zeros(cycles, dtype=int)
    for n in range(cycles):
        bits[n] = 1 if second >= 0 else -1
        second += first - 2 * bits[n]
        first += amplitude * np.sin(2 * np.pi * signal_bin * n / points) - bits[n]
    return bits


def synthetic(bits, full=(100e-6, 150e-6)):
    """Bench columns that step to each decision inside the first half period after its edge."""
    rows = [(0.0, -1, 0.3)]
    previous = -1
    for n, bit in enumerate(bits):
        edge = closedloop.FIRST_EDGE + (n + 1) * PERIOD
        rows += [(edge - 0.05 * PERIOD, previous, -0.3), (edge + 0.05 * PERIOD, previous, 0.3),
                 (edge + 0.45 * PERIOD, bit, 0.3), (edge + 0.55 * PERIOD, bit, -0.3)]
        previous = bit
    rows.append((closedloop.stop_time(len(bits)), previous, 0.0))
    time = np.array([row[0] for row in rows])
    state = np.array([row[1] for row in rows], dtype=float)
    columns = {"out": 0.3 * state, "clk": np.array([row[2] for row in rows]),
               "x1": 0.5 * state, "xc": -0.25 * state, "q": 0.125 * state, "ivcc": -4.3e-3 * np.ones_like(time)}
    for (p, n), scale in zip((("i1p", "i1n"), ("i2p", "i2n")), full):
        columns[p] = -scale * (state > 0)
        columns[n] = -scale * (state < 0)
    return time, columns


def write_wave(path, time, columns):
    table = np.column_stack([time] + [columns[name] for name in closedloop.COLUMNS])
    np.savetxt(path, table, fmt="%.6g", header="time " + " ".join(closedloop.COLUMNS), comments="")


# DECK

def test_the_template_is_filled_completely():
    tz, c = closedloop.compensated()
    loop = closedloop.Loop(1.0, c, tz)
    fields = closedloop.deck_fields(loop, 200, "/run/header.spice", "/run/tinsel_qdac.spice", 3.3,
                                    ("xdut.xcmp_map", "xdut.xcmp_man"))
    deck = closedloop.fill(closedloop.TEMPLATE.read_text(), fields)
    assert "@" not in deck
    assert deck.splitlines()[0].startswith("* tinsel closed-loop testbench")
    assert ".ic v(xdut.xcmp_map)={vdd-0.3} v(xdut.xcmp_man)={vdd} v(x1)=0 v(xc)=0" in deck
    assert f".param b={loop.c:.9g}" in deck
    assert f"tran 2p {closedloop.stop_time(200):.6g} 0 100p" in deck
    assert ".param frequency=1074218.75" in deck


def test_a_field_without_a_value_fails():
    with pytest.raises(closedloop.BenchError, match="@EXTRA@ has no value"):
        closedloop.fill("* deck\n.param x=@A@ y=@EXTRA@\n", {"A": "1"})


def test_the_compensation_is_the_small_root():
    tz, c = closedloop.compensated(0.073)
    k1, k0 = 1.573, 1.5 * 0.073 + 0.073 ** 2 / 2
    assert tz ** 2 - k1 * tz + k0 == pytest.approx(0.0, abs=1e-12)
    assert tz < k1 / 2 and tz + c == pytest.approx(k1)
    assert (tz, c) == pytest.approx((0.0748697, 1.4981303), abs=1e-6)


def test_the_tt_header_uses_the_typical_libraries():
    text, vdd = closedloop.corner_header("tt", "/pdk")
    models = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    for line in ("cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ"):
        assert f".lib {models}/{line}" in text
    assert ".temp 27" in text and vdd == 3.3


def test_an_unknown_corner_fails():
    with pytest.raises(closedloop.BenchError, match="corner nocorner is not in"):
        closedloop.corner_header("nocorner", "/pdk")


# SAMPLING

def test_the_case_wave_gives_the_decisions_it_was_made_from():
    time, columns = closedloop.read_wave(WAVE)
    bits, out = closedloop.bitstream(time, columns, CYCLES)
    assert np.array_equal(bits, mod2(CYCLES, SMALL.points, SMALL.signal_bin))
    assert np.abs(out) == pytest.approx(0.3)


def test_the_sndr_path_on_the_case_wave():
    time, columns = closedloop.read_wave(WAVE)
    results, bits = closedloop.figures(time, columns, CYCLES, SMALL)
    expected = spectrum.sndr(mod2(CYCLES, SMALL.points, SMALL.signal_bin)[SMALL.settle:], SMALL.signal_bin,
                             SMALL.osr, SMALL.points)
    assert results["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-9)
    assert results["hd3_dbc"] == pytest.approx(expected.hd3_dbc, abs=1e-9)
    assert results["cycles"] == CYCLES
    assert results["ivcc_ma"] == pytest.approx(4.3)
    assert (results["dac1_ua"], results["dac2_ua"]) == pytest.approx((100.0, 150.0))
    assert (results["peak_x1"], results["peak_xc"], results["peak_q"]) == pytest.approx((0.5, 0.25, 0.125))


def test_a_short_run_has_no_spectrum():
    time, columns = closedloop.read_wave(WAVE)
    results, bits = closedloop.figures(time, columns, CYCLES - 1, SMALL)
    assert "sndr_db" not in results and len(bits) == CYCLES - 1


@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0)])
def test_the_peak_is_the_largest_magnitude_after_settling(first, second):
    time, columns = closedloop.read_wave(WAVE)
    start = closedloop.FIRST_EDGE + (SMALL.settle + 1) * PERIOD
    measured = np.nonzero(time >= start)[0]
    columns["x1"] = np.zeros_like(time)
    columns["x1"][measured[3]] = first
    columns["x1"][measured[20]] = second
    columns["x1"][measured[0] - 1] = 9.0
    results, _ = closedloop.figures(time, columns, CYCLES, SMALL)
    assert results["peak_x1"] == pytest.approx(3.0)


def test_reversed_dac_currents_fail():
    time, columns = closedloop.read_wave(WAVE)
    columns["i1p"], columns["i1n"] = columns["i1n"], columns["i1p"]
    with pytest.raises(closedloop.BenchError, match="dac1 current opposes the decision"):
        closedloop.figures(time, columns, CYCLES, SMALL)


def test_a_sampling_time_inside_the_high_clock_phase_fails():
    time, columns = closedloop.read_wave(WAVE)
    columns["clk"] = -columns["clk"]
    with pytest.raises(closedloop.BenchError, match="clkp is high at the reading time of decision 0"):
        closedloop.bitstream(time, columns, CYCLES)


# FAILURES

def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(closedloop.BenchError, match="was not written"):
        closedloop.read_wave(tmp_path / closedloop.WAVE)


@pytest.mark.parametrize("text, message", [
    ("time out\n1e-9 oops\n", "garbled"),
    ("time out clk\n0 0.3 0.3\n1e-9 0.3 0.3\n", "columns expected"),
    ("time " + " ".join(closedloop.COLUMNS) + "\n" + "0 " * 11 + "\n1e-9 " + "nan " * 10 + "\n", "not finite"),
])
def test_a_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / closedloop.WAVE
    path.write_text(text)
    with pytest.raises(closedloop.BenchError, match=message):
        closedloop.read_wave(path)


def test_a_wave_that_stops_one_decision_short_fails():
    time, columns = closedloop.read_wave(WAVE)
    closedloop.bitstream(time, columns, CYCLES)
    with pytest.raises(closedloop.BenchError, match=f"holds {CYCLES} decisions, {CYCLES + 1} expected"):
        closedloop.bitstream(time, columns, CYCLES + 1)


def test_a_truncated_wave_fails():
    time, columns = closedloop.read_wave(WAVE)
    kept = time < closedloop.FIRST_EDGE + 40.5 * PERIOD
    with pytest.raises(closedloop.BenchError, match="run stopped early"):
        closedloop.bitstream(time[kept], {name: value[kept] for name, value in columns.items()}, CYCLES)


@pytest.mark.parametrize("size, refused", [(4223, True), (4224, False)])
def test_a_bitstream_one_short_of_the_record_fails(size, refused):
    bits = mod2(size, 4096, 11)
    if refused:
        with pytest.raises(closedloop.BenchError, match="4223 decisions, 4224 needed"):
            closedloop.sndr_of(bits)
    else:
        assert closedloop.sndr_of(bits).sndr_db > 40


# RUNS

def fake_kit(folder):
    spiceinit = folder / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* kit\n")
    netlist = folder / "flat.spice"
    netlist.write_text(FLAT)
    return folder / "kit", netlist


def test_a_stopped_run_is_repeated_with_chgtol(tmp_path, monkeypatch):
    kit, netlist = fake_kit(tmp_path)
    logs = iter([("doAnalyses: TRAN:  Timestep too small\n", 5.0), ("done\n", 7.0)])
    decks = []
    monkeypatch.setattr(closedloop, "run_deck", lambda deck: decks.append(deck.read_text()) or next(logs))
    loop = closedloop.Loop(1.0, 1.5, 0.07)
    attempt, cpu = closedloop.simulate(loop, 10, netlist, "tt", tmp_path / "run", kit)
    assert attempt == closedloop.ATTEMPTS[1] and cpu == [5.0, 7.0]
    assert "chgtol=1e-16" not in decks[0] and "chgtol=1e-16" in decks[1]
    assert (tmp_path / "run" / ".spiceinit").read_text() == "* kit\n"
    assert (tmp_path / "run" / "tinsel_qdac.spice").read_text() == FLAT


def test_a_run_stopped_twice_is_repeated_with_the_gear_method(tmp_path, monkeypatch):
    kit, netlist = fake_kit(tmp_path)
    logs = iter([("tran simulation(s) aborted\n", 1.0), ("doAnalyses: TRAN:  Timestep too small\n", 2.0),
                 ("done\n", 3.0)])
    decks = []
    monkeypatch.setattr(closedloop, "run_deck", lambda deck: decks.append(deck.read_text()) or next(logs))
    attempt, cpu = closedloop.simulate(closedloop.Loop(1.0, 1.5, 0.07), 10, netlist, "tt", tmp_path / "run", kit)
    assert attempt == closedloop.ATTEMPTS[2] and cpu == [1.0, 2.0, 3.0]
    assert "method=gear" not in decks[1] and "method=gear trtol=1" in decks[2]


def test_every_stopped_run_fails(tmp_path, monkeypatch):
    kit, netlist = fake_kit(tmp_path)
    monkeypatch.setattr(closedloop, "run_deck", lambda deck: ("tran simulation(s) aborted\n", 1.0))
    with pytest.raises(closedloop.BenchError, match="every run stopped early"):
        closedloop.simulate(closedloop.Loop(1.0, 1.5, 0.07), 10, netlist, "tt", tmp_path / "run", kit)


def test_main_reports_a_missing_netlist(tmp_path, capsys):
    code = closedloop.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")])
    assert code == 1
    assert "closedloop:" in capsys.readouterr().err


def test_main_reports_a_stopped_run(tmp_path, monkeypatch, capsys):
    bits = mod2(CYCLES, SMALL.points, SMALL.signal_bin)
    time, columns = synthetic(bits)
    kept = time < closedloop.FIRST_EDGE + 50.5 * PERIOD

    def run(deck):
        write_wave(deck.parent / closedloop.WAVE, time[kept], {name: value[kept] for name, value in columns.items()})
        return "done\n", 1.0

    kit, netlist = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(closedloop, "run_deck", run)
    code = closedloop.main(["--netlist", str(netlist), "--out", str(tmp_path / "run"), "--cycles", str(CYCLES)])
    assert code == 1
    assert "the run stopped at" in capsys.readouterr().err


@pytest.mark.parametrize("cycles, refused", [(1, True), (2, False)])
def test_fewer_than_two_cycles_are_refused(cycles, refused):
    argv = ["--netlist", "n.spice", "--out", "run", "--cycles", str(cycles)]
    if refused:
        with pytest.raises(SystemExit):
            closedloop.parse(argv)
    else:
        assert closedloop.parse(argv).cycles == 2


# The case decisions first repeat in the measured cycles at decision 10.
@pytest.mark.parametrize("cycles, peak", [(SMALL.settle, 9.0), (SMALL.settle + 3, 0.5)])
def test_a_run_no_longer_than_the_settling_is_measured_whole(cycles, peak):
    time, columns = closedloop.read_wave(WAVE)
    columns["x1"] = columns["x1"].copy()
    columns["x1"][time < closedloop.FIRST_EDGE + 2 * PERIOD] = 9.0
    results, bits = closedloop.figures(time, columns, cycles, SMALL)
    assert results["peak_x1"] == pytest.approx(peak) and len(bits) == cycles


# DAC EDGES BY HISTORY

TABLE = (-0.002, -0.003, -0.004, -0.005)  # rising minus falling edge after runs of 1, 2, 3 and 4 or more
EDGE = 0.08


def edged(bits, table=TABLE, full=(100e-6, 150e-6), width=0.02):
    """synthetic() with DAC currents that ramp over `width` periods, centred EDGE + skew / 2 after each
    sampling edge for a rise and EDGE - skew / 2 for a fall, the skew taken from the run before."""
    time, columns = synthetic(bits, full)
    lengths = np.minimum(closedloop.run_lengths(bits), len(table))
    knots, level, previous = [0.0], [-1.0], -1
    for n, bit in enumerate(bits):
        if bit != previous:
            skew = table[lengths[n] - 1] if lengths[n] else 0.0
            centre = closedloop.FIRST_EDGE + (n + 1 + EDGE + (0.5 if bit > 0 else -0.5) * skew) * PERIOD
            knots += [centre - 0.5 * width * PERIOD, centre + 0.5 * width * PERIOD]
            level += [previous, bit]
        previous = bit
    knots.append(time[-1])
    level.append(previous)
    grid = np.union1d(time, knots)
    columns = {name: np.interp(grid, time, value) for name, value in columns.items()}
    state = np.interp(grid, knots, level)
    for (p, n), scale in zip((("i1p", "i1n"), ("i2p", "i2n")), full):
        columns[p] = -scale * (1 + state) / 2
        columns[n] = -scale * (1 - state) / 2
    return grid, columns


def run_folder(path, corner, bits, header=None):
    path.mkdir(parents=True)
    time, columns = edged(bits)
    table = np.column_stack([time] + [columns[name] for name in closedloop.COLUMNS])
    np.savetxt(path / closedloop.WAVE, table, fmt="%.12g", header="time " + " ".join(closedloop.COLUMNS), comments="")
    np.savetxt(path / "closed_loop_bits.txt", bits, fmt="%d")
    (path / "header.spice").write_text(header or f"* {corner} corner\n.temp 27\n")
    return path


LONG = mod2(3000, 4096, 11, amplitude=0.7)


def test_run_lengths_by_hand():
    assert list(closedloop.run_lengths([1, 1, -1, 1, 1, 1, -1])) == [0, 1, 2, 1, 1, 2, 3]


def test_the_edges_of_each_run_length_are_recovered():
    time, columns = edged(LONG)
    for positive, negative in closedloop.BRANCHES.values():
        edges = closedloop.dac_edges(time, columns, LONG, positive, negative, 8)
        assert edges.skew == pytest.approx(TABLE, abs=1e-9)
        assert edges.centroid == pytest.approx([EDGE] * 4, abs=1e-9)
        assert min(edges.rises.min(), edges.falls.min()) >= closedloop.FEWEST_CHANGES
        assert edges.unexplained_dbfs < -150


def test_the_bench_charge_of_a_skew_is_the_edge_error_of_the_dt_model():
    # The same skew table must give the same charge error per period in the bench and in the DT kernel:
    # same sign, same transitions, same units.
    edges = closedloop.FIRST_EDGE + (np.arange(LONG.size + 1) + 1) * PERIOD
    skewed = closedloop.period_means(*columns_of(edged(LONG)), edges)
    symmetric = closedloop.period_means(*columns_of(edged(LONG, (0.0,))), edges)
    error = dtsim.edge_error(LONG, 1.0, np.zeros(LONG.size), TABLE)
    assert (skewed - symmetric)[1:] / 100e-6 == pytest.approx(error[1:], abs=1e-9)
    assert np.count_nonzero(error[1:]) > 1000


def columns_of(wave):
    time, columns = wave
    return time, columns["i1n"] - columns["i1p"]


@pytest.mark.parametrize("blocks, refused", [(19, True), (20, False)])
def test_each_run_length_needs_twenty_rises_and_falls(blocks, refused):
    bits = np.array([-1] * 4 + [1, 1, 1, -1, -1, -1] * blocks)
    time, columns = edged(bits, (0.0,))
    if refused:
        with pytest.raises(closedloop.BenchError, match="19 rises and 19 falls after a run of 1 or more"):
            closedloop.dac_edges(time, columns, bits, "i1p", "i1n", 3, lengths=1, tail=1)
    else:
        assert closedloop.dac_edges(time, columns, bits, "i1p", "i1n", 3, lengths=1, tail=1).rises[0] == 20


def test_alternating_decisions_cannot_be_fitted():
    bits = np.array([1, -1] * 60)
    time, columns = edged(bits, (0.0,))
    with pytest.raises(closedloop.BenchError, match="do not separate the 5 terms"):
        closedloop.dac_edges(time, columns, bits, "i1p", "i1n", 3, lengths=1, tail=1)


def test_edges_of_a_current_against_the_decisions_fail():
    time, columns = edged(LONG)
    with pytest.raises(closedloop.BenchError, match="opposes the decisions"):
        closedloop.dac_edges(time, columns, LONG, "i1n", "i1p", 8)


def test_the_even_charge_after_a_change_counts_in_its_skew():
    # A current of 0.002 full scales in the period after every change, in the same sense for both directions,
    # leaves the charge of a skew of -0.002 per change.
    time, columns = edged(LONG)
    edges = closedloop.FIRST_EDGE + (np.arange(LONG.size + 1) + 1) * PERIOD
    changed = np.flatnonzero(LONG[1:] != LONG[:-1]) + 1
    after = np.zeros_like(time)
    for n in changed[changed + 2 < edges.size]:
        after[(time > edges[n + 1]) & (time < edges[n + 2])] = 0.002 * 100e-6
    columns["i1n"] = columns["i1n"] + after
    edges_found = closedloop.dac_edges(time, columns, LONG, "i1p", "i1n", 8)
    assert edges_found.skew == pytest.approx(np.array(TABLE) - 0.002, abs=2e-5)


# SKEW FILE

def test_the_skew_file_holds_each_corner_and_reads_back(tmp_path):
    folders = {corner: run_folder(tmp_path / corner, corner, LONG) for corner in ("slow", "fast")}
    path = tmp_path / "skews.txt"
    closedloop.write_skews(path, folders, closedloop.Record(settle=8))
    assert path.read_text().startswith("# generated by python -m tinsel.closedloop skews")
    skews = closedloop.read_skews(path)
    assert sorted(skews) == ["fast", "slow"]
    assert skews["slow"]["dac2"] == pytest.approx(TABLE, abs=1e-7)


def test_skews_of_a_folder_named_after_another_corner_fail(tmp_path):
    folder = run_folder(tmp_path / "slow", "slow", LONG, header="* fast corner\n")
    with pytest.raises(closedloop.BenchError, match="not the header of corner slow"):
        closedloop.write_skews(tmp_path / "skews.txt", {"slow": folder}, closedloop.Record(settle=8))


def test_skews_of_a_bits_file_from_another_run_fail(tmp_path):
    folder = run_folder(tmp_path / "tt", "tt", LONG)
    np.savetxt(folder / "closed_loop_bits.txt", -LONG, fmt="%d")
    with pytest.raises(closedloop.BenchError, match="does not hold the decisions"):
        closedloop.write_skews(tmp_path / "skews.txt", {"tt": folder}, closedloop.Record(settle=8))


def test_skews_of_a_folder_without_a_wave_fail(tmp_path):
    folder = run_folder(tmp_path / "tt", "tt", LONG)
    (folder / closedloop.WAVE).unlink()
    with pytest.raises(closedloop.BenchError, match="was not written"):
        closedloop.write_skews(tmp_path / "skews.txt", {"tt": folder}, closedloop.Record(settle=8))


def test_the_skews_command_prints_each_run_length(tmp_path, capsys):
    run_folder(tmp_path / "tt", "tt", mod2(4300, 4096, 11, amplitude=0.7))
    code = closedloop.main(["skews", str(tmp_path / "tt"), "--out", str(tmp_path / "skews.txt")])
    assert code == 0
    output = capsys.readouterr().out
    assert re.search(r"^tt +dac1 +4\+ +200\.0 ps +-12\.50 ps", output, re.MULTILINE)
    assert "skews written to" in output


def test_two_folders_of_one_corner_fail(tmp_path, capsys):
    folder = run_folder(tmp_path / "a" / "tt", "tt", LONG)
    other = run_folder(tmp_path / "b" / "tt", "tt", LONG)
    assert closedloop.main(["skews", str(folder), str(other), "--out", str(tmp_path / "skews.txt")]) == 1
    assert "two run folders for corner tt" in capsys.readouterr().err


GOOD = "# skews\ntt dac1 -0.002 -0.004\ntt dac2 -0.002 -0.004\n"


@pytest.mark.parametrize("text, message", [
    ("", "holds no skews"),
    ("tt dac1\ntt dac2 0.001\n", "garbled"),
    ("tt dac3 0.001\n", "garbled"),
    ("tt dac1 0.001 x\ntt dac2 0.001 0.002\n", "not all numbers"),
    ("tt dac1 nan\ntt dac2 0.001\n", "finite part of half a period"),
    ("tt dac1 0.5\ntt dac2 0.001\n", "finite part of half a period"),
    ("tt dac1 0.001 0.002\ntt dac2 0.001\n", "1 skews, 2 on the lines before"),
    (GOOD + "tt dac1 -0.002 -0.004\n", "a second line for tt dac1"),
    ("tt dac1 0.001\n", "no skews for tt dac2"),
])
def test_a_garbled_skew_file_fails(tmp_path, text, message):
    path = tmp_path / "skews.txt"
    path.write_text(text)
    with pytest.raises(closedloop.BenchError, match=message):
        closedloop.read_skews(path)


def test_a_skew_just_inside_half_a_period_is_read(tmp_path):
    path = tmp_path / "skews.txt"
    path.write_text("tt dac1 0.4999\ntt dac2 -0.4999\n")
    assert closedloop.read_skews(path)["tt"]["dac2"] == pytest.approx([-0.4999])


def test_a_missing_skew_file_fails(tmp_path):
    with pytest.raises(closedloop.BenchError, match="was not found"):
        closedloop.read_skews(tmp_path / "none.txt")


@pytest.mark.parametrize("osr, refused", [(63, True), (62, False)])
def test_the_fitted_periods_must_hold_a_band(osr, refused):
    # 130 decisions less 4 settling and 1 tail leave 125 fitted periods, one band of 2 x 62 but none of 2 x 63.
    bits = np.array([-1] * 4 + [1, 1, 1, -1, -1, -1] * 21)
    time, columns = edged(bits, (0.0,))
    if refused:
        with pytest.raises(closedloop.BenchError, match="125 fitted periods hold no band"):
            closedloop.dac_edges(time, columns, bits, "i1p", "i1n", 4, lengths=1, tail=1, osr=osr)
    else:
        assert closedloop.dac_edges(time, columns, bits, "i1p", "i1n", 4, lengths=1, tail=1, osr=osr).rises[0] == 20
