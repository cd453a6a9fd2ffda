import argparse
import hashlib
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from datetime import date
from pathlib import Path

from tinsel import integrators, spice
from tinsel import solution as loopfile
from tinsel import spec as specification

ROOT = specification.ROOT
CELLS = ("tinsel_cmp", "tinsel_dac", "tinsel_qdac", "tinsel_int1", "tinsel_gm2", "tinsel_bias")
VCE_LIMIT = 1.4  # V, the design's own bar, below the specification's 1.5 V
LOOP_AGREEMENT = 1e-3  # k2, k1 and k0 of the drawn values against the loop file
UNIT_SCALES = {"uA": 1e6, "mV": 1e3, "fF": 1e15, "kohm": 1e-3}
DECISIONS = ("+", "-")
SLICE_LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


class SizeError(ValueError):
    pass


# CHOICES

choice = integrators.choice


@dataclass(frozen=True)
class Choices:
    """Values chosen once by hand (doc/sizing_qdac.md), each with its reason."""

    reference_current: float = choice(
        50e-6, "uA", "the ibias input, mirrored into every tail")
    reference_width: float = choice(
        4.0, "um", "one finger, as wide as a DAC tail, so each slice copies ibias 1:1")
    tail_length: float = choice(
        1.0, "um", "the same in every tail, so the mirror ratios follow the widths")
    finger_width: float = choice(
        16.0, "um", "widest tail finger; wide fingers keep the extracted netlist small, and their count is a "
                    "power of two")
    clock_follower_current: float = choice(
        400e-6, "uA", "each clock follower drives the clock pairs of both latches")
    preamp_current: float = choice(
        500e-6, "uA", "preamplifier tail, into 600 ohm loads")
    latch_current: float = choice(
        800e-6, "uA", "master and slave tails, a 0.3 V swing on 375 ohm")
    drive_current: float = choice(
        300e-6, "uA", "each follower drives the bases of every DAC pair")
    buffer_current: float = choice(
        800e-6, "uA", "output buffer, a 0.3 V swing on 375 ohm, so a 1 pF user load stays out of the loop")
    resistor_width: float = choice(
        2.0, "um", "every rppd load and level shift")
    latch_load_length: float = choice(
        2.6, "um", "375 ohm latch and buffer loads")
    preamp_load_length: float = choice(
        4.4, "um", "600 ohm preamplifier loads")
    preamp_shared_length: float = choice(
        2.8, "um", "400 ohm shared load, which lowers both preamplifier collectors by 0.2 V")
    drive_shift_length: float = choice(
        4.8, "um", "670 ohm in each drive follower, which drops the DAC drive by a further 0.2 V for the DAC "
                   "pair's VCE")
    cascode_width: float = choice(
        8.0, "um", "DAC cascode with its gate on vcc, which holds the HBT collector about 1.1 V below vcc")
    cascode_length: float = choice(
        0.45, "um", "DAC cascode")
    bleed_width: float = choice(
        0.4, "um", "about 3 uA on each cascode source, so the turn-on edge does not depend on how long the "
                   "output was off")
    bleed_length: float = choice(
        2.0, "um", "the bleed")


CHOICES = Choices()


# NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    parameters: tuple

    def line(self):
        return " ".join((self.name, *self.nets, self.model, *(f"{key}={value}" for key, value in self.parameters)))


@dataclass(frozen=True)
class Group:
    title: str
    note: tuple
    devices: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    groups: tuple

    def text(self, source):
        lines = [f"* written by tinsel size from {source}", f".subckt {self.name} {' '.join(self.ports)}"]
        for group in self.groups:
            lines += ["", f"* {group.title}"] + [f"* {line}" for line in group.note]
            lines += [device.line() for device in group.devices]
        return "\n".join(lines + [f".ends {self.name}"]) + "\n"


def microns(value):
    rounded = round(value, 3)
    if abs(rounded - value) > 1e-9:
        raise SizeError(f"{value} um is off the 1 nm grid")
    return f"{rounded:g}u"


def hbt(name, collector, base, emitter):
    return Device(name, (collector, base, emitter, "vss"), "npn13G2", (("Nx", "1"),))


def nmos(name, drain, gate, source, width, length, fingers=1):
    return Device(name, (drain, gate, source, "vss"), "sg13_hv_nmos",
                  (("w", microns(width)), ("l", microns(length)), ("ng", str(fingers)), ("m", "1")))


def rppd(name, plus, minus, length, choices=CHOICES):
    return Device(name, (plus, minus, "vss"), "rppd",
                  (("w", microns(choices.resistor_width)), ("l", microns(length)), ("b", "0"), ("m", "1")))


def pmos(name, drain, gate, source, width, length, fingers=1):
    return Device(name, (drain, gate, source, "vcc"), "sg13_hv_pmos",
                  (("w", microns(width)), ("l", microns(length)), ("ng", str(fingers)), ("m", "1")))


def resistor(name, plus, minus, width, length):
    return Device(name, (plus, minus, "vss"), "rppd",
                  (("w", microns(width)), ("l", microns(length)), ("b", "0"), ("m", "1")))


def capacitor(name, plus, minus, side):
    return Device(name, (plus, minus), "cap_cmim", (("w", microns(side)), ("l", microns(side))))


def tail_width(current, choices=CHOICES):
    return choices.reference_width * current / choices.reference_current


