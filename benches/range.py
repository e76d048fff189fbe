"""Range bench: centre frequency at both ends of the trim code, at 27 C and 1.8 V as trim sees it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import trim  # noqa: E402
from godtsc.command import run, say  # noqa: E402
from godtsc.fit import fit_step  # noqa: E402
from godtsc.spice import Testbench  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8


def main():
    bench = Testbench.from_environment(ROOT)

    centres = {}
    for code in (trim.LOWEST_CODE, trim.HIGHEST_CODE):
        fitted = fit_step(*bench.step(code, TRIM_TEMP, TRIM_VDD))
        say(f"code {code}: fc {fitted.fc:.2f} Hz, Q {fitted.q:.3f}, gain {fitted.gain_db:+.3f} dB")
        centres[code] = fitted.fc

    # margins are positive when 1 kHz lies inside the range
    low, high = centres[trim.LOWEST_CODE], centres[trim.HIGHEST_CODE]
    print(f"fc_code0_hz = {low:.2f}")
    print(f"fc_code31_hz = {high:.2f}")
    print(f"code0_margin_pct = {100.0 * (1.0 - low / trim.TARGET_HZ):.4f}")
    print(f"code31_margin_pct = {100.0 * (high / trim.TARGET_HZ - 1.0):.4f}")


if __name__ == "__main__":
    run(main, "range")
