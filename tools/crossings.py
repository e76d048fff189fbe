#!/usr/bin/env python3
"""Shortest block benches at the crossings of the supply, temperature and RC ranges (doc/crossings.md)."""

import argparse
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "godtsc.toml"
LIMITS = ROOT / "signoff" / "godtsc.limits.toml"
FOLDER = Path("build/crossings")
TABLE = ROOT / "doc" / "crossings.md"
REFERENCES = ("tt", "ss_cold", "ff_hot")

CROSSINGS = [
    {"name": "ss_cold_vhigh", "process": "ss", "vdd": 1.98, "temp": 0, "res": "high", "cap": "high",
     "words": "ss, 0 C, 1.98 V, high R and C"},
    {"name": "ff_hot_vlow", "process": "ff", "vdd": 1.62, "temp": 70, "res": "low", "cap": "low",
     "words": "ff, 70 C, 1.62 V, low R and C"},
    {"name": "ss_cold_rclow", "process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low",
     "words": "ss, 0 C, 1.62 V, low R and C"},
    {"name": "ff_hot_rchigh", "process": "ff", "vdd": 1.98, "temp": 70, "res": "high", "cap": "high",
     "words": "ff, 70 C, 1.98 V, high R and C"},
]

# the project's benches that are run, and the short deck of the second integrator
BENCHES = ("gm_dc", "stability", "charge", "dac")
EXTRA_BENCHES = [{"name": "int2", "deck": "benches/int2.sp"}]

# files that the runs read, named when they differ from the commit
USED_FILES = ("cells", "benches/gm_dc.sp", "benches/stability.sp", "benches/charge.py", "benches/int2.sp", "benches/dac.sp",
              "benches/sources.sp", "godtsc/spice.py", "tools/crossings.py", "signoff/godtsc.toml",
              "signoff/godtsc.limits.toml")

BUFFER_LOOPS = ("pm_int1_open_deg", "pm_int2_open_deg", "pm_int1_closed_deg", "pm_int2_closed_deg",
                "pm_track_open_deg", "pm_track_closed_deg", "pm_out_deg")
DUMP_LOOPS = ("pm_dump1_steer_deg", "pm_dump2_steer_deg", "pm_dump1_alone_deg", "pm_dump2_alone_deg")
LEAK_LIMIT = 0.002
MARGIN_LIMIT = 60.0

# trim DAC and vcm, against the rows dac_step, dac_span, dac_monotonic, vcm_window and vcm_window_high
DAC_LIMITS = (("dac_step_max_pct", "max", 2.3, "dac_step row"), ("dac_span", "min", 1.78, "dac_span row"),
              ("dac_monotonic", "min", 1.0, "dac_monotonic row"), ("vcm_min_v", "min", 0.9, "vcm_window row"),
              ("vcm_max_v", "max", 1.0, "vcm_window_high row"))

# charge.py prints the schematic figures, then exits 1, because this configuration takes tsc_int1 as its schematic
CHARGE_NO_LAYOUT = "the netlist holds no drawn tsc_int1"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\s*$",
                    re.MULTILINE | re.IGNORECASE)


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table_lines(header, entries):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return lines + [""]


def write_config(path):
    """A configuration of its own: the three corners, the four crossings and the benches, no rows."""
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    benches = {bench["name"]: bench for bench in project["bench"]}
    wanted = set(BENCHES) | {project["library"]["bench"]}
    missing = wanted - set(benches)
    if missing:
        raise SystemExit(f"crossings: {CONFIG} lacks the benches {sorted(missing)}")

    lines = ["# crossing corners of the godtsc blocks, written by tools/crossings.py", "",
             f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""]
    lines += table_lines("[models]", {"no_liberty": limits["models"]["no_liberty"]})
    # the drawn cells join the leaf cells as their schematics, since the crossings judge the schematic
    library = dict(project["library"])
    library["cells"] = library["cells"] + [cell["name"] for cell in project.get("cell", [])]
    lines += table_lines("[library]", library)
    lines += table_lines("[spice]", project.get("spice", {}))
    corners = [corner for corner in limits["corner"] if corner["name"] in REFERENCES]
    if [corner["name"] for corner in corners] != list(REFERENCES):
        raise SystemExit(f"crossings: {LIMITS} lacks one of the corners {REFERENCES}")
    for corner in corners + [{key: value for key, value in crossing.items() if key != "words"} for crossing in CROSSINGS]:
        lines += table_lines("[[corner]]", corner)
    for name in sorted(wanted, key=lambda bench: (bench not in BENCHES, bench)):
        lines += table_lines("[[bench]]", benches[name])
    for bench in EXTRA_BENCHES:
        lines += table_lines("[[bench]]", bench)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, check=True)