def tail_fingers(width, choices=CHOICES):
    fingers = 1
    while width / fingers > choices.finger_width + 1e-9:
        fingers *= 2
    return fingers


def tail(name, drain, current, choices=CHOICES):
    width = tail_width(current, choices)
    return nmos(name, drain, "vbn", "vss", width, choices.tail_length, tail_fingers(width, choices))


# CELLS

def comparator(choices=CHOICES):
    c = choices
    return Cell("tinsel_cmp", ("vcc", "vss", "vbn", "inp", "inn", "clkp", "clkn", "outp", "outn", "drvp", "drvn"), (
        Group("CLOCK BUFFER", (), (
            hbt("XQCP", "vcc", "clkp", "ckp"), hbt("XQCN", "vcc", "clkn", "ckn"),
            tail("XMCP", "ckp", c.clock_follower_current, c), tail("XMCN", "ckn", c.clock_follower_current, c))),
        Group("PREAMPLIFIER", ("The shared load resistor lowers both collectors, which keeps the input pair inside "
                               "the VCE window at an input common mode of vcc - 0.6 V.",), (
            rppd("XRPS", "vcc", "pcom", c.preamp_shared_length, c), rppd("XRPA", "pcom", "pan", c.preamp_load_length, c),
            rppd("XRPB", "pcom", "pap", c.preamp_load_length, c),
            hbt("XQPA", "pan", "inp", "pe"), hbt("XQPB", "pap", "inn", "pe"), tail("XMPT", "pe", c.preamp_current, c))),
        latch("MASTER LATCH", "M", ("man", "map"), ("pap", "pan"), ("ckn", "ckp"), c),
        latch("SLAVE LATCH", "S", ("sln", "slp"), ("map", "man"), ("ckp", "ckn"), c),
        Group("DAC DRIVE", ("The series resistors drop the drive a further 0.2 V, because the DAC cascodes (gates at "
                            "vcc) hold the collectors about 1.1 V below vcc.",), (
            hbt("XQDP", "vcc", "slp", "dfp"), hbt("XQDN", "vcc", "sln", "dfn"),
            rppd("XRDP", "dfp", "drvp", c.drive_shift_length, c), rppd("XRDN", "dfn", "drvn", c.drive_shift_length, c),
            tail("XMDP", "drvp", c.drive_current, c), tail("XMDN", "drvn", c.drive_current, c))),
        Group("OUTPUT BUFFER", ("The bitstream leaves through this pair, so a load on outp and outn adds no loop "
                                "delay.",), (
            rppd("XRBA", "vcc", "outn", c.latch_load_length, c), rppd("XRBB", "vcc", "outp", c.latch_load_length, c),
            hbt("XQBA", "outn", "slp", "btail"), hbt("XQBB", "outp", "sln", "btail"),
            tail("XMBT", "btail", c.buffer_current, c))),
    ))


def latch(title, letter, outputs, inputs, clocks, choices=CHOICES):
    """Track pair on inputs, cross-coupled hold pair, both on a clock pair; outputs (n side, p side)."""
    n, p = outputs
    low = letter.lower()
    track, hold, common = f"{low}track", f"{low}hold", f"{low}tail"
    return Group(title, (), (
        rppd(f"XR{letter}A", "vcc", n, choices.latch_load_length, choices),
        rppd(f"XR{letter}B", "vcc", p, choices.latch_load_length, choices),
        hbt(f"XQ{letter}A", n, inputs[0], track), hbt(f"XQ{letter}B", p, inputs[1], track),
        hbt(f"XQ{letter}C", n, p, hold), hbt(f"XQ{letter}D", p, n, hold),
        hbt(f"XQ{letter}T", track, clocks[0], common), hbt(f"XQ{letter}H", hold, clocks[1], common),
        tail(f"XM{letter}T", common, choices.latch_current, choices)))


def dac_slice(choices=CHOICES):
    c = choices
    return Cell("tinsel_dac", ("vcc", "vss", "vbn", "drvp", "drvn", "ioutp", "ioutn"), (
        Group("SWITCH PAIR", (), (hbt("XQA", "colp", "drvp", "tail"), hbt("XQB", "coln", "drvn", "tail"))),
        Group("CASCODES", ("Gates tie to vcc, so each collector sits one cascode Vgs (body effect included) below "
                           "vcc at every corner.",), (
            nmos("XMCP", "ioutp", "vcc", "colp", c.cascode_width, c.cascode_length),
            nmos("XMCN", "ioutn", "vcc", "coln", c.cascode_width, c.cascode_length))),
        Group("BLEEDS", ("About 3 uA through each cascode holds its source a fixed level below vcc while its side is "
                         "off, so", "the turn-on edge does not depend on how long the output was off."), (
            nmos("XMBP", "colp", "vbn", "vss", c.bleed_width, c.bleed_length),
            nmos("XMBN", "coln", "vbn", "vss", c.bleed_width, c.bleed_length))),
        Group("TAIL", (), (tail("XMT", "tail", specification.SLICE_CURRENT, c),)),
    ))


def slice_names(prefix, count):
    if not 1 <= count <= len(SLICE_LETTERS):
        raise SizeError(f"{prefix} needs {count} slices; 1 to {len(SLICE_LETTERS)} can be named")
    return [f"X{prefix}{letter}" for letter in SLICE_LETTERS[:count]]


