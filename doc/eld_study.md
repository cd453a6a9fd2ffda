# Excess loop delay study

## Eq. (38) recomputed

Section VII-C of the ELD paper compensates the delay of the double-integration loop (Fig. 8) with a
third feedback, an hrz branch k_h1 into the second integrator beside the nrz branches k_n2 and
k_n1, and prints the coefficients that should return eq. (7) at any delay as eq. (38). We solved the
same three delayed branches with `solve` (src/tinsel/loop.py), which matches the sampled pulse
response of the branches to the impulse response of eq. (7).

| delay (Ts) | printed k_n2, k_n1, k_h1 | recomputed k_n2, k_n1, k_h1 | numerator of the printed set over z (z - 1)^2 |
|---|---|---|---|
| 0.1 | -1.01005, -2.45422, 1.54467 | -1.00000, -3.15000, 3.10000 | -2 z^2 + 0.904045 z + 0.0859045 |
| 0.25 | -1.06452, -2.99798, 2.19153 | -1.00000, -3.37500, 3.25000 | -2 z^2 + 0.767137 z + 0.168347 |
| 0.35 | -1.13049, -3.29507, 2.53741 | -1.00000, -3.52500, 3.35000 | -2 z^2 + 0.67357 z + 0.195937 |

The table was printed by `.venv/bin/python -m tinsel.paper` at commit 4f8f0a6 on 2026-12-19.

Eq. (7) over z (z - 1)^2 has the numerator -2 z^2 + z. The printed set keeps the z^2 term but not
the other two, so it does not return eq. (7) at any of the three delays, and a loop built with it
keeps a third-order H(z). The recomputed set returns eq. (7) exactly. Solved symbolically from eqs.
(17), (18) and (36) with sympy, it is k_n2 = -1, k_n1 = -(3 + 1.5 delay) and k_h1 = 3 + delay for 0
< delay <= 0.5 (both in tests/test_loop.py). At zero delay the nrz and hrz branches into the second
integrator are linearly dependent, and `solve` returns the least-norm solution of the consistent
system.

The two inner branches work against each other. At 35 % delay the nrz branch carries -3.525 and the
hrz branch +3.35, against -1.5 for the single inner branch of the ideal loop, so each inner DAC
needs more than twice the current and a mismatch between them enters the loop at that gain. The
plan cannot use an hrz slice in any case (design review S1).

The paper also states that an rz pulse cannot take the place of the hrz pulse, because it does not
reach the constant term of the numerator. That argument only shows that k_n2 and k_n1 must set the
constant term between them, which one ratio does. `solve` returns eq. (7) with an rz branch into the
second integrator at every delay we tried (0.1, 0.25, 0.35 and 0.5), with k_n2 = -1, k_n1 = -delay /
2 and k_r1 = -(3 + delay). tests/test_loop.py also checks the sampled pulse responses of that set by
quadrature, apart from loop.py. Every slice of that set starts at the sampling edge, so the
pulse-set study of the compensation step should weigh it beside the direct term through Rz.

## Printed tables

The paper's tables and worked examples were compared with the entries that src/tinsel/loop.py
computes, which tests/test_loop_tables.py checks against sympy's symbolic transform, a numeric
convolution of the pulse with the impulse response (scipy quad) and 50-digit mpmath. The worked
examples agree to 1e-4 or better: eqs. (9), (10), (17) to (20), (26), (27), (32) and (35) of the ELD
paper, and eqs. (6) and (8) and Tables 1 and 2 of the multi-feedback paper. The tables agree except
for the four entries below, in the text of the paper that the project keeps.

| entry | as printed | recomputed |
|---|---|---|
| Table III, third order, y2 | + s_k^2 (1 - beta)^2 / 2 in each bracket | - s_k^2 (1 - beta)^2 / 2 |
| Table III, third order, y1 | the terms in (-1 - 2 beta + 2 beta^2) stand outside the brackets, without s_k^2 / 2 | z_k^(2 - beta) [2 - s_k (1 - 2 beta) + s_k^2 (-1 - 2 beta + 2 beta^2) / 2] minus the same in alpha |
| Table III, third order, limit at s_k = 0, y1 | (beta^3 - alpha^3)/3 - (beta^2 - alpha^2)/2 - (beta - alpha)/2 | the negative of it |
| Table II, second order, r0 | q1 s_k^2 | -q1 s_k^2 |

