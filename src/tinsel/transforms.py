import itertools
import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.signal

# The closed forms lose eps / |s_k|**order, still 2e-10 at |s_k| = 1e-2 for a triple pole, so the
# series is used up to |s_k| = 1, where its terms cannot cancel by more than a factor e.
TAYLOR_LIMIT = 1.0
SERIES_TERMS = 30
MAX_ORDER = 3
EPSILON = np.finfo(float).eps
MERGE_MARGIN = 100.0  # times the root finder's spread for a pole of that multiplicity
SAME_POLE = 1e-12
SNAP_LIMIT = 1e-9  # a merged pole's centre is far more exact than its split roots
IMAGINARY_LIMIT = 1e-9
RESIDUAL_LIMIT = 1e-8


class LoopError(ValueError):
    pass


class NotControllable(LoopError):
    def __init__(self, residual):
        super().__init__(f"not controllable: the branches leave a residual of {residual:.3g}")
        self.residual = residual


# PULSES

@dataclass(frozen=True)
class Pulse:
    alpha: float
    beta: float

    def __post_init__(self):
        if not (math.isfinite(self.alpha) and math.isfinite(self.beta)):
            raise LoopError(f"pulse edges must be finite numbers, not {self.alpha}, {self.beta}")
        if self.alpha < 0:
            raise LoopError(f"pulse alpha {self.alpha} is before the sampling edge (alpha >= 0)")
        if self.beta > 1:
            raise LoopError(f"pulse beta {self.beta} is past one period (beta <= 1); give a delay instead")
        if self.alpha >= self.beta:
            raise LoopError(f"pulse alpha {self.alpha} is not before beta {self.beta}")

    def __str__(self):
        return f"{self.alpha:g} to {self.beta:g}"

    @property
    def area(self):
        return self.beta - self.alpha

    @property
    def edge(self):
        return self.alpha

    def segments(self, delay=0.0):
        """(start, stop, value at start, value at stop) of each linear piece, delayed."""
        return [(self.alpha + delay, self.beta + delay, 1.0, 1.0)]

    def value_before(self, time, delay=0.0):
        """The pulse just before `time`, as a sampler sees it."""
        return 1.0 if self.alpha + delay < time <= self.beta + delay else 0.0


PULSES = {"nrz": Pulse(0.0, 1.0), "rz": Pulse(0.0, 0.5), "hrz": Pulse(0.5, 1.0)}
ALIASES = {"nz": "nrz", "hz": "hrz"}  # the multi-feedback paper's names


@dataclass(frozen=True, eq=False)
class Piecewise:
    """A measured DAC pulse: linear between (time, value) points, times in periods from the sampling edge.

    Two points at one time make a vertical edge. The pulse starts and ends at zero and may run past t = 1,
    because the output that turns off decays after the next sampling edge.
    """

    times: tuple
    values: tuple

    def __post_init__(self):
        times = np.asarray(self.times, dtype=float)
        values = np.asarray(self.values, dtype=float)
        if times.ndim != 1 or times.shape != values.shape or times.size < 2:
            raise LoopError("a piecewise pulse needs two or more (time, value) points")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
            raise LoopError("a piecewise pulse has a time or value that is not finite")
        if np.any(np.diff(times) < 0):
            raise LoopError("the times of a piecewise pulse go backwards")
        if times[0] < 0:
            raise LoopError(f"a piecewise pulse starts at {times[0]:g}, before the sampling edge")
        if values[0] != 0 or values[-1] != 0:
            raise LoopError("a piecewise pulse must start and end at zero")
        if not np.any(values):
            raise LoopError("a piecewise pulse is zero everywhere")
        start = times[np.flatnonzero(values)[0] - 1]
        if start >= 1:
            raise LoopError(f"a piecewise pulse starts at {start:g}, past one period; give a delay instead")
        object.__setattr__(self, "times", tuple(times))
        object.__setattr__(self, "values", tuple(values))

    @property
    def area(self):
        return float(np.trapezoid(self.values, self.times))

    @property
    def edge(self):
        """The turn-on edge of the rectangle with the same area and centroid."""
        times, values = np.asarray(self.times), np.asarray(self.values)
        moment = np.sum(np.diff(times) * (values[:-1] * (2 * times[:-1] + times[1:])
                                          + values[1:] * (times[:-1] + 2 * times[1:])) / 6)
        return float(moment / self.area - self.area / 2)

    def segments(self, delay=0.0):
        times = np.asarray(self.times) + delay
        values = np.asarray(self.values)
        keep = np.diff(times) > 0
        return list(zip(times[:-1][keep], times[1:][keep], values[:-1][keep], values[1:][keep]))

    def value_before(self, time, delay=0.0):
        times = np.asarray(self.times) + delay
        if time <= times[0] or time > times[-1]:
            return 0.0
        index = int(np.searchsorted(times, time, side="left"))  # first point at or after time
        t0, t1 = times[index - 1], times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return float(v0 + (v1 - v0) * (time - t0) / (t1 - t0))

    def __str__(self):
        return f"measured, {len(self.times)} points from {self.times[0]:g} to {self.times[-1]:g}"