def run_bench(config, bench, jobs):
    corners = ",".join(list(REFERENCES) + [crossing["name"] for crossing in CROSSINGS])
    out = FOLDER / "runs" / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corners, "--out", str(out), "-j", str(jobs)]
    print("crossings:", " ".join(command), flush=True)
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(finished.stdout + finished.stderr)
    # charge exits 1 by design until tsc_int1 is drawn; read_figures checks its reason
    failed = finished.returncode != 0 and bench != "charge"
    return ROOT / out / "spec" / bench, f"signoff sim exited with {finished.returncode}; see {out / 'sim.log'}" if failed else None


def read_figures(folder, bench, corner):
    """Figures of one run, or the reason there are none."""
    run = folder / corner
    if bench == "charge":
        log = run / "command.log"
        if not log.is_file():
            return {}, f"{log} is missing"
        text = log.read_text(errors="replace")
        figures = {name: float(value) for name, value in FIGURE.findall(text)}
        if CHARGE_NO_LAYOUT not in text:
            return figures, "charge.py ended without its note on the missing layout; read command.log"
        return figures, None
    log = run / "run.log"
    if not log.is_file():
        return {}, f"{log} is missing"
    text = log.read_text(errors="replace")
    if re.search(r"^\s*error\b|simulation\(s\) aborted|timestep too small", text, re.IGNORECASE | re.MULTILINE):
        return {}, f"ngspice reported an error in {log}"
    return {name: float(value) for name, value in FIGURE.findall(text)}, None


def number(value):
    return f"{value:.5g}"


def outside(value, limit):
    return f"; {100 * abs(value / limit - 1):.2g}% outside" if limit else ""


def judge_span(value, references, unit=""):
    low, high = min(references), max(references)
    against = f"within {number(low)} to {number(high)}{unit}, the span of tt, ss_cold and ff_hot ({100 * (value / references[0] - 1):+.1f}% from tt)"
    if value < low:
        return False, against + outside(value, low)
    if value > high:
        return False, against + outside(value, high)
    return True, against


def judge_min(value, limit, words):
    against = f"at least {number(limit)} ({words})"
    return (True, against) if value >= limit else (False, against + outside(value, limit))


def judge_max(value, limit, words):
    against = f"at most {number(limit)} ({words})"
    return (True, against) if value <= limit else (False, against + outside(value, limit))


def rows_for(results):
    """Rows of the table: block, crossing, bench, figure, value, met, against."""
    rows = []
    errors = []

    def reference(bench, figure):
        values = []
        for corner in REFERENCES:
            figures = results[bench].get(corner, {})
            if figure not in figures:
                errors.append(f"{bench} at {corner} gave no {figure}")
                return None
            values.append(figures[figure])
        return values

    def add(block, crossing, bench, figure, judge):
        figures = results[bench].get(crossing, {})
        if figure not in figures:
            rows.append((block, crossing, bench, figure, None, False, "not measured"))
            return
        value = figures[figure]
        met, against = judge(value)
        rows.append((block, crossing, bench, figure, value, met, against))

    for crossing in (item["name"] for item in CROSSINGS):
        # transconductor finger
        for figure in ("gm_us", "gm_ratio_nf4"):
            span = reference("gm_dc", figure)
            if span:
                add("tsc_gm", crossing, "gm_dc", figure, lambda value, span=span: judge_span(value, span))
        for figure in ("gm_gds", "gm_headroom_min"):
            span = reference("gm_dc", figure)
            if span:
                add("tsc_gm", crossing, "gm_dc", figure, lambda value, span=span: judge_min(value, min(span), "least of tt, ss_cold and ff_hot"))
        span = reference("gm_dc", "gm_headroom_max")
        if span:
            add("tsc_gm", crossing, "gm_dc", "gm_headroom_max", lambda value, span=span: judge_max(value, max(span), "greatest of tt, ss_cold and ff_hot"))

        # buffers and dump loads, each loop
        for block, loops in (("tsc_buf", BUFFER_LOOPS), ("tsc_dump", DUMP_LOOPS)):
            for loop in loops:
                add(block, crossing, "stability", loop, lambda value: judge_min(value, MARGIN_LIMIT, "buffer_stability row"))

        # integrators
        for block, bench, step in (("tsc_int1", "charge", "step_schematic_mv"), ("tsc_int2", "int2", "step_mv")):
            span = reference(bench, step)
            if span:
                add(block, crossing, bench, step, lambda value, span=span: judge_span(value, span, " mV"))
            add(block, crossing, bench, "leak_per_period", lambda value: judge_max(value, LEAK_LIMIT, "leak budget"))

        # trim DAC and the vcm it feeds
        for figure, kind, limit, words in DAC_LIMITS:
            judge = judge_max if kind == "max" else judge_min
            add("tsc_dac", crossing, "dac", figure, lambda value, judge=judge, limit=limit, words=words: judge(value, limit, words))
    return rows, list(dict.fromkeys(errors))


