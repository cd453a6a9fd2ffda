import math
from dataclasses import dataclass, field

from tinsel import kit
from tinsel import spec as specification
from tinsel.transforms import Circuit

THERMAL_VOLTAGE = 0.025852  # kT/q at 27 C
RPPD_END = 35e-6  # ohm m, each of the two contacts (rzspec / w in the kit's rppd)
RPPD_WIDTH_OFFSET = 0.006  # um
CMIM_EDGE = 40e-18  # F/um of perimeter (CJSW of cmim_core)
X1_PEAK = 2.90  # largest |x1| of the DT model at fast, nominal units
XC_PEAK = 7.39  # largest |xc|
WINDOW_MARGIN = 1.5


class IntegratorError(ValueError):
    pass


def choice(value, unit, reason):
    return field(default=value, metadata={"unit": unit, "reason": reason})


@dataclass(frozen=True)
class IntegratorChoices:
    """Values of the loop filter chosen by hand (doc/sizing_integrators.md), each with its reason."""

    v1: float = choice(
        60e-3, "mV", "differential volts per DAC1 step at the C1 nodes; the x1 window then spans +-0.13 V a node, "
                     "between the DAC1 cascodes' limit near vcc - 0.83 V and the Gm2 pair's collector level")
    v_unit: float = choice(
        40e-3, "mV", "differential volts per quantizer unit; the xc window (11.1 units) then spans +-0.22 V a node "
                     "between the DAC2 cascodes' limit and Gm2's loads, inside the preamplifier's bound of about "
                     "50 mV (design review D1)")
    cm1_below_vcc: float = choice(
        0.64, "V", "C1 node common mode, between the DAC1 cascodes' limit near vcc - 0.88 V and the loads' near "
                   "vcc - 0.45 V, with room for the 10 % spread of rppd")
    cm2_below_vcc: float = choice(
        0.55, "V", "C2 node common mode, 50 mV above the comparator input common mode of the delay testbench, "
                   "so the window's bottom keeps the DAC2 cascodes saturated at the slow corner")
    c1_node_parasitic: float = choice(
        34e-15, "fF", "device capacitance on each C1 node to ground, from the V1 step at tt (step testbench)")
    c2_node_parasitic: float = choice(
        190e-15, "fF", "device capacitance on each C2 node to ground, from the ramp of the C2 step at tt (step "
                       "testbench)")
    gm2_tail: float = choice(
        300e-6, "uA", "each of Gm2's two tails; 600 uA in all is 1.5 times the 382 uA of the x1 window edge")
    gm2_tail_copy_gain: float = choice(
        0.97, "", "current of Gm2's tails over their nominal with their drains about 1.1 V above vss behind the "
                  "level shift (291 uA of 300 uA at tt, headroom testbench); the fixed loads carry it, so Gm2's "
                  "CMFB stays near the middle of its range")
    resonator_tail: float = choice(
        10e-6, "uA", "each of the resonator's two tails, several times its signal current at the xc window edge")
    resonator_device_width: float = choice(4.0, "um", "resonator nmos, near weak inversion at 10 uA")
    resonator_device_length: float = choice(1.0, "um", "resonator nmos")
    resonator_source_resistance: float = choice(
        22.3e3, "kohm", "1 / gm of each resonator nmos with its body effect, at tt (transconductors testbench)")
    emitter_extra: float = choice(
        36.0, "ohm", "npn13G2 emitter and base resistance seen by Gm2 at 300 uA, beside VT / I (transconductors "
                     "testbench at tt)")
    follower_current: float = choice(
        20e-6, "uA", "each CMFB follower, well above the current its averaging resistors take at the window edge")
    cmfb_collector_drop: float = choice(
        0.45, "V", "across the resistor above each CMFB pair collector, which keeps its VCE below 1.4 V in "
                  "overload")
    cmfb_diode_length: float = choice(0.5, "um", "CMFB diodes and controlled loads, short for a high mirror pole")
    cmfb1_tail: float = choice(
        80e-6, "uA", "first integrator's CMFB pair, two tails of half this; with the 1 pF of input capacitance on "
                     "the common mode it sets the loop's bandwidth")
    cmfb1_ratio: float = choice(1.0, "", "first integrator's controlled load over its CMFB diode")
    cmfb1_degeneration: float = choice(0.5e3, "kohm", "between the first integrator's CMFB emitters")
    cmfb1_averaging: float = choice(
        15e3, "kohm", "each averaging resistor of the first integrator, low for a fast common-mode node")
    cmfb1_diode_width: float = choice(7.0, "um", "first integrator's CMFB diode, about 0.37 V of overdrive")
    cmfb1_averaging_capacitance: float = choice(0.0, "fF", "across each averaging resistor of the first integrator")
    cmfb2_tail: float = choice(
        60e-6, "uA", "Gm2's CMFB pair, two tails of half this; the loads' gate line adds about 1 pF to the C2 nodes' "
                     "common mode")
    cmfb2_ratio: float = choice(1.0, "", "Gm2's controlled load over its CMFB diode")
    cmfb2_degeneration: float = choice(0.5e3, "kohm", "between Gm2's CMFB emitters")
    cmfb2_averaging: float = choice(
        20e3, "kohm", "each averaging resistor of Gm2, high enough that the followers stay on at the xc window edge")
    cmfb2_averaging_capacitance: float = choice(
        100e-15, "fF", "across each averaging resistor of Gm2, a zero that cancels the averaging node's pole")
    cmfb2_diode_width: float = choice(
        13.5, "um", "Gm2's CMFB diode, about 0.25 V of overdrive, so the controlled loads stay saturated at the "
                    "window's top")
    load1_length: float = choice(
        2.0, "um", "first integrator's fixed loads, long for low flicker noise and high output resistance")
    load1_overdrive_width: float = choice(
        28.0, "um", "width of the 50 uA diode that biases the first integrator's fixed loads, about 0.45 V of "
                    "overdrive, so their current noise stays low")
    load2_length: float = choice(0.5, "um", "Gm2's fixed loads")
    load2_overdrive_width: float = choice(
        44.0, "um", "width of the 100 uA diode that biases Gm2's fixed loads, about 0.25 V of overdrive for the "
                    "window's top at vcc - 0.32 V")
    load2_bias_current: float = choice(
        100e-6, "uA", "Gm2's load diode, two copies of ibias; the C2 nodes' common mode couples into its gate line, "
                      "which must follow quickly")
    bias_current: float = choice(50e-6, "uA", "each branch of tinsel_bias, a copy of ibias on a device equal to "
                                             "the reference diode")
    copy_gain: float = choice(
        1.05, "", "current of a bias copy over ibias, raised by its 2.2 V to 2.5 V of drain voltage; it sets the "
                  "reference string and the loads' diodes")
    bleed_current: float = choice(
        3e-6, "uA", "each DAC slice's bleed on each output, which the loads also carry")
    cascode_width: float = choice(48.0, "um", "Gm2 cascodes")
    cascode2_gate_below_vcc: float = choice(
        0.35, "V", "Gm2's cascode gates, on a string of their own in tinsel_bias; with the level shift it "
                   "keeps Gm2's pair out of saturation and under 1.4 V of VCE when an overload drives x1 to its "
                   "clamp (design review B8)")
    cascode2_gate_bypass: float = choice(
        1e-12, "fF", "from vcc to the cascode gates' line, which x2's common mode would move through the "
                     "cascodes' gate capacitance")
    level_shift_current: float = choice(
        20e-6, "uA", "each npn13G2 follower that shifts x1 down one Vbe to Gm2's bases")
    level_shift_drop: float = choice(
        0.56, "V", "below vcc at the level-shift followers' collectors with their nominal tail current (0.59 V at "
                   "tt, where the tails carry 17 % more), which keeps their VCE under 1.4 V with x1 on its clamp "
                   "at fast and their base-collector junction off at the top of an overload")
    cmfb_follower_drop: float = choice(
        0.68, "V", "below vcc at the CMFB followers' collectors of both integrators with their nominal tail current "
                   "(0.72 V at tt, where the tails carry 17 % more), which keeps their VCE between 0.5 V at the "
                   "window's top and 1.4 V with the node on its clamp")
    unbiased_drop: float = choice(
        0.4, "V", "below vcc with ibias absent, at the collector lines of the level shift and of both integrators' "
                  "CMFB followers, from a divider of rppd; it keeps their VCE under 1.4 V while the nodes they "
                  "follow sit away from their working levels (start-up testbench)")
    cmfb1_floor_width: float = choice(0.5, "um", "the nmos from each diode of the first integrator's CMFB pair "
                                                 "to vss, gate on vcc")
    cmfb1_floor_length: float = choice(
        40.0, "um", "long, for a few uA through each pmos diode whatever ibias does, which holds a collector whose "
                    "device carries nothing a threshold below vcc instead of at vcc (idle and power-up runs); the "
                    "fixed loads are sized as without it")
    precharge_width: float = choice(0.5, "um", "the nmos that draw a current from each load diode while ibias "
                                               "is absent")
    precharge2_length: float = choice(
        20.0, "um", "Gm2's precharge, a few uA with its gate on vcc: it holds vbp2 near the loads' "
                    "threshold, so the loads pull x2 to vcc with ibias absent and come on with the tails when ibias "
                    "returns, instead of a threshold later (idle runs)")
    precharge1_length: float = choice(
        5.0, "um", "the first integrator's precharge, a quarter of Gm2's length with its gate on vcc, so the fixed "
                   "loads carry more than the 10 uA photocurrent with ibias absent and hold x1 off its clamp "
                   "(power-up and idle runs)")
    idle_pull_up_width: float = choice(0.5, "um", "the pmos, gate on vss, that holds the idle line at vcc while "
                                                  "ibias is absent")
    idle_pull_up_length: float = choice(
        20.0, "um", "long, for a few uA, which the copy of ibias on the idle line overcomes at a few percent of "
                    "ibias; the line then turns the precharge off, so it carries nothing at work")
    cascode_length: float = choice(0.45, "um", "Gm2 cascodes")
    clamp1_width: float = choice(16.0, "um", "first integrator clamps, gate and drain on vcc")
    clamp2_width: float = choice(40.0, "um", "Gm2 clamps, gate and drain on vcc, strong enough to hold a node "
                                            "against Gm2's whole tail and DAC2")
    clamp_length: float = choice(0.45, "um", "clamps")
    degeneration_width: float = choice(2.0, "um", "Gm2's degeneration")
    rz_width: float = choice(8.0, "um", "Rz, wide so that the contacts stay a tenth of it")
    resonator_width: float = choice(0.5, "um", "the resonator's degeneration")
    wide_resistor_width: float = choice(1.0, "um", "reference string, averaging and follower drop")


