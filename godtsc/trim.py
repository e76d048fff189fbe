"""Search for the trim code that puts the centre frequency on target."""

import math
from dataclasses import dataclass, field

TARGET_HZ = 1000.0
DEFAULT_CODE = 15
LOWEST_CODE = 0
HIGHEST_CODE = 31
OUTPUT_UNITS = 77
DIODE_UNITS = 79
START_SLOPE = 0.67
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
    from .fit import fit_step

    def plant(code):
        fitted = fit_step(*testbench.step(code, temp, vdd))
        if report:
            report(code, fitted)
        return fitted

    return search(plant)