def quantizer(dac1_slices, dac2_slices, choices=CHOICES):
    def slices(prefix, outputs):
        return tuple(Device(name, ("vcc", "vss", "ibias", "drvp", "drvn", *outputs), "tinsel_dac", ())
                     for name in slice_names(prefix, count[prefix]))

    count = {"DAC1": dac1_slices, "DAC2": dac2_slices}
    return Cell("tinsel_qdac", ("vcc", "vss", "ibias", "inp", "inn", "clkp", "clkn", "outp", "outn",
                                "i1p", "i1n", "i2p", "i2n"), (
        Group("BIAS REFERENCE", (), (nmos("XMREF", "ibias", "ibias", "vss", choices.reference_width,
                                          choices.tail_length),)),
        Group("COMPARATOR", (), (Device("XCMP", ("vcc", "vss", "ibias", "inp", "inn", "clkp", "clkn", "outp", "outn",
                                                 "drvp", "drvn"), "tinsel_cmp", ()),)),
        Group("DAC1", (), slices("DAC1", ("i1p", "i1n"))),
        Group("DAC2", (), slices("DAC2", ("i2p", "i2n"))),
    ))


@dataclass(frozen=True)
class Feedback:
    tail: float
    ratio: float
    degeneration: float
    averaging: float
    diode: float
    averaging_capacitance: float

    @property
    def controlled(self):
        return self.ratio * self.tail / 2


def feedback(choices, index):
    c = choices
    return Feedback(*(getattr(c, f"cmfb{index}_{name}") for name in ("tail", "ratio", "degeneration", "averaging",
                                                                     "diode_width", "averaging_capacitance")))


def common_mode_feedback(nodes, reference, loop, area, sheet, choices):
    """Followers average the two nodes, a pair compares the average with a replica of the reference, and a
    diode mirrors the pair's output into one controlled load on each node."""
    c = choices
    p, n = nodes
    wide = c.wide_resistor_width
    averaging = integrators.rppd_length(loop.averaging, wide, sheet)
    shift = integrators.rppd_length(c.cmfb_collector_drop / (loop.tail / 2), wide, sheet)
    bypass = ()
    if loop.averaging_capacitance:
        side = integrators.cmim_side(loop.averaging_capacitance, area)
        bypass = (capacitor("XCAP", "cm", "fp", side), capacitor("XCAN", "cm", "fn", side))
    return Group("COMMON-MODE FEEDBACK", (), (
        hbt("XQFP", "fc", p, "fp"), hbt("XQFN", "fc", n, "fn"), hbt("XQFR", "fc", reference, "fr"),
        tail("XMFP", "fp", c.follower_current), tail("XMFN", "fn", c.follower_current),
        tail("XMFR", "fr", c.follower_current),
        resistor("XRFC", "vcc", "fc", wide,
                 integrators.rppd_length(c.follower_drop / (3 * c.follower_current), wide, sheet)),
        resistor("XRAP", "fp", "cm", wide, averaging), resistor("XRAN", "fn", "cm", wide, averaging), *bypass,
        hbt("XQCA", "qx", "cm", "cea"), hbt("XQCB", "qy", "fr", "ceb"),
        resistor("XRSX", "cx", "qx", wide, shift), resistor("XRSY", "cy", "qy", wide, shift),
        resistor("XRCD", "cea", "ceb", wide, integrators.rppd_length(loop.degeneration, wide, sheet)),
        tail("XMCA", "cea", loop.tail / 2), tail("XMCB", "ceb", loop.tail / 2),
        pmos("XMDX", "cx", "cx", "vcc", loop.diode, c.cmfb_diode_length),
        pmos("XMDY", "cy", "cy", "vcc", loop.diode, c.cmfb_diode_length),
        pmos("XMCP", p, "cy", "vcc", loop.ratio * loop.diode, c.cmfb_diode_length),
        pmos("XMCN", n, "cy", "vcc", loop.ratio * loop.diode, c.cmfb_diode_length)))


def pmos_fingers(width, unit):
    """Fingers near the width of the diode the load copies."""
    return max(1, round(width / unit))


def first_integrator(values, choices=integrators.INTEGRATOR_CHOICES):
    c, sheet = choices, values.sheet
    loop = feedback(c, 1)
    bleeds = values.i_dac1 / specification.SLICE_CURRENT * c.bleed_current
    fixed = values.i_dac1 / 2 + values.photocurrent + c.resonator_tail + bleeds - loop.controlled
    width = round(c.load1_overdrive_width * fixed / (c.bias_current * c.copy_gain), 2)
    fingers = pmos_fingers(width, c.load1_overdrive_width)
    return Cell("tinsel_int1", ("vcc", "vss", "vbn", "vbp1", "vcm1", "x1p", "x1n"), (
        Group("INTEGRATING CAPACITOR", ("The input currents, DAC1 and the resonator join at x1p and x1n.",), (
            capacitor("XC1", "x1p", "x1n", values.c1_side),)),
        Group("LOADS", (), (pmos("XMLP", "x1p", "vbp1", "vcc", width, c.load1_length, fingers),
                            pmos("XMLN", "x1n", "vbp1", "vcc", width, c.load1_length, fingers))),
        common_mode_feedback(("x1p", "x1n"), "vcm1", loop, values.area, sheet, c),
        Group("CLAMPS", ("Each clamp starts to conduct about 0.3 V below the window's bottom.",), (
            nmos("XMKP", "vcc", "vcc", "x1p", c.clamp1_width, c.clamp_length),
            nmos("XMKN", "vcc", "vcc", "x1n", c.clamp1_width, c.clamp_length))),
    ))


