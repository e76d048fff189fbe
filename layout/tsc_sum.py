#!/usr/bin/env python3
"""tsc_sum drawn as tsc_int1's transconductor rows: the two inputs and the three-finger load about one centre."""

import sys

from common import END, INNER, BUS_PITCH, WIRE, Block, snap

block = Block("tsc_sum")
buses = block.buses

# channel of met2 buses, the sum node beside vss and away from the inputs
CHANNEL = ["vdd", "u1", "v1", "vcm", "vbn", "u_dn", "v_dn", "l_dn", "vss", "sum"]
block.channel(CHANNEL, -1.2)
PORTS = ["u1", "v1", "sum", "vcm", "vbn", "vdd", "vss"]

# mirrored about the middle, so the load and both inputs share one centroid
PATTERN = "lulvllvlul"
SIDES = {"u": {"inp": "u1", "inn": "vcm", "a": "u_dn", "b": "sum"},
         "v": {"inp": "v1", "inn": "vcm", "a": "v_dn", "b": "sum"},
         "l": {"inp": "vcm", "inn": "sum", "a": "l_dn", "b": "sum"}}
TAPS = (3, 7)

# pair stack: 1/0.5 top, then four 0.42/16 in series, inner nodes on buses over the long gates
STACK = [(1.0, [0.5]), (0.42, [16.0] * 4)]
STACK_GATES = [1.48 + END + k * (16.0 + INNER) for k in range(4)]
STACK_RIGHT = 1.48 + 2 * END + 4 * 16.0 + 3 * INNER
for k in range(1, 5):
    for j, net in enumerate(f"{side}_{half}{k}" for side in "ulv" for half in "ab"):
        buses[net] = snap(STACK_GATES[k - 1] + 0.8 + BUS_PITCH * j)
for j, side in enumerate("ulv"):
    buses[f"{side}_tail"] = snap(STACK_RIGHT + 0.7 + BUS_PITCH * j)
TAIL_X = STACK_RIGHT - (2 * END + 16.0)
WIDTH = STACK_RIGHT + 1.0 + 2 * BUS_PITCH


def ptap(y):
    return block.tap_bar(y, -0.8, WIDTH, "p", "vss")


def ntap(y):
    return block.tap_bar(y, -0.6, WIDTH, "n", "vdd")


# tails in the pattern of the pair
y = ptap(0.0)
y = block.dummy(y, TAIL_X, [(4.0, [16.0])], "n", "vss")
for index, side in enumerate(PATTERN):
    if index in TAPS:
        y = ptap(y)
    _, _, y = block.single(y, TAIL_X, [(4.0, [16.0])], "n", "vbn", ["vss", f"{side}_tail"])
y = block.dummy(y, TAIL_X, [(4.0, [16.0])], "n", "vss")
y = ptap(y)

# pair, each finger's two sides interleaved
y = block.dummy(y, 0.0, STACK, "nlvt", "vss")
for index, side in enumerate(PATTERN):
    if index in TAPS:
        y = ptap(y)
    for half in ("a", "b") if index % 2 == 0 else ("b", "a"):
        gate = SIDES[side]["inp" if half == "a" else "inn"]
        inner = [f"{side}_{half}{k}" for k in range(1, 5)]
        columns, row, y = block.single(y, 0.0, STACK, "nlvt", gate, [SIDES[side][half], None, *inner, f"{side}_tail"])
        block.rect("met1", columns[1], row - WIRE / 2, columns[2], row + WIRE / 2)
y = block.dummy(y, 0.0, STACK, "nlvt", "vss")
y = ptap(y)

# mirrors in one nwell, each side's diode beside its output
y += 1.5
well = y
MIRROR = [(1.0, [8.0] * 6)]
y = ntap(y)
y = block.dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
y = block.fingers(y, 0.0, 1.0, 8.0, 2, "p", "u_dn", "vdd", "u_dn")
y = block.fingers(y, 0.0, 1.0, 8.0, 2, "p", "u_dn", "vdd", "sum")
y = ntap(y)
y = block.fingers(y, 0.0, 1.0, 8.0, 6, "p", "l_dn", "vdd", "l_dn")
y = block.fingers(y, 0.0, 1.0, 8.0, 6, "p", "l_dn", "vdd", "sum")
y = ntap(y)
y = block.fingers(y, 0.0, 1.0, 8.0, 2, "p", "v_dn", "vdd", "v_dn")
y = block.fingers(y, 0.0, 1.0, 8.0, 2, "p", "v_dn", "vdd", "sum")
y = block.dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
y = ntap(y)
block.nwell(-0.8, well - 0.3, WIDTH + 0.2, y - 0.3)

block.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_sum.gds", PORTS)