def pulse(spec):
    """A Pulse from a name (nrz, rz, hrz), a pair of edges, a Pulse or a Piecewise pulse."""
    if isinstance(spec, (Pulse, Piecewise)):
        return spec
    if isinstance(spec, str):
        name = ALIASES.get(spec.lower(), spec.lower())
        if name not in PULSES:
            raise LoopError(f"unknown pulse '{spec}'; known: {', '.join(PULSES)} or a pair of edges")
        return PULSES[name]
    try:
        alpha, beta = (float(edge) for edge in spec)
    except (TypeError, ValueError):
        raise LoopError(f"a pulse is a name or a pair of edges, not {spec!r}") from None
    return Pulse(alpha, beta)


def pieces(shape, delay):
    """The pulse delayed by `delay` periods, cut at whole periods as in eq. (15): (periods, alpha, beta)."""
    if not math.isfinite(delay) or delay < 0:
        raise LoopError(f"delay must be a finite number >= 0, not {delay}")
    start, stop = shape.alpha + delay, shape.beta + delay
    cut = []
    for period in range(math.floor(start), math.ceil(stop)):
        alpha, beta = max(start - period, 0.0), min(stop - period, 1.0)
        if beta - alpha > 1e-15:
            cut.append((period, alpha, beta))
    return cut


# RATIONAL FUNCTIONS

def _same(first, second):
    return abs(first - second) <= SAME_POLE * max(1.0, abs(first))


def _merge_tolerance(multiplicity, pole):
    if multiplicity == 1:
        return 0.0
    return MERGE_MARGIN * EPSILON ** (1.0 / multiplicity) * max(1.0, abs(pole))


def _clusters(roots):
    """Roots grouped where a root finder has split a repeated pole, with a tolerance for each multiplicity.

    Larger groups are tried first, so a triple pole is not taken for a double one beside a simple one.
    """
    unused = [complex(root) for root in roots]
    groups = []
    for size in range(min(len(unused), MAX_ORDER + 1), 1, -1):
        while len(unused) >= size:
            best = None
            for members in itertools.combinations(range(len(unused)), size):
                centre = sum(unused[index] for index in members) / size
                spread = max(abs(unused[index] - centre) for index in members)
                if spread <= _merge_tolerance(size, centre) and (best is None or spread < best[0]):
                    best = (spread, members, centre)
            if best is None:
                break
            groups.append((best[2], size))
            unused = [root for index, root in enumerate(unused) if index not in best[1]]
    return groups + [(root, 1) for root in unused]


def _tidy_poles(groups, snap):
    """Snap poles near z = 1 onto it, make near-real poles real and conjugate pairs exact."""
    tidy = []
    for pole, multiplicity in groups:
        tolerance = SNAP_LIMIT * max(1.0, abs(pole))
        if snap is not None and abs(pole - snap) <= tolerance:
            pole = complex(snap)
        elif abs(pole.imag) <= tolerance:
            pole = complex(pole.real)
        tidy.append((pole, multiplicity))
    upper = [pole for pole, _ in tidy if pole.imag > 0]
    for index, (pole, multiplicity) in enumerate(tidy):
        if pole.imag < 0 and upper:
            partner = min(upper, key=lambda candidate: abs(candidate - pole.conjugate()))
            if abs(partner - pole.conjugate()) <= 1e-6 * max(1.0, abs(pole)):
                tidy[index] = (partner.conjugate(), multiplicity)
    return tuple(sorted(tidy, key=lambda item: (item[0].real, item[0].imag)))


def _poly(poles):
    product = np.array([1.0 + 0j])
    for pole, multiplicity in poles:
        for _ in range(multiplicity):
            product = np.convolve(product, [1.0, -pole])
    return product


def _trim(coefficients):
    coefficients = np.atleast_1d(np.asarray(coefficients, dtype=complex))
    scale = np.max(np.abs(coefficients), initial=0.0)
    if scale == 0:
        return np.zeros(1, dtype=complex)
    nonzero = np.flatnonzero(np.abs(coefficients) > 1e-14 * scale)
    return coefficients[nonzero[0]:]


@dataclass(frozen=True)
class Term:
    """coefficient / (x - pole)**order"""

    coefficient: complex
    pole: complex
    order: int


