"""Fourth-order ladder: its ideal H(z), a fourth-order step fit and the band figures of a fitted H(z)."""

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy import optimize, signal

from .fit import CLOCK_HZ, LEAST_BEFORE, FitError, RecordError, _prepare

ORDER = 4
SAMPLES = 44

# k of one tsc_gm finger at tau = 2 us into 10 pF
FINGER = 0.044055

# fingers of tsc_ladder4: U1 += 3 (x - V1) - 5 V2 - 1 V3, U2 += 6 V1,
# U3 += 3 (V1 - V3) - 5 V4, U4 += 6 V3, and out = (U3 + V3)/3
FINGERS = dict(n11=3, n12=5, n13=1, n21=6, n31=3, n33=3, n34=5, n43=6)
SUM = 1.0 / 3.0

# Both tank state integrators hold their inputs at zero at DC, so the response has a double zero at z = 1.
DC_ZEROS = np.array([1.0, -2.0, 1.0])


def state_space(scale=1.0, fingers=FINGERS, finger=FINGER, c=SUM):
    """s[n+1] = A s[n] + B x[n], y[n] = C s[n] + D x[n], with s[n] the held states V.

    scale multiplies every k together, as tau or the bias current does.
    """
    n = fingers
    k = scale * finger
    gains = np.array([[-n["n11"], -n["n12"], -n["n13"], 0.0],
                      [n["n21"], 0.0, 0.0, 0.0],
                      [n["n31"], 0.0, -n["n33"], -n["n34"]],
                      [0.0, 0.0, n["n43"], 0.0]]) * k
    a = np.eye(ORDER) + gains
    b = np.array([[n["n11"] * k], [0.0], [0.0], [0.0]])

    # the sum reads the new U3 and the held V3
    third = np.zeros(ORDER)
    third[2] = 1.0
    output = c * (a[2] + third)
    return a, b, output[None, :], np.array([[c * b[2, 0]]])


def ideal(scale=1.0, **options):
    """Numerator and denominator of the ideal H(z) in powers of z, leading denominator 1."""
    numerator, denominator = signal.ss2tf(*state_space(scale, **options))
    return np.atleast_1d(np.squeeze(numerator)), np.asarray(denominator, float)


def response(numerator, denominator, frequency, clock=CLOCK_HZ):
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / clock)
    return np.polyval(numerator, z) / np.polyval(denominator, z)


def shape_error_db(numerator, denominator, span=2.0, points=401, clock=CLOCK_HZ):
    """Largest deviation of |H| from the ideal ladder centred on the same frequency, in dB.

    The deviation is taken from centre/span to centre*span and keeps its sign, so a finger count
    that changes the ripple or the bandwidth shows even where the centre and the skirts do not move.
    """
    centre = band(numerator, denominator, clock).centre
    ideal_numerator, ideal_denominator = ideal(scale_for(centre))
    frequency = centre * np.geomspace(1.0 / span, span, points)
    ratio = 20.0 * np.log10(np.abs(response(numerator, denominator, frequency, clock))
                            / np.abs(response(ideal_numerator, ideal_denominator, frequency, clock)))
    return float(ratio[np.argmax(np.abs(ratio))])


@dataclass(frozen=True)
class Band:
    centre: float
    low: float
    high: float
    gain_db: float
    peak_db: float
    selectivity_db: float


