import numpy as np
import pytest

from tinsel import sndr, spice, startup

PERIOD = sndr.PERIOD
BENCH = sndr.Bench(100e-6, 10e-6, 0.5e-12, 0.06, 0.04, (4.35, 11.085), (0.64, 0.55))


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return sndr.read_block(sndr.schematic(tmp_path_factory.mktemp("block")))


# TIMELINES

def test_the_bias_run_is_the_limit_s_run():
    line = startup.timeline()
    times = [time for time, _ in line.bias]
    currents = [current for _, current in line.bias]
    assert currents == [50e-6, 50e-6, 0.0, 0.0, 50e-6]
    assert times[1] == pytest.approx(sndr.edge_time(99) + 0.5 * PERIOD)
    assert times[2] - times[1] == pytest.approx(5e-9)
    assert times[3] - times[2] == pytest.approx(200e-9)
    assert times[4] - times[3] == pytest.approx(1e-6)
    assert line.stop - times[4] == pytest.approx(200 * PERIOD)
    assert line.spans == {"bias_zero": (times[2], times[3]), "bias_rising": (times[3], times[4])}
    assert line.ramp == 0


def test_the_power_up_run_is_the_limit_s_run():
    line = startup.powerup_timeline()
    assert line.ramp == pytest.approx(2e-6)
    assert line.bias == ((0.0, 0.0), (pytest.approx(2.2e-6), 0.0), (pytest.approx(3.2e-6), 50e-6))
    assert line.stop == pytest.approx(3.2e-6 + 200 * PERIOD)
    assert line.spans == {"supply_ramp": (0.0, 2e-6), "bias_zero": (2e-6, pytest.approx(2.2e-6)),
                          "bias_rising": (pytest.approx(2.2e-6), pytest.approx(3.2e-6))}


@pytest.mark.parametrize("rise", [1e-6, 5e-9])
def test_the_idle_runs_are_the_limit_s_runs(rise):
    line = startup.idle_timeline(rise)
    start = sndr.edge_time(19) + 0.5 * PERIOD
    assert line.ramp == 0
    assert line.bias == ((0.0, 0.0), (pytest.approx(start), 0.0), (pytest.approx(start + rise), 50e-6))
    assert line.stop == pytest.approx(start + rise + 200 * PERIOD)
    assert line.spans == {"bias_zero": (0.0, pytest.approx(start)),
                          "bias_rising": (pytest.approx(start), pytest.approx(start + rise))}


def test_each_sign_off_bench_has_its_runs():
    assert {name: [label for label, _ in runs] for name, runs in startup.BENCHES.items()} == {
        "startup": [""], "powerup": [""], "idle": ["rise", "step"]}
    assert startup.BENCHES["idle"][1][1] == startup.idle_timeline(5e-9)


def test_the_last_decision_is_read_before_the_stop():
    for line in (startup.timeline(), startup.ramp_timeline(20e-9), startup.ramp_timeline(2e-6),
                 startup.powerup_timeline(), startup.idle_timeline(), startup.idle_timeline(5e-9)):
        cycles = startup.cycles_of(line)
        reading = sndr.FIRST_EDGE + (cycles + sndr.SAMPLE_AFTER) * PERIOD
        assert reading <= line.stop < reading + 2 * PERIOD
        assert sndr.stop_time(cycles) <= line.stop + PERIOD


@pytest.mark.parametrize("arguments", [{"fall": 0}, {"rise": -1e-9}, {"zero": -1e-9}, {"normal": 0},
                                       {"after": startup.LAST - 1}])
def test_a_bias_run_without_a_fall_rise_hold_or_enough_cycles_fails(arguments):
    with pytest.raises(sndr.BenchError, match="a start-up run needs"):
        startup.timeline(**arguments)


@pytest.mark.parametrize("ramp, after", [(0, 200), (20e-9, startup.LAST - 1)])
def test_a_ramp_of_no_time_or_too_few_cycles_fails(ramp, after):
    with pytest.raises(sndr.BenchError, match="a start-up run needs"):
        startup.ramp_timeline(ramp, after)


