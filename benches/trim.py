"""Trim bench: trim search at 27 C and 1.8 V, then a step fit with the code held at the run's supply and temperature."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import trim  # noqa: E402
from godtsc.command import run, say  # noqa: E402
from godtsc.fit import fit_step  # noqa: E402
from godtsc.spice import Testbench  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8


def describe(code, fitted):
    say(f"code {code}: fc {fitted.fc:.2f} Hz, Q {fitted.q:.3f}, gain {fitted.gain_db:+.3f} dB")


def bracket_step(bench, found):
    """fc step in percent between the two adjacent codes about 1 kHz, or about the end code that trim kept."""
    centres = dict(found.runs)
    low = next((code for code in sorted(centres) if code + 1 in centres and
                min(centres[code], centres[code + 1]) <= trim.TARGET_HZ <= max(centres[code], centres[code + 1])), None)
    if low is None:
        # trim ran out of range, so the step is read towards the inside of the range
        neighbour = found.code + 1 if found.code < trim.HIGHEST_CODE else found.code - 1
        if neighbour not in centres:
            fitted = fit_step(*bench.step(neighbour, TRIM_TEMP, TRIM_VDD))
            describe(neighbour, fitted)
            centres[neighbour] = fitted.fc
        low = min(found.code, neighbour)
    return low, 100.0 * (centres[low + 1] / centres[low] - 1.0)


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Testbench.from_environment(ROOT)
    started = time.monotonic()

    found = trim.trim_biquad(bench, TRIM_TEMP, TRIM_VDD, report=describe)
    untrimmed = found.measured[trim.DEFAULT_CODE]
    if found.off_target:
        say(f"trim ends at code {found.code} with fc {found.error_pct:+.2f} % from target, outside the 1 % window")

    # code held at the run's own supply and temperature
    if temp == TRIM_TEMP and vdd == TRIM_VDD:
        held = found.record
    else:
        held = fit_step(*bench.step(found.code, temp, vdd))
        say(f"held code {found.code} at {temp:g} C and {vdd:g} V")
        describe(found.code, held)
    low, step_pct = bracket_step(bench, found)
    held_temp, held_vdd = (TRIM_TEMP, TRIM_VDD) if held is found.record else (temp, vdd)
    current = bench.step_current(found.code, held_temp, held_vdd)
    say(f"trimmed in {len(found.runs)} runs, {time.monotonic() - started:.1f} s in all")

    print(f"fc_hz = {held.fc:.2f}")
    print(f"fc_error_pct = {found.error_pct:.4f}")
    print(f"fc_drift_pct = {100.0 * (held.fc / found.fc - 1.0):.4f}")
    print(f"q = {held.q:.4f}")
    print(f"centre_gain_db = {held.gain_db:.4f}")
    print(f"fc_untrimmed_error_pct = {100.0 * (untrimmed.fc / trim.TARGET_HZ - 1.0):.4f}")
    print(f"trim_code = {found.code}")
    print(f"bracket_step_pct = {step_pct:.4f}")
    print(f"bracket_low_code = {low}")
    print(f"idd_trimmed_ua = {current:.4f}")


if __name__ == "__main__":
    run(main, "trim")