def commit_words():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *USED_FILES],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in changed if line.strip())
    if not head:
        return "an unknown commit"
    if not changed:
        return f"commit {head}"
    return f"commit {head} with uncommitted changes in {', '.join(changed)}"


def write_table(rows, references, errors, failures, commit, seconds, processor):
    words = {crossing["name"]: crossing["words"] for crossing in CROSSINGS}
    lines = [
        "<!-- generated by tools/crossings.py (make crossings); do not edit -->",
        "# Block benches at the crossings of the ranges",
        "",
        f"These runs are from the schematic (transistors with junction areas, and the wire loads that the cells estimate), made by "
        f"`make crossings` on {commit} in {seconds / 60:.1f} minutes of wall time and {processor / 60:.1f} minutes of "
        f"processor time. They are outside CI. Each block's "
        f"shortest bench ran at the four crossings below and at tt, ss_cold and ff_hot for reference. "
        f"tsc_int1's figures are the schematic half of the charge bench, which then exits non-zero because "
        f"tsc_int1 is taken as its schematic there. tsc_int2 runs the int2 deck, and tsc_dac the DAC bench.",
        "",
        "| Crossing | Process | Temperature | Supply | R and C |",
        "|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['temp']} C | {crossing['vdd']} V | {crossing['res']} |")
    lines += ["", "## Reference corners", "", "| Bench | Figure | tt | ss_cold | ff_hot |", "|---|---|---|---|---|"]
    for (bench, figure), values in references.items():
        cells = " | ".join("" if value is None else number(value) for value in values)
        lines.append(f"| {bench} | {figure} | {cells} |")
    lines += ["", "## Crossings", "", "| Block | Crossing | Bench | Figure | Value | Result |", "|---|---|---|---|---|---|"]
    for block, crossing, bench, figure, value, met, against in rows:
        if value is None:
            lines.append(f"| {block} | {crossing} | {bench} | {figure} | | not measured |")
        else:
            lines.append(f"| {block} | {crossing} | {bench} | {figure} | {number(value)} | {'met' if met else 'missed'}, {against} |")
    missed = [row for row in rows if not row[5]]
    lines += [""]
    if missed or errors or failures:
        lines.append(f"{len(missed)} of {len(rows)} entries were missed or not measured.")
        lines += [f"- {item}" for item in errors + failures]
    else:
        lines.append(f"All {len(rows)} entries were met.")
    lines.append("")
    TABLE.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    started = time.time()

    config = FOLDER / "crossings.toml"
    write_config(ROOT / config)

    results = {}
    failures = []
    for bench in list(BENCHES) + [bench["name"] for bench in EXTRA_BENCHES]:
        folder, problem = run_bench(config, bench, arguments.jobs)
        if problem:
            failures.append(f"{bench}: {problem}")
        results[bench] = {}
        for corner in list(REFERENCES) + [crossing["name"] for crossing in CROSSINGS]:
            figures, problem = read_figures(folder, bench, corner)
            results[bench][corner] = figures
            if problem:
                failures.append(f"{bench} at {corner}: {problem}")

    rows, errors = rows_for(results)
    reference_figures = [("gm_dc", "gm_us"), ("gm_dc", "gm_gds"), ("gm_dc", "gm_ratio_nf4"), ("gm_dc", "gm_headroom_min"),
                         ("gm_dc", "gm_headroom_max"), ("stability", "phase_margin_deg"),
                         *[("stability", loop) for loop in DUMP_LOOPS],
                         ("charge", "step_schematic_mv"), ("charge", "leak_per_period"), ("int2", "step_mv"), ("int2", "leak_per_period"),
                         *[("dac", figure) for figure, *_ in DAC_LIMITS]]
    references = {key: [results[key[0]].get(corner, {}).get(key[1]) for corner in REFERENCES] for key in reference_figures}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_table(rows, references, errors, failures, commit_words(), time.time() - started, used.ru_utime + used.ru_stime)

    missed = [row for row in rows if not row[5]]
    for block, crossing, bench, figure, value, met, against in missed:
        print(f"crossings: {block} at {crossing}: {figure} = {value} missed ({against})")
    for problem in errors + failures:
        print(f"crossings: {problem}", file=sys.stderr)
    print(f"crossings: {len(rows) - len(missed)} of {len(rows)} met; wrote {TABLE.relative_to(ROOT)}")
    return 1 if missed or errors or failures else 0


if __name__ == "__main__":
    sys.exit(main())