def band(numerator, denominator, clock=CLOCK_HZ, points=8001):
    """Band of a bandpass H(z): centre as the geometric mean of the -3 dB edges about the peak.

    gain_db is the gain at that centre and selectivity_db the centre gain over the larger of the
    gains at a quarter and at four times the centre.
    """
    def magnitude(frequency):
        return np.abs(response(numerator, denominator, frequency, clock))

    grid = np.linspace(0.0, clock / 2, points)
    level = magnitude(grid)
    if not np.all(np.isfinite(level)):
        raise FitError("the response is not finite on the unit circle")
    top = int(np.argmax(level))
    if top in (0, points - 1):
        raise FitError("the response has no peak between DC and Nyquist")
    half = level[top] / np.sqrt(2.0)

    below = np.nonzero(level[:top] < half)[0]
    above = np.nonzero(level[top:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise FitError("the response does not fall 3 dB on both sides of its peak")
    low_index = below[-1]
    high_index = top + above[0]
    low = optimize.brentq(lambda f: magnitude(f) - half, grid[low_index], grid[low_index + 1], xtol=1e-9 * clock)
    high = optimize.brentq(lambda f: magnitude(f) - half, grid[high_index - 1], grid[high_index], xtol=1e-9 * clock)
    centre = float(np.sqrt(low * high))
    if centre * 4.0 >= clock / 2:
        raise FitError(f"four times the centre ({4 * centre:.0f} Hz) lies above Nyquist")

    gain = float(magnitude(centre))
    skirt = float(max(magnitude(centre / 4.0), magnitude(centre * 4.0)))
    peak = optimize.minimize_scalar(lambda f: -magnitude(f), bounds=(low, high), method="bounded").fun
    return Band(centre, float(low), float(high), float(20.0 * np.log10(gain)), float(20.0 * np.log10(-peak)),
                float(20.0 * np.log10(gain / skirt)))


def ideal_band(scale=1.0):
    return band(*ideal(scale))


def scale_for(centre, low=0.3, high=2.0):
    """The common scale of every k at which the ideal ladder is centred on `centre` hertz."""
    def error(scale):
        return ideal_band(scale).centre - centre
    try:
        return optimize.brentq(error, low, high, xtol=1e-7)
    except ValueError:
        raise FitError(f"no common scale from {low} to {high} centres the ideal ladder on {centre:.1f} Hz") from None


@dataclass(frozen=True)
class Fit:
    denominator: tuple
    numerator: tuple
    offset: float
    residual_rms: float
    clock: float = CLOCK_HZ

    @cached_property
    def band(self):
        return band(np.array(self.numerator), np.array(self.denominator), self.clock)


def drive(before=LEAST_BEFORE, after=SAMPLES, amplitude=0.01, seed=7):
    """Zero for `before` samples, then a seeded random sequence of +/- amplitude."""
    levels = np.random.default_rng(seed).choice([-amplitude, amplitude], size=after)
    return np.concatenate([np.zeros(before), levels])


def _columns(denominator, x):
    """Responses through 1/A(z) that the output is linear in: the numerator terms, the initial state and the offset.

    The numerator keeps the double zero at DC, (1 - z^-1)^2 times a free quadratic.
    """
    size = x.size
    zeros = signal.lfilter(DC_ZEROS, [1.0], x)
    columns = [signal.lfilter(np.eye(ORDER - 1)[lag], denominator, zeros) for lag in range(ORDER - 1)]
    columns += [signal.lfilter([1.0], denominator, np.eye(size)[lag]) for lag in range(ORDER)]
    columns.append(np.ones(size))
    return np.column_stack(columns)


def _solve(denominator, x, y):
    design = _columns(denominator, x)
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    return solution, y - design @ solution


def fit_record(output, drive, length=SAMPLES, clock=CLOCK_HZ, starts=np.linspace(0.5, 1.8, 14)):
    """Fourth-order difference equation fitted to the held output of a drive that starts after rest.

    The numerator is (z - 1)^2 times a free quadratic. For a given denominator the output is linear
    in that quadratic, the initial state and the offset, so only the four denominator coefficients
    are searched, on the output error. The search starts from the ideal ladder at several common
    scales of k and from the equation-error solution, and keeps the best. A free quartic numerator
    read fc 2% off on a synthesized record with 2 uV of noise, and the double zero cut that to 0.02%.
    """
    y, x, onset = _prepare(output, drive, length)
    offset = float(np.mean(y[:onset]))
    rows = np.arange(ORDER, y.size)
    design = np.column_stack([-(y[rows - lag] - offset) for lag in range(1, ORDER + 1)]
                             + [x[rows - lag] for lag in range(ORDER + 1)])
    equation, *_ = np.linalg.lstsq(design, y[rows] - offset, rcond=None)
    candidates = [np.asarray(equation[:ORDER])] + [ideal(scale)[1][1:] for scale in starts]

    def residual(coefficients):
        return _solve(np.concatenate([[1.0], coefficients]), x, y)[1]

    best = None
    with np.errstate(over="ignore", invalid="ignore"):
        for start in candidates:
            if np.any(np.abs(np.roots(np.concatenate([[1.0], start]))) >= 1.0):
                continue
            solved = optimize.least_squares(residual, start, method="lm", x_scale="jac",
                                            ftol=1e-14, xtol=1e-14, gtol=1e-14)
            if not np.all(np.isfinite(solved.fun)):
                continue
            denominator = np.concatenate([[1.0], solved.x])
            if np.any(np.abs(np.roots(denominator)) >= 1.0):
                continue
            cost = float(np.mean(solved.fun**2))
            if best is None or cost < best[0]:
                best = (cost, denominator)
    if best is None:
        raise FitError("no start of the output-error fit ends with its poles inside the unit circle")
    cost, denominator = best
    solution, _ = _solve(denominator, x, y)
    numerator = np.convolve(DC_ZEROS, solution[:ORDER - 1])
    return Fit(tuple(map(float, denominator)), tuple(map(float, numerator)), float(solution[-1]),
               float(np.sqrt(cost)), clock)


def read_coefficients(path):
    """Fitted H(z) a width from the bench's coefficient file: width, then a1..a4, then b0..b4."""
    rows = {}
    for number, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path} line {number} is not numbers: '{line.strip()}'") from None
        if len(values) != 2 * ORDER + 2 or values[0] != int(values[0]):
            raise RecordError(f"{path} line {number} holds {len(values)} numbers, not a width and {2 * ORDER + 1} coefficients")
        rows[int(values[0])] = (np.concatenate([[1.0], values[1:ORDER + 1]]), np.array(values[ORDER + 1:]))
    if not rows:
        raise RecordError(f"{path} holds no coefficients")
    return rows