The limit entry is easy to confirm by hand. 1/s^3 with an nrz pulse gives
(z^2 + 4 z + 1) / (6 (z - 1)^3), whose z coefficient is +2/3. The second-order r0 must tend to the
limit column's 1/(beta - alpha) as z_k tends to 1, which only the negative sign gives. loop.py uses
the recomputed forms, and tests/test_loop.py pins these four differences so that the table above
stays true.

The multi-feedback paper writes the rz response in its eq. (7) with -(1 - 1/sqrt(2)) z^-1, where its
eq. (6) has -(1/sqrt(2)) z^-1. Table III gives eq. (6), and the coefficients of its Table 1 follow
from eq. (6).

## Comparison with Sections III and IV

The DT model (src/tinsel/dtsim.py) repeats the paper's IBN, MSA and DR method on the
double-integration loop and on the fs/4 multi-feedback loop with the coefficients of eq. (27), at
OSR 64. IBN averages 256 Hann periodograms of 16384 points with zero input and scales the band's
power by the window's mean square (0.375), as Section III-A does. MSA is the mean of 200 ramps from
0 to 1 over 1e5 steps, and a run counts as unstable once |x| exceeds 10. The bandpass ramp is a
cosine at fs/4, and its input is fed as G = -H_BP(z) so that its STF is 1 at fs/4. These are
comparisons, not pass marks.

| figure | paper | tinsel |
|---|---|---|
| IBN at zero delay | -85.06 dB | -86.38 dB |
| MSA at zero delay | 0.92 | 0.920 |
| DR at zero delay | 77.07 dB | 78.39 dB |
| DR at 33 % delay | 11 bits | 11.02 bits |
| largest delay that keeps 12 bits | about 20 % | 20 % |
| MSA near zero | about 50 % | below 0.05 from 50 % |
| lowpass instability | about 65 % | first unstable run at 45 %, every run unstable from 75 % |
| bandpass instability | about 50 % | first unstable runs at 35 %, every run unstable from 55 % |
| bandpass at 35 % delay, nominal coefficients | IBN -78 dB, MSA 0.34, 9.9 bits | 15 of 256 zero-input runs unstable, MSA 0.186 |

| delay | lowpass DR | lowpass MSA | bandpass DR | bandpass MSA |
|---|---|---|---|---|
| 0 | 12.73 bits | 0.920 | 12.41 bits | 0.926 |
| 0.10 | 12.63 bits | 0.848 | 12.16 bits | 0.792 |
| 0.20 | 12.29 bits | 0.686 | 11.82 bits | 0.739 |
| 0.25 | 11.82 bits | 0.609 | 11.48 bits | 0.700 |
| 0.30 | 11.36 bits | 0.547 | 10.89 bits | 0.539 |
| 0.35 | 10.86 bits | 0.419 | unstable | 0.186 |
| 0.40 | 10.01 bits | 0.256 | unstable | 0.026 |
| 0.45 | 8.58 bits | 0.112 | unstable | 0.005 |
| 0.50 | 5.94 bits | 0.020 | unstable | 0.002 |

Run: `tinsel loop --compare`, commit 0ea68e3, 2026-12-20, which prints the whole sweep of 21
delays from 0 to 1 for both loops.

The lowpass loop follows the paper closely. MSA at zero delay, DR at 33 %, the delay that keeps
12 bits and the delay where MSA vanishes all agree. IBN with zero input is set by idle tones whose
level depends on the initial states, so it moves from -84.6 dB to -89.1 dB between seeds 1 to 6 of
our own runs, and the paper's -85.06 dB lies inside that spread. The paper does not say how its
initial states were drawn. Its instability delay of about 65 % falls between our first unstable run
and the delay at which every run is unstable, which fits a definition by a share of runs.

The bandpass loop does not follow the paper. It tracks the lowpass DR to within about 0.5 bits up to
30 % delay, as Section IV says, but it loses stability from 35 % where the paper keeps 9.9 bits. We
have not found the cause. The delayed bandpass H(z) is built from the same transforms that reproduce
eqs. (26), (27) and (35) and pass the quadrature tests with complex poles and delays, so the
difference lies in the simulation setup (the input path, the initial states or the instability
count) or in the paper. The compensation step does not rest on it, because the photodiode loop is
lowpass.
