#!/usr/bin/env python3
"""fc error of the trim fit on a noisy step record, as production trim would average it.

The record is the reference H(z) of the specification's coefficients driven by a 10 mV step
(8 samples before it, 64 after), plus white noise of 150 uV rms on every held sample: the
summing stage's in-band noise estimate spread over the 12.5 kHz Nyquist band. Each trim reading
averages 16 repeated steps. The bench fits 200 such readings, each with its own fixed seed, and
prints the rms and the worst fc error of the output-error fit, and the mean fc error that the
equation-error fit alone would give on single records. No circuit is simulated, so no corner
bears on it.
"""

import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.fit import REFERENCE, equation_error, fit_step  # noqa: E402

NOISE_V = 150e-6
REPEATS = 16
READINGS = 200
STEP_V = 0.01


def main():
    a1, a0, numerator = REFERENCE
    drive = np.where(np.arange(72) >= 8, STEP_V, 0.0)
    clean = signal.lfilter(numerator, [1.0, a1, a0], drive) + 3e-3
    averaged, single = [], []
    for seed in range(READINGS):
        noise = np.random.default_rng(seed).normal(0.0, NOISE_V, (REPEATS, drive.size))
        averaged.append(fit_step(clean + noise, drive).fc / 1000.0 - 1.0)
        single.append(equation_error(clean + noise[0], drive).fc / 1000.0 - 1.0)
    averaged = 100.0 * np.array(averaged)
    single = 100.0 * np.array(single)
    print(f"fit_noise_fc_rms_pct = {np.sqrt(np.mean(averaged**2)):.4f}")
    print(f"fit_noise_fc_worst_pct = {np.max(np.abs(averaged)):.4f}")
    print(f"fit_noise_fc_mean_pct = {np.mean(averaged):.4f}")
    print(f"fit_noise_equation_error_mean_pct = {np.mean(single):.4f}")


if __name__ == "__main__":
    main()
