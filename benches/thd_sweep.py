"""THD of a tone at 1 kHz at a held code, for the amplitude sweep kept outside sign-off."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.command import run  # noqa: E402
from godtsc.spectrum import SETTLE_PERIODS, WINDOW, thd_dbc  # noqa: E402
from godtsc.spice import Testbench  # noqa: E402

TONE_HZ = 1e3


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    amplitude = float(os.environ["SIGNOFF_AMPLITUDE"])
    code = round(float(os.environ["SIGNOFF_CODE"]))
    bench = Testbench.from_environment(ROOT)

    samples = bench.tone(code, temp, vdd, SETTLE_PERIODS + WINDOW, amplitude, TONE_HZ)
    swing = samples[SETTLE_PERIODS:]
    print(f"thd_dbc = {thd_dbc(samples, TONE_HZ, settle=SETTLE_PERIODS, length=WINDOW):.3f}")
    print(f"output_peak_mv = {1e3 * (swing.max() - swing.min()) / 2:.3f}")


if __name__ == "__main__":
    run(main, "thd_sweep")