def second_integrator(values, choices=integrators.INTEGRATOR_CHOICES):
    c, sheet = choices, values.sheet
    loop = feedback(c, 2)
    bleeds = values.i_dac2 / specification.SLICE_CURRENT * c.bleed_current
    fixed = c.gm2_tail + values.i_dac2 / 2 + bleeds - loop.controlled
    width = round(c.load2_overdrive_width * fixed / (c.load2_bias_current * c.copy_gain), 2)
    fingers = pmos_fingers(width, c.load2_overdrive_width / copies(c.load2_bias_current))
    cascode_fingers = tail_fingers(c.cascode_width)
    resonator = integrators.rppd_length(values.resonator_degeneration, c.resonator_width, sheet)
    return Cell("tinsel_gm2", ("vcc", "vss", "vbn", "vbp2", "vcm2", "x1p", "x1n", "x2p", "x2n"), (
        Group("TRANSCONDUCTOR", (), (
            hbt("XQGA", "ga", "x1p", "ea"), hbt("XQGB", "gb", "x1n", "eb"),
            resistor("XRE", "ea", "eb", c.degeneration_width, values.degeneration_length),
            tail("XMTA", "ea", c.gm2_tail), tail("XMTB", "eb", c.gm2_tail))),
        Group("CASCODES", ("Gates on vcc hold the pair's collectors about 1.1 V below vcc.",), (
            nmos("XMGA", "x2n", "vcc", "ga", c.cascode_width, c.cascode_length, cascode_fingers),
            nmos("XMGB", "x2p", "vcc", "gb", c.cascode_width, c.cascode_length, cascode_fingers))),
        Group("INTEGRATING CAPACITOR AND RZ", ("DAC2 joins at x2p and x2n.",), (
            resistor("XRZP", "x2p", "za", c.rz_width, values.rz_length),
            capacitor("XC2", "za", "zb", values.c2_side),
            resistor("XRZN", "zb", "x2n", c.rz_width, values.rz_length))),
        Group("RESONATOR", ("A rise of x2p pulls x1p down.",), (
            nmos("XMRA", "x1p", "x2p", "ra", c.resonator_device_width, c.resonator_device_length),
            nmos("XMRB", "x1n", "x2n", "rb", c.resonator_device_width, c.resonator_device_length),
            resistor("XRR", "ra", "rb", c.resonator_width, resonator),
            tail("XMRTA", "ra", c.resonator_tail), tail("XMRTB", "rb", c.resonator_tail))),
        Group("LOADS", (), (pmos("XMLP", "x2p", "vbp2", "vcc", width, c.load2_length, fingers),
                            pmos("XMLN", "x2n", "vbp2", "vcc", width, c.load2_length, fingers))),
        common_mode_feedback(("x2p", "x2n"), "vcm2", loop, values.area, sheet, c),
        Group("CLAMPS", (), (nmos("XMKP", "vcc", "vcc", "x2p", c.clamp2_width, c.clamp_length),
                             nmos("XMKN", "vcc", "vcc", "x2n", c.clamp2_width, c.clamp_length))),
    ))


def copies(current, choices=CHOICES):
    """Whole copies of the reference current in current."""
    count = current / choices.reference_current
    if abs(count - round(count)) > 1e-9 or round(count) < 1:
        raise SizeError(f"{current * 1e6:g} uA is not a whole number of {choices.reference_current * 1e6:g} uA copies")
    return round(count)


def unit_copies(name, drain, current, choices=CHOICES):
    """A mirror of whole reference devices, one finger each, so the ratio follows the finger count."""
    count = copies(current, choices)
    return nmos(name, drain, "vbn", "vss", choices.reference_width * count, choices.tail_length, count)


def bias(sheet, choices=integrators.INTEGRATOR_CHOICES):
    c = choices
    wide = c.wide_resistor_width
    string = c.bias_current * c.copy_gain
    return Cell("tinsel_bias", ("vcc", "vss", "vbn", "vbp1", "vbp2", "vcm1", "vcm2"), (
        Group("LOAD BIAS", ("vbn is the gate line of the ibias diode in tinsel_qdac.",), (
            tail("XMB1", "vbp1", c.bias_current), pmos("XMP1", "vbp1", "vbp1", "vcc", c.load1_overdrive_width,
                                                       c.load1_length),
            unit_copies("XMB2", "vbp2", c.load2_bias_current),
            pmos("XMP2", "vbp2", "vbp2", "vcc", c.load2_overdrive_width, c.load2_length,
                 copies(c.load2_bias_current)))),
        Group("COMMON-MODE REFERENCES", (), (
            resistor("XRR2", "vcc", "vcm2", wide, integrators.rppd_length(c.cm2_below_vcc / string, wide, sheet)),
            resistor("XRR1", "vcm2", "vcm1", wide,
                     integrators.rppd_length((c.cm1_below_vcc - c.cm2_below_vcc) / string, wide, sheet)),
            tail("XMB3", "vcm1", c.bias_current))),
    ))


# SIZING

@dataclass(frozen=True)
class Sizing:
    spec: object
    solution: object
    cells: dict  # {name: Cell}
    computed: list  # (value, formula, inputs, result)
    loop_filter: object  # integrators.Values


