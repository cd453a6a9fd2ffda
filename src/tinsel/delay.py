import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tinsel import spice

PERIOD = 2.5e-9
FIRST_EDGE = 0.5e-9
TEST_EDGE = 2  # settling edges before the one under test
OVERDRIVES = (0.001, 0.01)
WINDOW = 0.016  # threshold search range, V either side of zero
STEPS = 10
# The npn13G2 followers stop some runs with a time step too small at a clock edge, depending on
# corner, sample and integration settings. The deck is run again with the next set until one ends.
ATTEMPTS = (("chgtol=1e-16", "5p"), ("xmu=0.4", "5p"), ("", "2p"))
ABORTED = ("Timestep too small", "simulation(s) aborted", "could not be simulated")
BRANCHES = ("dac1", "dac2")
SMALLEST_STEP = 100e-6  # DAC1's full scale; each branch must step by at least half of it
INPUT_BELOW_VCC = 0.6  # comparator input common mode
DAC_BELOW_VCC = 0.6  # integrator common mode at the DAC outputs
COLUMNS = ("clk", "out", "i1p", "i1n", "i2p", "i2n", "ivcc")
MASTER = ("xcmp", "map", "man")  # comparator instance and its master latch outputs
FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


@dataclass
class Timing:
    edge: float = FIRST_EDGE + TEST_EDGE * PERIOD

    @property
    def step(self):
        return self.edge - 0.9 * PERIOD

    @property
    def read(self):
        return self.edge + 0.5 * PERIOD

    @property
    def stop(self):
        return self.edge + PERIOD


def master_nodes(subcircuits, top, instance="xdut"):
    """ngspice names of the master latch outputs, in a hierarchical schematic or a flat extraction."""
    if top not in subcircuits:
        raise spice.NetlistError(f"subcircuit {top} is not in the netlist")
    cell = subcircuits[top]
    comparator, positive, negative = MASTER
    calls = {item.name.lower(): item.model.lower() for item in cell.calls}
    if comparator in calls:
        inner = subcircuits.get(calls[comparator])
        nets = {node for item in inner.instances for node in item.nodes} if inner else set()
        if {positive, negative} <= nets:
            return f"{instance}.{comparator}.{positive}", f"{instance}.{comparator}.{negative}"
    nets = {node.lower() for item in cell.instances for node in item.nodes}
    flat = (f"{comparator}_{positive}", f"{comparator}_{negative}")
    if set(flat) <= nets:
        return f"{instance}.{flat[0]}", f"{instance}.{flat[1]}"
    raise spice.NetlistError(f"the master latch outputs {positive} and {negative} of {comparator} are not in {top}")


def write_deck(template, folder, header, netlist, vdd, vcm_in, vdac, probes, masters, attempt=ATTEMPTS[0]):
    timing = Timing()
    vce = Path(folder) / "vce.inc"
    vce.write_text("\n".join(spice.vce_measures(probes)) + "\n")
    fields = {
        "HEADER": header, "NETLIST": netlist, "VCE": str(vce.resolve()), "VDD": f"{vdd:g}",
        "TCLK": f"{FIRST_EDGE:g}", "TSTEP": f"{timing.step:g}", "TSTOP": f"{timing.stop:g}",
        "TSEARCH": f"{timing.read + 0.05 * PERIOD:g}",
        "TREAD": f"{timing.read:g}", "VCM_IN": f"{vcm_in:g}", "VDAC": f"{vdac:g}",
        "WINDOW": f"{WINDOW:g}", "STEPS": str(STEPS), "OPTIONS": attempt[0], "MAXSTEP": attempt[1],
        "OVERDRIVES": " ".join(f"{o:g}" for o in OVERDRIVES),
        "MASTER_P": masters[0], "MASTER_N": masters[1],
    }
    path = Path(folder) / "delay_run.sp"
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
    """Threshold of each direction from the search lines, refusing a search that never crossed."""
    thresholds = {}
    for direction in ("up", "down"):
        rows = [(float(m), float(v)) for m, v in re.findall(rf"^search {direction} ({FLOAT}) ({FLOAT})", log_text, re.MULTILINE)]
        if len(rows) != STEPS:
            raise BenchError(f"search {direction}: {len(rows)} steps in the log, {STEPS} expected")
        signs = {v > 0 for _, v in rows}
        if len(signs) < 2:
            raise BenchError(f"search {direction}: the decision never changed inside +-{WINDOW} V")
        highs = [m for m, v in rows if v > 0]
        lows = [m for m, v in rows if v <= 0]
        thresholds[direction] = 0.5 * (min(highs) + max(lows))
    return thresholds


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
        subcircuits = spice.read_netlist(Path(netlist).read_text())
        probes = spice.hbt_probes(subcircuits, "tinsel_qdac")
        masters = master_nodes(subcircuits, "tinsel_qdac")
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(kit, folder / ".spiceinit")
        attempt, log_text = run_attempts(lambda attempt: write_deck(
            template, folder, header, netlist, vdd, vdd - INPUT_BELOW_VCC, vdd - DAC_BELOW_VCC, probes, masters,
            attempt))
        results, where, hottest = figures(folder, log_text, probes)
    except (BenchError, spice.NetlistError, subprocess.TimeoutExpired, OSError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"* latest edge: overdrive {where[0]:g} V, {where[1]}, {where[2]}; largest VCE at {hottest}")
    print(f"* options: {' '.join(attempt) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
