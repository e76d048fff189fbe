#!/usr/bin/env python3
"""Phase generator benches: the self-checking testbench around the model, and the reset test."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.command import run, say  # noqa: E402

RTL = ROOT / "rtl" / "tsc_phase_gen.sv"
MODEL = ROOT / "model" / "tsc_biquad.sv"
CHECKING = ROOT / "benches" / "logic" / "tb_phase_gen.sv"
RESET = ROOT / "benches" / "logic" / "tb_reset.sv"


class LogError(ValueError):
    """A simulation log that lacks its closing line or a figure, or holds a garbled one."""


def read_log(text, names):
    """Figures printed as 'name value' lines by a testbench that reached its end.

    names maps each figure to int or float. Every name must appear exactly once with a finite
    value, and the log must hold the closing 'done' line, so a run that stopped early never
    yields a figure.
    """
    lines = [line.split() for line in text.splitlines()]
    if ["done"] not in lines:
        raise LogError("the testbench did not reach its end")
    figures = {}
    for name, kind in names.items():
        found = [words for words in lines if words and words[0] == name]
        if len(found) != 1 or len(found[0]) != 2:
            raise LogError(f"expected one line '{name} <value>', found {len(found)}")
        try:
            figures[name] = kind(found[0][1])
        except ValueError:
            raise LogError(f"unreadable value in '{' '.join(found[0])}'") from None
        if not math.isfinite(figures[name]):
            raise LogError(f"value of {name} is not finite")
    return figures


def read_checking(text):
    """Figures of the self-checking testbench, whose count must match its FAIL lines."""
    figures = read_log(text, {"failures": int, "periods_checked": int, "fc_width6_hz": float,
                              "fc_width8_hz": float, "fc_width10_hz": float, "fc_width12_hz": float})
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if figures["failures"] != listed:
        raise LogError(f"the testbench counts {figures['failures']} failures and lists {listed}")
    return figures


def read_reset(text):
    """Figures of the reset test, which must have started unknown and sampled long enough."""
    figures = read_log(text, {"start_unknown": int, "samples": int, "unknown_outputs": int})
    if figures["start_unknown"] != 1:
        raise LogError("the outputs were known before reset, so the test did not start from an unknown state")
    if figures["samples"] < 900:
        raise LogError(f"only {figures['samples']} output samples were taken after reset")
    return figures


def execute(command, folder, log_name):
    """Run one tool, keep its output in the folder, and fail on a non-zero exit."""
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        for line in (result.stdout + result.stderr).splitlines()[-20:]:
            say(line)
        raise OSError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {folder / log_name}")
    return result.stdout


def checking_bench(folder):
    for source in (RTL, MODEL, CHECKING):
        if not source.is_file():
            raise OSError(f"missing source {source}")
    build = folder / "verilator"
    execute(["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "1",
             "--timescale", "1ns/1ps", "--top-module", "tb_phase_gen",
             "-Mdir", build, "-o", "tb_phase_gen", CHECKING, RTL, MODEL],
            folder, "verilator_build.log")
    text = execute([build / "tb_phase_gen"], folder, "tb_phase_gen.log")
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:20]:
        say(line)
    return read_checking(text)


def reset_test(folder):
    for source in (RTL, RESET):
        if not source.is_file():
            raise OSError(f"missing source {source}")
    image = folder / "tb_reset.vvp"

    # The testbench goes first so that its timescale also covers the RTL.
    execute(["iverilog", "-g2012", "-o", image, RESET, RTL], folder, "iverilog_build.log")
    text = execute(["vvp", "-n", image], folder, "tb_reset.log")
    return read_reset(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    checking = checking_bench(folder)
    reset = reset_test(folder)

    print(f"failures = {checking['failures']}")
    print(f"periods_checked = {checking['periods_checked']}")
    for cycles in (6, 8, 10, 12):
        print(f"fc_width{cycles}_hz = {checking[f'fc_width{cycles}_hz']:.3f}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    run(main, "logic")
