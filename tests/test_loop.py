import math

import numpy as np
import pytest
import scipy.integrate
import sympy

from tinsel import loop, paper, study

OMEGA = math.pi / 2
POINTS = np.array([1.7, -2.3 + 0.4j, 0.3 + 1.9j, 3.1j])


def integrator(order):
    return loop.Rational([1.0], ((0j, order),), "s")


def resonator():
    return loop.Rational([OMEGA, 0.0], ((1j * OMEGA, 1), (-1j * OMEGA, 1)), "s")


def double_resonator():
    return loop.Rational([OMEGA ** 2, 0.0, 0.0], ((1j * OMEGA, 2), (-1j * OMEGA, 2)), "s")


def over(numerator, poles):
    return loop.Rational(numerator, poles, "z")


def same(first, second, tolerance=1e-9):
    return np.allclose(first(POINTS), second(POINTS), rtol=tolerance, atol=tolerance)


def bandpass():
    """H_BP(z) of eq. (25) in positive powers of z."""
    return loop.Rational.from_polynomials([2.0, 0.0, 1.0], [1.0, 0.0, 2.0, 0.0, 1.0], "z")


# DOUBLE INTEGRATION

def test_double_integration_returns_to_the_ideal_loop():
    filter_s = loop.Rational.from_polynomials([-1.5, -1.0], [1.0, 0.0, 0.0], "s")
    assert same(loop.s_to_z(filter_s, "nrz", 0.0), paper.double_integration())


def test_ideal_loop_maps_to_candy_filter():
    filter_s = loop.z_to_s(paper.double_integration(), "nrz")
    numerator, denominator = filter_s.coefficients()
    assert np.allclose(numerator, [-1.5, -1.0]) and np.allclose(denominator, [1.0, 0.0, 0.0])


def test_ideal_noise_transfer_is_a_double_zero_at_dc():
    noise = loop.ntf(paper.double_integration())
    assert same(noise, over([1.0, -2.0, 1.0], ((0j, 2),)))


def test_stf_of_the_ideal_loop_is_a_squared_sinc():
    frequency = np.array([1 / 64, 0.1, 0.3])
    response = loop.stf(integrator(2), paper.double_integration(), frequency)
    assert np.allclose(np.abs(response), np.sinc(frequency) ** 2, rtol=1e-9)


def test_delayed_ntf_poles_are_the_roots_of_eq_19_by_hand():
    delayed = loop.s_to_z(candy(), "nrz", 0.35)
    by_hand = np.roots(np.polysub([1.0, -2.0, 1.0, 0.0], paper.eq19(0.35)))
    poles = [pole for pole, multiplicity in loop.ntf(delayed).poles for _ in range(multiplicity)]
    assert np.allclose(sorted(np.abs(poles)), sorted(np.abs(by_hand)))
    assert math.isclose(max(np.abs(by_hand)), 1.0545, abs_tol=1e-4)


@pytest.mark.parametrize("delay", [0.1, 0.35, 0.6])
def test_branches_follow_eqs_17_and_18(delay):
    first = loop.s_to_z(-1.5 * integrator(1), "nrz", delay)
    second = loop.s_to_z(-1.0 * integrator(2), "nrz", delay)
    expected_first = over([-1.5 * (1 - delay)], ((1.0, 1),)) + over([-1.5 * delay], ((1.0, 1), (0j, 1)))
    expected_second = (over([-0.5 + delay - 0.5 * delay ** 2, 0.5 * (-1 + delay ** 2)], ((1.0, 2),))
                       + over([delay * (-1 + 0.5 * delay), -0.5 * delay ** 2], ((1.0, 2), (0j, 1))))
    assert same(first, expected_first) and same(second, expected_second)


# DELAYED PULSE AGAINST THE MODIFIED Z-TRANSFORM

def candy():
    return loop.Rational.from_polynomials([-1.5, -1.0], [1.0, 0.0, 0.0], "s")


@pytest.mark.parametrize("delay", [0.0, 0.1, 0.35, 0.5, 0.9, 1.0])
def test_delayed_pulse_gives_eq_19(delay):
    assert same(loop.s_to_z(candy(), "nrz", delay), over(paper.eq19(delay), ((0j, 1), (1.0, 2))))


@pytest.mark.parametrize("delay", [0.1, 0.35, 0.5, 0.9])
def test_delayed_pulse_differs_from_the_modified_z_transform(delay):
    delayed = loop.s_to_z(candy(), "nrz", delay)
    modified = over(paper.eq20(delay), ((0j, 1), (1.0, 2)))
    difference = over([delay * (1 - delay) / 2], ((0j, 1),))
    assert not same(delayed, modified, 1e-6)
    assert same(delayed - modified, difference)


