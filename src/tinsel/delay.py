import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from tinsel import spec, spice

PERIOD = 2.5e-9
FIRST_EDGE = 0.5e-9
# The testbench's own clock starts 0.6 periods sooner, so its first clkp fall comes 0.235 ns into the
# run. The held state before that fall is the operating point and needs no simulated time.
BENCH_CLOCK = FIRST_EDGE - 0.6 * PERIOD
TEST_EDGE = 2  # settling edges before the one under test
OVERDRIVES = (0.001, 0.01)
WINDOW = 0.016  # threshold search range, V either side of zero
HALVINGS = 5  # bisection steps of the search, down to a 1 mV window
STEPS = 7  # all steps of the search, the rest by regula falsi
REGENERATED = 0.1  # |map - man| at which a decision counts as made, V
SPEED_FROM = 10e-12  # after the sampling edge, where the clock's kick leaves the master latch nearest zero
DECISION = 150e-12  # after the sampling edge, where a search run reads its decision
TAU = 10e-12  # time constant of the regeneration speed, near the master latch's own
# The npn13G2 followers stop some runs with a time step too small at a clock edge, depending on
# corner, sample and integration settings. The deck is run again with the next set until one ends.
# Each set is (options, maximum step of the edge runs, maximum step of the search runs). Only the
# first set searches with 20 ps, because with xmu = 0.4 a 20 ps search run stopped at tt.
ATTEMPTS = (("chgtol=1e-16", "5p", "20p"), ("xmu=0.4", "5p", "5p"), ("", "2p", "2p"))
ABORTED = ("Timestep too small", "simulation(s) aborted", "could not be simulated")
BRANCHES = ("dac1", "dac2")
SMALLEST_STEP = 100e-6  # DAC1's full scale; each branch must step by at least half of it
INPUT_BELOW_VCC = 0.6  # comparator input common mode
DAC_BELOW_VCC = 0.6  # integrator common mode at the DAC outputs
COLUMNS = ("clk", "out", "i1p", "i1n", "i2p", "i2n", "ivcc")
THRESHOLD_AGREEMENT = 1e-7  # V, deck against search lines; both are printed with six digits
SEARCH_MEASURES = ("decision", "qfrom", "qend", "crossing")
MASTER = ("xcmp", "map", "man")  # comparator instance and its master latch outputs
FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


@dataclass
class Timing:
    edge: float = BENCH_CLOCK + TEST_EDGE * PERIOD

    @property
    def step(self):
        return self.edge - 0.9 * PERIOD

    @property
    def speed_from(self):
        return self.edge + SPEED_FROM

    @property
    def decision(self):
        return self.edge + DECISION

    @property
    def stop(self):
        return self.edge + PERIOD


def master_nodes(subcircuits, top, instance="xdut"):
    """ngspice names of the master latch outputs, in a hierarchical schematic or a flat extraction."""
    comparator, positive, negative = MASTER
    return tuple(spice.inner_net(subcircuits, top, f"{comparator}.{net}", instance) for net in (positive, negative))


def write_deck(template, folder, header, netlist, vdd, vcm_in, vdac, probes, masters, attempt=ATTEMPTS[0],
               first_pass=False, nodesets=()):
    """The first pass only solves the operating point of each direction, for the nodesets of the second."""
    folder = Path(folder)
    timing = Timing()
    vce = folder / "vce.inc"
    vce.write_text("\n".join(spice.vce_measures(probes)) + "\n")
    starts = folder / "nodeset.inc"
    starts.write_text("\n".join(["* nodesets from the first pass of the delay testbench", *nodesets]) + "\n")
    fields = {
        "HEADER": header, "NETLIST": netlist, "VCE": str(vce.resolve()), "NODESETS": str(starts.resolve()),
        "VDD": f"{vdd:g}", "TCLK": f"{BENCH_CLOCK:g}", "TSTEP": f"{timing.step:g}", "TSTOP": f"{timing.stop:g}",
        "FIRST_PASS": "1" if first_pass else "0",
        "TFROM": f"{timing.speed_from:g}", "TREAD": f"{timing.decision:g}",
        "TSEARCH": f"{timing.decision + 10e-12:g}", "QREAD": f"{REGENERATED:g}", "TAU": f"{TAU:g}",
        "VCM_IN": f"{vcm_in:g}", "VDAC": f"{vdac:g}",
        "WINDOW": f"{WINDOW:g}", "HALVINGS": str(HALVINGS), "STEPS": str(STEPS),
        "OPTIONS": attempt[0], "MAXSTEP": attempt[1], "SEARCH_MAXSTEP": attempt[2],
        "OVERDRIVES": " ".join(f"{o:g}" for o in OVERDRIVES),
        "MASTER_P": masters[0], "MASTER_N": masters[1],
    }
    path = folder / ("delay_op.sp" if first_pass else "delay_run.sp")
    path.write_text(fill(template, fields))
    return path


