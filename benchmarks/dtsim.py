import platform
import time

import numpy as np

from tinsel import dtsim, loop, paper

SAMPLES = {"compiled": 2_000_000, "numpy": 50_000}


def rate(modulator, compiled, count):
    drive = 0.5 * np.sin(2 * np.pi * np.arange(count) / 997)
    state = modulator.random_state(np.random.default_rng(1))
    start = time.perf_counter()
    modulator.run(drive, state, compiled=compiled)
    return count / (time.perf_counter() - start)


def main():
    filter_s = loop.z_to_s(paper.double_integration(), "nrz")
    modulator = dtsim.from_loop(filter_s, loop.PULSES["nrz"], 0.35)
    modulator.run(np.zeros(10))  # compile before timing

    # KERNELS
    compiled = rate(modulator, True, SAMPLES["compiled"])
    plain = rate(modulator, False, SAMPLES["numpy"])
    print(f"machine: {platform.processor() or platform.machine()}, {platform.python_implementation()} "
          f"{platform.python_version()}")
    print(f"loop: double integration, nrz, delay 0.35, order {modulator.order}, input 0.5 sine")
    print(f"numba kernel: {compiled:.3e} samples/s over {SAMPLES['compiled']} samples")
    print(f"numpy copy:   {plain:.3e} samples/s over {SAMPLES['numpy']} samples")
    print(f"ratio:        {compiled / plain:.0f}")

    # FIG. 7 SWEEP
    delays = [round(0.05 * step, 2) for step in range(21)]
    start = time.perf_counter()
    results = dtsim.sweep(lambda delay: dtsim.from_loop(filter_s, loop.PULSES["nrz"], delay), delays,
                          paper.SECTION3_OSR)
    wall = time.perf_counter() - start
    print(f"Fig. 7 sweep: {len(results)} delays, {dtsim.IBN_RUNS} periodograms of {dtsim.IBN_POINTS} points "
          f"and {dtsim.MSA_RUNS} ramps of {dtsim.MSA_STEPS} steps each, {wall:.1f} s wall")
    print("benchmark " + ("PASS" if wall < 60 else "FAIL") + f": sweep {wall:.1f} s against 60 s on one core")


if __name__ == "__main__":
    main()
