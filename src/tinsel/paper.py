import math

import numpy as np

from tinsel.transforms import Rational

ELD = "Excess Loop Delay in Continuous-Time Delta-Sigma Modulators"
MULTI_FEEDBACK = "A multi-feedback design for LC bandpass Delta-Sigma modulators"
ROOT_HALF = 1 / math.sqrt(2)

# ELD PAPER, SECTION II

def table2_printed(order, z, alpha, beta):
    """Table II as printed: s-domain numerator (descending powers of s) over (s - s_k)**order."""
    if z == 1:
        if order == 1:
            return np.array([1 / (beta - alpha)])
        if order == 2:
            return np.array([(alpha + beta - 2) / (2 * (beta - alpha)), 1 / (beta - alpha)])
        return np.array([(beta * (beta - 9) + alpha * (alpha - 9) + 4 * alpha * beta + 12) / (12 * (beta - alpha)),
                         (alpha + beta - 3) / (2 * (beta - alpha)), 1 / (beta - alpha)])
    s = np.log(complex(z))
    za, zb = z ** (1 - alpha), z ** (1 - beta)
    if order == 1:
        return np.array([s / (za - zb)])
    if order == 2:
        q1 = zb * (1 - beta) - za * (1 - alpha)
        q0 = za - zb
        return np.array([q1 * s + q0, q1 * s ** 2]) / (z * (za - zb) ** 2)
    q2 = ((1 - beta) * (2 - beta) * zb ** 2 + (1 - alpha) * (2 - alpha) * za ** 2
          + (beta * (beta + 3) + alpha * (alpha + 3)) * za * zb - 4 * (1 + alpha * beta) * za * zb)
    q1 = (1.5 - beta) * zb ** 2 + (1.5 - alpha) * za ** 2 + (alpha + beta - 3) * za * zb
    q0 = (za - zb) ** 2
    return np.array([q2 * s / 2 - q1, -q2 * s ** 2 + q1 * s + q0, q2 * s ** 3 / 2]) / (z ** 2 * (za - zb) ** 3)


def table3_printed(order, s, alpha, beta):
    """Table III as printed: z-domain numerator (descending powers of z) over (z - z_k)**order."""
    if s == 0:
        if order == 1:
            return np.array([beta - alpha])
        if order == 2:
            return np.array([(beta * (2 - beta) - alpha * (2 - alpha)) / 2, (beta ** 2 - alpha ** 2) / 2])
        return np.array([(beta ** 3 - alpha ** 3) / 6 - (beta ** 2 - alpha ** 2) / 2 + (beta - alpha) / 2,
                         (beta ** 3 - alpha ** 3) / 3 - (beta ** 2 - alpha ** 2) / 2 - (beta - alpha) / 2,
                         (beta ** 3 - alpha ** 3) / 6])
    z = np.exp(complex(s))
    za, zb = z ** (1 - alpha), z ** (1 - beta)
    if order == 1:
        return np.array([za - zb]) / s
    if order == 2:
        y1 = zb * (1 - s * (1 - beta)) - za * (1 - s * (1 - alpha))
        y0 = z ** (2 - alpha) * (1 + s * alpha) - z ** (2 - beta) * (1 + s * beta)
        return np.array([y1, y0]) / s ** 2
    y2 = (zb * (-1 + s * (1 - beta) + s ** 2 / 2 * (1 - beta) ** 2)
          - za * (-1 + s * (1 - alpha) + s ** 2 / 2 * (1 - alpha) ** 2))
    y1 = (z ** (2 - beta) * (2 - s * (1 - 2 * beta)) + z ** (2 - alpha) * (-1 - 2 * beta + 2 * beta ** 2)
          + z ** (2 - alpha) * (2 - s * (1 - 2 * alpha)) + z ** (2 - beta) * (-1 - 2 * alpha + 2 * alpha ** 2))
    y0 = (z ** (3 - alpha) * (1 + s * alpha + s ** 2 / 2 * alpha ** 2)
          - z ** (3 - beta) * (1 + s * beta + s ** 2 / 2 * beta ** 2))
    return np.array([y2, y1, y0]) / s ** 3


def eq19(delay):
    """Numerator of eq. (19) over z (z - 1)**2."""
    return np.array([-2 + 2.5 * delay - 0.5 * delay ** 2, 1 - 4 * delay + delay ** 2,
                     1.5 * delay - 0.5 * delay ** 2])