@pytest.mark.parametrize("arguments", [{"ramp": 0}, {"rise": 0}, {"zero": -1e-9}, {"after": startup.LAST - 1}])
def test_a_power_up_without_a_ramp_rise_hold_or_enough_cycles_fails(arguments):
    with pytest.raises(sndr.BenchError, match="a start-up run needs"):
        startup.powerup_timeline(**arguments)


@pytest.mark.parametrize("arguments", [{"rise": 0}, {"idle": 0}, {"after": startup.LAST - 1}])
def test_an_idle_run_without_a_rise_idle_cycles_or_enough_cycles_after_fails(arguments):
    with pytest.raises(sndr.BenchError, match="a start-up run needs"):
        startup.idle_timeline(**arguments)


# DECKS

def deck_of(block, tmp_path, line):
    run = startup.run_of(line)
    fields = {**sndr.deck_fields(run, BENCH, block, tmp_path / "header.spice", 3.3), **startup.vce_fields(block, line)}
    return sndr.fill(sndr.TEMPLATE.read_text(), fields)


def test_the_bias_deck_steps_ibias_and_measures_each_stretch(block, tmp_path):
    line = startup.timeline()
    deck = deck_of(block, tmp_path, line)
    assert "@" not in deck
    assert "Iref vcc ibias PWL(0 5e-05 " in deck and " 1.45675e-06 5e-05)" in deck
    assert "Vclkp clkp_source 0 PULSE(" in deck and "Rclkp clkp_source clkp 400" in deck
    assert "Rclkn clkn_source clkn 400" in deck and ".param edge=5e-11" in deck
    assert ".ic v(xdut.xqdac.xcmp.map)" in deck
    assert deck.count("meas tran vce_") == 3 * 44
    zero = line.spans["bias_zero"]
    assert (f"meas tran vce_xdut_xgm2_xqsb_bias_zero max d_vce_xdut_xgm2_xqsb from={zero[0]:.9g} "
            f"to={zero[1]:.9g}") in deck
    assert ".param amplitude=0.501187234" in deck


def test_the_ramp_deck_scales_the_bias_and_clock_with_vcc_but_not_the_photocurrent(block, tmp_path):
    deck = deck_of(block, tmp_path, startup.ramp_timeline(20e-9))
    assert "Vvcc vcc 0 PWL(0 0 2e-08 {vdd})" in deck
    assert "Biref vcc ibias I = 5e-05 * v(vcc) / {vdd}" in deck
    assert "Bclkp clkp_source 0 V = v(vcc) * (1 - vswing / {vdd} * v(phase))" in deck
    assert "Bclkn clkn_source 0 V = v(vcc) * (1 - vswing / {vdd} * (1 - v(phase)))" in deck
    assert ".ic " not in deck and "Iref" not in deck
    assert "v(vcc)" not in deck[deck.index("Binp"):deck.index("Cinp")]
    assert "Dinp 0 iinp photodiode" in deck and "Dinn 0 iinn photodiode" in deck
    assert deck.count("meas tran vce_") == 2 * 44


def test_the_power_up_deck_ramps_vcc_and_brings_ibias_after_it(block, tmp_path):
    deck = deck_of(block, tmp_path, startup.powerup_timeline())
    assert "Vvcc vcc 0 PWL(0 0 2e-06 {vdd})" in deck
    assert "Iref vcc ibias PWL(0 0 2.2e-06 0 3.2e-06 5e-05)" in deck and "Biref" not in deck
    assert "Bclkp clkp_source 0 V = v(vcc) * (1 - vswing / {vdd} * v(phase))" in deck
    assert ".ic " not in deck
    assert deck.count("meas tran vce_") == 4 * 44