@dataclass(frozen=True, eq=False)
class Rational:
    """numerator(x) / prod((x - pole)**multiplicity), the denominator kept in factors."""

    numerator: np.ndarray
    poles: tuple = ()
    variable: str = "z"

    def __post_init__(self):
        numerator = np.atleast_1d(np.asarray(self.numerator, dtype=complex))
        if not np.all(np.isfinite(numerator)):
            raise LoopError(f"{self.variable}-domain numerator has a coefficient that is not finite")
        for pole, multiplicity in self.poles:
            if not np.isfinite(pole) or int(multiplicity) < 1:
                raise LoopError(f"{self.variable}-domain pole {pole} of multiplicity {multiplicity}")
        object.__setattr__(self, "numerator", _trim(numerator))
        object.__setattr__(self, "poles", tuple((complex(p), int(m)) for p, m in self.poles))

    @classmethod
    def from_polynomials(cls, numerator, denominator, variable="z"):
        """numerator / denominator in descending powers; repeated poles split by the root finder are merged."""
        numerator = np.atleast_1d(np.asarray(numerator, dtype=complex))
        denominator = np.atleast_1d(np.asarray(denominator, dtype=complex))
        if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator))):
            raise LoopError(f"{variable}-domain filter has a coefficient that is not finite")
        if numerator.size == 0 or denominator.size == 0:
            raise LoopError(f"{variable}-domain filter is empty")
        denominator = _trim(denominator)
        if not np.any(denominator):
            raise LoopError(f"{variable}-domain filter has a zero denominator")
        poles = _tidy_poles(_clusters(np.roots(denominator)), 1.0 if variable == "z" else None)
        return cls(numerator / denominator[0], poles, variable)

    @classmethod
    def from_terms(cls, terms, variable="z"):
        total = cls(np.zeros(1), (), variable)
        for term in terms:
            total = total + cls([term.coefficient], ((term.pole, term.order),), variable)
        return total

    def denominator(self):
        return _poly(self.poles)

    def order(self):
        return sum(multiplicity for _, multiplicity in self.poles)

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        value = np.polyval(self.numerator, x)
        for pole, multiplicity in self.poles:
            value = value / (x - pole) ** multiplicity
        return value

    def __add__(self, other):
        if other.variable != self.variable:
            raise LoopError("an s-domain and a z-domain filter cannot be added")
        poles = list(self.poles)
        for pole, multiplicity in other.poles:
            for index, (known, count) in enumerate(poles):
                if _same(known, pole):
                    poles[index] = (known, max(count, multiplicity))
                    break
            else:
                poles.append((pole, multiplicity))
        return Rational(np.polyadd(self.numerator_over(poles), other.numerator_over(poles)), tuple(poles), self.variable)

    def numerator_over(self, poles):
        """The numerator over a denominator of `poles`, which must hold every pole of this filter."""
        numerator = self.numerator
        for pole, multiplicity in poles:
            have = next((count for known, count in self.poles if _same(known, pole)), 0)
            for _ in range(multiplicity - have):
                numerator = np.convolve(numerator, [1.0, -pole])
        return numerator

    def __mul__(self, gain):
        return Rational(self.numerator * gain, self.poles, self.variable)

    __rmul__ = __mul__

    def __neg__(self):
        return self * -1.0

    def __sub__(self, other):
        return self + (-other)

    def delayed(self, periods):
        """The filter times z**-periods."""
        if periods == 0:
            return self
        poles = list(self.poles)
        for index, (known, count) in enumerate(poles):
            if _same(known, 0):
                poles[index] = (known, count + periods)
                break
        else:
            poles.append((0j, periods))
        return Rational(self.numerator, tuple(poles), self.variable)

    def partial_fractions(self):
        """Terms over the known poles and the polynomial part, by a linear solve on the coefficients."""
        denominator = self.denominator()
        degree = len(denominator) - 1
        quotient, remainder = np.zeros(1, dtype=complex), self.numerator
        if len(self.numerator) > degree:
            quotient, remainder = np.polydiv(self.numerator, denominator)
        if degree == 0:
            return [], _trim(quotient)
        columns, labels = [], []
        for pole, multiplicity in self.poles:
            others = [(p, m) for p, m in self.poles if p != pole]
            for order in range(1, multiplicity + 1):
                column = _poly(others + [(pole, multiplicity - order)])
                columns.append(np.pad(column, (degree - len(column), 0)))
                labels.append((pole, order))
        remainder = np.pad(remainder, (max(degree - len(remainder), 0), 0))[-degree:]
        coefficients = scipy.linalg.solve(np.array(columns).T, remainder)
        terms = [Term(complex(c), pole, order) for c, (pole, order) in zip(coefficients, labels)]
        return terms, _trim(quotient)

    def coefficients(self):
        """Real numerator and denominator in descending powers."""
        numerator, denominator = self.numerator, self.denominator()
        for polynomial in (numerator, denominator):
            scale = max(np.max(np.abs(polynomial)), 1e-300)
            if np.max(np.abs(polynomial.imag)) > IMAGINARY_LIMIT * scale:
                raise LoopError(f"{self.variable}-domain filter is not real")
        return numerator.real.copy(), denominator.real.copy()

    def impulse(self, count):
        """h(0) to h(count - 1) of a proper z-domain filter."""
        if self.variable != "z" or len(self.numerator) - 1 > self.order():
            raise LoopError("an impulse response needs a proper z-domain filter")
        numerator, denominator = self.coefficients()
        numerator = np.pad(numerator, (len(denominator) - len(numerator), 0))
        stimulus = np.zeros(count)
        stimulus[0] = 1.0
        return scipy.signal.lfilter(numerator, denominator, stimulus)

    def __str__(self):
        return format_rational(self)


