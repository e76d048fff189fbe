#!/usr/bin/env python3
"""Trim on mismatch samples at the slow and fast corners; prints a table for doc/corner_mismatch.md."""

import argparse
import re
import statistics
import sys

from outside import ROOT, configuration, describe_commit, simulate

sys.path.insert(0, str(ROOT))
from godtsc.trim import DEFAULT_CODE  # noqa: E402

CORNERS = ("ss_cold", "ff_hot")
FIGURES = ("trim_code", "fc_error_pct", "q", "centre_gain_db", "fc_untrimmed_error_pct", "bracket_step_pct")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
ROW = f"""
[[spec]]
name = "fc_trimmed_corner_mismatch"
figure = "trim.fc_error_pct"
min = -1.0
max = 1.0
unit = "%"
samples = {{samples}}
corners = ["{'", "'.join(CORNERS)}"]
reason = "mismatch at the ends of the trim range"
"""


def parse(folder):
    """Figures of every sample, by corner, from the command logs of the run."""
    found = {}
    for log in sorted(folder.glob("run/spec/trim/*_sample_*/command.log")):
        match = SAMPLE.match(log.parent.name)
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            name, _, value = line.partition(" = ")
            if name.strip() in FIGURES:
                values[name.strip()] = float(value)
        found.setdefault(match.group(1), {})[int(match.group(2))] = values
    return found


def verdict(figures):
    if set(FIGURES) - set(figures):
        return "failed: no figures"
    missed = [name for name, bad in (("fc", abs(figures["fc_error_pct"]) > 1.0),
                                     ("Q", not 1.8 <= figures["q"] <= 2.2),
                                     ("gain", abs(figures["centre_gain_db"]) > 1.0),
                                     ("step", figures["bracket_step_pct"] > 1.5)) if bad]
    return "missed: " + ", ".join(missed) if missed else "met"


def table(results, title, run):
    lines = [f"## {title}", "", run, "",
             f"| Corner | Sample | Code | fc after trim (%) | Q | Centre gain (dB) | fc at code {DEFAULT_CODE} (%) | "
             "Bracketing step (%) | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        samples = results.get(corner, {})
        for sample in sorted(samples):
            figures = samples[sample]
            if set(FIGURES) - set(figures):
                lines.append(f"| {corner} | {sample} | | | | | | | {verdict(figures)} |")
                continue
            lines.append(f"| {corner} | {sample} | {figures['trim_code']:.0f} | {figures['fc_error_pct']:+.3f} | "
                         f"{figures['q']:.3f} | {figures['centre_gain_db']:+.3f} | "
                         f"{figures['fc_untrimmed_error_pct']:+.3f} | {figures['bracket_step_pct']:.3f} | "
                         f"{verdict(figures)} |")
        spread = [figures["fc_untrimmed_error_pct"] for figures in samples.values() if "fc_untrimmed_error_pct" in figures]
        if len(spread) > 1:
            lines.append(f"| {corner} | sigma of fc at code {DEFAULT_CODE} | | | | | {statistics.stdev(spread):.3f} | | |")
        trimmed = [figures["fc_error_pct"] for figures in samples.values() if "fc_error_pct" in figures]
        if trimmed:
            worst = max(trimmed, key=abs)
            lines.append(f"| {corner} | worst fc after trim | | {worst:+.3f} | | | | | |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--drawn", action="store_true", help="with the drawn blocks extracted")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    kind = "drawn" if arguments.drawn else "schematic"
    description = ("the drawn blocks extracted, with their fingers merged" if arguments.drawn
                   else "every level as its schematic")
    text = configuration("trim on mismatch samples at the slow and fast corners, outside sign-off", "trim",
                         "python3 benches/trim.py", arguments.drawn, ROW.format(samples=arguments.samples))
    folder = ROOT / "build" / "corner_mismatch" / kind
    output, code = simulate(folder, text, "trim",
                            ["--corner", ",".join(CORNERS), "--samples", str(arguments.samples), "-j", str(arguments.jobs)])
    results = parse(folder)
    counted = sum(len(samples) for samples in results.values())

    # signoff sim exits 1 when a sample misses the row, which the table records
    if code not in (0, 1) or counted != arguments.samples * len(CORNERS):
        print(output[-3000:], file=sys.stderr)
        print(f"corner_mismatch: signoff sim exited with {code} and left figures for {counted} samples", file=sys.stderr)
        return 1

    run = (f"`make corner-mismatch{'-drawn' if arguments.drawn else ''}` on commit {describe_commit()}: the trim bench "
           f"on {arguments.samples} mismatch samples at each corner, {description}.")
    title = "With the drawn blocks extracted" if arguments.drawn else "With every block as its schematic"
    print(table(results, title, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
