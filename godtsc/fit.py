"""Second-order fit of a held step response, and the fc, Q and gain of a fitted H(z)."""

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy import optimize, signal

CLOCK_HZ = 25e3
SAMPLES = 64

# The offset and the two initial states are free, so fewer samples before the
# step leave them tied to the numerator.
LEAST_BEFORE = 4

# reference H(z) = 0.05853 (z^2 - 1) / (z^2 - 1.82378 z + 0.88293)
REFERENCE = (-1.82378, 0.88293, (0.05853, 0.0, -0.05853))


class RecordError(ValueError):
    """A record that is too short or malformed to be fitted."""


class FitError(RuntimeError):
    """A fit that did not converge or gave no readable resonance."""


@dataclass(frozen=True)
class Shape:
    fc: float
    q: float
    gain_db: float


def response(a1, a0, numerator, frequency, clock=CLOCK_HZ):
    """H(e^jwT) at the given frequencies in hertz."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / clock)
    b2, b1, b0 = numerator
    return (b2 * z**2 + b1 * z + b0) / (z**2 + a1 * z + a0)


def shape(a1, a0, numerator, clock=CLOCK_HZ, points=4001):
    """Centre frequency, Q and centre gain of a second-order section.

    fc is the peak of |H|, Q is fc over the -3 dB bandwidth and the gain is the
    peak in dB.
    """
    def magnitude(frequency):
        return np.abs(response(a1, a0, numerator, frequency, clock))

    grid = np.linspace(0.0, clock / 2, points)
    level = magnitude(grid)
    if not np.all(np.isfinite(level)):
        raise FitError("the response is not finite on the unit circle")
    top = int(np.argmax(level))
    if top in (0, points - 1):
        raise FitError("the response has no peak between DC and Nyquist")

    # refine the peak between the grid neighbours
    found = optimize.minimize_scalar(lambda f: -magnitude(f), bounds=(grid[top - 1], grid[top + 1]),
                                     method="bounded", options={"xatol": 1e-9 * clock})
    fc = float(found.x)
    peak = float(magnitude(fc))
    half = peak / np.sqrt(2.0)

    below = np.nonzero(level[:top] < half)[0]
    above = np.nonzero(level[top:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise FitError("the response does not fall 3 dB on both sides of its peak")
    low = optimize.brentq(lambda f: magnitude(f) - half, grid[below[-1]], fc, xtol=1e-9 * clock)
    high = optimize.brentq(lambda f: magnitude(f) - half, fc, grid[top + above[0]], xtol=1e-9 * clock)
    return Shape(fc, fc / (high - low), float(20.0 * np.log10(peak)))


@dataclass(frozen=True)
class Fit:
    a1: float
    a0: float
    b2: float
    b1: float
    b0: float
    offset: float
    residual_rms: float
    clock: float = CLOCK_HZ

    @property
    def numerator(self):
        return (self.b2, self.b1, self.b0)

    @cached_property
    def shape(self):
        return shape(self.a1, self.a0, self.numerator, self.clock)

    @property
    def fc(self):
        return self.shape.fc

    @property
    def q(self):
        return self.shape.q

    @property
    def gain_db(self):
        return self.shape.gain_db


def _prepare(output, drive, length):
    """Averaged record, zero-based input and the index of the step."""
    records = np.atleast_2d(np.asarray(output, float))
    drive = np.asarray(drive, float)
    if records.ndim != 2 or drive.ndim != 1 or records.shape[1] != drive.size:
        raise RecordError(f"records of shape {records.shape} do not match an input of {drive.size} samples")
    if not (np.all(np.isfinite(records)) and np.all(np.isfinite(drive))):
        raise RecordError("the record holds samples that are not finite")

    moved = np.nonzero(drive != drive[0])[0]
    if moved.size == 0:
        raise RecordError("the input holds no step")
    onset = int(moved[0])
    if length is None:
        length = drive.size - onset
    if onset < LEAST_BEFORE:
        raise RecordError(f"the record has {onset} samples before the step and the fit needs at least {LEAST_BEFORE}")
    end = onset + length
    if drive.size < end:
        raise RecordError(f"the record ends {drive.size - onset} samples after the step and the fit needs {length}")
    return records[:, :end].mean(axis=0), drive[:end] - drive[0], onset


def equation_error(output, drive, length=SAMPLES, clock=CLOCK_HZ):
    """Least-squares fit of the difference equation, offset taken before the step.

    It regresses on the measured y[n-1] and y[n-2], so noise on the samples
    biases a1 and a0. fit_step uses it only as a starting point.
    """
    y, x, onset = _prepare(output, drive, length)
    return _equation_error(y, x, onset, clock)


def _equation_error(y, x, onset, clock):
    offset = float(np.mean(y[:onset]))
    y = y - offset
    rows = np.arange(onset, y.size)
    design = np.column_stack([-y[rows - 1], -y[rows - 2], x[rows], x[rows - 1], x[rows - 2]])
    solution, *_ = np.linalg.lstsq(design, y[rows], rcond=None)
    residual = y[rows] - design @ solution
    return Fit(*map(float, solution), offset, float(np.sqrt(np.mean(residual**2))), clock)


def fit_step(output, drive, length=None, clock=CLOCK_HZ):
    """Fit a held step response with a free numerator, over length samples from the step (default: all).

    output holds one record or several repeated records (one a row) taken with
    the same input; they are averaged. drive is the input, flat before the
    step. The equation-error solution is refined by output error, with the
    offset and the initial state free, which removes the bias that white noise
    on the samples puts into a1 and a0.
    """
    y, x, onset = _prepare(output, drive, length)
    start = _equation_error(y, x, onset, clock)

    def simulated(parameters):
        a1, a0, b2, b1, b0, offset, state0, state1 = parameters
        model, _ = signal.lfilter([b2, b1, b0], [1.0, a1, a0], x, zi=[state0, state1])
        return model + offset

    # trial steps may pass through unstable poles, whose overflow is harmless
    initial = [start.a1, start.a0, start.b2, start.b1, start.b0, start.offset, 0.0, 0.0]
    with np.errstate(over="ignore", invalid="ignore"):
        solved = optimize.least_squares(lambda p: simulated(p) - y, initial, method="lm", x_scale="jac",
                                        ftol=1e-12, xtol=1e-12, gtol=1e-12)
    if not solved.success or not np.all(np.isfinite(solved.x)):
        raise FitError(f"the output-error fit did not converge ({solved.message})")
    a1, a0, b2, b1, b0, offset = map(float, solved.x[:6])
    if np.any(np.abs(np.roots([1.0, a1, a0])) >= 1.0):
        raise FitError(f"the fitted poles lie outside the unit circle (a1 {a1:.5f}, a0 {a0:.5f})")
    residual = float(np.sqrt(np.mean(solved.fun**2)))
    return Fit(a1, a0, b2, b1, b0, offset, residual, clock)
