#!/usr/bin/env python3
"""Sweep the sky130 core devices in ngspice and write gm/ID tables to build/gmid/<device>.csv."""

import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8, 12, 16, 20]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8, 12, 16, 20]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8, 12, 16, 20]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8, 12, 16, 20]),
}
WIDTHS = [0.42, 1.0, 4.0]
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS = [0.1, 0.3, 0.5, 0.7, 0.9]
QUANTITIES = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cdd"]
TEMP = 27
SEED = 1

START_UP = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def model_lines(process="tt", cap="nom"):
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", "parameters_res_nom", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_capacitors"):
        lines.append(f".include {KIT / (name + '.spice')}")
    return lines


def junctions(width):
    """One finger with its own end diffusions of 0.29 um."""
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def deck(device, polarity, lengths, data):
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep of {device}", *model_lines(), f".option seed={SEED}", f".temp {TEMP}",
             f"vg g 0 0", f"vd d 0 {sign * VDS[0]}"]
    names = []
    for i, length in enumerate(lengths):
        for j, width in enumerate(WIDTHS):
            name = f"xm{i}_{j}"
            names.append((name, length, width))
            lines.append(f"{name} d g 0 0 sky130_fd_pr__{device} l={length} w={width} nf=1 {junctions(width)}")
    saves = [f"@m.{name}.msky130_fd_pr__{device}[{q}]" for name, _, _ in names for q in QUANTITIES]
    vgs_end = sign * VGS_MAX
    vds_end = sign * VDS[-1]
    vds_step = sign * (VDS[1] - VDS[0])
    lines += [".control", "set num_threads=1", "save v(g) v(d) " + " ".join(saves),
              f"dc vg 0 {vgs_end} {sign * VGS_STEP} vd {sign * VDS[0]} {vds_end} {vds_step}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"wrdata {data} v(g) v(d) " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep(device, polarity, lengths, work):
    data = work / f"{device}.txt"
    text, names = deck(device, polarity, lengths, data)
    path = work / f"{device}.sp"
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(work))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=work, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or not data.exists() or "rror" in log:
        sys.exit(f"ngspice failed on {device}:\n{log[-2000:]}")
    table = np.loadtxt(data, skiprows=1)
    expected = len(VDS) * (round(VGS_MAX / VGS_STEP) + 1)
    if table.ndim != 2 or table.shape[0] != expected or table.shape[1] != 3 + len(names) * len(QUANTITIES):
        sys.exit(f"{device}: unexpected sweep shape {table.shape}")
    rows = []
    for k, (_, length, width) in enumerate(names):
        base = 3 + k * len(QUANTITIES)
        for line in table:
            values = dict(zip(QUANTITIES, line[base:base + len(QUANTITIES)]))
            current = abs(values["id"])
            gm = abs(values["gm"])
            rows.append([length, width, abs(line[1]), abs(line[2]), current, gm, abs(values["gds"]),
                         gm / current if current > 0 else 0.0, current / width,
                         abs(values["cgg"]), abs(values["cgs"]), abs(values["cgd"]), abs(values["cdd"])])
    return rows


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    header = ["L", "W", "Vgs", "Vds", "ID", "gm", "gds", "gm/ID", "ID/W", "Cgg", "Cgs", "Cgd", "Cdd"]
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        (work / ".spiceinit").write_text(START_UP)
        for device, (polarity, lengths) in DEVICES.items():
            rows = sweep(device, polarity, lengths, work)
            with open(OUT / f"{device}.csv", "w", newline="") as file:
                writer = csv.writer(file)
                writer.writerow(header)
                for row in rows:
                    writer.writerow([f"{value:.6g}" for value in row])
            print(f"{device}: {len(rows)} points -> {(OUT / (device + '.csv')).relative_to(ROOT)}")


if __name__ == "__main__":
    main()
