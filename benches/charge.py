#!/usr/bin/env python3
"""Charge per phase 1 of the first integrator, drawn against schematic, and its leak a period."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.spice import SimulationError, run_deck  # noqa: E402

PERIOD = 40e-6
SAMPLE_AT = 30e-6
DRIVE = 0.01
START = 0.03
STEP_PERIODS = 3
LEAK_PERIODS = 12
SUBCKT = re.compile(r"(?ims)^\.subckt\s+tsc_int1\b.*?^\.ends\b[^\n]*\n?")
GM = re.compile(r"(?im)^x\S*\s.*\btsc_gm\b")
OWN_CELLS = ["tsc_gm", "tsc_buf", "tsc_dump", "tsc_dac", "tsc_bias", "tsc_clk"]

BENCH = """
* supply, reference, clock and the default trim word of the whole-biquad benches
.include "{sources}"

x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
x_bias imaster icm vbn vcm vdd 0 tsc_bias
x_clk phi1 phi2 p1 p1b p2 p2b vdd 0 tsc_clk

* held states pinned, so the integrator alone is measured
* v1 is pinned by its own source at the operating point's vcm, because the hold buffer drives it in
* phase 2 and would pull the macro's weak vcm node through a source tied to it.
.param vic=0.95
vv1 v1 0 {{vic}}
vin in v1 {drive:.9g}
vv2 v2 vcm 0
xdut in u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd 0 tsc_int1
.ic v(u1)={{vic+{start:.9g}}}

.control
set num_threads=1
op
let vc = v(vcm)
alterparam vic = $&vc
reset
save v(u1) v(v1)
tran 1u {stop:.9g} 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata states.txt v(u1) v(v1)
.endc
.end
"""


def simulate(folder, header, cells, drive, start, periods):
    deck = f"* tsc_int1 charge bench\n{header}\n{cells}\n" + BENCH.format(sources=ROOT / "benches" / "sources.sp", drive=drive, start=start, stop=periods * PERIOD)
    run_deck(folder, deck, "states.txt")
    table = np.loadtxt(folder / "states.txt", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 10:
        raise SimulationError(f"{folder / 'states.txt'} is not a table of time, v(u1) and v(v1)")
    instants = np.arange(periods) * PERIOD + SAMPLE_AT
    if table[-1, 0] < instants[-1]:
        raise SimulationError(f"{folder / 'states.txt'} ends before the last sample")
    return np.interp(instants, table[:, 0], table[:, 1] - table[:, 2])


def measure(folder, header, cells):
    """Step of U1 per phase 1 for 10 mV in, and the share of U1's deviation lost a period."""
    rising = simulate(folder / "step_up", header, cells, DRIVE, 0.0, STEP_PERIODS)
    falling = simulate(folder / "step_down", header, cells, -DRIVE, 0.0, STEP_PERIODS)
    step = (np.diff(rising) - np.diff(falling)).mean() / 2

    high = simulate(folder / "leak_high", header, cells, 0.0, START, LEAK_PERIODS)
    low = simulate(folder / "leak_low", header, cells, 0.0, -START, LEAK_PERIODS)
    deviation = (high - low) / 2
    if deviation[1] <= 0 or deviation[-1] <= 0:
        raise SimulationError("the integrator lost its initial deviation; no leak can be read")
    leak = 1 - (deviation[-1] / deviation[1]) ** (1 / (LEAK_PERIODS - 2))
    return step, leak


def main():
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"charge: the environment lacks {missing}", file=sys.stderr)
        return 2

    header = header_path.read_text()
    netlist = netlist_path.read_text()

    # The analog configuration's netlist holds only the extracted tsc_int1, so the fixture's cells
    # and the schematic's leaves come from cells/ wherever the netlist lacks them.
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    own = "".join(f'.include "{ROOT / "cells" / name}.spice"\n' for name in OWN_CELLS if name not in defined)
    found = SUBCKT.search(netlist)
    drawn = found is not None and not GM.search(found.group(0))
    (folder / "leaf_cells.spice").write_text(own + SUBCKT.sub("", netlist))
    schematic = f'.include "{folder / "leaf_cells.spice"}"\n.include "{ROOT / "cells" / "tsc_int1.spice"}"'

    try:
        step, leak = measure(folder / "schematic", header, schematic)
        print(f"step_schematic_mv = {step * 1e3:.6g}")
        print(f"leak_per_period = {leak:.6g}")
        if not drawn:
            print("charge: the netlist holds no drawn tsc_int1, so there is nothing to compare "
                  "with the schematic yet", file=sys.stderr)
            return 1
        drawn_step, drawn_leak = measure(folder / "drawn", header, f'{own}.include "{netlist_path}"')
    except SimulationError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1

    print(f"step_drawn_mv = {drawn_step * 1e3:.6g}")
    print(f"leak_drawn_per_period = {drawn_leak:.6g}")
    print(f"error_pct = {100 * (drawn_step / step - 1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
