from dataclasses import replace
from pathlib import Path

import pytest

from tinsel import integrators, size, solution, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "photodiode_400m.toml"
SECOND = ROOT / "tests" / "cases" / "photodiode_200m.toml"
LOOP = ROOT / "runs" / "loop_photodiode_400m.toml"
CHOICES = integrators.INTEGRATOR_CHOICES


def loop_filter(spec_path=SPEC, choices=CHOICES, loop=LOOP):
    chosen = solution.read(loop)
    if spec_path != SPEC:
        chosen = replace(chosen, dac1_slices=3, dac2_slices=5)
    return integrators.values(spec.read(spec_path), chosen, choices), chosen


# VALUES

def test_the_drawn_values_return_the_loop_file_within_1e_3():
    values, chosen = loop_filter()
    for drawn, wanted in zip(values.drawn.coefficients(), chosen.circuit.coefficients()):
        assert abs(drawn - wanted) <= size.LOOP_AGREEMENT
    assert values.drawn.resonator == pytest.approx(chosen.circuit.resonator, rel=1e-3)


def test_k2_follows_the_plan_formula_from_the_drawn_devices():
    values, _ = loop_filter()
    area, sheet = 1.5e-15, values.sheet
    c1 = integrators.cmim_capacitance(values.c1_side, area) + values.c_in / 2 + CHOICES.c1_node_parasitic / 2
    c2 = integrators.cmim_capacitance(values.c2_side, area) + CHOICES.c2_node_parasitic / 2
    gm2 = 1 / (integrators.rppd_resistance(CHOICES.degeneration_width, values.degeneration_length, sheet) / 2
               + integrators.THERMAL_VOLTAGE / CHOICES.gm2_tail + CHOICES.emitter_extra)
    k2 = -(values.i_dac1 * values.ts / (2 * c1)) * (gm2 * values.ts / (2 * c2)) / values.v_unit
    assert values.drawn.coefficients()[0] == pytest.approx(k2, rel=1e-12)


def test_the_floating_capacitors_follow_the_hand_numbers():
    values, _ = loop_filter()
    # 100 uA x 2.5 ns / (2 x 60 mV) = 2.0833 pF, less half the input's 0.5 pF and half of 34 fF of devices
    assert values.c1 == pytest.approx(2.08333e-12 - 0.25e-12 - 17e-15, rel=1e-5)
    # 150 uA x 2.5 ns / (2 x 1.69287 x 40 mV) = 2.7690 pF, less half of 190 fF
    assert values.c2 == pytest.approx(150e-6 * 2.5e-9 / (2 * 1.69287226 * 0.04) - 95e-15, rel=1e-6)
    assert values.gm2 == pytest.approx(0.997055011 * 150e-6 / (1.69287226 * 0.06), rel=1e-8)
    assert values.rz == pytest.approx(0.125298964 * 2.5e-9 / values.c2, rel=1e-9)


def test_the_second_specification_scales_with_its_clock_and_slices():
    first, _ = loop_filter()
    second, _ = loop_filter(SECOND)
    assert second.i_dac1 == pytest.approx(150e-6) and second.ts == pytest.approx(5e-9)
    assert second.c1 > 2 * first.c1  # three times the current for twice the period, same V1
    assert second.gm2 == pytest.approx(first.gm2 * 250 / 150, rel=1e-9)


def test_a_larger_v1_takes_a_smaller_c1_and_gm2():
    values, _ = loop_filter()
    larger, _ = loop_filter(choices=replace(CHOICES, v1=0.115))
    assert larger.c1 < values.c1 and larger.gm2 < values.gm2


# DEVICES

@pytest.mark.parametrize("resistance, width", [(70.0, 8.0), (1185.0, 2.0), (282e3, 0.5)])
def test_an_rppd_length_gives_its_resistance_back(resistance, width):
    length = integrators.rppd_length(resistance, width, 260.0)
    assert integrators.rppd_resistance(width, length, 260.0) == pytest.approx(resistance, abs=260.0 * 0.0005 / width)


def test_the_rppd_formula_matches_the_kit_at_one_point():
    # ngspice, tt: w = 2 um, l = 4 um gave 551.9 ohm and l = 0.5 um 99.67 ohm
    assert integrators.rppd_resistance(2.0, 4.0, 260.0) == pytest.approx(551.9, rel=0.005)
    assert integrators.rppd_resistance(2.0, 0.5, 260.0) == pytest.approx(99.67, rel=0.005)


def test_a_resistor_shorter_than_half_a_micron_fails():
    with pytest.raises(integrators.IntegratorError, match="0.5 um"):
        integrators.rppd_length(40.0, 2.0, 260.0)


def test_a_cmim_side_gives_its_capacitance_back():
    side = integrators.cmim_side(2.0e-12, 1.5e-15)
    assert integrators.cmim_capacitance(side, 1.5e-15) == pytest.approx(2.0e-12, rel=1e-3)


@pytest.mark.parametrize("capacitance", [0.0, -1e-13])
def test_a_capacitor_of_nothing_fails(capacitance):
    with pytest.raises(integrators.IntegratorError, match="cannot be drawn"):
        integrators.cmim_side(capacitance, 1.5e-15)


def test_input_capacitance_beyond_c1_fails():
    with pytest.raises(integrators.IntegratorError, match="cannot be drawn"):
        loop_filter(choices=replace(CHOICES, v1=0.5, c1_node_parasitic=0.2e-12))


def test_every_integrator_choice_has_a_unit_and_a_reason():
    for item in size.fields(CHOICES):
        assert item.metadata["unit"] in ("uA", "um", "mV", "V", "fF", "kohm", "ohm", "") and \
            len(item.metadata["reason"]) > 5
