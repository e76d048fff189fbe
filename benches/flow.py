#!/usr/bin/env python3
"""tsc_phase_gen through the kit's stock OpenROAD flow, then timed at both ends of the range."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.command import run, say  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "corner_slack.tcl"
RTL = ROOT / "rtl" / "tsc_phase_gen.sv"

DESIGN = "sky130hd/tsc_phase_gen/base"
CORNERS = {"slow": ("slow_cold", "slow_hot"), "fast": ("fast_cold", "fast_hot")}


class FlowError(ValueError):
    """A flow step that failed, or a report that lacks a figure or holds a garbled one."""


def route_violations(report, metrics):
    """DRC violations left by detailed routing, which its report and its metrics must agree on,
    plus the nets that still break the antenna rule."""
    if not report.is_file():
        raise FlowError(f"missing routing report {report}")
    if not metrics.is_file():
        raise FlowError(f"missing routing metrics {metrics}")
    listed = sum(1 for line in report.read_text().splitlines() if line.strip().startswith("violation type:"))
    try:
        figures = json.loads(metrics.read_text())
        counted = figures["detailedroute__route__drc_errors"]
        antenna = figures["detailedroute__antenna__violating__nets"]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"no DRC or antenna count in {metrics}: {error}") from None
    if not isinstance(counted, int) or counted != listed:
        raise FlowError(f"routing metrics give {counted} violations and its report lists {listed}")
    if not isinstance(antenna, int) or antenna < 0:
        raise FlowError(f"unreadable antenna count {antenna} in {metrics}")
    return listed + antenna


def read_slacks(text, flops):
    """Setup and hold slack of every corner, in ns, from the timing script's output.

    The script must have found every flop of the routed netlist on clk, so that no slack is
    left unbounded by a clock that reaches nothing.
    """
    slacks = {}
    registers = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("registers", "clocked_registers"):
            registers[words[0]] = int(words[1])
        if len(words) == 5 and words[0] == "slack":
            key = (words[1], words[2])
            if key in slacks:
                raise FlowError(f"slack of {words[1]} {words[2]} printed twice")
            try:
                least, worst = float(words[3]), float(words[4])
            except ValueError:
                raise FlowError(f"unreadable slack in '{line}'") from None
            if not (math.isfinite(least) and math.isfinite(worst)):
                raise FlowError(f"slack of {words[1]} {words[2]} is not finite")
            if abs(least - worst) > 0.001:
                raise FlowError(f"slack of {words[1]} {words[2]} is {least} on its paths and {worst} as the timer's worst")
            slacks[key] = least

    if flops < 1 or registers.get("registers") != flops or registers.get("clocked_registers") != flops:
        raise FlowError(f"expected {flops} registers on clk, found {registers}")
    for names in CORNERS.values():
        for corner in names:
            for check in ("setup", "hold"):
                if (corner, check) not in slacks:
                    raise FlowError(f"no {check} slack at {corner}")
    return slacks


def worst_by_side(slacks):
    """Least setup or hold slack over the libraries of each side of the range."""
    return {side: min(slacks[(corner, check)] for corner in names for check in ("setup", "hold"))
            for side, names in CORNERS.items()}


def execute(command, folder, log_name, environment):
    """Run one tool, keep its output in the folder, and fail on a non-zero exit."""
    with open(folder / log_name, "w") as log:
        result = subprocess.run([str(part) for part in command], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, text=True)
    text = (folder / log_name).read_text()
    if result.returncode != 0:
        for line in text.splitlines()[-20:]:
            say(line)
        raise OSError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {folder / log_name}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in (CONFIG, SDC, TIMING, RTL):
        if not source.is_file():
            raise OSError(f"missing source {source}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise OSError("FLOW_HOME does not point at the stock flow")
    if not os.environ.get("PDK_ROOT"):
        raise OSError("PDK_ROOT is not set")

    # Fresh work area
    # A folder left from an earlier run would let make skip steps, so the flow starts clean.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()

    # Stock flow, one job and one thread
    environment = dict(os.environ, WORK_HOME=str(work), NUM_CORES="1")
    execute(["make", "-C", flow_home, "-j", "1", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             "NUM_CORES=1", "finish"], folder, "flow.log", environment)

    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v", "1_2_yosys.v"):
        if not (results / name).is_file():
            raise OSError(f"the flow left no {name}")

    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    # Timing at the four libraries
    environment.update(RESULTS_DIR=str(results), PHASE_GEN_SDC=str(SDC),
                       LIBERTY_DIR=str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"))
    text = execute(["openroad", "-no_init", "-threads", "1", "-exit", TIMING], folder, "timing.log", environment)
    flops = len(re.findall(r"^\s*sky130_fd_sc_hd__df\w+\s", (results / "6_final.v").read_text(), re.MULTILINE))
    slacks = read_slacks(text, flops)
    worst = worst_by_side(slacks)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    for side, names in CORNERS.items():
        for corner in names:
            for check in ("setup", "hold"):
                print(f"{check}_{corner}_ns = {slacks[(corner, check)]:.4f}")
        print(f"slack_{side}_ns = {worst[side]:.4f}")
    print(f"processor_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    run(main, "flow")