# TABLE III AND ITS SERIES

def _from_moments(order, z, m):
    """Table III's numerator from the pulse's moments m[k], the integrals of p(tau) tau**k exp(-s tau)."""
    if order == 1:
        return np.array([z * m[0]])
    if order == 2:
        return np.array([z * (m[0] - m[1]), z ** 2 * m[1]])
    return np.array([z * (m[2] - 2 * m[1] + m[0]) / 2, z ** 2 * (m[0] + 2 * m[1] - 2 * m[2]) / 2, z ** 3 * m[2] / 2])


def _power_integrals(s, start, stop, count):
    """Integrals of tau**k exp(-s tau) from start to stop (arrays), k = 0 .. count - 1."""
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if abs(s) < TAYLOR_LIMIT:
        integrals = []
        for power in range(count):
            total, factor = np.zeros(start.shape, dtype=complex), 1.0 + 0j
            for index in range(SERIES_TERMS):
                exponent = power + index + 1
                total = total + factor * (stop ** exponent - start ** exponent) / exponent
                factor *= -s / (index + 1)
            integrals.append(total)
        return integrals
    low, high = np.exp(-s * start), np.exp(-s * stop)
    integrals = [(low - high) / s]
    for power in range(1, count):
        integrals.append((start ** power * low - stop ** power * high) / s + power / s * integrals[-1])
    return integrals


def _cut(segments):
    """Linear pieces cut at whole periods: {period: (start, stop, value at start, value at stop)} within it."""
    cut = {}
    for start, stop, first, last in segments:
        slope = (last - first) / (stop - start)
        edges = [start] + [float(k) for k in range(math.floor(start) + 1, math.ceil(stop))] + [stop]
        for low, high in zip(edges[:-1], edges[1:]):
            if high - low <= 1e-15:
                continue
            period = math.floor(low + 1e-15 * max(1.0, abs(low)))
            rows = cut.setdefault(period, [])
            rows.append((low - period, high - period, first + slope * (low - start), first + slope * (high - start)))
    return {period: np.array(rows).T for period, rows in cut.items()}


def piecewise_entry(order, s, start, stop, first, last):
    """Table III's numerator for linear pieces inside one period, summed: the pulse is first + slope (tau - start)
    on each piece, integrated exactly through the impulse response."""
    if order not in (1, 2, 3):
        raise LoopError(f"s-domain pole of multiplicity {order}; the tables cover 1 to {MAX_ORDER}")
    s = complex(s)
    slope = (last - first) / (stop - start)
    offset = first - slope * start
    integrals = _power_integrals(s, start, stop, order + 1)
    moments = [np.sum(offset * integrals[k] + slope * integrals[k + 1]) for k in range(order)]
    return _from_moments(order, np.exp(s), moments)


def table3(order, s, alpha, beta):
    """Numerator in descending powers of z, over (z - exp(s))**order, for 1/(x - s)**order and a pulse
    from alpha to beta: Table III of the ELD paper."""
    if order not in (1, 2, 3):
        raise LoopError(f"s-domain pole of multiplicity {order}; the tables cover 1 to {MAX_ORDER}")
    s = complex(s)
    z = np.exp(s)
    if abs(s) < TAYLOR_LIMIT:
        return _from_moments(order, z, [complex(value) for value in _power_integrals(s, alpha, beta, order)])
    za, zb = np.exp(s * (1 - alpha)), np.exp(s * (1 - beta))
    if order == 1:
        return np.array([za - zb]) / s
    if order == 2:
        y1 = zb * (1 - s * (1 - beta)) - za * (1 - s * (1 - alpha))
        y0 = z * za * (1 + s * alpha) - z * zb * (1 + s * beta)
        return np.array([y1, y0]) / s ** 2

    # The text of Table III drops the s**2/2 factor in y1 and the sign of the s**2 term in y2.
    def bracket2(edge, z_edge):
        return z_edge * (-1 + s * (1 - edge) - s ** 2 / 2 * (1 - edge) ** 2)

    def bracket1(edge, z_edge):
        return z * z_edge * (2 - s * (1 - 2 * edge) + s ** 2 / 2 * (-1 - 2 * edge + 2 * edge ** 2))

    def bracket0(edge, z_edge):
        return z ** 2 * z_edge * (1 + s * edge + s ** 2 / 2 * edge ** 2)

    y2 = bracket2(beta, zb) - bracket2(alpha, za)
    y1 = bracket1(beta, zb) - bracket1(alpha, za)
    y0 = bracket0(alpha, za) - bracket0(beta, zb)
    return np.array([y2, y1, y0]) / s ** 3