@pytest.mark.parametrize("delay", [0.0, 1.0])
def test_delayed_pulse_and_modified_z_agree_at_whole_periods(delay):
    assert same(loop.s_to_z(candy(), "nrz", delay), over(paper.eq20(delay), ((0j, 1), (1.0, 2))))


# FS/4 BANDPASS

def test_bandpass_nrz_filter_is_eq_26():
    numerator, denominator = loop.z_to_s(bandpass(), "nrz").coefficients()
    assert np.allclose(numerator, paper.EQ26, atol=1e-4)
    assert np.allclose(denominator, np.polymul([1, 0, OMEGA ** 2], [1, 0, OMEGA ** 2]))


@pytest.mark.parametrize("name", ["nrz", "rz", "hrz"])
def test_bandpass_resonator_responses_are_eqs_6_and_8(name):
    second = loop.s_to_z(resonator(), name)
    fourth = loop.s_to_z(double_resonator(), name)
    assert same(second, over(paper.EQ6[name], ((1j, 1), (-1j, 1))), 1e-6)
    assert same(fourth, over(paper.EQ8[name], ((1j, 2), (-1j, 2))), 1e-5)


def bandpass_branches(first, second, delay):
    return [loop.Branch(double_resonator(), loop.pulse(first), delay),
            loop.Branch(resonator(), loop.pulse(first), delay),
            loop.Branch(double_resonator(), loop.pulse(second), delay),
            loop.Branch(resonator(), loop.pulse(second), delay)]


@pytest.mark.parametrize("delay, printed", [(0.0, paper.EQ27), (1.0, paper.EQ35_ONE_DELAY)])
def test_bandpass_rz_hrz_coefficients_are_eqs_27_and_35(delay, printed):
    k = loop.solve(bandpass(), bandpass_branches("rz", "hrz", delay))
    expected = [printed[name] for name in ("kr4", "kr2", "kh4", "kh2")]
    assert np.allclose(k, expected, atol=1e-4)


@pytest.mark.parametrize("scheme, pulses", sorted(paper.TABLE1))
def test_second_order_bandpass_coefficients_are_table_1(scheme, pulses):
    target = loop.Rational.from_polynomials([1.0], [1.0, 0.0, 1.0], "z")
    delay = 1.0 if scheme == "one" else 0.0
    k = loop.solve(target, [loop.Branch(resonator(), loop.pulse(name), delay) for name in pulses])
    assert np.allclose(k, paper.TABLE1[scheme, pulses], atol=1e-4)


@pytest.mark.parametrize("pulses", sorted(paper.TABLE2))
def test_fourth_order_bandpass_coefficients_are_table_2(pulses):
    k = loop.solve(bandpass(), bandpass_branches(*pulses, 1.0))
    fourth, second = paper.TABLE2[pulses]
    assert np.allclose(k, [fourth[0], second[0], fourth[1], second[1]], atol=1e-4)


# SOLVE

@pytest.mark.parametrize("delay", [0.1, 0.25, 0.35])
def test_eq_38_recomputed_returns_the_ideal_loop(delay):
    branches = study.eq38_branches(delay)
    k = loop.solve(paper.double_integration(), branches)
    total = sum((value * branch.z() for value, branch in zip(k, branches)), loop.Rational([0.0]))
    assert same(total, paper.double_integration())
    assert np.allclose(k, [-1.0, -(3 + 1.5 * delay), 3 + delay])


@pytest.mark.parametrize("delay", [0.1, 0.25, 0.35])
def test_printed_eq_38_does_not_return_the_ideal_loop(delay):
    numerator = study.eq38_rows([delay])[0][3]
    assert not np.allclose(numerator, [-2.0, 1.0, 0.0], atol=1e-3)


@pytest.mark.parametrize("delay", [0.1, 0.25, 0.35, 0.5])
def test_rz_beside_the_nrz_pair_also_returns_the_ideal_loop(delay):
    second, first = study.integrators()
    branches = [loop.Branch(second, loop.pulse("nrz"), delay), loop.Branch(first, loop.pulse("nrz"), delay),
                loop.Branch(first, loop.pulse("rz"), delay)]
    k = loop.solve(paper.double_integration(), branches)
    assert np.allclose(k, [-1.0, -delay / 2, -(3 + delay)])

    def response(n):
        ramp = scipy.integrate.quad(lambda tau: n - tau, delay, min(1 + delay, n))[0] if n > delay else 0.0
        step = max(min(1 + delay, n) - delay, 0.0)
        short = max(min(0.5 + delay, n) - delay, 0.0)
        return k[0] * ramp + k[1] * step + k[2] * short

    assert np.allclose([response(n) for n in range(8)], [0.0] + [-(n + 1) for n in range(1, 8)])


