"""Search for the trim code that puts the centre frequency on target."""

import math
from dataclasses import dataclass, field

import numpy as np

from .fit import CLOCK_HZ, SAMPLES, Fit, RecordError, fit_step

TARGET_HZ = 1000.0
DEFAULT_CODE = 15
LOWEST_CODE = 0
HIGHEST_CODE = 31
OUTPUT_UNITS = 78
DIODE_UNITS = 78
# ln fc grows with ln imaster at 0.60 (ss_cold) to 0.66 (tt) on the trim bench, and a first
# guess from the low side keeps the first secant step at ss_cold from falling a code short.
START_SLOPE = 0.62
MOST_RUNS = 6
TOLERANCE_PCT = 1.0


@dataclass
class Trim:
    code: int
    fc: float
    error_pct: float
    off_target: bool
    bracketed: bool
    runs: list = field(default_factory=list)
    measured: dict = field(default_factory=dict)

    @property
    def record(self):
        """What the plant returned at the chosen code."""
        return self.measured[self.code]


def ratio(code):
    """imaster over iref at a code: the output side's units over the input diode's."""
    return (OUTPUT_UNITS + code) / (DIODE_UNITS + HIGHEST_CODE - code)


def code_for(wanted_ratio):
    """The real code at which the DAC would give this ratio."""
    return (wanted_ratio * (DIODE_UNITS + HIGHEST_CODE) - OUTPUT_UNITS) / (1.0 + wanted_ratio)


def _units(code):
    return math.log(ratio(code))


def _clamp(code):
    return max(LOWEST_CODE, min(HIGHEST_CODE, code))


def _centre(result):
    fc = float(getattr(result, "fc", result))
    if not math.isfinite(fc) or fc <= 0.0:
        raise ValueError(f"the plant returned a centre frequency of {fc} Hz")
    return fc


def search(plant, target=TARGET_HZ, start=DEFAULT_CODE, slope=START_SLOPE, most_runs=MOST_RUNS,
           tolerance_pct=TOLERANCE_PCT):
    """Find the code whose centre frequency is nearest the target.

    plant(code) returns a centre frequency in hertz or anything with an fc
    attribute (a Fit). The next code comes from a secant on ln fc against
    the log of the DAC's ratio, and the search stops as soon as two adjacent codes bracket
    the target. A code that ends more than tolerance_pct off is returned with
    off_target set, never raised.
    """
    measured, centres, runs = {}, {}, []

    def run(code):
        measured[code] = plant(code)
        centres[code] = _centre(measured[code])
        runs.append((code, centres[code]))

    def bracket():
        for code in sorted(centres):
            upper = centres.get(code + 1)
            if upper is not None and min(centres[code], upper) <= target <= max(centres[code], upper):
                return code, code + 1
        return None

    code = _clamp(start)
    run(code)
    previous = None
    while len(runs) < most_runs and bracket() is None:

        # secant slope from the last two distinct codes
        if previous is not None and previous != code:
            rise = math.log(centres[code]) - math.log(centres[previous])
            learnt = rise / (_units(code) - _units(previous))
            if math.isfinite(learnt) and learnt > 0.0:
                slope = learnt

        wanted = code_for(math.exp(_units(code) + (math.log(target) - math.log(centres[code])) / slope))
        following = _clamp(round(wanted))

        # a repeat of a measured code steps once towards the target instead
        if following in centres:
            nearest = min(centres, key=lambda known: abs(centres[known] - target))
            following = _clamp(nearest + (1 if centres[nearest] < target else -1))
            if following in centres:
                break

        previous, code = code, following
        run(code)

    pair = bracket()
    candidates = pair if pair is not None else centres
    chosen = min(candidates, key=lambda known: abs(centres[known] - target))
    error_pct = 100.0 * (centres[chosen] / target - 1.0)
    return Trim(chosen, centres[chosen], error_pct, abs(error_pct) > tolerance_pct, pair is not None,
                runs, measured)


def trim_biquad(testbench, temp=27.0, vdd=1.8, report=None):
    """Run the search on the whole biquad with a step fit at each code."""
    def plant(code):
        fitted = fit_step(*testbench.step(code, temp, vdd))
        if report:
            report(code, fitted)
        return fitted

    return search(plant)