def fill(template, fields):
    deck = template
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", deck)
    if left:
        raise BenchError(f"deck template field {left[0]} has no value")
    return deck


def read_thresholds(log_text):
    """Threshold of each direction, interpolated on the regeneration speed between its last low and high
    decisions, refusing a search that never crossed or that disagrees with the deck's own threshold."""
    failed = re.findall(rf"^\s*meas tran ({'|'.join(SEARCH_MEASURES)}) .*failed", log_text, re.MULTILINE)
    if failed:
        raise BenchError(f"the search measure {failed[0]} failed")
    thresholds = {}
    for direction in ("up", "down"):
        pattern = rf"^search {direction} ({FLOAT}) ({FLOAT}) ({FLOAT})\s*$"
        rows = [tuple(float(value) for value in row) for row in re.findall(pattern, log_text, re.MULTILINE)]
        if len(rows) != STEPS:
            raise BenchError(f"search {direction}: {len(rows)} steps in the log, {STEPS} expected")
        thresholds[direction] = interpolated_threshold(rows, direction)
        decks = re.findall(rf"^threshold {direction} ({FLOAT})\s*$", log_text, re.MULTILINE)
        if len(decks) != 1:
            raise BenchError(f"search {direction}: {len(decks)} threshold lines in the log, 1 expected")
        if abs(float(decks[0]) - thresholds[direction]) > THRESHOLD_AGREEMENT:
            raise BenchError(f"search {direction}: the deck placed its edges from {float(decks[0]):.6g} V, "
                             f"the search lines give {thresholds[direction]:.6g} V")
    return thresholds


def interpolated_threshold(rows, direction="up"):
    """Zero of the signed regeneration speed between the highest low and the lowest high decision.

    rows holds (input, decision, speed); the speed carries the decision's sign and lies in (0, 1].
    """
    for level, verdict, speed in rows:
        if not (np.isfinite(level) and np.isfinite(verdict) and 0 < abs(speed) <= 1):
            raise BenchError(f"search {direction}: the step at {level:.6g} V is garbled ({verdict:.6g}, {speed:.6g})")
        if (speed > 0) != (verdict > 0):
            raise BenchError(f"search {direction}: at {level:.6g} V the speed {speed:.6g} has not the decision's sign")
    highs = [(level, speed) for level, verdict, speed in rows if verdict > 0]
    lows = [(level, speed) for level, verdict, speed in rows if verdict <= 0]
    if not highs or not lows:
        raise BenchError(f"search {direction}: the decision never changed inside +-{WINDOW} V")
    (high, high_speed), (low, low_speed) = min(highs), max(lows)
    if low >= high:
        raise BenchError(f"search {direction}: a low decision at {low:.6g} V lies above a high one at {high:.6g} V")
    return low - low_speed * (high - low) / (high_speed - low_speed)


def initial_solutions(log_text):
    """Node voltages of every initial transient solution that a log prints, in order."""
    points = []
    for block in log_text.split("Initial Transient Solution")[1:]:
        lines = iter(block.splitlines())
        for line in lines:
            if line.split()[:2] == ["Node", "Voltage"]:
                break
        else:
            raise BenchError("an initial transient solution without its node table")
        next(lines, None)
        voltages = {}
        for line in lines:
            fields = line.split()
            if not fields:
                break
            try:
                value = float(fields[-1])
            except ValueError:
                value = np.nan
            if len(fields) != 2 or not np.isfinite(value):
                raise BenchError(f"initial transient solution: '{line.strip()}' is garbled")
            if "#" not in fields[0]:
                voltages[fields[0]] = value
        points.append(voltages)
    return points


def read_operating_points(log_text):
    """Node voltages of the first pass, for the up and then the down direction."""
    points = initial_solutions(log_text)
    marks = re.findall(r"^operating point (\S+)\s*$", log_text, re.MULTILINE)
    if len(points) != 2 or marks != ["0", "1"] or not all(points):
        raise BenchError(f"the first pass gave {len(points)} operating points, one for each direction expected")
    return points