# TRANSFORMS

def sampled(shape, delay=0.0):
    """A direct path to the quantizer: the delayed pulse as the sampler sees it just before each edge, in z."""
    shape = pulse(shape)
    if not math.isfinite(delay) or delay < 0:
        raise LoopError(f"delay must be a finite number >= 0, not {delay}")
    last = max(stop for _, stop, _, _ in shape.segments(delay))
    values = [shape.value_before(float(k), delay) for k in range(1, math.ceil(last) + 1)]
    if not any(values):
        return Rational(np.zeros(1), (), "z")
    values = values[:max(np.flatnonzero(values)) + 1]
    return Rational(values, ((0j, len(values)),), "z")


def s_to_z(filter_s, shape="nrz", delay=0.0):
    """The z-domain equivalent of an s-domain loop filter for a DAC pulse delayed by `delay` periods.

    A delayed pulse that crosses t = 1 is split as in eq. (15), and a piece wholly past it is a plain delay.
    A constant part of the filter is a direct path, sampled as the pulse itself.
    """
    if filter_s.variable != "s":
        raise LoopError("s_to_z takes an s-domain filter")
    shape = pulse(shape)
    if isinstance(shape, Pulse):
        cut = [(periods, table3, (alpha, beta)) for periods, alpha, beta in pieces(shape, delay)]
    else:
        if not math.isfinite(delay) or delay < 0:
            raise LoopError(f"delay must be a finite number >= 0, not {delay}")
        cut = [(periods, piecewise_entry, tuple(rows)) for periods, rows in _cut(shape.segments(delay)).items()]
    terms, direct = filter_s.partial_fractions()
    if len(direct) > 1:
        raise LoopError("the s-domain loop filter has a polynomial part of degree 1 or more")
    total = Rational(np.zeros(1), (), "z")
    for term in terms:
        if term.order > MAX_ORDER:
            raise LoopError(f"s-domain pole of multiplicity {term.order}; the tables cover 1 to {MAX_ORDER}")
        z_pole = complex(np.exp(term.pole))
        for periods, entry_of, edges in cut:
            entry = term.coefficient * entry_of(term.order, term.pole, *edges)
            total = total + Rational(entry, ((z_pole, term.order),), "z").delayed(periods)
    if np.any(direct):
        total = total + complex(direct[0]) * sampled(shape, delay)
    return total


def z_to_s(filter_z, shape="nrz"):
    """The s-domain loop filter whose sampled pulse response is `filter_z`: Table II of the ELD paper.

    Table II inverts Table III, so each z-domain pole is solved from the Table III entries of its
    s-domain pole, which keeps the series near z = 1.
    """
    if filter_z.variable != "z":
        raise LoopError("z_to_s takes a z-domain filter")
    shape = pulse(shape)
    terms, direct = filter_z.partial_fractions()
    if np.any(direct):
        raise LoopError("the z-domain loop filter must be strictly proper (h(0) = 0)")
    by_pole = {}
    for term in terms:
        if term.order > MAX_ORDER:
            raise LoopError(f"z-domain pole of multiplicity {term.order}; the tables cover 1 to {MAX_ORDER}")
        if abs(term.pole) < SAME_POLE:
            raise LoopError("a z-domain pole at z = 0 has no s-domain equivalent")
        by_pole.setdefault(term.pole, {})[term.order] = term.coefficient
    result = []
    for z_pole, coefficients in by_pole.items():
        s_pole = 0j if z_pole == 1 else complex(np.log(z_pole))
        size = max(coefficients)
        matrix = np.zeros((size, size), dtype=complex)
        for s_order in range(1, size + 1):
            entry = np.poly1d(table3(s_order, s_pole, shape.alpha, shape.beta))
            about_pole = entry(np.poly1d([1.0, z_pole])).coeffs[::-1]
            for power, value in enumerate(about_pole[:s_order]):
                matrix[s_order - power - 1, s_order - 1] = value
        target = np.array([coefficients.get(order, 0j) for order in range(1, size + 1)])
        solution = scipy.linalg.solve_triangular(matrix, target)
        result.extend(Term(complex(c), s_pole, order) for order, c in enumerate(solution, start=1))
    return Rational.from_terms(result, "s")


