"""In-band output noise of the biquad, estimated from .noise spectra of its blocks."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from .fit import CLOCK_HZ

PHASE1 = 2e-6
CINT = 10e-12
BAND = (500.0, 2000.0)
BAND_POINTS = 301
BOLTZMANN = 1.380649e-23

# integrator coefficients of the chosen finger counts, and the summing gain
UNIT = 0.044055
K11, K12, K21 = 4 * UNIT, 5 * UNIT, 6 * UNIT
SUM_GAIN = 1.0 / 3.0

# injection points of the per-period model: the input, a charge on U1 or U2 (in volts on Cint),
# an error on the held V1 or V2, and an error on the held output sample
POINTS = ("input", "u1", "u2", "v1", "v2", "out")

# largest share of a sampled variance that may lie above the top of its spectrum
ROLL_OFF = 0.1
# devices summed against the total at every frequency
CLOSURE = 1e-3

# images summed one by one, and the grid of the integral above them
EXACT_ORDERS = 200
FAR_POINTS = 4001


class NoiseError(ValueError):
    """A noise spectrum that is missing, garbled or unusable."""


@dataclass(frozen=True)
class Spectra:
    """One .noise analysis: frequency, total output density and each device's, in V/rtHz."""

    frequency: np.ndarray
    total: np.ndarray
    devices: dict

    def power(self, prefixes):
        """Summed power density (V^2/Hz) of the devices whose instance path starts with one of prefixes."""
        chosen = [name for name in self.devices if name.startswith(tuple(prefixes))]
        if not chosen:
            raise NoiseError(f"no device of {', '.join(prefixes)} in the spectra")
        return sum(self.devices[name] ** 2 for name in chosen)


