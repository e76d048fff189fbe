"""Plot the ladder's response at each phase-1 width from the ladder bench's fitted H(z) (doc/ladder_response.png)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import ladder  # noqa: E402

MASTER_CYCLE_US = 0.25


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/godtsc/spec"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "ladder_response.png"
    fitted = {}
    for bench in ("ladder_cosim", "ladder_cosim_default"):
        fitted.update(ladder.read_coefficients(spec / bench / "tt" / "coefficients.txt"))
    frequency = np.logspace(2, np.log10(12e3), 500)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    numerator, denominator = ladder.ideal()
    axes.semilogx(frequency, 20 * np.log10(abs(ladder.response(numerator, denominator, frequency))), "k--",
                  label="ideal H(z), 2 us")
    for width, (denominator, numerator) in sorted(fitted.items()):
        found = ladder.band(numerator, denominator)
        gain = 20 * np.log10(abs(ladder.response(numerator, denominator, frequency)))
        axes.semilogx(frequency, gain, label=f"{width * MASTER_CYCLE_US:g} us, centre {found.centre:.0f} Hz")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-50, 6)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("tsc_ladder4 at code 13 and tt, fitted from the held output, phases from tsc_phase_gen",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