def eq20(delay):
    """Numerator of eq. (20), the modified Z-transform, over z (z - 1)**2."""
    return np.array([-2 + 2 * delay, 1 - 3 * delay, delay])


def double_integration():
    """Eq. (7)."""
    return Rational.from_polynomials([-2.0, 1.0], [1.0, -2.0, 1.0], "z")


# ELD PAPER, SECTION III AND FIG. 7

SECTION3_OSR = 64
SECTION3 = {  # double-integration loop, nrz, zero delay unless named
    "ibn_db": -85.06,  # eq. (21)
    "msa": 0.92,  # eq. (22)
    "dr_db": 77.07,  # eq. (23)
    "dr_bits_at_33": 11.0,  # Section III-C, from Fig. 7
    "delay_for_12_bits": 0.20,  # Section III-C, about
    "delay_msa_near_zero": 0.50,  # Section III-B, about
    "delay_unstable": 0.65,  # Section III-A, about
}
SECTION4 = {  # fs/4 bandpass loop, rz and hrz, nominal coefficients of eq. (27)
    "delay_same_as_lowpass": 0.30,  # Section IV, about
    "delay_unstable": 0.50,  # Section IV, about
    "ibn_db_at_35": -78.0,  # Section VII-B
    "msa_at_35": 0.34,  # Section VII-B
    "dr_bits_at_35": 9.9,  # Section VII-B
}


# ELD PAPER, SECTIONS IV AND VII

EQ26 = (-1.0354, 1.0652, -1.3210, 4.5661)  # numerator over (s**2 + (pi/2)**2)**2
EQ27 = {"kr4": -1.08678, "kr2": -2.13388, "kh4": 0.45016, "kh2": 1.48744}
EQ35_ONE_DELAY = {"kr4": -0.45016, "kr2": -0.63388, "kh4": 1.08678, "kh2": 2.98744}


def eq38(delay):
    """k_n2, k_n1 and k_h1 as printed in eq. (38)."""
    square = delay ** 2 - 2
    return (
        (delay ** 2 + 2) / square,
        (-delay ** 4 + 4 * delay ** 3 - 12 * delay ** 2 + 10 * delay + 4) / square,
        (delay ** 4 - 4 * delay ** 3 + 13 * delay ** 2 - 12 * delay - 2) / square,
    )


# MULTI-FEEDBACK PAPER

EQ6 = {  # numerators in descending powers of z over z**2 + 1
    "nrz": (1.0, -1.0),
    "rz": (1 - ROOT_HALF, -ROOT_HALF),
    "hrz": (ROOT_HALF, -(1 - ROOT_HALF)),
}
EQ8 = {  # numerators in descending powers of z over (z**2 + 1)**2
    "nrz": tuple(0.25 * math.pi * value for value in (1, -1, -1, 1)),
    "rz": tuple(math.pi * value for value in (0.161612, -0.265165, 0.015165, 0.088388)),
    "hrz": tuple(math.pi * value for value in (0.088388, 0.015165, -0.265165, 0.161612)),
}
TABLE1 = {  # (scheme, pulses): coefficients in the order of the pulses
    ("zero", ("rz", "hrz")): (-(1 + ROOT_HALF), ROOT_HALF),
    ("zero", ("nrz", "rz")): (ROOT_HALF, -1 / (math.sqrt(2) - 1)),
    ("zero", ("nrz", "hrz")): (-(1 + ROOT_HALF), 1 / (math.sqrt(2) - 1)),
    ("one", ("rz", "hrz")): (-ROOT_HALF, 1 + ROOT_HALF),
    ("one", ("nrz", "rz")): (1 + ROOT_HALF, -1 / (math.sqrt(2) - 1)),
    ("one", ("nrz", "hrz")): (-ROOT_HALF, 1 / (math.sqrt(2) - 1)),
}
TABLE2 = {  # pulses: (k4 of each pulse, k2 of each pulse), one digital delay
    ("rz", "hrz"): ((-0.450158, 1.08678), (-0.633883, 2.98744)),
    ("nrz", "rz"): ((1.08678, -1.53694), (2.98744, -3.62132)),
    ("nrz", "hrz"): ((-0.450158, 1.53694), (-0.633883, 3.62132)),
}