def test_the_idle_deck_starts_without_ibias_or_an_initial_decision(block, tmp_path):
    deck = deck_of(block, tmp_path, startup.idle_timeline())
    assert "Vvcc vcc 0 {vdd}" in deck and "Iref vcc ibias PWL(0 0 " in deck
    assert ".ic " not in deck and "Vclkp clkp_source 0 PULSE(" in deck
    run = startup.run_of(startup.idle_timeline())
    assert not sndr.holds_decision(run) and sndr.holds_decision(startup.run_of(startup.timeline()))


@pytest.mark.parametrize("points", [((0.0, 50e-6), (0.0, 0.0)), ((1e-9, 50e-6), (0.5e-9, 0.0)),
                                    ((-1e-9, 50e-6), (1e-9, 0.0))])
def test_ibias_points_out_of_order_fail(points):
    with pytest.raises(sndr.BenchError, match="do not rise"):
        sndr.bias_source(points)


# FIGURES

def wave(line, cycles, bad=None):
    """Columns with a clean decision read at every reading time, except decision bad, read at 40 mV."""
    time = np.linspace(0, line.stop, 20 * (cycles + 4))
    phase = ((time - sndr.FIRST_EDGE) / PERIOD) % 1
    clk = np.where(phase < 0.5, 0.3, -0.3)
    out = 0.3 * np.ones_like(time)
    if bad is not None:
        reading = sndr.FIRST_EDGE + (bad + 1 + sndr.SAMPLE_AFTER) * PERIOD
        out = np.where(np.abs(time - reading) < 0.2 * PERIOD, 0.04, out)
    columns = {"out": out, "clk": clk, "x1": 0.1 * np.ones_like(time), "xc": 0.2 * np.ones_like(time),
               "x": 0.3 * np.ones_like(time), "ivcc": -0.4e-3 * np.ones_like(time)}
    return time, columns


def vce_log(block, line, values):
    rows = []
    for index, probe in enumerate(block.probes):
        rows.append(f"{probe.meas_name} = {values[''] if index == 7 else 0.5:.6e}")
        for name in line.spans:
            rows.append(f"{probe.meas_name}_{name} = {values[name] if index == 9 else 0.4:.6e}")
    return "\n".join(rows)


def test_the_figures_of_a_bias_run(block):
    line = startup.timeline()
    run = startup.run_of(line)
    time, columns = wave(line, run.cycles)
    log = vce_log(block, line, {"": 1.51, "bias_zero": 1.2, "bias_rising": 1.3})
    results, _, where = startup.measure(run, BENCH, block, line)(time, columns, log)
    assert results["vce_max_v"] == pytest.approx(1.51)
    assert (results["vce_bias_zero_v"], results["vce_bias_rising_v"]) == (pytest.approx(1.2), pytest.approx(1.3))
    assert "ivcc_bias_zero_ma" not in results
    assert results["last_decisions"] == startup.LAST
    assert results["last_peak_x1"] == pytest.approx(0.1 / BENCH.v1)
    assert where.startswith(f"whole run at {block.probes[7].path}; bias zero at {block.probes[9].path}")


def test_a_decision_read_near_zero_at_the_end_is_counted_out(block):
    line = startup.timeline()
    run = startup.run_of(line)
    time, columns = wave(line, run.cycles, bad=run.cycles - 3)
    assert startup.last_decisions(time, columns, run.cycles) == startup.LAST - 1
    time, columns = wave(line, run.cycles, bad=run.cycles - startup.LAST - 1)
    assert startup.last_decisions(time, columns, run.cycles) == startup.LAST


def test_a_wave_that_ends_before_the_last_reading_fails():
    line = startup.timeline()
    run = startup.run_of(line)
    time, columns = wave(line, run.cycles)
    kept = time < line.stop - 2 * PERIOD
    with pytest.raises(sndr.BenchError, match="before the last reading"):
        startup.last_decisions(time[kept], {name: value[kept] for name, value in columns.items()}, run.cycles)


def test_a_stretch_without_its_measures_fails(block):
    line = startup.timeline()
    run = startup.run_of(line)
    time, columns = wave(line, run.cycles)
    log = "\n".join(row for row in vce_log(block, line, {"": 1.0, "bias_zero": 1.0, "bias_rising": 1.0}).splitlines()
                    if "_bias_rising" not in row)
    with pytest.raises(spice.NetlistError, match="_bias_rising"):
        startup.measure(run, BENCH, block, line)(time, columns, log)


