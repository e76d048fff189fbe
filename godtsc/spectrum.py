"""Harmonic distortion of held output samples."""

import numpy as np

from .fit import CLOCK_HZ, RecordError

SETTLE_PERIODS = 100
WINDOW = 250


def thd_dbc(samples, tone=1000.0, clock=CLOCK_HZ, settle=SETTLE_PERIODS, length=WINDOW):
    """THD in dBc of a tone in held samples taken once a clock period.

    samples start with the tone. The first settle samples are dropped,
    because a window that opens with the tone reads the start transient as
    distortion. The window must hold a whole number of tone cycles.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1:
        raise RecordError(f"expected one record of samples, got shape {samples.shape}")
    if samples.size < settle + length:
        raise RecordError(f"the record holds {samples.size} samples and the measurement needs {settle + length}")
    window = samples[settle:settle + length]
    if not np.all(np.isfinite(window)):
        raise RecordError("the record holds samples that are not finite")

    cycles = length * tone / clock
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise ValueError(f"{length} samples hold {cycles:g} cycles of the tone, not a whole number")
    fundamental = int(round(cycles))

    spectrum = np.abs(np.fft.rfft(window - window.mean()))
    harmonics = [order * fundamental for order in range(2, length) if order * tone < clock / 2]
    if spectrum[fundamental] == 0.0:
        raise RecordError("the record holds no tone")
    power = np.sum(spectrum[harmonics] ** 2)
    return float(10.0 * np.log10(power / spectrum[fundamental] ** 2))