def test_eq_38_recomputed_in_closed_form():
    delay, z = sympy.symbols("delay z")
    k_n2, k_n1, k_h1 = sympy.symbols("k_n2 k_n1 k_h1")
    first = (1 - delay) / (z - 1) + delay / (z * (z - 1))
    second = ((sympy.Rational(1, 2) - delay + delay ** 2 / 2) * z + (1 - delay ** 2) / 2) / (z - 1) ** 2 \
        + (delay * (1 - delay / 2) * z + delay ** 2 / 2) / (z * (z - 1) ** 2)
    half = (sympy.Rational(1, 2) - delay) / (z - 1) + delay / (z * (z - 1))
    numerator = sympy.expand(sympy.cancel((k_n2 * second + k_n1 * first + k_h1 * half) * z * (z - 1) ** 2))
    equations = sympy.Poly(numerator - (-2 * z ** 2 + z), z).all_coeffs()
    solution = sympy.solve(equations, [k_n2, k_n1, k_h1])
    assert sympy.simplify(solution[k_n2] + 1) == 0
    assert sympy.simplify(solution[k_n1] + 3 + sympy.Rational(3, 2) * delay) == 0
    assert sympy.simplify(solution[k_h1] - 3 - delay) == 0


def test_unequal_branch_delays_move_the_solution_and_keep_the_target():
    equal = study.eq38_branches(0.2)
    unequal = [loop.Branch(branch.path, branch.shape, delay, branch.name)
               for branch, delay in zip(equal, (0.1, 0.3, 0.2))]
    k_equal = loop.solve(paper.double_integration(), equal)
    k_unequal = loop.solve(paper.double_integration(), unequal)
    total = sum((value * branch.z() for value, branch in zip(k_unequal, unequal)), loop.Rational([0.0]))
    assert same(total, paper.double_integration())
    assert np.max(np.abs(k_unequal - k_equal)) > 0.05


def test_singular_system_at_zero_delay_returns_a_consistent_solution():
    branches = study.eq38_branches(0.0)
    k = loop.solve(paper.double_integration(), branches)
    total = sum((value * branch.z() for value, branch in zip(k, branches)), loop.Rational([0.0]))
    assert same(total, paper.double_integration())
    assert math.isclose(k[1] + 0.5 * k[2], -1.5, abs_tol=1e-9)


def test_two_delayed_branches_are_not_controllable():
    branches = [loop.Branch(integrator(2), loop.pulse("nrz"), 0.3), loop.Branch(integrator(1), loop.pulse("nrz"), 0.3)]
    with pytest.raises(loop.NotControllable, match="not controllable") as caught:
        loop.solve(paper.double_integration(), branches)
    assert caught.value.residual > 1e-3


def test_rz_double_integration_follows_eq_32():
    delay = 0.3
    branches = [loop.Branch(integrator(2), loop.pulse("rz"), delay), loop.Branch(integrator(1), loop.pulse("rz"), delay)]
    assert np.allclose(loop.solve(paper.double_integration(), branches), [-2.0, -2.5 - 2 * delay])


# PROTOTYPES

def test_spread_zeros_give_the_resonator_of_the_plan():
    filter_s = loop.z_to_s(loop.loop_filter(loop.prototype(2, "spread", 32)), "nrz")
    _, denominator = filter_s.coefficients()
    assert math.isclose(denominator[2], (math.pi / 32 / math.sqrt(3)) ** 2, rel_tol=1e-9)
    assert 3e-3 < denominator[2] < 3.5e-3


# BAD INPUT