# NOISE AND SIGNAL TRANSFER FUNCTIONS

def ntf(filter_z):
    """NTF = 1 / (1 - H) for X = G U + H Y."""
    numerator, denominator = filter_z.coefficients()
    return Rational.from_polynomials(denominator, np.polysub(denominator, numerator), "z")


def stf(input_filter, filter_z, frequency):
    """STF = G / (1 - H) at frequencies in units of fs. G is z-domain, or s-domain for a CT input path."""
    frequency = np.asarray(frequency, dtype=float)
    z = np.exp(2j * np.pi * frequency)
    gain = input_filter(z) if input_filter.variable == "z" else input_filter(2j * np.pi * frequency)
    return gain * ntf(filter_z)(z)


# BRANCHES AND SOLVE

@dataclass(frozen=True)
class Branch:
    """A feedback branch: the s-domain path from its DAC to the quantizer input, its pulse and its delay."""

    path: Rational
    shape: Pulse = PULSES["nrz"]
    delay: float = 0.0
    name: str = ""

    def z(self):
        return s_to_z(self.path, self.shape, self.delay)


def solve(target, branches, limit=RESIDUAL_LIMIT):
    """Coefficients k with sum(k_i H_i(z)) = target, H_i(z) being each branch's equivalent.

    The sides are matched by their impulse responses over more samples than their joint order, which is
    the condition of eq. (2). A rank-deficient system with no residual gives its least-norm solution.
    """
    if not branches:
        raise LoopError("solve needs at least one branch")
    equivalents = [branch.z() for branch in branches]
    count = 2 * (target.order() + sum(item.order() for item in equivalents)) + 8
    matrix = np.column_stack([item.impulse(count) for item in equivalents])
    wanted = target.impulse(count)
    weight = 1.0 / np.maximum(np.abs(wanted), 1.0)
    solution = scipy.linalg.lstsq(matrix * weight[:, None], wanted * weight)[0]
    residual = np.linalg.norm(matrix @ solution - wanted) / max(np.linalg.norm(wanted), 1e-300)
    if residual > limit:
        raise NotControllable(residual)
    return solution


# THE CIRCUIT'S BRANCHES

@dataclass(frozen=True)
class Circuit:
    """Loop values of the cascade with Rz in series with C2, normalised to Ts, the DAC1 step per period
    (I_DAC1 Ts / C1 is one unit of x1) and the quantizer's unit V_unit.

    dx1/dt = dac1 (u - y1) - resonator xc, dxc/dt = gm x1 - dac2 y2, x = xc + tz (gm x1 - dac2 y2)
    """

    gm: float  # Gm2 (I_DAC1 Ts / C1) Ts / (C2 V_unit)
    dac2: float  # I_DAC2 Ts / (C2 V_unit)
    tz: float  # Rz C2 / Ts
    resonator: float = 0.0  # resonator current per unit of xc, in DAC1 steps
    dac1: float = 1.0

    def __post_init__(self):
        for name in ("gm", "dac2", "tz", "resonator", "dac1"):
            value = float(getattr(self, name))
            if not math.isfinite(value):
                raise LoopError(f"circuit value {name} is not finite")
            object.__setattr__(self, name, value)

    @property
    def ratio(self):
        """c = I_DAC2 C1 / (Gm2 I_DAC1 Ts)"""
        return self.dac2 / (self.gm * self.dac1)

    def coefficients(self):
        """k2, k1 and k0 of the equivalent H(s) = (k2 + k1 s + k0 s**2) / (s**2 + gm resonator)."""
        k2 = -self.dac1 * self.gm
        return k2, k2 * self.tz - self.dac2, -self.dac2 * self.tz

    def scaled(self, resistance=1.0, capacitance=1.0):
        """The same circuit with every rppd resistor and cap_cmim capacitor scaled, states kept in nominal units."""
        kappa = resistance * capacitance
        return Circuit(self.gm / kappa, self.dac2 / capacitance, self.tz * kappa, self.resonator / kappa,
                       self.dac1 / capacitance)

    def denominator(self):
        square = self.gm * self.resonator
        if square < 0:
            raise LoopError(f"a resonator of {self.resonator:g} gives real poles; its sign is wrong")
        root = math.sqrt(square)
        return ((0j, 2),) if root == 0 else ((1j * root, 1), (-1j * root, 1))

    def paths(self):
        """(DAC1 branches, DAC2 branches): each a list of (s-domain path, coefficient)."""
        poles = self.denominator()

        def path(power):
            return Rational(np.eye(1, power + 1, 0)[0], poles, "s")

        k2 = -self.dac1 * self.gm
        return ([(path(0), k2), (path(1), k2 * self.tz)],
                [(path(1), -self.dac2), (path(2), -self.dac2 * self.tz)])

    def filter_z(self, dac1, dac2):
        """H(z) for DAC1 and DAC2 pulses, each a (shape, delay) pair."""
        first, second = self.paths()
        total = Rational(np.zeros(1), (), "z")
        for branches, (shape, delay) in ((first, dac1), (second, dac2)):
            for path, value in branches:
                total = total + value * s_to_z(path, shape, delay)
        return total

    def input_path(self):
        """The s-domain path from the input current to the quantizer (the DAC1 path with the opposite sign)."""
        first, _ = self.paths()
        total = Rational(np.zeros(1), (), "s")
        for path, value in first:
            total = total - value * path
        return total