def nodeset_lines(up, down, skip=()):
    """A .nodeset for every node, from its voltage in each direction (param downward 0 or 1)."""
    if set(up) != set(down):
        raise BenchError("the operating points of the two directions hold different nodes")
    skip = {name.lower() for name in skip}
    return [f".nodeset v({name})={{{up[name]:.6g}{down[name] - up[name]:+.6g}*downward}}"
            for name in up if name.lower() not in skip]


def crossing(time, signal, level, start):
    """First time after start at which signal crosses level, linearly interpolated."""
    after = time >= start
    t, s = time[after], signal[after] - level
    change = np.nonzero(np.sign(s[:-1]) * np.sign(s[1:]) <= 0)[0]
    change = [i for i in change if s[i] != s[i + 1]]
    if not change:
        raise BenchError(f"no crossing of {level:.4g} after {start:.4g} s")
    i = change[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def read_edge_file(path, columns=COLUMNS):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(columns) + 1 or data.shape[0] < 100:
        raise BenchError(f"{path.name} has {data.shape} values, {len(columns) + 1} columns expected")
    return data[:, 0], dict(zip(columns, data[:, 1:].T))


def step_time(time, signal, clock_edge):
    """50 % point of a step that starts after the clock edge, between the settled levels either side."""
    before_window = (time > clock_edge - 0.4 * PERIOD) & (time < clock_edge)
    after_window = (time > clock_edge + 0.6 * PERIOD) & (time < clock_edge + 0.95 * PERIOD)
    if not before_window.any() or not after_window.any():
        raise BenchError("the run is too short to hold both current levels")
    before = signal[before_window].mean()
    after = signal[after_window].mean()
    return crossing(time, signal, 0.5 * (before + after), clock_edge), after - before


def sampling_edge(time, columns, expected):
    """Zero crossing of the differential clock nearest after a quarter period before the expected edge."""
    clock_edge = crossing(time, columns["clk"], 0.0, expected - 0.25 * PERIOD)
    if abs(clock_edge - expected) > 0.1 * PERIOD:
        raise BenchError(f"sampling edge found at {clock_edge:.4g} s, {expected:.4g} s expected")
    return clock_edge


def edge_delays(time, columns, timing=Timing(), full_scale=None):
    """Delay of each branch's current step after the sampling edge, in seconds.

    Each output of a branch is timed on its own, and the later one counts, because the output that
    turns on waits for its cascode source to fall.
    """
    clock_edge = sampling_edge(time, columns, timing.edge)
    delays = {}
    for branch, (p, n) in zip(BRANCHES, (("i1p", "i1n"), ("i2p", "i2n"))):
        _, step = step_time(time, columns[p] - columns[n], clock_edge)
        if full_scale is not None and abs(step) < 0.5 * full_scale:
            raise BenchError(f"{branch} stepped by {abs(step):.3g} A, less than half of {full_scale:.3g} A")
        delays[branch] = max(step_time(time, columns[side], clock_edge)[0] for side in (p, n)) - clock_edge
    return delays


def loop_delay(delays):
    """Latest edge of every branch and direction, and where it is."""
    latest = max((value, key) for key, value in delays.items())
    return latest[0], latest[1]


def figures(folder, log_text, probes):
    thresholds = read_thresholds(log_text)
    results = {"vth_up_mv": thresholds["up"] * 1e3, "vth_down_mv": thresholds["down"] * 1e3}
    edges = {}
    supply = []
    for overdrive in OVERDRIVES:
        for direction in ("up", "down"):
            time, columns = read_edge_file(Path(folder) / f"edge_{direction}_{overdrive:g}.txt")
            swing = np.ptp(columns["out"][time > Timing().edge])
            if swing < 0.1:
                raise BenchError(f"comparator output moved {swing:.3g} V after the {direction} edge at {overdrive:g} V")
            for branch, value in edge_delays(time, columns, full_scale=SMALLEST_STEP).items():
                edges[(overdrive, branch, direction)] = value
            supply.append(-columns["ivcc"].mean())
    for (overdrive, branch, direction), value in sorted(edges.items()):
        tag = "" if overdrive == OVERDRIVES[0] else f"_od{overdrive * 1e3:g}mv"
        results[f"{branch}_{'rise' if direction == 'up' else 'fall'}{tag}_ps"] = value * 1e12
    worst, where = loop_delay({key: value for key, value in edges.items() if key[0] == OVERDRIVES[0]})
    results["loop_delay_pct"] = 100 * worst / PERIOD
    results["loop_delay_10mv_pct"] = 100 * loop_delay({k: v for k, v in edges.items() if k[0] == OVERDRIVES[1]})[0] / PERIOD
    results["ivcc_ma"] = 1e3 * float(np.mean(supply))
    vce, path = spice.read_vce(log_text, probes)
    results["vce_max_v"] = vce
    return results, where, path


def run_deck(deck):
    log = deck.with_suffix(".out")
    with log.open("w") as stream:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT,
                             timeout=1500, env={**os.environ, "PDK": "ihp-sg13g2"})
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}; see {log.name}")
    return log.read_text()