INTEGRATOR_CHOICES = IntegratorChoices()


# VALUES

def rppd_resistance(width, length, sheet):
    return sheet * length / (width + RPPD_WIDTH_OFFSET) + 2 * RPPD_END / (width * 1e-6)


def rppd_length(resistance, width, sheet):
    length = (resistance - 2 * RPPD_END / (width * 1e-6)) * (width + RPPD_WIDTH_OFFSET) / sheet
    if length < 0.5:
        raise IntegratorError(f"{resistance:.4g} ohm needs an rppd {length:.3f} um long at w = {width:g} um, "
                              "shorter than 0.5 um")
    return round(length, 3)


def cmim_capacitance(side, area):
    return area * side * side + CMIM_EDGE * 4 * side


def cmim_side(capacitance, area):
    if capacitance <= 0:
        raise IntegratorError(f"a capacitor of {capacitance * 1e12:.3f} pF cannot be drawn")
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(side, 2)


@dataclass(frozen=True)
class Values:
    """Loop filter values for one specification and loop file, the drawn ones and what they give."""

    ts: float
    i_dac1: float
    i_dac2: float
    c_in: float
    photocurrent: float
    v1: float
    v_unit: float
    c1: float  # floating, target
    c2: float
    gm2: float
    degeneration: float  # between Gm2's emitters
    rz: float  # both halves
    resonator: float  # S, differential
    resonator_degeneration: float
    c1_side: float
    c2_side: float
    degeneration_length: float
    rz_length: float
    resonator_length: float
    drawn: Circuit  # the loop recomputed from the drawn values
    rows: list  # (value, formula, inputs, result)
    sheet: float  # ohm per square of rppd at tt
    area: float  # F per um2 of cap_cmim at tt
    vcc: float  # V, the specification's supply