@dataclass(frozen=True)
class CircuitSolution:
    circuit: Circuit
    other: Circuit  # the other root of the bilinear pair, Rz large and DAC2 small

    def __iter__(self):
        return iter((self.circuit, self.other))


def resonance(filter_z):
    """omega0**2 of the s-domain poles of a second-order H(z): a pair on the unit circle or a double pole at 1."""
    poles = [pole for pole, multiplicity in filter_z.poles for _ in range(multiplicity)]
    if len(poles) != 2 or any(abs(abs(pole) - 1) > 1e-9 for pole in poles):
        raise LoopError("the circuit realises a second-order H(z) whose poles lie on the unit circle")
    angles = sorted(abs(np.angle(pole)) for pole in poles)
    if abs(angles[0] - angles[1]) > 1e-9 or (angles[0] > 0 and abs(sum(np.angle(pole) for pole in poles)) > 1e-9):
        raise LoopError("the poles of H(z) are not a conjugate pair or a double pole at z = 1")
    return angles[0] ** 2


def solve_circuit(noise_transfer, dac1=("nrz", 0.0), dac2=("nrz", 0.0)):
    """Circuit values whose H(z) for the two DAC pulses equals 1 - 1/NTF exactly.

    The four branch gains (DAC1 into C1 and through Gm2 and Rz, DAC2 into C2 and through Rz) are linear,
    but the two Rz branches share tz, so their ratios must agree. Over the line of exact linear solutions
    that gives a quadratic. Its two roots are the two circuits, and the one with the smaller tz is returned.
    """
    target = loop_filter(noise_transfer)
    square = resonance(target)
    trial = Circuit(1.0, 0.0, 0.0, square)
    first, second = trial.paths()
    branches = [Branch(path, pulse(dac1[0]), dac1[1]) for path, _ in first]
    branches += [Branch(path, pulse(dac2[0]), dac2[1]) for path, _ in second]
    equivalents = [branch.z() for branch in branches]
    count = 2 * (target.order() + sum(item.order() for item in equivalents)) + 8
    matrix = np.column_stack([item.impulse(count) for item in equivalents])
    wanted = target.impulse(count)
    particular, _, rank, _ = scipy.linalg.lstsq(matrix, wanted)
    residual = np.linalg.norm(matrix @ particular - wanted) / np.linalg.norm(wanted)
    if residual > RESIDUAL_LIMIT:
        raise NotControllable(residual)
    if rank < 3:
        raise LoopError("the DAC pulses leave the circuit's branches dependent; no unique solution")

    # gains g: DAC1 -gm, -gm tz; DAC2 -dac2, -dac2 tz, so g0 g3 = g1 g2
    if rank == 4:
        candidates = [particular]
    else:
        null = scipy.linalg.null_space(matrix, rcond=1e-10)[:, 0]
        p, n = particular, null
        quadratic = [n[0] * n[3] - n[1] * n[2], p[0] * n[3] + n[0] * p[3] - p[1] * n[2] - n[1] * p[2],
                     p[0] * p[3] - p[1] * p[2]]
        scale = max(abs(value) for value in quadratic)
        roots = np.roots(np.where(np.abs(quadratic) > 1e-12 * scale, quadratic, 0.0))
        if roots.size == 0 or np.any(np.abs(roots.imag) > 1e-9 * max(1.0, np.max(np.abs(roots)))):
            raise LoopError("no real tz: the Rz branches cannot both be met at this delay "
                            f"(the quadratic {' '.join(f'{value:.4g}' for value in quadratic)} has no real root)")
        candidates = [p + root.real * n for root in roots]
    circuits = []
    for gains in candidates:
        gm = -gains[0] / trial.dac1
        if gm <= 0 or gains[2] >= 0:
            continue
        tz = gains[1] / gains[0]
        if tz < 0 and tz > -1e-9:
            tz = 0.0  # exact compensation at zero delay, k0 = 0
        circuits.append(Circuit(gm, -gains[2], tz, square / gm))
    circuits = sorted((item for item in circuits if item.tz >= 0), key=lambda item: item.tz)
    if not circuits:
        raise LoopError("no solution with tz >= 0 and both DACs in negative feedback")
    for item in circuits:
        check = item.filter_z(dac1, dac2).impulse(count)
        error = np.linalg.norm(check - wanted) / np.linalg.norm(wanted)
        if error > 1e-6:
            raise NotControllable(error)
    return CircuitSolution(circuits[0], circuits[-1] if len(circuits) > 1 else None)