def test_the_signoff_bench_without_its_environment_or_of_another_name_fails(capsys):
    assert startup.main_signoff({"SIGNOFF_DIR": "/tmp"}, "powerup") == 2
    assert "run this bench through signoff" in capsys.readouterr().err
    assert startup.main_signoff({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                                 "SIGNOFF_VDD": "three"}, "idle") == 2
    assert startup.main_signoff({"SIGNOFF_DIR": "/tmp"}, "sleep") == 2
    assert "no bench 'sleep'" in capsys.readouterr().err


def outcome(vce, device):
    return sndr.Outcome({"vce_max_v": vce, "last_decisions": 100.0}, np.zeros(0, dtype=int),
                        sndr.ATTEMPTS[0], [1.0, 2.0], device)


@pytest.mark.parametrize("first, second, worst", [(1.2, 1.3, "step"), (1.3, 1.2, "rise")])
def test_the_idle_bench_prints_the_larger_vce_of_its_runs_in_either_order(first, second, worst):
    text = startup.bench_report([("rise", outcome(first, "whole run at a")),
                                 ("step", outcome(second, "whole run at b"))])
    lines = text.splitlines()
    assert lines[0] == f"vce_max_v = {max(first, second):g}"
    assert lines[1] == f"* largest VCE of the runs: {worst}"
    assert f"rise_vce_max_v = {first:g}" in lines and f"step_vce_max_v = {second:g}" in lines
    assert "rise_last_decisions = 100" in lines and "step_cpu_s = 3" in lines
    assert sum(line.startswith("vce_max_v") for line in lines) == 1


def test_a_bench_of_one_run_prints_its_figures_unlabelled():
    text = startup.bench_report([("", outcome(1.4, "whole run at a"))])
    assert text.splitlines()[0] == "vce_max_v = 1.4"


# RECORD

def test_the_start_up_record_was_made_on_the_written_cells(tmp_path):
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    digest, found = sndr.read_record(root / "runs" / "startup_photodiode_400m.txt")
    assert digest == sndr.netlist_digest(sndr.schematic(tmp_path))
    runs = ("startup", "startup_step", "powerup_2us", "idle", "idle_step", "ramp_20ns", "ramp_200ns", "ramp_500ns",
            "ramp_1us", "ramp_2us")
    everywhere = {(corner, run) for corner in ("tt", "slow", "fast") for run in runs}
    assert set(found) == everywhere | {("fast", "powerup_10us"), ("fast", "ramp_10us")}
    for figures in found.values():
        assert figures["last_decisions"] == figures["last_of"] == startup.LAST


def test_the_run_arguments_are_read_and_a_wrong_attempt_or_name_fails(capsys):
    args = startup.parse(["--out", "folder", "--ramp", "2e-8", "--attempt", "1", "--name", "ramp_20ns"])
    assert (args.corner, args.ramp, args.name) == ("tt", 2e-8, "ramp_20ns")
    assert args.attempts == (sndr.ATTEMPTS[1],)
    assert startup.parse(["--out", "folder"]).attempts == sndr.ATTEMPTS
    args = startup.parse(["--out", "folder", "--powerup", "2e-6", "--zero", "1e-7"])
    assert startup.timeline_of(args) == startup.powerup_timeline(2e-6, 1e-7)
    args = startup.parse(["--out", "folder", "--idle", "--rise", "5e-9"])
    assert startup.timeline_of(args) == startup.idle_timeline(5e-9)
    for wrong in (["--attempt", str(len(sndr.ATTEMPTS))], ["--name", "Ramp-20ns"], ["--idle", "--ramp", "1e-6"]):
        with pytest.raises(SystemExit):
            startup.parse(["--out", "folder", *wrong])
    assert "--attempt 2: 0 to 1" in capsys.readouterr().err
