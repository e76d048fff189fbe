"""Harmonic distortion of held output samples."""

from dataclasses import dataclass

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


@dataclass
class Levels:
    fundamental_dbv: float
    harmonics: dict
    thd_dbc: float
    sfdr_db: float
    floor_dbc: float


def harmonic_levels(samples, cycles, orders=range(2, 13)):
    """Tone, harmonics, largest spur and median floor of a coherent record.

    The record must hold exactly `cycles` periods of the tone, so every
    harmonic falls on a bin; harmonics above half the sample rate are folded.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 64:
        raise RecordError(f"expected one record of at least 64 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds samples that are not finite")
    length = samples.size
    if not 0 < cycles < length / 2 or int(cycles) != cycles:
        raise ValueError(f"{cycles} tone cycles do not fall on a bin of {length} samples")

    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / (length / 2)
    tone = spectrum[cycles]
    if tone == 0.0 or tone < 1e3 * np.median(spectrum[1:]):
        raise RecordError("the record holds no tone")

    def folded(order):
        index = (order * cycles) % length
        return min(index, length - index)

    harmonics = {order: float(20 * np.log10(max(spectrum[folded(order)], 1e-300) / tone)) for order in orders}
    power = sum(spectrum[folded(order)] ** 2 for order in orders)
    others = np.delete(spectrum, [0, cycles])
    away = np.delete(spectrum, sorted({0, cycles, *(folded(order) for order in orders)}))
    return Levels(float(20 * np.log10(tone)), harmonics, float(10 * np.log10(max(power, 1e-300) / tone**2)),
                  float(20 * np.log10(tone / others.max())), float(20 * np.log10(max(np.median(away), 1e-300) / tone)))
