"""Plot the trimmed response at each corner from the trim bench's step records (doc/response.png)."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.fit import REFERENCE, fit_step, response  # noqa: E402
from godtsc.spice import LEAD_IN, OUTPUT, STEP_AFTER as AFTER, STEP_BEFORE as BEFORE, read_samples  # noqa: E402

STEP = 0.01
CORNERS = ("tt", "ss_cold", "ff_hot")


def trimmed_fit(folder):
    log = (folder / "command.log").read_text()
    found = re.search(r"^trim_code = (\d+)", log, re.MULTILINE)
    if not found:
        raise SystemExit(f"{folder / 'command.log'} holds no trim_code")
    code = int(found.group(1))
    record = folder / f"step_code{code}_27C_1.8V" / OUTPUT
    output = read_samples(record, LEAD_IN + BEFORE + AFTER)[LEAD_IN:]
    drive = np.where(np.arange(BEFORE + AFTER) >= BEFORE, STEP, 0.0)
    return code, fit_step(output, drive)


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/godtsc/spec/trim"
    target = ROOT / "doc" / "response.png"
    frequency = np.logspace(2, np.log10(12.5e3), 400)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    a1, a0, numerator = REFERENCE
    axes.semilogx(frequency, 20 * np.log10(abs(response(a1, a0, numerator, frequency))), "k--", label="reference H(z)")
    for corner in CORNERS:
        code, fitted = trimmed_fit(runs / corner)
        gain = 20 * np.log10(abs(response(fitted.a1, fitted.a0, fitted.numerator, frequency)))
        axes.semilogx(frequency, gain, label=f"{corner}, code {code}")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-30, 3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Trimmed response, extracted tsc_int1, fitted from the held step", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
