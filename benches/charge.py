#!/usr/bin/env python3
"""Charge per phase 1 of an integrator (tsc_int1 unless named), drawn against schematic, and its leak a period."""

import os
import re
import sys
from dataclasses import dataclass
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
GM = re.compile(r"(?im)^x\S*\s.*\btsc_gm\b")
OWN_CELLS = ["tsc_gm", "tsc_buf", "tsc_dump", "tsc_dac", "tsc_bias", "tsc_clk"]


@dataclass(frozen=True)
class Fixture:
    """An integrator in the bench: its integrating node, the held state it is read against, and its lines."""

    cell: str
    state: str
    pin: str
    lines: str


FIXTURES = {
    "tsc_int1": Fixture("tsc_int1", "u1", "v1", """\
* v1 is pinned by its own source at the operating point's vcm, because the hold buffer drives it in
* phase 2 and would pull the macro's weak vcm node through a source tied to it.
.param vic=0.95
vv1 v1 0 {{vic}}
vin in v1 {drive:.9g}
vv2 v2 vcm 0
xdut in u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd 0 tsc_int1
"""),
    "tsc_int2": Fixture("tsc_int2", "u2", "v2", """\
* v2 is pinned by its own source at the operating point's vcm, as v1 is in the first integrator's
* bench. The input hangs on vcm but feeds gates only.
.param vic=0.95
vv2 v2 0 {{vic}}
vin v1 vcm {drive:.9g}
xdut u2 v2 v1 vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2
"""),
}

BENCH = """
* supply, reference, clock and the default trim word of the whole-biquad benches
.include "{sources}"

x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
x_bias imaster icm vbn vcm vdd 0 tsc_bias
x_clk phi1 phi2 p1 p1b p2 p2b vdd 0 tsc_clk

* held states pinned, so the integrator alone is measured
{fixture}.ic v({state})={{vic+{start:.9g}}}

.control
set num_threads=1
op
let vc = v(vcm)
alterparam vic = $&vc
reset
save v({state}) v({pin})
tran 1u {stop:.9g} 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata states.txt v({state}) v({pin})
.endc
.end
"""


def fixture(arguments):
    """The fixture of the cell named on the command line, tsc_int1 when none is."""
    if len(arguments) > 1:
        raise ValueError(f"give at most one cell, not {len(arguments)}")
    cell = arguments[0] if arguments else "tsc_int1"
    if cell not in FIXTURES:
        raise ValueError(f"no charge fixture for {cell!r} (known: {', '.join(FIXTURES)})")
    return FIXTURES[cell]


def deck(bench, header, cells, drive, start, periods):
    lines = bench.lines.format(drive=drive)
    body = BENCH.format(sources=ROOT / "benches" / "sources.sp", fixture=lines, state=bench.state, pin=bench.pin,
                        start=start, stop=periods * PERIOD)
    return f"* {bench.cell} charge bench\n{header}\n{cells}\n" + body


def samples(path, bench, periods):
    """The integrating node against its pinned state, 30 us into each period."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path} cannot be read: {error}") from error
    if table.shape[1] != 3 or table.shape[0] < 10:
        raise SimulationError(f"{path} is not a table of time, v({bench.state}) and v({bench.pin})")
    instants = np.arange(periods) * PERIOD + SAMPLE_AT
    if table[-1, 0] < instants[-1]:
        raise SimulationError(f"{path} ends before the last sample")
    return np.interp(instants, table[:, 0], table[:, 1] - table[:, 2])


def step(rising, falling):
    """Mean change a period of the rising run less the falling one, halved, so offsets cancel."""
    return (np.diff(rising) - np.diff(falling)).mean() / 2


def leak(high, low):
    """Share of the deviation lost a period, from the second sample to the last."""
    deviation = (high - low) / 2
    if deviation[1] <= 0 or deviation[-1] <= 0:
        raise SimulationError("the integrator lost its initial deviation; no leak can be read")
    return 1 - (deviation[-1] / deviation[1]) ** (1 / (len(deviation) - 2))


def simulate(folder, bench, header, cells, drive, start, periods):
    run_deck(folder, deck(bench, header, cells, drive, start, periods), "states.txt")
    return samples(folder / "states.txt", bench, periods)


def measure(folder, bench, header, cells):
    """Step of the integrating node per phase 1 for 10 mV in, and the share of its deviation lost a period."""
    rising = simulate(folder / "step_up", bench, header, cells, DRIVE, 0.0, STEP_PERIODS)
    falling = simulate(folder / "step_down", bench, header, cells, -DRIVE, 0.0, STEP_PERIODS)
    high = simulate(folder / "leak_high", bench, header, cells, 0.0, START, LEAK_PERIODS)
    low = simulate(folder / "leak_low", bench, header, cells, 0.0, -START, LEAK_PERIODS)
    return step(rising, falling), leak(high, low)


def main(arguments):
    try:
        bench = fixture(arguments)
    except ValueError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 2
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"charge: the environment lacks {missing}", file=sys.stderr)
        return 2

    header = header_path.read_text()
    netlist = netlist_path.read_text()

    # A block configuration's netlist holds only the extracted integrator, so the fixture's cells
    # and the schematic's leaves come from cells/ wherever the netlist lacks them.
    subckt = re.compile(rf"(?ims)^\.subckt\s+{bench.cell}\b.*?^\.ends\b[^\n]*\n?")
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    own = "".join(f'.include "{ROOT / "cells" / name}.spice"\n' for name in OWN_CELLS if name not in defined)
    found = subckt.search(netlist)
    drawn = found is not None and not GM.search(found.group(0))
    (folder / "leaf_cells.spice").write_text(own + subckt.sub("", netlist))
    schematic = f'.include "{folder / "leaf_cells.spice"}"\n.include "{ROOT / "cells" / bench.cell}.spice"'

    try:
        schematic_step, schematic_leak = measure(folder / "schematic", bench, header, schematic)
        print(f"step_schematic_mv = {schematic_step * 1e3:.6g}")
        print(f"leak_per_period = {schematic_leak:.6g}")
        if not drawn:
            print(f"charge: the netlist holds no drawn {bench.cell}, so there is nothing to compare "
                  "with the schematic yet", file=sys.stderr)
            return 1
        drawn_step, drawn_leak = measure(folder / "drawn", bench, header, f'{own}.include "{netlist_path}"')
    except SimulationError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1

    print(f"step_drawn_mv = {drawn_step * 1e3:.6g}")
    print(f"leak_drawn_per_period = {drawn_leak:.6g}")
    print(f"error_pct = {100 * (drawn_step / schematic_step - 1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
