# Noise tests that could not fail

## What failed

The first pytest cases of godtsc.noise compared folded densities with `pytest.approx(expected, rel=...)`. A planted slip that dropped the fold's share above the sweep (3% of the variance in the wideband case) still passed every case, as did others that moved a density by far more than the tolerance.

## Cause

pytest.approx also accepts any difference under its absolute floor of 1e-12. A per-period density of charge or voltage is around 1e-12 V^2/Hz or far smaller (1e-37 C^2/Hz for a transconductor's charge), so every comparison of a density passed whatever its value.

## Fix

Every case in tests/test_noise.py compares a ratio with 1, so only the relative tolerance applies. With the ratios in place, dropping an image set, doubling the window's frequency, halving the far-image integral, taking amplitudes for powers, or widening the band each fail at least one case.