def branch_paths(filter_s):
    """H(s) = (k_n + k_(n-1) s + ... + k_1 s**(n-1)) / D(s) as its branches: (name, k, s**(n-i) / D(s))."""
    numerator, _ = filter_s.coefficients()
    order = filter_s.order()
    numerator = np.pad(numerator, (order - len(numerator), 0))
    branches = []
    for power, value in enumerate(numerator[::-1]):
        path = Rational(np.eye(1, power + 1, 0)[0], filter_s.poles, "s")
        branches.append((f"k{order - power}", float(value), path))
    return branches


# NTF PROTOTYPES

def spread_angles(order, osr):
    """NTF zero angles that minimise the in-band noise for orders two and three."""
    if order == 2:
        return [np.pi / osr / math.sqrt(3.0)]
    if order == 3:
        return [0.0, np.pi / osr * math.sqrt(3.0 / 5.0)]
    raise LoopError(f"spread zeros are given for orders 2 and 3, not {order}")


def prototype(order, kind="double-integration", osr=32):
    """NTF(z) with every pole at z = 0 and its zeros at dc, or spread for the OSR."""
    if order not in (1, 2, 3):
        raise LoopError(f"loop order {order}; orders 1 to {MAX_ORDER} are covered")
    if kind == "double-integration":
        zeros = [(1.0, order)]
    elif kind == "spread":
        zeros = []
        for angle in spread_angles(order, osr):
            zeros += [(1.0, 1)] if angle == 0 else [(np.exp(1j * angle), 1), (np.exp(-1j * angle), 1)]
    else:
        raise LoopError(f"unknown NTF '{kind}'; known: double-integration, spread")
    return Rational.from_polynomials(_poly(zeros).real, np.eye(1, order + 1, 0)[0], "z")


def loop_filter(noise_transfer):
    """H(z) = 1 - 1/NTF(z)."""
    numerator, denominator = noise_transfer.coefficients()
    return Rational.from_polynomials(np.polysub(numerator, denominator), numerator, "z")


# PRINTING

def _number(value):
    return f"{value:.6g}"


def format_polynomial(coefficients, variable):
    coefficients = np.asarray(coefficients, dtype=float)
    degree = len(coefficients) - 1
    scale = max(np.max(np.abs(coefficients)), 1e-300)
    words = []
    for index, value in enumerate(coefficients):
        power = degree - index
        if abs(value) < 1e-12 * scale:
            continue
        magnitude = abs(value)
        if power == 0:
            body = _number(magnitude)
        else:
            factor = variable if power == 1 else f"{variable}^{power}"
            body = factor if abs(magnitude - 1) < 1e-12 else f"{_number(magnitude)} {factor}"
        words.append(("-" if value < 0 else "+", body))
    if not words:
        return "0"
    text = ("-" if words[0][0] == "-" else "") + words[0][1]
    for sign, body in words[1:]:
        text += f" {sign} {body}"
    return text


def format_factors(poles, variable):
    factors = []
    for pole, multiplicity in sorted(poles, key=lambda item: (item[0] != 0, item[0].real, item[0].imag)):
        if pole.imag < 0:
            continue
        if pole.imag > 0:
            base = f"({format_polynomial([1, -2 * pole.real, abs(pole) ** 2], variable)})"
        elif pole == 0:
            base = variable
        else:
            base = f"({format_polynomial([1, -pole.real], variable)})"
        factors.append(base if multiplicity == 1 else f"{base}^{multiplicity}")
    return " ".join(factors) if factors else "1"


def format_rational(value):
    numerator, _ = value.coefficients()
    top = format_polynomial(numerator, value.variable)
    if not value.poles:
        return top
    bottom = format_factors(value.poles, value.variable)
    if any(sign in top.lstrip("-") for sign in " +-"):
        top = f"({top})"
    if len(value.poles) - sum(pole.imag < 0 for pole, _ in value.poles) > 1:
        bottom = f"({bottom})"
    return f"{top} / {bottom}"
