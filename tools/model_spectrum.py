#!/usr/bin/env python3
"""Long output spectrum of the model: a 20 mV tone at the centre over 2^14 held samples."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_records import ROOT, binary, parameter_files, shown  # noqa: E402

from godtsc import model  # noqa: E402
from godtsc.fit import CLOCK_HZ  # noqa: E402
from godtsc.spectrum import harmonic_levels  # noqa: E402

SAMPLES = 2**14
SETTLE = 400
# 655 cycles in the record, so the tone (999.45 Hz) falls on a bin and needs no window
CYCLES = 655
AMPLITUDE = 0.02


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", help="a model_parameters.txt file or its run folder (default: tt)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model_spectrum")
    parser.add_argument("--markdown", type=Path, default=ROOT / "doc" / "model_spectrum.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "spectrum_model.png")
    arguments = parser.parse_args()

    corner, path = parameter_files([arguments.parameters] if arguments.parameters else None)[0]
    program = binary(arguments.folder)
    parameters = model.read_parameters(path)
    trimmed = model.trim_model(program, parameters, arguments.folder / "trim")
    tone = CYCLES * CLOCK_HZ / SAMPLES
    drive = model.tone_drive(AMPLITUDE, SETTLE + SAMPLES, tone)
    samples = model.run_parameters(program, model.with_code(parameters, trimmed.code), drive,
                                   arguments.folder / "tone")[SETTLE:]
    levels = harmonic_levels(samples, CYCLES)
    print(f"{corner}: code {trimmed.code}, fundamental {levels.fundamental_dbv:.2f} dBV, "
          f"THD {levels.thd_dbc:.1f} dBc, SFDR {levels.sfdr_db:.1f} dB, floor {levels.floor_dbc:.1f} dBc")

    lines = ["# Long output spectrum of the real-number model", "",
             f"The spectrum is from the real-number model, not from transistors. The blocks are those of corner "
             f"{corner} ({shown(path)}), trimmed on the model to code {trimmed.code} "
             f"(fc {trimmed.fc:.1f} Hz). A {AMPLITUDE * 1e3:.0f} mV-peak tone at {tone:.2f} Hz "
             f"({CYCLES} cycles in the record, so no window is needed) ran {SETTLE} periods before "
             f"{SAMPLES} held samples were read, written by `make model-spectrum` (tools/model_spectrum.py).", "",
             "The model holds no noise source, so the floor is that of the arithmetic. It shows the harmonics "
             "that the pairs' third-order term makes, and nothing of the circuit's noise.", "",
             "| Figure | Value |", "|---|---|",
             f"| Fundamental | {levels.fundamental_dbv:.2f} dBV |",
             f"| THD, harmonics 2 to 12 | {levels.thd_dbc:.1f} dBc |",
             f"| Largest spur against the tone (SFDR) | {levels.sfdr_db:.1f} dB |",
             f"| Median bin away from the harmonics | {levels.floor_dbc:.1f} dBc |"]
    lines += ["", "| Harmonic | Level (dBc) |", "|---|---|"]
    lines += [f"| {order} | {level:.1f} |" for order, level in levels.harmonics.items()]
    lines += ["", "![Output spectrum of the model](spectrum_model.png)", ""]
    arguments.markdown.write_text("\n".join(lines))

    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / (SAMPLES / 2)
    frequency = np.arange(spectrum.size) * CLOCK_HZ / SAMPLES
    figure, axes = plt.subplots(figsize=(5.0, 2.8), dpi=100)
    axes.plot(frequency / 1e3, 20 * np.log10(np.maximum(spectrum, 1e-15) / spectrum[CYCLES]), linewidth=0.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-200, 10)
    axes.set_title(f"Real-number model, {corner}, code {trimmed.code}, 20 mV at the centre", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.plot)
    print(f"wrote {arguments.markdown} and {arguments.plot}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, ValueError, OSError) as error:
        print(f"model_spectrum failed: {error}", file=sys.stderr)
        sys.exit(1)
