#!/usr/bin/env python3
"""Trim outcome of the model over mismatch draws of its block parameters, at each corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model_records import ROOT, binary, parameter_files, shown  # noqa: E402

from godtsc import model  # noqa: E402
from godtsc.spice import SimulationError  # noqa: E402

DRAWS = 300
SEED = 1
SAMPLES = ROOT / "build" / "model_mismatch" / "spec" / "model_mismatch"
FIGURES = ("imaster_ua", "gm11_us", "gm12_us", "gm21_us", "cint1_pf", "cint2_pf",
           "buf1_gain", "buf2_gain", "buf1_offset_mv", "buf2_offset_mv")
FC_LIMIT_PCT = 1.0
Q_LIMITS = (1.8, 2.2)
GAIN_LIMIT_DB = 1.0


def measured_sigmas(folder):
    """Sigmas of the block parameters from the mismatch samples of the model_mismatch bench."""
    logs = sorted(Path(folder).glob("*sample_*/run.log"))
    if len(logs) < 10:
        raise model.ModelError(f"{folder} holds {len(logs)} mismatch samples, and at least 10 are needed")
    table = {name: np.array([model.figures(log.read_text(errors="replace"), FIGURES)[name] for log in logs])
             for name in FIGURES}

    # The three transconductors share the bias chain. Its part is the sample's mean of ln gm, less the
    # share that the fingers' own mismatch leaves in a mean of three.
    logs_gm = np.log(np.array([table[name] for name in ("gm11_us", "gm12_us", "gm21_us")]))
    logs_gm -= logs_gm.mean(axis=1, keepdims=True)
    common = logs_gm.mean(axis=0)
    own = {name: float(np.std(row - common, ddof=1) * math.sqrt(1.5)) for name, row in
           zip(("gm11", "gm12", "gm21"), logs_gm)}
    shared = math.sqrt(max(np.var(common, ddof=1) - np.mean([value**2 for value in own.values()]) / 3, 0.0))

    sigmas = {"gm_common": shared, **own}
    for name, figure in (("cint1", "cint1_pf"), ("cint2", "cint2_pf")):
        sigmas[name] = float(np.std(table[figure], ddof=1) / np.mean(table[figure]))
    for name, figure in (("gain1", "buf1_gain"), ("gain2", "buf2_gain")):
        sigmas[name] = float(np.std(table[figure], ddof=1) / (1.0 - np.mean(table[figure])))
    for name, figure in (("offset1", "buf1_offset_mv"), ("offset2", "buf2_offset_mv")):
        sigmas[name] = float(np.std(table[figure], ddof=1) * 1e-3)
    return sigmas, len(logs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="*", help="model_parameters.txt files or their run folders")
    parser.add_argument("--samples", type=Path, default=SAMPLES, help="sample folders of the model_mismatch bench")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model_trim")
    parser.add_argument("--markdown", type=Path, default=ROOT / "doc" / "model_trim.md")
    arguments = parser.parse_args()

    sigmas, count = measured_sigmas(arguments.samples)
    print("sigmas: " + ", ".join(f"{name} {value:.4g}" for name, value in sigmas.items()))
    program = binary(arguments.folder)

    results = []
    for corner, path in parameter_files(arguments.parameters):
        parameters = model.read_parameters(path)
        rng = np.random.default_rng(SEED)
        outcomes = []
        for draw in range(arguments.draws):
            drawn = model.perturbed(parameters, rng, sigmas)
            try:
                found = model.trim_model(program, drawn, arguments.folder / corner / "draw")
                record = found.record
                failed = []
                if abs(found.error_pct) > FC_LIMIT_PCT:
                    failed.append(f"fc {found.error_pct:+.2f}%")
                if not Q_LIMITS[0] <= record.q <= Q_LIMITS[1]:
                    failed.append(f"Q {record.q:.3f}")
                if abs(record.gain_db) > GAIN_LIMIT_DB:
                    failed.append(f"gain {record.gain_db:+.2f} dB")
                outcomes.append((draw, found.code, found.error_pct, record.q, record.gain_db, failed))
            except (model.ModelError, SimulationError, ValueError, RuntimeError) as error:
                outcomes.append((draw, None, math.nan, math.nan, math.nan, [f"no result: {error}"]))
        results.append((corner, path, outcomes))
        failures = sum(1 for outcome in outcomes if outcome[5])
        print(f"{corner}: {len(outcomes)} draws, {failures} failures")

    write(arguments.markdown, sigmas, count, arguments.samples, arguments.draws, results)
    print(f"wrote {arguments.markdown}")


def write(path, sigmas, count, samples, draws, results):
    lines = ["# Trim outcome of the real-number model over mismatch draws", "",
             "Every figure below is from the real-number model, not from transistors. At each corner the block "
             f"parameters that the model bench measured were redrawn {draws} times (seed {SEED}), and the "
             "project's trim search was run on each draw exactly as it runs on the transistor biquad: a 10 mV step, "
             "the step fit, and the secant on ln fc. A draw fails when fc after trim is more than 1% off 1 kHz, "
             "Q is outside 1.8 to 2.2, or the centre gain is more than 1 dB off. Written by `make model-trim` "
             "(tools/model_trim.py).", "",
             "Note that the model reads fc 1.0% to 1.3% under the transistors at the same code and corner "
             "(model bench), so the codes here sit about one step above those that the transistor trim finds.", "",
             "## Draws", "",
             f"The sigmas were measured on {count} mismatch samples at tt of the model_mismatch bench "
             f"({shown(samples)}), which holds one of each block as the integrators use it, and they are applied "
             "unchanged at every corner. The DAC's own unit mismatch is not drawn, because the DAC table stays that "
             "of the corner. The shared sigma of gm below is smaller than the 0.56% to 1.06% sigma of the untrimmed "
             "centre that ten transistor samples showed at the end corners (doc/corner_mismatch.md), so these draws "
             "press less on the ends of the trim range than the transistor samples did.", "",
             "| Parameter | Sigma | Measured as |", "|---|---|---|",
             f"| Every gm together (bias chain) | {100 * sigmas['gm_common']:.3f}% | shared part of ln gm of the three transconductors |",
             f"| gm11, gm12, gm21 alone | {100 * sigmas['gm11']:.3f}%, {100 * sigmas['gm12']:.3f}%, {100 * sigmas['gm21']:.3f}% | 4, 5 and 6 fingers, less the shared part |",
             f"| cint1, cint2 | {100 * sigmas['cint1']:.4f}%, {100 * sigmas['cint2']:.4f}% | four MIM units each, at 100 kHz |",
             f"| 1 - gain1, 1 - gain2 | {100 * sigmas['gain1']:.1f}%, {100 * sigmas['gain2']:.1f}% | hold buffer over +/-30 mV |",
             f"| offset1, offset2 | {1e3 * sigmas['offset1']:.2f} mV, {1e3 * sigmas['offset2']:.2f} mV | hold buffer at vcm |",
             "", "## Outcome", "",
             "| Corner | Parameters | Draws | Failures | Codes | fc after trim | Q | Centre gain |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, source, outcomes in results:
        good = [outcome for outcome in outcomes if outcome[1] is not None]
        failures = sum(1 for outcome in outcomes if outcome[5])
        codes = [outcome[1] for outcome in good]
        fc, q, gain = (np.array([outcome[index] for outcome in good]) for index in (2, 3, 4))
        lines.append(f"| {corner} | {shown(source)} | {len(outcomes)} | {failures} | {min(codes)} to {max(codes)} | "
                     f"{fc.min():+.2f}% to {fc.max():+.2f}% (sigma {fc.std(ddof=1):.2f}%) | "
                     f"{q.min():.3f} to {q.max():.3f} | {gain.min():+.2f} to {gain.max():+.2f} dB |")
    lines += ["", "### Codes after trim", "", "| Code | " + " | ".join(corner for corner, *_ in results) + " |",
              "|---|" + "---|" * len(results)]
    every = sorted({outcome[1] for *_, outcomes in results for outcome in outcomes if outcome[1] is not None})
    for code in every:
        lines.append(f"| {code} | " + " | ".join(str(sum(1 for outcome in outcomes if outcome[1] == code))
                                                 for *_, outcomes in results) + " |")
    lines += ["", "### fc after trim", "", "| fc error | " + " | ".join(corner for corner, *_ in results) + " |",
              "|---|" + "---|" * len(results)]
    edges = np.arange(-1.5, 1.51, 0.25)
    for low, high in zip(edges[:-1], edges[1:]):
        counts = [sum(1 for outcome in outcomes if low <= outcome[2] < high) for *_, outcomes in results]
        lines.append(f"| {low:+.2f}% to {high:+.2f}% | " + " | ".join(map(str, counts)) + " |")
    outside = [sum(1 for outcome in outcomes if not (edges[0] <= outcome[2] < edges[-1])) for *_, outcomes in results]
    lines.append("| outside, or no result | " + " | ".join(map(str, outside)) + " |")

    lines += ["", "## Failures", ""]
    listed = [(corner, outcome) for corner, _, outcomes in results for outcome in outcomes if outcome[5]]
    if listed:
        lines += ["| Corner | Draw | Code | fc after trim | Q | Centre gain | Failed on |", "|---|---|---|---|---|---|---|"]
        for corner, (draw, code, fc, q, gain, failed) in listed:
            lines.append(f"| {corner} | {draw} | {code} | {fc:+.2f}% | {q:.3f} | {gain:+.2f} dB | {', '.join(failed)} |")
    else:
        lines.append("No draw failed.")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, SimulationError, ValueError, OSError) as error:
        print(f"model_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