def run_attempts(write):
    """Runs the deck that write(attempt) returns with each option set in turn, until a run ends."""
    for attempt in ATTEMPTS:
        deck = write(attempt)
        log_text = run_deck(deck)
        if not any(mark in log_text for mark in ABORTED):
            return attempt, log_text
    raise BenchError(f"every run stopped early ({len(ATTEMPTS)} option sets); see {deck.name} and its log")


def main(argv=None):
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"delay: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parents[2]
    template = (root / "benches" / "delay.sp").read_text()
    try:
        subcircuits = spice.read_netlist(Path(netlist).read_text(), str(netlist))
        probes = spice.hbt_probes(subcircuits, "tinsel_qdac")
        masters = master_nodes(subcircuits, "tinsel_qdac")
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(kit, folder / ".spiceinit")

        def write(attempt, **passes):
            return write_deck(template, folder, header, netlist, vdd, vdd - INPUT_BELOW_VCC, vdd - DAC_BELOW_VCC,
                              probes, masters, attempt, **passes)

        first = run_deck(write(ATTEMPTS[0], first_pass=True))
        if any(mark in first for mark in ABORTED):
            raise BenchError("the first pass found no operating point; see delay_op.out")
        nodesets = nodeset_lines(*read_operating_points(first), skip=masters)
        attempt, log_text = run_attempts(lambda attempt: write(attempt, nodesets=nodesets))
        results, where, hottest = figures(folder, log_text, probes)
    except (BenchError, spice.NetlistError, subprocess.TimeoutExpired, OSError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"* latest edge: overdrive {where[0]:g} V, {where[1]}, {where[2]}; largest VCE at {hottest}")
    print(f"* options: {' '.join(attempt) or 'none'}")
    return 0


# MEASURED PULSES

GRID = 2e-12  # spacing of the common time grid, s
FILE_GRID = 10e-12  # spacing of a written pulse; it moves a centroid by less than 0.02 ps
SETTLED = 0.95  # end of the settled window, in periods
DECIMALS = 12  # of the full scale kept in a step; finer differences are rounding
DIGITS = 9
SKEW = "skew"  # the third field of a line that holds a branch's up minus down centroid


def normalised_step(time, signal, clock_edge, period=PERIOD, full_scale=SMALLEST_STEP):
    """The step scaled from 0 before to 1 after, with times in periods from the clock edge.

    The levels are those of step_time: the mean over 0.4 periods before the edge and over 0.6 to 0.95
    periods after it.
    """
    before_window = (time > clock_edge - 0.4 * period) & (time < clock_edge)
    after_window = (time > clock_edge + 0.6 * period) & (time < clock_edge + SETTLED * period)
    if not before_window.any() or not after_window.any():
        raise BenchError("the run is too short to hold both current levels")
    before = signal[before_window].mean()
    after = signal[after_window].mean()
    if abs(after - before) < 0.5 * full_scale:
        raise BenchError(f"the step is {abs(after - before):.3g} A, less than half of {full_scale:.3g} A")
    return (time - clock_edge) / period, (signal - before) / (after - before)


def value_before(times, values, points):
    """Piecewise-linear value just before each point; two samples at one time make a vertical edge."""
    points = np.clip(points, times[0], times[-1])
    index = np.clip(np.searchsorted(times, points, side="left"), 1, len(times) - 1)
    return _between(times, values, points, index)


def value_after(times, values, points):
    points = np.clip(points, times[0], times[-1])
    index = np.clip(np.searchsorted(times, points, side="right"), 1, len(times) - 1)
    return _between(times, values, points, index)


