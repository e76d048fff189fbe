"""THD bench: trim search, then a 20 mV-peak tone at 1 kHz with the code held at the run's supply and temperature."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import trim  # noqa: E402
from godtsc.command import run, say  # noqa: E402
from godtsc.spectrum import SETTLE_PERIODS, WINDOW, thd_dbc  # noqa: E402
from godtsc.spice import Testbench  # noqa: E402

AMPLITUDE = 0.02
TONE_HZ = 1e3


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Testbench.from_environment(ROOT)
    started = time.monotonic()

    found = trim.trim_biquad(bench, report=lambda code, fitted: say(f"code {code}: fc {fitted.fc:.2f} Hz"))
    if found.off_target:
        say(f"trim ends at code {found.code} with fc {found.error_pct:+.2f} % from target, outside the 1 % window")

    samples = bench.tone(found.code, temp, vdd, SETTLE_PERIODS + WINDOW, AMPLITUDE, TONE_HZ)
    say(f"tone at code {found.code}, {temp:g} C, {vdd:g} V, {time.monotonic() - started:.1f} s in all")

    print(f"thd_dbc = {thd_dbc(samples, TONE_HZ, settle=SETTLE_PERIODS, length=WINDOW):.3f}")


if __name__ == "__main__":
    run(main, "thd")
