"""Plot fc against trim code at each corner from a signoff run's trim and range logs (doc/fc_code.png)."""

import re
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import model  # noqa: E402
from godtsc.fit import fit_step  # noqa: E402

import numpy as np  # noqa: E402

BEFORE, AFTER, STEP = 8, 64, 0.01
CORNERS = ("tt", "ss_cold", "ff_hot")
READING = re.compile(r"^code (\d+): fc ([0-9.]+) Hz", re.MULTILINE)


def readings(log):
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    found = {int(code): float(fc) for code, fc in READING.findall(log.read_text())}
    if not found:
        raise SystemExit(f"{log} holds no 'code N: fc X Hz' line")
    return found


def modelled(binary, parameters, folder):
    """fc of the model at every code, with the block parameters of one corner."""
    drive = np.where(np.arange(BEFORE + AFTER) >= BEFORE, STEP, 0.0)
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for code in range(model.CODES):
        copy = dict(parameters, code=code)
        path = folder / f"code{code}.txt"
        model.write_parameters(path, copy)
        found[code] = fit_step(model.simulate(binary, path, drive, folder / f"code{code}"), drive).fc
    return found


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/godtsc/spec"
    run = sys.argv[2] if len(sys.argv) > 2 else "the last signoff run"
    target = ROOT / "doc" / "fc_code.png"

    figure, axes = plt.subplots(figsize=(6, 3.9), dpi=100)
    with tempfile.TemporaryDirectory() as scratch:
        binary = model.build(Path(scratch) / "verilator")
        for corner in CORNERS:
            points = readings(spec / "range" / corner / "command.log") | readings(spec / "trim" / corner / "command.log")
            codes = sorted(points)
            line, = axes.plot(codes, [points[code] for code in codes], "o", label=f"{corner}, transistors")
            parameters = model.read_parameters(spec / "model" / corner / "model_parameters.txt")
            curve = modelled(binary, parameters, Path(scratch) / corner)
            axes.plot(sorted(curve), [curve[code] for code in sorted(curve)], "-", color=line.get_color(),
                      linewidth=1, label=f"{corner}, model")

    axes.axhline(1000.0, color="k", linestyle="--", linewidth=0.8)
    axes.axhspan(990.0, 1010.0, color="0.85")
    axes.set_xlabel("trim code")
    axes.set_ylabel("fc (Hz)")
    axes.set_xlim(-1, 32)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"fc against code, step fits of {run}\n"
                   "points: transistors with extracted tsc_int1 at 27 °C and 1.8 V\n"
                   "lines: model with the blocks at the corner's own supply and temperature", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
