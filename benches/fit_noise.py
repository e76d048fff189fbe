#!/usr/bin/env python3
"""fc error of the production trim reading, with noise drawn from the noise bench's estimate; no circuit."""

import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import noise, trim  # noqa: E402
from godtsc.command import run, say  # noqa: E402

# Levels of the worst corner, typed from the noise bench's lines
# (signoff sim signoff/godtsc.toml noise --corner ff_hot on commit fcb94bb, schematic every block).
# Each row: source, injection point, uV rms a period, uV rms in 500 Hz to 2 kHz at the output.
LEVELS_RUN = "noise bench at ff_hot, commit fcb94bb, schematic"
SOURCES = (
    ("gm from gm_int1", "u1", 40.1, 50.5),
    ("gm from gm_int2", "u2", 32.8, 36.7),
    ("hold from hold_int1", "v1", 93.2, 30.3),
    ("hold from hold_int2", "v2", 101.1, 28.1),
    ("ktc from hold_int1", "v1", 36.7, 11.9),
    ("ktc from hold_int2", "v2", 42.0, 11.6),
    ("sum from hold_out", "out", 361.9, 125.4),
    ("ktc from hold_out", "out", 36.6, 12.7),
    ("outbuf from out", "out", 77.3, 26.8),
)
OUTPUT_UVRMS = 149.9

# A typed level must give back its own in-band figure through the model, which catches a slip.
AGREEMENT = 0.02

READINGS = 1000
PART_READINGS = 200
OFFSET_V = 3e-3


def levels(points):
    """rms a period at each point, from the sources that enter there."""
    variance = {}
    for source, point, period_uv, band_uv in SOURCES:
        share = noise.white_band_rms(point, period_uv * 1e-6) * 1e6
        if abs(share / band_uv - 1.0) > AGREEMENT:
            raise ValueError(f"{source}: {period_uv} uV a period gives {share:.1f} uV in the band, not {band_uv}")
        if point in points:
            variance[point] = variance.get(point, 0.0) + (period_uv * 1e-6) ** 2
    return {point: np.sqrt(value) for point, value in variance.items()}


def errors(clean, truth, chosen, count):
    read = []
    for seed in range(count):
        generator = np.random.default_rng(seed)
        noisy = clean + noise.draw(chosen, clean.size, generator)
        read.append(trim.read_code(noisy.reshape(trim.STEPS, trim.RECORD)).fc / truth - 1.0)
    return 100.0 * np.array(read)


def rms(values):
    return float(np.sqrt(np.mean(values**2)))


def main():
    every = levels(noise.POINTS)
    total = np.sqrt(sum(noise.white_band_rms(point, value) ** 2 for point, value in every.items())) * 1e6
    if abs(total / OUTPUT_UVRMS - 1.0) > AGREEMENT:
        raise ValueError(f"the typed levels give {total:.1f} uV in the band, not the noise bench's {OUTPUT_UVRMS}")
    for point, value in every.items():
        say(f"level at {point}: {value * 1e6:.1f} uV rms a period")
    say(f"{LEVELS_RUN}: {total:.1f} uV in the band")

    # The train and every noise source go through the per-period model, and each reading is
    # judged against the noise-free one, so the figure is the reading's scatter alone.
    drive = trim.step_train()
    clean = signal.lfilter(*noise.period_transfer("input"), drive) + OFFSET_V
    truth = trim.read_code(clean.reshape(trim.STEPS, trim.RECORD)).fc

    # shaped and white parts alone, on fewer readings
    shaped = {point: value for point, value in every.items() if point != "out"}
    white = {"out": every["out"]}
    for name, chosen in (("shaped", shaped), ("white", white)):
        say(f"{name} part alone: {rms(errors(clean, truth, chosen, PART_READINGS)):.4f} % rms over "
            f"{PART_READINGS} readings")

    read = errors(clean, truth, every, READINGS)
    print(f"fit_noise_fc_rms_pct = {rms(read):.4f}")
    print(f"fit_noise_fc_worst_pct = {np.max(np.abs(read)):.4f}")
    print(f"fit_noise_fc_mean_pct = {np.mean(read):.4f}")
    print(f"fit_noise_code_s = {trim.reading_seconds():.4f}")


if __name__ == "__main__":
    run(main, "fit_noise")
