#!/usr/bin/env python3
"""THD of the model against tone amplitude at the centre, after trim on the model."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_records import ROOT, binary, parameter_files, shown  # noqa: E402

from godtsc import model  # noqa: E402
from godtsc.spectrum import thd_dbc  # noqa: E402

AMPLITUDES_MV = (5, 10, 20, 30, 40, 50, 60, 70, 80, 90)
SETTLE = 200
WINDOW = 1000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="*", help="model_parameters.txt files or their run folders")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model_thd")
    parser.add_argument("--markdown", type=Path, default=ROOT / "doc" / "model_thd.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "thd_model.png")
    arguments = parser.parse_args()

    program = binary(arguments.folder)
    rows, curves = [], {}
    for corner, path in parameter_files(arguments.parameters):
        parameters = model.read_parameters(path)
        trimmed = model.trim_model(program, parameters, arguments.folder / corner / "trim")
        at_code = model.with_code(parameters, trimmed.code)
        readings = []
        for amplitude in AMPLITUDES_MV:
            drive = model.tone_drive(amplitude * 1e-3, SETTLE + WINDOW)
            samples = model.run_parameters(program, at_code, drive, arguments.folder / corner / f"tone{amplitude}")
            readings.append(thd_dbc(samples, settle=SETTLE, length=WINDOW))
        curves[corner] = readings
        rows.append((corner, path, trimmed, readings))
        print(f"{corner}: code {trimmed.code}, THD " + ", ".join(f"{value:.1f}" for value in readings) + " dBc")

    # table
    lines = ["# THD of the real-number model against amplitude", "",
             "The tables and the plot are from the real-number model, not from transistors. The model's only "
             "nonlinearity is the third-order term of the transconductor pairs, measured on one finger by the "
             "model bench at each corner, so these figures show how that term grows with amplitude and leave out "
             "the buffers' and the summing stage's own distortion.", ""]
    slow = next((readings for corner, _, _, readings in rows if corner == "ss_cold"), None)
    if slow is not None:
        lines += [f"The transistor THD sweep (doc/thd_sweep.md, ss_cold at code 31) read -64.1 dBc at 20 mV and "
                  f"-39.9 dBc at 80 mV, where the model reads {slow[AMPLITUDES_MV.index(20)]:.1f} dBc and "
                  f"{slow[AMPLITUDES_MV.index(80)]:.1f} dBc at ss_cold and its own trimmed code. The model therefore "
                  "reads too little distortion and cannot stand in for the transistors on linearity.", ""]
    lines += [f"Each corner was first trimmed on the model with the project's trim search. A tone at 1 kHz then "
              f"ran {SETTLE} periods before {WINDOW} held samples (40 tone cycles) were read, written by "
              "`make model-thd` (tools/model_thd.py). The parameter files are those that the model bench wrote.", "",
              "| Corner | Parameters | Code after trim | fc after trim |", "|---|---|---|---|"]
    for corner, path, trimmed, _ in rows:
        lines.append(f"| {corner} | {shown(path)} | {trimmed.code} | {trimmed.fc:.1f} Hz ({trimmed.error_pct:+.2f}%) |")
    lines += ["", "| Amplitude (mV peak) | " + " | ".join(f"{corner} (dBc)" for corner, *_ in rows) + " |",
              "|---|" + "---|" * len(rows)]
    for index, amplitude in enumerate(AMPLITUDES_MV):
        lines.append(f"| {amplitude} | " + " | ".join(f"{readings[index]:.1f}" for *_, readings in rows) + " |")
    lines += ["", "![THD of the model against amplitude](thd_model.png)", ""]
    arguments.markdown.write_text("\n".join(lines))

    # plot
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, readings in curves.items():
        axes.plot(AMPLITUDES_MV, readings, marker="o", label=corner)
    axes.axhline(-40.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("tone amplitude at 1 kHz (mV peak)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("Real-number model, after trim on the model", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.plot)
    print(f"wrote {arguments.markdown} and {arguments.plot}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, ValueError, OSError) as error:
        print(f"model_thd failed: {error}", file=sys.stderr)
        sys.exit(1)