# Trim reading on silicon

STEP_V = 0.01
STEPS = 640
BEFORE = 8
RECORD = BEFORE + SAMPLES

# largest step: fc within this of a 5 mV step's at ss_cold and code 31 (doc/trim_step.md)
STEP_REFERENCE_V = 0.005
STEP_TOLERANCE_PCT = 0.05

# share of the averaged response that every turned-over record must carry
LEAST_SCALE = 0.25
MOST_SCALE = 1.75


@dataclass(frozen=True)
class Reading:
    fit: Fit
    steps: int
    seconds: float

    @property
    def fc(self):
        return self.fit.fc


def reading_seconds(steps=STEPS, record=RECORD, clock=CLOCK_HZ):
    """Time one code's reading takes, every period of every record sampled."""
    return steps * record / clock


def step_drive(amplitude=STEP_V, before=BEFORE, record=RECORD):
    """Input of one rising record, zero-based."""
    return np.where(np.arange(record) >= before, amplitude, 0.0)


def step_train(steps=STEPS, amplitude=STEP_V, before=BEFORE, record=RECORD):
    """Input of a whole reading: a square wave that turns `before` periods into each record.

    The first record rises and the next falls, so every edge is a record and the records follow
    each other without a gap.
    """
    levels = np.where(np.arange(steps) % 2 == 0, amplitude, 0.0)
    previous = np.concatenate([[0.0], levels[:-1]])
    return np.where(np.arange(record) >= before, levels[:, None], previous[:, None]).ravel()


def read_code(records, steps=STEPS, amplitude=STEP_V, clock=CLOCK_HZ):
    """Fitted reading of one code from its step records, one a row in the order taken.

    The rows alternate as step_train does, rising first. Each falling record is turned over,
    the records are averaged and the average is fitted as one rising step. A reading with a
    record missing, of the wrong length, not finite, or not carrying its step is refused.
    """
    if steps < 2 or steps % 2:
        raise ValueError(f"a reading takes an even number of steps, not {steps}")
    records = np.asarray(records, float)
    if records.ndim != 2 or records.shape != (steps, RECORD):
        raise RecordError(f"a reading takes {steps} records of {RECORD} samples, not an array of shape {records.shape}")
    bad = np.nonzero(~np.all(np.isfinite(records), axis=1))[0]
    if bad.size:
        raise RecordError(f"record {bad[0]} of the reading holds samples that are not finite")

    # falling records turned over, each less its samples before the step
    turned = records * np.where(np.arange(steps) % 2 == 0, 1.0, -1.0)[:, None]
    averaged = turned.mean(axis=0)
    moved = turned - turned[:, :BEFORE].mean(axis=1, keepdims=True)
    template = averaged - averaged[:BEFORE].mean()
    energy = float(template @ template)
    if energy <= 0.0:
        raise RecordError("the averaged reading holds no response")
    scales = moved @ template / energy
    outside = np.nonzero((scales < LEAST_SCALE) | (scales > MOST_SCALE))[0]
    if outside.size:
        first = outside[0]
        raise RecordError(f"record {first} carries {scales[first]:.2f} of the averaged response, outside "
                          f"{LEAST_SCALE:g} to {MOST_SCALE:g} (a step missing, reversed or out of order)")

    fitted = fit_step(averaged, step_drive(amplitude), clock=clock)
    return Reading(fitted, steps, reading_seconds(steps, RECORD, clock))


def largest_true_step(centres, reference=STEP_REFERENCE_V, tolerance_pct=STEP_TOLERANCE_PCT):
    """Largest step whose fc, and that of every smaller step, is within tolerance of the reference step's.

    centres maps a step in volts to the fc it read.
    """
    if reference not in centres:
        raise ValueError(f"no fc for the {reference * 1e3:g} mV reference step")
    for step, fc in centres.items():
        if not (math.isfinite(step) and step > 0.0 and math.isfinite(fc) and fc > 0.0):
            raise ValueError(f"a step of {step} V read fc {fc} Hz")
    chosen = None
    for step in sorted(centres):
        if step < reference:
            continue
        if abs(100.0 * (centres[step] / centres[reference] - 1.0)) > tolerance_pct:
            break
        chosen = step
    return chosen