def read_spectra(path):
    """Device spectra of one analysis from an ngspice wrdata file of its noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no noise file {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path} holds fewer than two rows of spectra")
    names = lines[0].split()
    if names[0].lower() != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path} does not start with frequency and hold onoise_spectrum")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise NoiseError(f"{path} has rows of another length than its {len(names)} names")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise NoiseError(f"{path} holds a line that is not numbers: {error}") from None
    if not np.all(np.isfinite(table)) or np.any(table < 0.0):
        raise NoiseError(f"{path} holds a negative or non-finite density")
    frequency = table[:, 0]
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise NoiseError(f"the frequency column of {path} does not rise from above zero")

    # A device's own vector is one whose parent name is not a vector too (BSIM4 adds .id, .1overf ...).
    columns = dict(zip(names, table.T))
    known = set(names)
    devices = {name.split(".", 2)[2]: values for name, values in columns.items()
               if name.startswith("onoise.") and name.rsplit(".", 1)[0] not in known}
    total = columns["onoise_spectrum"]
    if not devices:
        raise NoiseError(f"{path} holds no device spectra (pts_per_summary missing)")
    summed = sum(values ** 2 for values in devices.values())
    if np.any(np.abs(summed - total ** 2) > CLOSURE * total ** 2):
        raise NoiseError(f"the device spectra of {path} do not add up to its total")
    return Spectra(frequency, total, devices)


def _interpolate(frequency, power, at):
    """Power density at the frequencies at, log-log between points, zero above the last."""
    logs = np.log(np.maximum(power, 1e-300))
    inside = at <= frequency[-1]
    values = np.zeros_like(at)
    values[inside] = np.exp(np.interp(np.log(np.maximum(at[inside], frequency[0])), np.log(frequency), logs))
    return values


def fold(frequency, power, at, clock=CLOCK_HZ, window=None):
    """One-sided density, over 0 to clock/2, of the per-period sequence taken from a noise.

    power is the one-sided density of a stationary noise at frequency. With window = None the
    sequence is its value at one instant a period. With window = tau it is its integral over tau
    (a charge, for a current), weighted by |sin(pi f tau) / (pi f)|^2. Every image f +- k*clock up
    to the top of the spectrum is taken. For a white current of density S the sequence has
    variance S*tau/2 and density S*tau/clock.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(power, float)
    at = np.atleast_1d(np.asarray(at, float))
    if frequency.shape != power.shape or frequency.size < 2:
        raise NoiseError("a spectrum needs matching frequency and density arrays")
    if np.any(at < 0.0) or np.any(at > clock / 2):
        raise NoiseError("the folded density is defined from 0 to half the clock")
    top = frequency[-1]
    if top < 10 * clock:
        raise NoiseError(f"a spectrum that ends at {top:g} Hz cannot be folded at a {clock:g} Hz clock")

    # images near the clock's multiples
    orders = np.arange(0, min(EXACT_ORDERS, int(top // clock)) + 1) * clock
    images = np.abs(np.concatenate([orders[:, None] + at, orders[1:, None] - at]))
    weight = 1.0
    if window is not None:
        weight = np.where(images > 0.0, np.sin(np.pi * images * window) / (np.pi * np.maximum(images, 1e-300)), window) ** 2
    folded = (_interpolate(frequency, power, images) * weight).sum(axis=0)

    # Further up there are two images a clock, and the window's sin^2 takes 1/(clock*tau) evenly
    # spaced phases, so the sum becomes an integral with sin^2 at its mean of 1/2.
    far = (orders[-1] + clock / 2, top)
    if far[1] > far[0]:
        grid = np.geomspace(*far, FAR_POINTS)
        spread = _interpolate(frequency, power, grid)
        if window is not None:
            spread = spread / (2 * np.pi**2 * grid**2)
        folded += 2.0 / clock * np.trapezoid(spread, grid)

    # Above the top, a sampled density is taken to fall as 1/f^2 and a current under a window to
    # stay level. Their images then add a white share, which must stay small for the estimate to hold.
    if window is None:
        tail = power[-1] * top
        if tail > ROLL_OFF * np.trapezoid(power, frequency):
            raise NoiseError(f"a sampled spectrum has not rolled off by {top:g} Hz")
        folded += 2.0 * tail / clock
    else:
        folded += power[-1] / (np.pi**2 * clock * top)
    return folded


@dataclass(frozen=True)
class PeriodModel:
    """Per-period equations of the biquad, state (U1, U2, V1, V2) after each period.

    In phase 1 of period n, U1 += k11 (x - V1) - k12 V2 and U2 += k21 V1 with V held. The
    output hold takes c (U1 + V1) at the end of phase 1, and in phase 2 the hold buffers copy
    U onto V.
    """

    k11: float = K11
    k12: float = K12
    k21: float = K21
    c: float = SUM_GAIN

    def matrices(self):
        k11, k12, k21, c = self.k11, self.k12, self.k21, self.c
        step = np.array([[1.0, 0.0, -k11, -k12], [0.0, 1.0, k21, 0.0]])
        state = np.vstack([step, step])

        # columns: input, u1, u2, v1, v2, out
        drive = np.zeros((4, 6))
        drive[0, :2] = [k11, 1.0]
        drive[1, 2] = 1.0
        drive[2, :2] = [k11, 1.0]
        drive[2, 3] = 1.0
        drive[3, 2] = 1.0
        drive[3, 4] = 1.0

        # y[n] = c (U1[n] + V1[n-1]) from the state after period n-1
        output = c * np.array([1.0, 0.0, 1.0 - k11, -k12])
        through = np.array([c * k11, c, 0.0, 0.0, 0.0, 1.0])
        return state, drive, output, through

    def response(self, point, frequency, clock=CLOCK_HZ):
        """Transfer from one injection point to the held output at the given frequencies."""
        column = POINTS.index(point)
        state, drive, output, through = self.matrices()
        frequency = np.atleast_1d(np.asarray(frequency, float))
        inverse_z = np.exp(-2j * np.pi * frequency / clock)
        values = np.empty(frequency.shape, complex)
        for index, delay in enumerate(inverse_z):
            carried = np.linalg.solve(np.eye(4) - state * delay, drive[:, column])
            values[index] = delay * output @ carried + through[column]
        return values

    def denominator(self):
        """(a1, a0) of z^2 + a1 z + a0, the two poles away from the origin."""
        poles = np.linalg.eigvals(self.matrices()[0])
        poles = poles[np.argsort(-np.abs(poles))][:2]
        return float(np.real(-poles.sum())), float(np.real(poles.prod()))


def band_grid(band=BAND, points=BAND_POINTS):
    return np.linspace(band[0], band[1], points)


def band_rms(frequency, density):
    """rms of a one-sided power density over its grid (trapezoids)."""
    return float(np.sqrt(np.trapezoid(density, frequency)))


def sampled_ktc(temperature_c, capacitance):
    """kT/C variance of a hold at the given temperature."""
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


# White sequences at the injection points, carried to the held output

LEAD_PERIODS = 256


def period_transfer(point, model=None):
    """(numerator, denominator) in powers of 1/z of the per-period transfer from a point to the held output."""
    if point not in POINTS:
        raise NoiseError(f"no injection point {point!r} in the per-period model")
    model = model or PeriodModel()
    state, drive, output, through = model.matrices()
    column = POINTS.index(point)

    # c (zI - A)^-1 b = det(zI - A + b c) / det(zI - A) - 1
    denominator = np.poly(state)
    numerator = np.poly(state - np.outer(drive[:, column], output)) - denominator + through[column] * denominator
    return numerator, denominator


def white_band_rms(point, rms, model=None, grid=None):
    """In-band output rms of a white sequence of the given rms a period at one point."""
    grid = band_grid() if grid is None else grid
    model = model or PeriodModel()
    density = np.full(grid.shape, 2.0 * rms**2 / CLOCK_HZ)
    return band_rms(grid, np.abs(model.response(point, grid)) ** 2 * density)


def draw(levels, periods, generator, model=None, lead=LEAD_PERIODS):
    """Held-output noise of `periods` periods from independent white sequences at the injection points.

    levels maps a point to its rms a period in volts. Each sequence starts `lead` periods early,
    and those early periods are dropped, so the shaped parts are already in their steady state.
    """
    model = model or PeriodModel()
    total = np.zeros(periods)
    for point, rms in levels.items():
        if not (np.isfinite(rms) and rms >= 0.0):
            raise NoiseError(f"a level of {rms} V at {point}")
        white = generator.normal(0.0, rms, periods + lead)
        total += signal.lfilter(*period_transfer(point, model), white)[lead:]
    return total