def emitter_resistance(current, choices):
    return THERMAL_VOLTAGE / current + choices.emitter_extra


def values(spec, solution, choices=INTEGRATOR_CHOICES, pdk_root=None):
    circuit = solution.circuit
    files = kit.kit_files(pdk_root)
    sheet = kit.read_resistor(files).sheet[kit.TYPICAL].value
    area = kit.read_capacitor(files).area[kit.TYPICAL].value
    ts = spec.period_s
    i_dac1 = spec.dac1_slices * specification.SLICE_CURRENT
    i_dac2 = solution.dac2_slices * specification.SLICE_CURRENT
    v1, v_unit = choices.v1, choices.v_unit
    c_in = spec.input_capacitance_f

    c1_total = i_dac1 * ts / (2 * v1)
    c1 = c1_total - c_in / 2 - choices.c1_node_parasitic / 2
    c2_total = i_dac2 * ts / (2 * circuit.dac2 * v_unit)
    c2 = c2_total - choices.c2_node_parasitic / 2
    gm2 = circuit.gm * i_dac2 / (circuit.dac2 * v1)
    degeneration = 2 * (1 / gm2 - emitter_resistance(choices.gm2_tail, choices))
    rz = circuit.tz * ts / c2
    resonator = circuit.resonator * i_dac1 / v_unit
    resonator_degeneration = 2 * (1 / resonator - choices.resonator_source_resistance)

    c1_side, c2_side = cmim_side(c1, area), cmim_side(c2, area)
    degeneration_length = rppd_length(degeneration, choices.degeneration_width, sheet)
    rz_length = rppd_length(rz / 2, choices.rz_width, sheet)
    resonator_length = rppd_length(resonator_degeneration, choices.resonator_width, sheet)

    # THE LOOP OF THE DRAWN VALUES
    c1_drawn = cmim_capacitance(c1_side, area) + c_in / 2 + choices.c1_node_parasitic / 2
    c2_floating = cmim_capacitance(c2_side, area)
    c2_drawn = c2_floating + choices.c2_node_parasitic / 2
    gm2_drawn = 1 / (rppd_resistance(choices.degeneration_width, degeneration_length, sheet) / 2
                     + emitter_resistance(choices.gm2_tail, choices))
    rz_drawn = 2 * rppd_resistance(choices.rz_width, rz_length, sheet)
    resonator_drawn = 2 / (rppd_resistance(choices.resonator_width, resonator_length, sheet)
                           + 2 * choices.resonator_source_resistance)
    v1_drawn = i_dac1 * ts / (2 * c1_drawn)
    drawn = Circuit(gm=gm2_drawn * v1_drawn * ts / (2 * c2_drawn * v_unit),
                    dac2=i_dac2 * ts / (2 * c2_drawn * v_unit),
                    tz=rz_drawn * c2_floating / ts,
                    resonator=resonator_drawn * v_unit / i_dac1)

    pf, kohm = 1e12, 1e-3
    rows = [
        ("C1 with its node capacitance", "I_DAC1 Ts / (2 V1)", f"{i_dac1 * 1e6:g} uA, V1 = {v1 * 1e3:g} mV",
         f"{c1_total * pf:.4f} pF"),
        ("C1, floating cap_cmim", "C1 total - C_in / 2 - C_node / 2",
         f"C_in = {c_in * pf:g} pF, C_node = {choices.c1_node_parasitic * 1e15:g} fF",
         f"{c1 * pf:.4f} pF, {c1_side:g} um square"),
        ("C2 with its node capacitance", "I_DAC2 Ts / (2 dac2 V_unit)",
         f"{i_dac2 * 1e6:g} uA, dac2 = {circuit.dac2:.5f}, V_unit = {v_unit * 1e3:g} mV", f"{c2_total * pf:.4f} pF"),
        ("C2, floating cap_cmim", "C2 total - C_node / 2", f"C_node = {choices.c2_node_parasitic * 1e15:g} fF",
         f"{c2 * pf:.4f} pF, {c2_side:g} um square"),
        ("Gm2", "gm I_DAC2 / (dac2 V1)", f"gm = {circuit.gm:.5f}", f"{gm2 * 1e3:.4f} mS"),
        ("Gm2 degeneration", "2 (1 / Gm2 - VT / I_tail - r_extra)",
         f"I_tail = {choices.gm2_tail * 1e6:g} uA each, r_extra = {choices.emitter_extra:g} ohm",
         f"{degeneration:.1f} ohm, "
         f"l = {degeneration_length:g} um at w = {choices.degeneration_width:g} um"),
        ("Rz, both halves", "tz Ts / C2 floating", f"tz = {circuit.tz:.5f}",
         f"{rz:.2f} ohm, two of l = {rz_length:g} um at w = {choices.rz_width:g} um"),
        ("resonator", "rho I_DAC1 / V_unit", f"rho = {circuit.resonator:.5g}", f"{resonator * 1e6:.4f} uS"),
        ("resonator degeneration", "2 (1 / G_res - r_source)",
         f"r_source = {choices.resonator_source_resistance * 1e-3:g} kohm",
         f"{resonator_degeneration * kohm:.2f} kohm, l = {resonator_length:g} um at w = "
         f"{choices.resonator_width:g} um"),
        ("x1 window", "1.5 x 2.90 V1, differential", "", f"+-{WINDOW_MARGIN * X1_PEAK * v1:.3f} V"),
        ("xc window", "1.5 x 7.39 V_unit, differential", "", f"+-{WINDOW_MARGIN * XC_PEAK * v_unit:.3f} V"),
        ("Gm2 current at the x1 window edge", "Gm2 x 1.5 x 2.90 V1", "",
         f"{gm2 * WINDOW_MARGIN * X1_PEAK * v1 * 1e6:.0f} uA"),
        ("resonator current at the xc window edge", "G_res x 1.5 x 7.39 V_unit", "",
         f"{resonator * WINDOW_MARGIN * XC_PEAK * v_unit * 1e6:.2f} uA"),
    ]
    return Values(ts, i_dac1, i_dac2, c_in, spec.photocurrent_a, v1, v_unit, c1, c2, gm2, degeneration, rz, resonator,
                  resonator_degeneration, c1_side, c2_side, degeneration_length, rz_length, resonator_length, drawn,
                  rows, sheet, area, spec.vcc_v)