def _between(times, values, points, index):
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    width = np.where(t1 > t0, t1 - t0, 1.0)
    return np.where(t1 > t0, v0 + (v1 - v0) * (points - t0) / width, v1)


def step_on_grid(steps, spacing):
    """Mean of the normalised steps from 0 to SETTLED on a uniform grid (in periods).

    A time that repeats inside one step is added to the grid as a vertical edge, so an ideal step stays
    ideal. The result is 0 just before the clock edge and 1 from SETTLED on.
    """
    grid = np.arange(int(np.floor(SETTLED / spacing + 1e-9)) + 1) * spacing
    jumps = [t[1:][(np.diff(t) == 0) & (t[1:] > 0) & (t[1:] < SETTLED)] for t, _ in steps]
    points = np.union1d(np.append(grid[grid < SETTLED], SETTLED), np.concatenate(jumps))
    before = np.mean([value_before(t, s, points) for t, s in steps], axis=0)
    after = np.mean([value_after(t, s, points) for t, s in steps], axis=0)
    before[0], after[-1] = 0.0, 1.0
    values = np.column_stack((before, after)).ravel()
    return np.repeat(points, 2), np.round(values, DECIMALS)


def centroid(times, values):
    """Delay of the equal-area ideal step, in the units of times.

    The step starts at or after the clock edge (t = 0), is 0 before its first point and ends settled at 1.
    The delay is the integral of 1 - s from the clock edge to the end of the step.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise BenchError("a step needs two or more (time, value) points")
    if times[0] < 0 or np.any(np.diff(times) < 0):
        raise BenchError("a step must start at or after the clock edge, with times in order")
    if abs(values[-1] - 1) > 1e-6:
        raise BenchError(f"a step must end settled at 1, not {values[-1]:.6g}")
    return float(times[0] + np.trapezoid(1 - values, times))


def compact(times, values, tolerance=10.0 ** -DECIMALS):
    """Drops every point that lies on the line through its neighbours, then the zeros ahead and behind."""
    kept = []
    for point in zip(times, values):
        while len(kept) >= 2 and _on_line(kept[-2], kept[-1], point, tolerance):
            kept.pop()
        kept.append(point)
    times, values = (np.array(column) for column in zip(*kept))
    nonzero = np.flatnonzero(values)
    if nonzero.size == 0:
        return times[:1], values[:1]
    first, last = max(nonzero[0] - 1, 0), min(nonzero[-1] + 1, len(times) - 1)
    return times[first:last + 1], values[first:last + 1]


def _on_line(start, middle, end, tolerance):
    (t0, v0), (t1, v1), (t2, v2) = start, middle, end
    if t2 > t0:
        return abs(v1 - v0 - (v2 - v0) * (t1 - t0) / (t2 - t0)) <= tolerance
    return min(v0, v2) - tolerance <= v1 <= max(v0, v2) + tolerance


def pulse_from_step(times, values):
    """One decision's pulse: the step turns it on at the clock edge and its complement off one period later."""
    times = np.concatenate((times, times + 1))
    values = np.concatenate((values, 1 - values))
    return compact(times, values)


def read_steps(folder, branch, overdrive=OVERDRIVES[0], period=PERIOD):
    """Normalised steps of one branch, up then down, from the edge files of a run folder."""
    if branch not in BRANCHES:
        raise BenchError(f"unknown branch {branch}; known: {', '.join(BRANCHES)}")
    positive, negative = {"dac1": ("i1p", "i1n"), "dac2": ("i2p", "i2n")}[branch]
    steps, halves = [], []
    for direction in ("up", "down"):
        path = Path(folder) / f"edge_{direction}_{overdrive:g}.txt"
        time, columns = read_edge_file(path)
        clock_edge = sampling_edge(time, columns, Timing().edge)
        signal = columns[positive] - columns[negative]
        try:
            steps.append(normalised_step(time, signal, clock_edge, period))
        except BenchError as error:
            raise BenchError(f"{path.name}, {branch}: {error}") from error
        halves.append(step_time(time, signal, clock_edge)[0] - clock_edge)
    return steps, halves


def measured_step(folder, branch, overdrive=OVERDRIVES[0], period=PERIOD, spacing=GRID):
    """Mean of the up and down steps of a branch, and the up-down difference of their centroids, in periods."""
    if not 0 < spacing < SETTLED * period:
        raise BenchError(f"grid spacing {spacing:g} s is not inside the settled window")
    steps, _ = read_steps(folder, branch, overdrive, period)
    up, down = (centroid(*step_on_grid([step], spacing / period)) for step in steps)
    times, values = step_on_grid(steps, spacing / period)
    return times, values, up - down