def branch_currents(choices=CHOICES):
    """(branch, count, current each) from vcc, in the order of the sizing note."""
    return [("clock buffer", 2, choices.clock_follower_current), ("preamplifier", 1, choices.preamp_current),
            ("master latch", 1, choices.latch_current), ("slave latch", 1, choices.latch_current),
            ("DAC drive followers", 2, choices.drive_current), ("output buffer", 1, choices.buffer_current)]


def size(spec, solution, choices=CHOICES, integrator_choices=integrators.INTEGRATOR_CHOICES):
    if spec.loop.pulse != "nrz":
        raise SizeError(f"{spec.path}: pulse {spec.loop.pulse}: only the nrz DAC slice is built")
    if solution.dac1_slices != spec.dac1_slices:
        raise SizeError(f"the loop file was tuned for {solution.dac1_slices} DAC1 slices, but {spec.path} "
                        f"gives {spec.dac1_slices}; run tinsel tune on it again")
    solved = specification.dac2_slices(spec.dac1_slices, solution.circuit.ratio)
    if solved != solution.dac2_slices:
        raise SizeError(f"the loop file holds {solution.dac2_slices} DAC2 slices, but c = "
                        f"{solution.circuit.ratio:.5f} rounds to {solved}")
    circuit = solution.circuit
    ts = spec.period_s
    computed = [
        ("Ts", "1 / clock", f"{spec.clock_hz / 1e6:g} MHz", f"{ts * 1e9:.4g} ns"),
        ("DAC1 tail", "I_FS for nrz", f"{spec.full_scale_a * 1e6:g} uA", f"{spec.dac1_tail_a * 1e6:g} uA"),
        ("DAC1 slices", "DAC1 tail / slice", f"{spec.dac1_tail_a * 1e6:g} uA, "
         f"{specification.SLICE_CURRENT * 1e6:g} uA", f"{spec.dac1_slices}"),
        ("DAC2 slices", "round(c x DAC1 slices)", f"c = {circuit.ratio:.5f}, {spec.dac1_slices}",
         f"{solution.dac2_slices}"),
        ("DAC ratio", "I_DAC2 / I_DAC1", f"{solution.dac2_slices} / {spec.dac1_slices} slices",
         f"{solution.ratio:.5g}"),
        ("Gm2 Ts / C1", "DAC ratio / c", f"{solution.ratio:.5g}, c = {circuit.ratio:.5f}",
         f"{solution.gm2_ts_over_c1:.4f}"),
        ("Rz C2", "tz Ts", f"tz = {circuit.tz:.5f}, {ts * 1e9:.4g} ns", f"{circuit.tz * ts * 1e12:.1f} ps"),
    ]
    for branch, _, current in branch_currents(choices):
        width = tail_width(current, choices)
        computed.append((f"{branch} tail", "reference width x I / reference current",
                         f"{current * 1e6:g} uA", f"w = {width:g} um, {tail_fingers(width, choices)} fingers"))
    loop_filter = integrators.values(spec, solution, integrator_choices)
    computed += loop_filter.rows
    cells = {cell.name: cell for cell in (comparator(choices), dac_slice(choices),
                                          quantizer(spec.dac1_slices, solution.dac2_slices, choices),
                                          first_integrator(loop_filter, integrator_choices),
                                          second_integrator(loop_filter, integrator_choices),
                                          bias(loop_filter.sheet, integrator_choices))}
    return Sizing(spec, solution, cells, computed, loop_filter)


def netlist_texts(sizing):
    return {name: cell.text(specification.project_path(sizing.spec.path)) for name, cell in sizing.cells.items()}


def digest(texts):
    hashed = hashlib.sha256()
    for name in sorted(texts):
        hashed.update(name.encode() + b"\n" + texts[name].encode())
    return hashed.hexdigest()[:16]


def vcc_current(choices=CHOICES):
    return sum(count * current for _, count, current in branch_currents(choices))


# VCE OF THE OPERATING POINTS

def vce_from_results(operating_points):
    """{device: {(corner, decision): largest VCE over clock phases and DAC output levels}}."""
    table = {}
    for point in operating_points:
        decision = "+" if point["decision"] > 0 else "-"
        for device, value in point["vce"].items():
            cell = table.setdefault(device, {})
            key = (point["corner"], decision)
            cell[key] = max(cell.get(key, -math.inf), value)
    return table


def supplies_from_results(operating_points):
    """{corner: largest vcc current of tinsel_qdac in mA over its operating points}."""
    supplies = {}
    for point in operating_points:
        supplies[point["corner"]] = max(supplies.get(point["corner"], -math.inf), point["ivcc_ma"])
    return supplies


