import math
from functools import lru_cache

import mpmath
import numpy as np
import pytest
import scipy.integrate
import sympy

from tinsel import loop

PULSES = {"nrz": (0.0, 1.0), "rz": (0.0, 0.5), "hrz": (0.5, 1.0), "skewed": (0.2, 0.7)}
S_POLES = [-0.43 + 0.3j, 0.7, -1.2, 0.0]
Z_POLES = [0.6, 0.5 + 0.4j, 1.0]
POINTS = [1.7, -1.3 + 0.8j, 0.4 + 2.1j, -2.5j]
SAMPLES = 9


# SYMPY REFERENCE

s_symbol = sympy.Symbol("s", nonzero=True)
z_symbol, w_symbol, tau_symbol = sympy.symbols("z w tau")


@lru_cache(maxsize=None)
def symbolic_entry(order, alpha, beta, at_zero):
    s = sympy.Integer(0) if at_zero else s_symbol
    alpha, beta = sympy.nsimplify(alpha), sympy.nsimplify(beta)
    w = w_symbol

    # y(n) = exp(s n) sum_j weight_j n**j, then sum_n n**j w**n = (w d/dw)**j [w / (1 - w)]
    total = 0
    for power in range(order):
        weight = sympy.binomial(order - 1, power) / sympy.factorial(order - 1) * sympy.integrate(
            (-tau_symbol) ** (order - 1 - power) * sympy.exp(-s * tau_symbol), (tau_symbol, alpha, beta))
        series = w / (1 - w)
        for _ in range(power):
            series = w * sympy.diff(series, w)
        total += weight * series
    return total.subs(w, sympy.exp(s) / z_symbol)


@lru_cache(maxsize=None)
def entry_function(order, alpha, beta, at_zero):
    return sympy.lambdify((s_symbol, z_symbol), symbolic_entry(order, alpha, beta, at_zero), "mpmath")


# QUADRATURE AND MPMATH REFERENCES

def pole_response(order, pole):
    return lambda t: t ** (order - 1) * np.exp(pole * t) / math.factorial(order - 1)


def convolve(response, start, stop, count=SAMPLES):
    samples = np.zeros(count, dtype=complex)
    for n in range(count):
        if min(stop, n) > start:
            samples[n] = scipy.integrate.quad(lambda tau: response(n - tau), start, min(stop, n),
                                              complex_func=True, epsabs=1e-14, epsrel=1e-13)[0]
    return samples


def precise_samples(order, pole, alpha, beta, count):
    samples = [0j]
    with mpmath.workdps(50):
        s = mpmath.mpc(complex(pole))
        for n in range(1, count):
            value = mpmath.quad(lambda u: u ** (order - 1) * mpmath.exp(s * u), [n - beta, n - alpha])
            samples.append(complex(value / mpmath.factorial(order - 1)))
    return np.array(samples)


def expand(numerator, pole, order, count=SAMPLES):
    """h(0) to h(count - 1) of numerator(z) / (z - pole)**order."""
    kernel = [math.comb(m + order - 1, order - 1) * pole ** m for m in range(count)]
    samples = np.zeros(count, dtype=complex)
    for index, value in enumerate(numerator):
        start = order - len(numerator) + 1 + index
        for m in range(count - start):
            samples[start + m] += value * kernel[m]
    return samples


def assert_relative(actual, expected, tolerance):
    error = np.max(np.abs(np.asarray(actual) - expected))
    scale = np.max(np.abs(expected))
    assert error <= tolerance * scale, f"relative error {error / scale:.3g}"


# TABLE III

@pytest.mark.parametrize("name", PULSES)
@pytest.mark.parametrize("pole", S_POLES)
@pytest.mark.parametrize("order", [1, 2, 3])
def test_table3_sympy(order, pole, name):
    alpha, beta = PULSES[name]
    reference = entry_function(order, alpha, beta, pole == 0)
    with mpmath.workdps(30):
        expected = np.array([complex(reference(mpmath.mpc(pole), mpmath.mpc(z))) for z in POINTS])
    numerator = loop.table3(order, pole, alpha, beta)
    actual = np.polyval(numerator, POINTS) / (np.array(POINTS) - np.exp(pole)) ** order
    np.testing.assert_allclose(actual, expected, rtol=1e-10, atol=0)


@pytest.mark.parametrize("name", PULSES)
@pytest.mark.parametrize("pole", S_POLES)
@pytest.mark.parametrize("order", [1, 2, 3])
def test_table3_quadrature(order, pole, name):
    alpha, beta = PULSES[name]
    expected = convolve(pole_response(order, pole), alpha, beta)
    actual = expand(loop.table3(order, pole, alpha, beta), np.exp(pole), order)
    assert_relative(actual, expected, 1e-9)


FILTERS = {
    "1/s": (lambda: loop.Rational([1.0], ((0, 1),), "s"), lambda t: 1.0),
    "1/s^2": (lambda: loop.Rational([1.0], ((0, 2),), "s"), lambda t: t),
    "1/s^3": (lambda: loop.Rational([1.0], ((0, 3),), "s"), lambda t: t ** 2 / 2),
    "resonator": (lambda: loop.Rational.from_polynomials([1.0], [1.0, 0.0, 0.25], "s"),
                  lambda t: np.sin(0.5 * t) / 0.5),
}