def measured_pulse(folder, branch, overdrive=OVERDRIVES[0], period=PERIOD, spacing=GRID):
    """Pulse of one decision (times in periods from the sampling edge, values in full scale) and the
    up-down centroid difference in periods."""
    times, values, difference = measured_step(folder, branch, overdrive, period, spacing)
    return (*pulse_from_step(times, values), difference)


def write_pulses(path, corners, spacing=FILE_GRID, sources=None):
    """Writes the measured pulse of every corner (name: run folder) and branch; returns them. sources names
    the folders in the first line, in place of the folders as given."""
    for corner in corners:
        if not corner or len(corner.split()) != 1:
            raise BenchError(f"corner name '{corner}' is empty or holds a space")
    measured = {corner: {branch: measured_pulse(folder, branch, spacing=spacing) for branch in BRANCHES}
                for corner, folder in corners.items()}
    pulses = {corner: {branch: item[:2] for branch, item in branches.items()} for corner, branches in measured.items()}
    sources = sources or [str(folder) for folder in corners.values()]
    lines = [f"# generated by tinsel delay from {' '.join(sources)}, "
             f"{date.today().isoformat()}",
             "# corner branch time value, in periods and full scales; a skew line holds the up minus down centroid"]
    for corner in sorted(pulses):
        for branch in BRANCHES:
            lines.append(f"{corner} {branch} skew {measured[corner][branch][2] + 0.0:.{DIGITS}g}")
            for time, value in zip(*pulses[corner][branch]):
                lines.append(f"{corner} {branch} {time + 0.0:.{DIGITS}g} {value + 0.0:.{DIGITS}g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return pulses


def read_pulses(path):
    """{corner: {branch: (times, values)}} from a file of write_pulses, checked as a pulse."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"pulse file {path} was not found")
    points, order = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"{path.name} line {number} is garbled: {len(fields)} fields, 4 expected")
        corner, branch = fields[:2]
        if branch not in BRANCHES:
            raise BenchError(f"{path.name} line {number}: unknown branch {branch}")
        if fields[2] == SKEW:
            continue
        try:
            time, value = float(fields[2]), float(fields[3])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: {fields[2]} {fields[3]} is not a pair of numbers") from None
        if not (np.isfinite(time) and np.isfinite(value)):
            raise BenchError(f"{path.name} line {number}: {fields[2]} {fields[3]} is not a pair of finite numbers")
        if (corner, branch) not in points:
            points[(corner, branch)] = []
            order.append((corner, branch))
        elif order[-1] != (corner, branch):
            raise BenchError(f"{path.name} line {number}: {corner} {branch} is split by other lines")
        points[(corner, branch)].append((time, value))
    if not points:
        raise BenchError(f"{path.name} holds no pulses")
    pulses = {}
    for corner in dict.fromkeys(corner for corner, _ in order):
        pulses[corner] = {}
        for branch in BRANCHES:
            where = f"{path.name}, {corner} {branch}"
            if (corner, branch) not in points:
                raise BenchError(f"{where}: no points")
            times, values = (np.array(column) for column in zip(*points[(corner, branch)]))
            check_pulse(times, values, where)
            pulses[corner][branch] = (times, values)
    return pulses


def read_skews(path):
    """{corner: {branch: up minus down centroid in periods}} from a file of write_pulses."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"pulse file {path} was not found")
    skews = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[2] != SKEW or line.lstrip().startswith("#"):
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: skew {fields[3]} is not a number") from None
        if not np.isfinite(value) or abs(value) >= SETTLED:
            raise BenchError(f"{path.name} line {number}: skew {fields[3]} is not a finite part of a period")
        if fields[1] in skews.get(fields[0], {}):
            raise BenchError(f"{path.name} line {number}: a second skew for {fields[0]} {fields[1]}")
        skews.setdefault(fields[0], {})[fields[1]] = value
    for corner, branches in read_pulses(path).items():
        missing = [branch for branch in branches if branch not in skews.get(corner, {})]
        if missing:
            raise BenchError(f"{path.name}: no skew for {corner} {missing[0]}")
    return skews


def check_pulse(times, values, where="pulse"):
    if times.size < 2:
        raise BenchError(f"{where}: a pulse needs two or more points")
    if np.any(np.diff(times) < 0):
        raise BenchError(f"{where}: the times go backwards at {times[1:][np.diff(times) < 0][0]:g}")
    if values[0] != 0 or values[-1] != 0:
        raise BenchError(f"{where}: the pulse must start and end at 0")
    if not np.any(values):
        raise BenchError(f"{where}: the pulse is 0 everywhere")
    if times[0] < 0:
        raise BenchError(f"{where}: the pulse starts at {times[0]:g}, before the sampling edge")
    start = times[np.flatnonzero(values)[0] - 1]
    if start >= 1:
        raise BenchError(f"{where}: the turn-on edge starts at {start:g}, past one period")


def check_clock(specification):
    """Refuses a specification at another clock, because the testbench's clock and its pulses' periods are fixed."""
    if abs(specification.clock_hz * PERIOD - 1) > 1e-9:
        raise spec.SpecError(f"{specification.path}: key 'clock_mhz' is {specification.clock_hz * 1e-6:g}, but the "
                             f"delay testbench runs at {1e-6 / PERIOD:g} MHz and its pulses are in its periods")


class _Usage(argparse.ArgumentParser):
    def error(self, message):
        raise BenchError(message)


def pulse_parser():
    parser = _Usage(prog="tinsel delay", description="DAC pulses measured by the delay testbench, per corner.")
    parser.add_argument("--from", dest="folders", nargs="+", required=True, metavar="FOLDER",
                        help="corner run folders of the delay testbench, named after their corner")
    parser.add_argument("--out", required=True, metavar="FILE", help="pulse file to write")
    return parser


def pulse_table(corners, period=PERIOD):
    """Rows of 50 % delay, centroid and up-down centroid difference per corner and branch, in seconds."""
    rows = []
    for corner, folder in corners.items():
        for branch in BRANCHES:
            _, halves = read_steps(folder, branch)
            times, values, difference = measured_step(folder, branch)
            rows.append((corner, branch, float(np.mean(halves)), centroid(times, values) * period, difference * period))
    return rows


def main_pulses(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0].endswith(".toml"):
        return main_spec(argv)
    try:
        options = pulse_parser().parse_args(argv)
        corners = {}
        for folder in options.folders:
            folder = Path(folder)
            if not folder.is_dir():
                raise BenchError(f"{folder} is not a run folder")
            corner = folder.resolve().name
            if corner in corners:
                raise BenchError(f"two run folders for corner {corner}")
            corners[corner] = folder
        rows = pulse_table(corners)
        write_pulses(options.out, corners)
    except (BenchError, OSError) as error:
        print(f"tinsel delay: {error}", file=sys.stderr)
        return 2
    print("\n".join(table_lines(rows)))
    print(f"pulses written to {options.out}")
    return 0


def table_lines(rows):
    lines = [f"{'corner':8}{'branch':8}{'50 % delay':>20}{'centroid':>20}{'up - down':>20}"]
    for corner, branch, *delays in rows:
        cells = "".join(f"{value * 1e12:10.1f} ps{100 * value / PERIOD:6.2f} %" for value in delays)
        lines.append(f"{corner:8}{branch:8}{cells}")
    return lines


# PULSES OF A SPECIFICATION

EDGE_FILES = tuple(f"edge_{direction}_{OVERDRIVES[0]:g}.txt" for direction in ("up", "down"))
BENCH_LOG = "command.log"  # what the bench printed, in each corner's run folder
JOBS = 3


def spec_parser():
    parser = _Usage(prog="tinsel delay SPEC",
                    description="Runs the delay testbench through signoff sim at every corner of the limits file "
                                "and writes the measured pulses.")
    parser.add_argument("specification", metavar="SPEC", help="specification file (specs/NAME.toml)")
    parser.add_argument("--schematic", action="store_true", help="run the schematics in place of the extraction")
    parser.add_argument("--folder", metavar="FOLDER",
                        help="signoff's run folder, emptied first (default build/delay/NAME, NAME_schematic with "
                             "--schematic)")
    parser.add_argument("--out", default=str(spec.ROOT / "runs" / "delay_pulses.txt"), metavar="FILE",
                        help="pulse file to write (default runs/delay_pulses.txt)")
    parser.add_argument("-j", dest="jobs", type=int, default=JOBS, metavar="N", help=f"cores (default {JOBS})")
    return parser


def check_configuration(specification):
    """The signoff configuration of the specification, which must include its limits file and run the delay
    testbench."""
    configuration, limits = specification.configuration, specification.limits
    if not configuration.is_file():
        raise BenchError(f"{specification.path}: no signoff configuration {configuration} for the limits file {limits}")
    try:
        data = tomllib.loads(configuration.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{configuration}: {error}") from None
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise BenchError(f"{configuration}: key 'include' holds {included!r}, not file names")
    if limits.resolve() not in [(spec.ROOT / item).resolve() for item in included]:
        raise BenchError(f"{configuration} does not include {limits}, the limits file of {specification.path}")
    benches = [bench.get("name") for bench in data.get("bench", []) if isinstance(bench, dict)]
    if "delay" not in benches:
        raise BenchError(f"{configuration} has no delay bench")
    return configuration


def run_folder(folder, specification, schematic):
    """signoff empties its --out folder first, so a folder of the project outside build/ is refused."""
    default = spec.ROOT / "build" / "delay" / (specification.name + ("_schematic" if schematic else ""))
    folder = Path(folder).resolve() if folder else default
    inside = folder.is_relative_to(spec.ROOT)
    if spec.ROOT.is_relative_to(folder) or (inside and not folder.is_relative_to(spec.ROOT / "build")):
        raise BenchError(f"{folder} would be emptied by signoff sim; give a folder under build/ or outside the "
                         "project")
    return folder


def sim_command(configuration, folder, jobs, schematic=False):
    command = ["signoff", "sim", spec.project_path(configuration), "delay", "--samples", "0", "--out", str(folder),
               "-j", str(jobs)]
    return command + ["--schematic"] if schematic else command


def run_signoff(command, log):
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        run = subprocess.run(command, cwd=spec.ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = log.read_text().splitlines()[-10:]
        raise BenchError("\n".join([f"signoff sim exited with {run.returncode}; see {log}", *tail]))


def corner_folders(folder, corners):
    """The run folder of each corner under signoff's folder, named after it and holding its edge files."""
    found = {}
    for corner in corners:
        candidates = sorted({path.parent for path in Path(folder).rglob(EDGE_FILES[0]) if path.parent.name == corner})
        if not candidates:
            raise BenchError(f"{folder}: no run folder of corner {corner} with {EDGE_FILES[0]}")
        if len(candidates) > 1:
            raise BenchError(f"{folder}: {len(candidates)} run folders of corner {corner}")
        found[corner] = candidates[0]
    return found


def bench_figures(folder):
    """The name = value lines that the bench printed in a corner's run folder."""
    log = Path(folder) / BENCH_LOG
    if not log.is_file():
        raise BenchError(f"{folder}: no {BENCH_LOG} of the bench")
    figures = {}
    for name, value in re.findall(rf"^(\w+) = ({FLOAT})\s*$", log.read_text(), re.MULTILINE):
        figures[name] = float(value)
    if not figures:
        raise BenchError(f"{log}: no figures of the bench")
    return figures


def figure_lines(figures):
    names = list(dict.fromkeys(name for values in figures.values() for name in values))
    lines = [f"{'figure':24}" + "".join(f"{corner:>12}" for corner in figures)]
    for name in names:
        lines.append(f"{name:24}" + "".join(f"{values[name]:12.6g}" if name in values else f"{'-':>12}"
                                            for values in figures.values()))
    return lines


def main_spec(argv):
    try:
        options = spec_parser().parse_args(argv)
        if options.jobs < 1:
            raise BenchError("-j takes 1 or more")
        specification = spec.read(options.specification)
        check_clock(specification)
        configuration = check_configuration(specification)
        corners = list(spec.corners(specification.limits))
        folder = run_folder(options.folder, specification, options.schematic)
        log = folder.with_name(folder.name + ".log")
        run_signoff(sim_command(configuration, folder, options.jobs, options.schematic), log)
        found = corner_folders(folder, corners)
        figures = {corner: bench_figures(path) for corner, path in found.items()}
        rows = pulse_table(found)
        write_pulses(options.out, found, sources=[spec.project_path(path) for path in found.values()])
    except (BenchError, spec.SpecError, OSError) as error:
        print(f"tinsel delay: {error}", file=sys.stderr)
        return 2
    print("\n".join(table_lines(rows)))
    print()
    print("\n".join(figure_lines(figures)))
    print(f"pulses written to {spec.project_path(options.out)}; signoff's output in {spec.project_path(log)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