def vce_text(table, netlists, made, supplies):
    lines = [f"# generated by tinsel size --operating-points {made}",
             "# largest VCE over both clock phases, the DAC outputs at vcc, vcc - 0.6 V and vcc - 0.9 V, and the "
             "comparator input 20 mV or the xc window's edge on either side of its common mode",
             f"netlists {netlists}"]
    for corner, current in supplies.items():
        lines.append(f"supply {corner} {current:.4f}")
    for device, cell in table.items():
        for (corner, decision), value in cell.items():
            lines.append(f"{device} {corner} {decision} {value:.4f}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class VceRecord:
    made: str  # the run, from the first line
    netlists: str  # digest of the netlists it was made on
    table: dict
    supplies: dict  # {corner: vcc current of tinsel_qdac in mA}


def read_vce(path, corners):
    """The VCE record at path, with every device at every corner in both decisions."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no VCE record; run tinsel size with --operating-points")
    made, netlists, table, supplies = "", None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if number == 1 and line.startswith("# generated by tinsel size --operating-points"):
            made = line.removeprefix("# generated by tinsel size --operating-points").strip()
            continue
        if not fields or line.startswith("#"):
            continue
        if fields[0] == "netlists" and len(fields) == 2 and netlists is None:
            netlists = fields[1]
            continue
        try:
            if fields[0] == "supply":
                if len(fields) != 3 or fields[1] not in corners or fields[1] in supplies:
                    raise ValueError
                supplies[fields[1]] = float(fields[2])
                if not math.isfinite(supplies[fields[1]]):
                    raise ValueError
                continue
            if len(fields) != 4 or fields[2] not in DECISIONS or fields[1] not in corners:
                raise ValueError
            value = float(fields[3])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise SizeError(f"{path.name} line {number} is not 'device corner +|- volts' or 'supply corner mA': "
                            f"{line.strip()}") from None
        cell = table.setdefault(fields[0], {})
        if (fields[1], fields[2]) in cell:
            raise SizeError(f"{path.name} line {number}: a second value for {fields[0]} {fields[1]} {fields[2]}")
        cell[(fields[1], fields[2])] = value
    if not made or netlists is None:
        raise SizeError(f"{path.name}: the first line naming the run or the netlists line is missing")
    if not table:
        raise SizeError(f"{path.name} holds no VCE")
    for device, cell in table.items():
        missing = [f"{corner} {decision}" for corner in corners for decision in DECISIONS
                   if (corner, decision) not in cell]
        if missing:
            raise SizeError(f"{path.name}: no VCE for {device} at {missing[0]}")
    missing = [corner for corner in corners if corner not in supplies]
    if missing:
        raise SizeError(f"{path.name}: no supply current at {missing[0]}")
    return VceRecord(made, netlists, table, supplies)


def worst_vce(table):
    """(volts, device, corner, decision) of the largest VCE; the first of equal ones in the table's order."""
    worst = None
    for device, cell in table.items():
        for (corner, decision), value in cell.items():
            if worst is None or value > worst[0]:
                worst = (value, device, corner, decision)
    if worst is None:
        raise SizeError("no VCE to check")
    return worst


def operating_points(texts, corners, limits, folder, edge, jobs=2, pdk_root=None):
    """Runs the operating-point decks of benches/design on the written netlists at every corner, with the
    comparator input near its threshold and at the window's edge (edge volts on each side) both ways."""
    from tinsel import design

    cells = Path(folder) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (cells / f"{name}.spice").write_text(text)
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    setups = {name: design.prepare(name, Path(folder) / "design", root, cells_folder=cells, limits=limits)
              for name in corners}
    work = [call for _, call in design.jobs(setups, ["op"], offsets=(design.NEAR_OFFSET, edge, -edge))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = [future.result() for future in [pool.submit(call[0], *call[1:]) for call in work]]
    return vce_from_results(results), supplies_from_results(results)


def commit_of(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


# SIZING TABLE

def device_name(path):
    from tinsel import design

    return design.device_label(path).split(",")[0] + (f" in {path.split('.')[-2].upper()}" if ".xdac" in path else "")


def vce_rows(table, corners):
    from tinsel import design

    groups = {}
    for device in table:
        groups.setdefault(design.device_label(device), []).append(device)
    rows = []
    for label, devices in groups.items():
        values = [max(table[device][(corner, decision)] for device in devices)
                  for corner in corners for decision in DECISIONS]
        rows.append(f"| {label} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    return rows


def sizing_table(sizing, vce, vce_path, corners, problem=None, cells=None, cells_path=None, rows=(),
                 cell_problem=None):
    spec, solution = sizing.spec, sizing.solution
    circuit = solution.circuit
    k2, k1, k0 = circuit.coefficients()
    source = specification.project_path(spec.path)
    lines = [f"<!-- generated by tinsel size from {source}; change the specification, the loop file or "
             "src/tinsel/size.py and run it again -->",
             f"# Sizing of {spec.name}", "",
             f"`tinsel size {source}` writes the netlists of {', '.join(sizing.cells)} from the specification "
             f"and the loop file {specification.project_path(spec.solution_path)}, which `tinsel tune` wrote. The values that "
             "follow from the specification and the loop are computed below. The choices were made once by hand "
             "(doc/sizing_qdac.md) and are named in src/tinsel/size.py.", "",
             "## Specification", "", "| key | value |", "|---|---|",
             f"| kit | {spec.kit} |", f"| top cell | {spec.cell} |", f"| clock | {spec.clock_hz / 1e6:g} MHz |",
             f"| full scale, peak differential | {spec.full_scale_a * 1e6:g} uA |",
             f"| photocurrent, each input | {spec.photocurrent_a * 1e6:g} uA |",
             f"| input capacitance, each input | {spec.input_capacitance_f * 1e12:g} pF |",
             f"| vcc | {spec.vcc_v:g} V |",
             f"| loop | order {spec.loop.order}, {spec.loop.ntf} NTF, OSR {spec.loop.osr}, {spec.loop.pulse}, "
             f"{spec.loop.compensation} |",
             f"| limits | {specification.project_path(spec.limits)} |", "",
             "## Loop", "",
             "| k2 | k1 | k0 | c | tz | resonator |", "|---|---|---|---|---|---|",
             f"| {k2:.5f} | {k1:.5f} | {k0:.5f} | {circuit.ratio:.5f} | {circuit.tz:.5f} | {circuit.resonator:.5g} |",
             "", f"`tinsel tune` moved c and tz for the least mean SNDR over the corners of the pulses measured "
             f"in {solution.pulses}. Its DT model gives each corner its own pulses, edge skew and rppd and cap_cmim "
             "factors (kappa is their product), with the DAC1 tail noise and 1 ps rms clock jitter, at -4 dBFS:",
             "", "| corner | kappa | mean SNDR | sigma | worst | mean - 3 sigma | unstable runs |",
             "|---|---|---|---|---|---|---|"]
    for name, figures in solution.corners.items():
        lines.append(f"| {name} | {figures['kappa']:.3f} | {figures['mean_db']:.2f} dB | {figures['sigma_db']:.2f} dB "
                     f"| {figures['worst_db']:.2f} dB | {figures['mean_minus_3_sigma_db']:.2f} dB "
                     f"| {figures['unstable']:g} |")
    lines += ["", "## Computed values", "", "| value | formula | inputs | result |", "|---|---|---|---|"]
    lines += [f"| {value} | {formula} | {inputs} | {result} |" for value, formula, inputs, result in sizing.computed]
    drawn = sizing.loop_filter.drawn.coefficients()
    lines += ["", f"The comparator's branches draw {vcc_current() * 1e3:.2f} mA from vcc by design, without ibias "
              "and the DAC tails.", "",
              "The loop of the drawn values (the capacitors and resistors on their grid, with the node capacitance "
              "of the choices) gives k2, k1 and k0 = " + ", ".join(f"{value:.5f}" for value in drawn) +
              f", within {max(abs(a - b) for a, b in zip(drawn, circuit.coefficients())):.1e} of the loop file "
              f"(the bar is {LOOP_AGREEMENT:g}).", "", "## Choices", "", "| choice | value | reason |", "|---|---|---|"]
    for choices in (CHOICES, integrators.INTEGRATOR_CHOICES):
        for item in fields(choices):
            value = getattr(choices, item.name)
            unit = item.metadata["unit"]
            lines.append(f"| {item.name.replace('_', ' ')} | {value * UNIT_SCALES.get(unit, 1.0):g} {unit} ".replace("  ", " ")
                         + f"| {item.metadata['reason']} |")
    lines += ["", "## VCE", ""]
    if problem:
        lines += [f"Not checked: {problem}", ""]
    else:
        worst = worst_vce(vce.table)
        lines += [f"Each npn13G2 at the operating points of benches/design (op.sp) in both decisions, the larger "
                  "of the two clock phases with the DAC outputs at vcc, vcc - 0.6 V and vcc - 0.9 V, in volts. "
                  f"Run: `tinsel size {source} --operating-points`, {vce.made} ({specification.project_path(vce_path)}).", "",
                  "| device | " + " | ".join(f"{corner} {decision}" for corner in corners for decision in DECISIONS)
                  + " |", "|---|" + "---|" * (2 * len(corners))]
        lines += vce_rows(vce.table, corners)
        verdict = "met" if worst[0] <= VCE_LIMIT else "exceeded"
        lines += ["", f"The largest VCE is {worst[0]:.2f} V ({device_name(worst[1])}, {worst[2]} {worst[3]}) against "
                  f"{VCE_LIMIT:g} V: {verdict}.", ""]
    lines += ["## Loop filter on the schematic", ""]
    if cell_problem:
        lines += [f"Not measured: {cell_problem}", ""]
    else:
        lines += ["The testbenches of benches/cells run tinsel_int1, tinsel_gm2 and tinsel_bias with the DAC slices "
                  "at every corner (headroom.sp, step.sp, transconductors.sp, cmfb.sp, noise.sp). The coefficients "
                  "at slow and fast are shown as their ratio to tt beside the ratio that the kit's rppd and cap_cmim "
                  f"factors give, which the loop study assumed. Run: `tinsel size {source} --cell-benches`, "
                  f"{cells.made} ({specification.project_path(cells_path)}).", "",
                  "| figure | " + " | ".join(corners) + " | bar | verdict |", "|---|" + "---|" * (len(corners) + 2)]
        for row in rows:
            verdict = "" if row.met is None else ("met" if row.met else "not met")
            lines.append(f"| {row.label} | " + " | ".join(row.values[corner] for corner in corners)
                         + f" | {row.bar} | {verdict} |")
        lines.append("")
    return "\n".join(lines)


# COMMAND

def parser():
    command = argparse.ArgumentParser(prog="tinsel size", description="Netlists and sizing table from a specification.")
    command.add_argument("spec", metavar="SPEC", help="specification file, such as specs/photodiode_400m.toml")
    command.add_argument("--loop", metavar="FILE", help="loop file of tinsel tune (default runs/loop_NAME.toml)")
    command.add_argument("--out", metavar="FOLDER", help="folder for the netlists (default cells)")
    command.add_argument("--table", metavar="FILE", help="sizing table (default doc/sizing_NAME.md)")
    command.add_argument("--vce", metavar="FILE", help="VCE record (default runs/vce_NAME.txt)")
    command.add_argument("--operating-points", action="store_true",
                         help="run the operating-point decks on the written netlists and write the VCE record first")
    command.add_argument("--cells-record", metavar="FILE", help="record of the cell testbenches (default "
                         "runs/cells_NAME.txt)")
    command.add_argument("--cell-benches", action="store_true",
                         help="run the testbenches of the loop-filter cells on the written netlists and write their "
                              "record first")
    command.add_argument("-j", "--jobs", type=int, default=2, help="decks at a time (default 2)")
    return command


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        spec = specification.read(options.spec)
        solution = loopfile.read(options.loop or spec.solution_path)
        sizing = size(spec, solution)
        corners = list(specification.corners(spec.limits))
    except (specification.SpecError, loopfile.SolutionError, SizeError) as error:
        print(f"tinsel size: {error}", file=sys.stderr)
        return 2
    texts = netlist_texts(sizing)
    netlists = digest(texts)
    out = Path(options.out) if options.out else ROOT / "cells"
    table_path = Path(options.table) if options.table else ROOT / "doc" / f"sizing_{spec.name}.md"
    vce_path = Path(options.vce) if options.vce else ROOT / "runs" / f"vce_{spec.name}.txt"

    cells_path = Path(options.cells_record) if options.cells_record else ROOT / "runs" / f"cells_{spec.name}.txt"
    made = f"from {specification.project_path(spec.path)}, {commit_of()}, {date.today().isoformat()}"
    from tinsel import cellbench, delay, design, kit

    # OPERATING POINTS
    if options.operating_points:
        try:
            edge = cellbench.windows(sizing.loop_filter)[1] / 2
            table, supplies = operating_points(texts, corners, spec.limits, ROOT / "build" / "size" / spec.name, edge,
                                               options.jobs)
        except (design.DesignError, delay.BenchError, OSError) as error:
            print(f"tinsel size: operating points: {error}", file=sys.stderr)
            return 1
        vce_path.write_text(vce_text(table, netlists, made, supplies))

    # CELL TESTBENCHES
    if options.cell_benches:
        try:
            results = cellbench.run_all(texts, sizing.loop_filter, spec, corners, spec.limits,
                                        ROOT / "build" / "size" / spec.name / "cells", options.jobs)
        except (cellbench.CellBenchError, design.DesignError, spice.NetlistError, OSError) as error:
            print(f"tinsel size: cell testbenches: {error}", file=sys.stderr)
            return 1
        cells_path.write_text(cellbench.record_text(results, netlists, made))

    # NETLISTS AND TABLE
    problem, vce = None, None
    try:
        vce = read_vce(vce_path, corners)
        if vce.netlists != netlists:
            problem = (f"{specification.project_path(vce_path)} was made on netlists {vce.netlists}, and these are {netlists}; "
                       "run tinsel size with --operating-points")
    except SizeError as error:
        problem = str(error)
    cell_problem, cells, rows = None, None, []
    try:
        cells = cellbench.read_record(cells_path, corners, cellbench.FIGURES)
        if cells.netlists != netlists:
            raise cellbench.CellBenchError(f"{specification.project_path(cells_path)} was made on netlists "
                                           f"{cells.netlists}, and these are {netlists}; run tinsel size with "
                                           "--cell-benches")
        if problem:
            raise cellbench.CellBenchError(f"the VCE record holds tinsel_qdac's supply current: {problem}")
        rows = cellbench.assessment(cells, corners, sizing.loop_filter, solution.circuit,
                                    kit.corner_factors(spec.limits), vce.supplies, supply_limit(spec.limits), VCE_LIMIT)
    except (cellbench.CellBenchError, kit.KitError, SizeError, specification.SpecError) as error:
        cell_problem = str(error)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.spice").write_text(text)
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(sizing_table(sizing, vce, vce_path, corners, problem, cells, cells_path, rows,
                                       cell_problem))
    print(f"tinsel size: {', '.join(texts)} written to {out}, sizing table {table_path}")
    if problem:
        print(f"tinsel size: VCE not checked: {problem}", file=sys.stderr)
        return 1
    worst = worst_vce(vce.table)
    print(f"tinsel size: largest VCE {worst[0]:.2f} V ({device_name(worst[1])}, {worst[2]} {worst[3]}), "
          f"limit {VCE_LIMIT:g} V")
    if worst[0] > VCE_LIMIT:
        print(f"tinsel size: VCE above {VCE_LIMIT:g} V", file=sys.stderr)
        return 1
    if cell_problem:
        print(f"tinsel size: loop filter not checked: {cell_problem}", file=sys.stderr)
        return 1
    unmet = [row for row in rows if row.met is False]
    for row in unmet:
        print(f"tinsel size: not met: {row.label}: " + ", ".join(f"{corner} {row.values[corner]}" for corner in corners)
              + f" against {row.bar}", file=sys.stderr)
    print(f"tinsel size: loop filter {len(rows) - len(unmet)} of {len(rows)} rows met or reported"
          + (f", {len(unmet)} not met, which signoff/pending must list" if unmet else ""))
    return 0


def supply_limit(limits_path):
    """The vcc current limit of the specification, in mA."""
    for row in specification.read_limits(limits_path).get("spec", []):
        if row.get("name") == "supply_current" and "max" in row:
            return float(row["max"])
    raise SizeError(f"{limits_path}: no supply_current row with a max")


if __name__ == "__main__":
    sys.exit(main())