@pytest.mark.parametrize("edges, message", [
    ((0.5, 0.5), "not before"),
    ((0.6, 0.2), "not before"),
    ((-0.1, 0.5), "alpha"),
    ((0.2, 1.1), "beta"),
    ((math.nan, 0.5), "finite"),
])
def test_bad_pulse_edges_fail(edges, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.pulse(edges)


def test_unknown_pulse_name_fails():
    with pytest.raises(loop.LoopError, match="unknown pulse 'trz'"):
        loop.pulse("trz")


def test_garbled_pulse_fails():
    with pytest.raises(loop.LoopError, match="name or a pair"):
        loop.pulse(("0", "half"))


def test_multiplicity_four_fails_both_ways():
    with pytest.raises(loop.LoopError, match="multiplicity 4"):
        loop.s_to_z(integrator(4), "nrz")
    with pytest.raises(loop.LoopError, match="multiplicity 4"):
        loop.z_to_s(loop.Rational.from_polynomials([1.0], np.poly([1.0] * 4), "z"), "nrz")


@pytest.mark.parametrize("numerator, denominator", [([math.nan, 1.0], [1.0, 0.0, 0.0]),
                                                    ([1.0], [1.0, math.inf, 0.0]),
                                                    ([1.0], [])])
def test_nan_or_empty_coefficients_fail(numerator, denominator):
    with pytest.raises(loop.LoopError):
        loop.Rational.from_polynomials(numerator, denominator, "s")


@pytest.mark.parametrize("delay", [-0.1, math.nan, math.inf])
def test_bad_delay_fails(delay):
    with pytest.raises(loop.LoopError, match="delay"):
        loop.s_to_z(integrator(1), "nrz", delay)


def test_improper_filters_fail():
    with pytest.raises(loop.LoopError, match="degree 1 or more"):
        loop.s_to_z(loop.Rational([1.0, 0.0, 0.0], ((0j, 1),), "s"), "nrz")
    with pytest.raises(loop.LoopError, match="strictly proper"):
        loop.z_to_s(loop.Rational([1.0, 0.0], ((1.0, 1),), "z"), "nrz")


def test_pole_at_zero_has_no_s_domain_equivalent():
    with pytest.raises(loop.LoopError, match="z = 0"):
        loop.z_to_s(over([1.0], ((0j, 1),)), "nrz")


# PRINTED TABLES

EDGES = [(0.0, 1.0), (0.0, 0.5), (0.5, 1.0), (0.2, 0.7)]


def differing_entries(recomputed, printed):
    return {index for index, (mine, theirs) in enumerate(zip(recomputed, printed))
            if not np.isclose(mine, theirs, rtol=1e-9, atol=1e-12)}


@pytest.mark.parametrize("order, point, differing", [
    (1, -0.43 + 0.3j, set()), (2, -0.43 + 0.3j, set()), (3, -0.43 + 0.3j, {0, 1}),
    (1, 0.0, set()), (2, 0.0, set()), (3, 0.0, {1}),
])
def test_printed_table_3_differs_only_where_the_study_says(order, point, differing):
    for alpha, beta in EDGES:
        recomputed = loop.table3(order, point, alpha, beta)
        assert differing_entries(recomputed, paper.table3_printed(order, point, alpha, beta)) == differing


@pytest.mark.parametrize("order, pole, differing", [
    (1, 0.5 + 0.4j, set()), (2, 0.5 + 0.4j, {1}), (3, 0.5 + 0.4j, set()),
    (1, 1.0, set()), (2, 1.0, set()), (3, 1.0, set()),
])
def test_printed_table_2_differs_only_where_the_study_says(order, pole, differing):
    for alpha, beta in EDGES:
        recomputed = loop.z_to_s(over([1.0], ((pole, order),)), (alpha, beta)).numerator
        recomputed = np.pad(recomputed, (order - len(recomputed), 0))
        assert differing_entries(recomputed, paper.table2_printed(order, pole, alpha, beta)) == differing


def test_double_pole_beside_a_close_simple_pole_is_kept_apart():
    filter_s = loop.Rational.from_polynomials([1.0], np.poly([0.0, 0.0, 1e-3]), "s")
    assert sorted(filter_s.poles, key=lambda item: item[0].real) == [(0j, 2), (1e-3 + 0j, 1)]


# LISTED MISSES

@pytest.mark.xfail(strict=True, reason="listed miss: three distinct poles within the triple-pole merge "
                                       "tolerance (6e-4) are merged into one repeated pole")
def test_close_distinct_poles_stay_distinct():
    poles = [0.0, 3e-4j, -3e-4j]
    filter_s = loop.Rational.from_polynomials([1.0], np.poly(poles), "s")
    assert len(filter_s.poles) == 3


# MEASURED PULSES

FILTERS = {
    "double integrator": lambda: integrator(2),
    "leaky pair": lambda: loop.Rational([1.0, 0.3], ((0j, 2), (-0.2, 1)), "s"),
    "resonator": resonator,
    "triple pole at -2": lambda: loop.Rational([1.0], ((-2.0, 3),), "s"),
}


@pytest.mark.parametrize("name", FILTERS)
@pytest.mark.parametrize("alpha, beta", [(0.0, 1.0), (0.0, 0.5), (0.5, 1.0), (0.2, 0.7)])
@pytest.mark.parametrize("delay", [0.0, 0.1, 0.35, 1.2])
def test_piecewise_pulse_with_vertical_edges_is_the_rectangle(name, alpha, beta, delay):
    shape = loop.Piecewise((alpha, alpha, beta, beta), (0.0, 1.0, 1.0, 0.0))
    rectangle = loop.s_to_z(FILTERS[name](), (alpha, beta), delay).impulse(30)
    measured = loop.s_to_z(FILTERS[name](), shape, delay).impulse(30)
    assert np.max(np.abs(measured - rectangle)) <= 1e-9 * np.max(np.abs(rectangle))


@pytest.mark.parametrize("pole", [-0.3, -1.7])  # the series and the closed form
def test_piecewise_pulse_with_ramps_matches_quadrature(pole):
    shape = loop.Piecewise((0.1, 0.2, 1.0, 1.3), (0.0, 1.0, 1.0, 0.0))
    response = loop.s_to_z(loop.Rational([1.0], ((pole, 2),), "s"), shape).impulse(6)

    def at(time):
        return np.interp(time, shape.times, shape.values)

    for sample in range(1, 6):
        expected = scipy.integrate.quad(lambda tau: at(tau) * (sample - tau) * math.exp(pole * (sample - tau)),
                                        0.0, min(sample, 1.3), points=[0.1, 0.2, 1.0], limit=200)[0]
        assert response[sample] == pytest.approx(expected, rel=1e-10, abs=1e-13)


def test_piecewise_edge_and_area_of_a_ramped_pulse():
    shape = loop.Piecewise((0.1, 0.2, 1.1, 1.2), (0.0, 1.0, 1.0, 0.0))
    assert shape.area == pytest.approx(1.0)
    assert shape.edge == pytest.approx(0.15)


@pytest.mark.parametrize("times, values, message", [
    ((0.0,), (0.0,), "two or more"),
    ((0.0, 0.5, 1.0), (0.0, 1.0), "two or more"),
    ((0.0, 0.6, 0.5, 1.0), (0.0, 1.0, 1.0, 0.0), "backwards"),
    ((-0.1, 0.0, 1.0, 1.0), (0.0, 1.0, 1.0, 0.0), "before the sampling edge"),
    ((0.0, 0.1, 1.0), (0.0, 1.0, 1.0), "start and end at zero"),
    ((0.0, 1.0), (0.0, 0.0), "zero everywhere"),
    ((0.0, 1.0, 1.1, 2.0, 2.1), (0.0, 0.0, 1.0, 1.0, 0.0), "past one period"),
    ((0.0, math.nan, 1.0), (0.0, 1.0, 0.0), "not finite"),
])
def test_bad_piecewise_pulses_fail(times, values, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.Piecewise(times, values)


def test_piecewise_pulse_starting_just_before_one_period_is_taken():
    shape = loop.Piecewise((0.0, 0.999, 1.1, 2.0, 2.1), (0.0, 0.0, 1.0, 1.0, 0.0))
    assert shape.edge > 0.99


def test_hz_and_nz_are_the_multi_feedback_papers_names():
    assert loop.pulse("hz") == loop.PULSES["hrz"]
    assert loop.pulse("NZ") == loop.PULSES["nrz"]


# DIRECT PATH

@pytest.mark.parametrize("shape, delay, expected", [
    ("nrz", 0.0, [0.0, 1.0]),
    ("nrz", 0.1, [0.0, 1.0]),
    ("rz", 0.1, [0.0]),
    ("rz", 0.5, [0.0, 1.0]),
    ("hrz", 0.0, [0.0, 1.0]),
    ("nrz", 1.0, [0.0, 0.0, 1.0]),
])
def test_direct_path_samples_the_pulse_just_before_each_edge(shape, delay, expected):
    response = loop.s_to_z(loop.Rational([1.0], (), "s"), shape, delay)
    impulse = response.impulse(len(expected)) if response.poles else np.zeros(len(expected))
    assert np.allclose(impulse, expected)


def test_direct_path_of_a_measured_pulse_reads_its_value_at_the_edge():
    shape = loop.Piecewise((0.1, 0.3, 0.9, 1.5), (0.0, 1.0, 1.0, 0.0))
    response = loop.s_to_z(loop.Rational([1.0], (), "s"), shape).impulse(3)
    assert np.allclose(response, [0.0, 1.0 - 0.1 / 0.6, 0.0])  # on the falling ramp from 0.9 to 1.5


# THE CIRCUIT'S BRANCHES

def double_integration_ntf():
    return loop.prototype(2, "double-integration")


@pytest.mark.parametrize("delay, tz, ratio", [(0.25, 0.2755210596, 1.4744789404), (0.0864, 0.0890453579, 1.4973546421)])
def test_circuit_values_for_equal_nrz_delays(delay, tz, ratio):
    solution = loop.solve_circuit(double_integration_ntf(), ("nrz", delay), ("nrz", delay))
    circuit = solution.circuit
    assert circuit.tz == pytest.approx(tz, abs=1e-9)
    assert circuit.ratio == pytest.approx(ratio, abs=1e-9)
    assert np.allclose(circuit.coefficients(), (-1.0, -(1.5 + delay), -(1.5 * delay + delay ** 2 / 2)), atol=1e-9)


def test_both_roots_are_found_and_the_small_one_is_returned():
    first, second = loop.solve_circuit(double_integration_ntf(), ("nrz", 0.25), ("nrz", 0.25))
    assert first.tz < second.tz
    assert (first.tz, first.ratio) == pytest.approx((second.ratio, second.tz), abs=1e-9)  # the swapped pair


@pytest.mark.parametrize("delay", [0.63, 0.7])
def test_no_real_tz_past_the_limit_is_an_error(delay):
    with pytest.raises(loop.LoopError, match="no real tz"):
        loop.solve_circuit(double_integration_ntf(), ("nrz", delay), ("nrz", delay))


def test_last_delay_with_a_real_tz_is_solved():
    circuit = loop.solve_circuit(double_integration_ntf(), ("nrz", 0.62), ("nrz", 0.62)).circuit
    assert circuit.tz > 0


def test_unequal_delay_on_dac2_moves_the_solution_and_keeps_the_target():
    equal = loop.solve_circuit(double_integration_ntf(), ("nrz", 0.1), ("nrz", 0.1)).circuit
    late = loop.solve_circuit(double_integration_ntf(), ("nrz", 0.1), ("nrz", 0.15)).circuit
    assert abs(late.tz - equal.tz) > 0.01
    filter_z = late.filter_z(("nrz", 0.1), ("nrz", 0.15))
    noise = loop.ntf(filter_z)
    expected = double_integration_ntf()
    assert same(noise, expected, 1e-7)


def test_measured_pulses_solve_to_the_target():
    dac1 = loop.Piecewise((0.05, 0.12, 1.05, 1.2), (0.0, 1.0, 1.0, 0.0))
    dac2 = loop.Piecewise((0.06, 0.11, 1.06, 1.25), (0.0, 1.0, 1.0, 0.0))
    circuit = loop.solve_circuit(double_integration_ntf(), (dac1, 0.0), (dac2, 0.0)).circuit
    target = loop.loop_filter(double_integration_ntf())
    assert np.allclose(circuit.filter_z((dac1, 0.0), (dac2, 0.0)).impulse(40), target.impulse(40), atol=1e-8)


def test_spread_zeros_put_the_resonator_in_the_circuit():
    spread = loop.prototype(2, "spread", 32)
    circuit = loop.solve_circuit(spread, ("nrz", 0.0864), ("nrz", 0.0864)).circuit
    angle = math.pi / 32 / math.sqrt(3.0)
    assert circuit.gm * circuit.resonator == pytest.approx(angle ** 2, rel=1e-9)


def test_scaling_rppd_and_cap_cmim_scales_ratio_and_tz_by_kappa():
    circuit = loop.solve_circuit(double_integration_ntf(), ("nrz", 0.1), ("nrz", 0.1)).circuit
    scaled = circuit.scaled(resistance=1.1, capacitance=0.9)
    assert scaled.ratio == pytest.approx(circuit.ratio * 0.99)
    assert scaled.tz == pytest.approx(circuit.tz * 0.99)


def test_circuit_with_damped_poles_fails():
    damped = loop.Rational.from_polynomials([1.0, -1.0, 0.0], [1.0, -0.5, 0.0], "z")
    with pytest.raises(loop.LoopError, match="unit circle"):
        loop.solve_circuit(damped, ("nrz", 0.1), ("nrz", 0.1))