@pytest.mark.parametrize("name", PULSES)
@pytest.mark.parametrize("delay", [0.0, 0.35, 0.8, 1.0, 1.6])
@pytest.mark.parametrize("filter_name", FILTERS)
def test_delayed_pulse(filter_name, delay, name):
    build, response = FILTERS[filter_name]
    alpha, beta = PULSES[name]
    expected = convolve(response, alpha + delay, beta + delay)
    actual = loop.s_to_z(build(), (alpha, beta), delay).impulse(SAMPLES)
    assert_relative(actual, expected, 1e-9)


# TABLE II

@pytest.mark.parametrize("name", PULSES)
@pytest.mark.parametrize("z_pole", Z_POLES)
@pytest.mark.parametrize("order", [1, 2, 3])
def test_table2_round_trip(order, z_pole, name):
    alpha, beta = PULSES[name]
    filter_s = loop.z_to_s(loop.Rational([1.0], ((z_pole, order),), "z"), (alpha, beta))
    (s_pole, multiplicity), = filter_s.poles
    assert multiplicity == order
    assert abs(s_pole - np.log(z_pole)) < 1e-12

    # residues from the numerator's Taylor series about the pole
    actual = np.zeros(SAMPLES, dtype=complex)
    for power in range(order):
        residue = np.polyval(np.polyder(filter_s.numerator, power), s_pole) / math.factorial(power)
        actual += residue * convolve(pole_response(order - power, s_pole), alpha, beta)
    expected = [math.comb(n - 1, order - 1) * z_pole ** (n - order) if n >= order else 0
                for n in range(SAMPLES)]
    assert_relative(actual, expected, 1e-9)


# NEAR THE LIMIT

NEAR_LIMIT = [(order, size) for order in (1, 2, 3) for size in np.logspace(-10, -2, 9)]


@pytest.mark.parametrize("order, size", NEAR_LIMIT, ids=lambda value: f"{value:g}")
def test_near_limit(order, size):
    for direction in (-1.0, 1.0, np.exp(0.7j)):
        for alpha, beta in (PULSES["nrz"], PULSES["rz"], (0.35, 1.0)):
            pole = direction * size
            expected = precise_samples(order, pole, alpha, beta, 4)
            actual = expand(loop.table3(order, pole, alpha, beta), np.exp(pole), order, 4)
            assert_relative(actual, expected, 1e-12)


def test_review_case():
    pole, alpha, beta = -1e-8, 0.35, 1.0
    np.testing.assert_allclose(loop.table3(2, pole, alpha, beta), [0.21125, 0.43875], atol=1e-7)

    # the general form of Table III cancels to nothing here
    z_pole = np.exp(pole)
    plain = (z_pole ** (1 - beta) * (1 - pole * (1 - beta))
             - z_pole ** (1 - alpha) * (1 - pole * (1 - alpha))) / pole ** 2
    assert abs(plain - 0.21125) > 1e-3


# ROOT FINDER POLES

def test_triple_z_pole():
    filter_z = loop.Rational.from_polynomials([1, 1, 1], np.poly([1, 1, 1]), "z")
    assert filter_z.poles == ((1 + 0j, 3),)

    # solve r1/s + r2/s**2 + r3/s**3 against the target with the sympy entries
    weights = sympy.symbols("r1:4")
    target = (z_symbol ** 2 + z_symbol + 1) / (z_symbol - 1) ** 3
    combined = sum(weight * symbolic_entry(order, 0.0, 1.0, True)
                   for order, weight in enumerate(weights, start=1))
    difference = sympy.numer(sympy.together(combined - target))
    solution = sympy.solve(sympy.Poly(sympy.expand(difference), z_symbol).all_coeffs(), weights)
    expected = np.array([complex(solution[weight]) for weight in weights])

    filter_s = loop.z_to_s(filter_z, "nrz")
    assert filter_s.poles == ((0j, 3),)
    np.testing.assert_allclose(filter_s.numerator, expected, atol=1e-9)


def test_triple_s_pole():
    filter_s = loop.Rational.from_polynomials([1.0], np.poly([-1e-7] * 3), "s")
    expected = precise_samples(3, -1e-7, 0.0, 1.0, SAMPLES)
    assert_relative(loop.s_to_z(filter_s, "nrz").impulse(SAMPLES), expected, 1e-12)


# SERIES SWITCH

@pytest.mark.parametrize("name", ["nrz", "rz", (0.35, 1.0)], ids=str)
@pytest.mark.parametrize("direction", [-1.0, 1.0, np.exp(0.7j), 1j],
                         ids=["negative", "positive", "complex", "imaginary"])
@pytest.mark.parametrize("order", [1, 2, 3])
def test_series_switch(order, direction, name):
    alpha, beta = PULSES.get(name, name)
    inside = loop.table3(order, direction * loop.TAYLOR_LIMIT * (1 - 1e-9), alpha, beta)
    outside = loop.table3(order, direction * loop.TAYLOR_LIMIT * (1 + 1e-9), alpha, beta)
    assert_relative(inside, outside, 1e-8)
