#!/usr/bin/env python3
"""tsc_int1 drawn as horizontal device strips beside a channel of vertical met2 buses, with Cint at the right."""

import sys

from common import CLEARANCE, END, INNER, BUS_PITCH, WIRE, Block, snap

block = Block("tsc_int1")
buses = block.buses
fingers, dummy, strip, stub, rect = block.fingers, block.dummy, block.strip, block.stub, block.rect
tap_bar, plate_contact, stack_up = block.tap_bar, block.plate_contact, block.stack_up

# channel of met2 buses, clocks far from u1, which runs beside vss
CHANNEL = ["p2b", "p2", "p1b", "p1", "vdd", "in", "vcm", "v2", "v1", "hold", "vbn", "a_dn", "b_dn", "d_mirror",
           "d_tail", "q_dn", "q_a1", "q_b1", "q_tail", "dump", "steer", "vss", "u1"]
block.channel(CHANNEL, -1.2)
PORTS = ["in", "u1", "v1", "v2", "vcm", "p1", "p1b", "p2", "p2b", "vbn", "vdd", "vss"]

# transconductor stack: 1/0.5 top, then four 0.42/16 in series
STACK = [(1.0, [0.5]), (0.42, [16.0] * 4)]
STACK_GATES = [1.48 + END + k * (16.0 + INNER) for k in range(4)]
STACK_RIGHT = 1.48 + 2 * END + 4 * 16.0 + 3 * INNER
for k in range(1, 5):
    for j, net in enumerate([f"a_a{k}", f"a_b{k}", f"b_a{k}", f"b_b{k}"]):
        buses[net] = snap(STACK_GATES[k - 1] + 0.8 + BUS_PITCH * j)
buses["a_tail"] = snap(STACK_RIGHT + 0.7)
buses["b_tail"] = snap(STACK_RIGHT + 0.7 + BUS_PITCH)
TAIL_X = STACK_RIGHT - (2 * END + 16.0)
GM = {"a": {"inp": "in", "inn": "v1"}, "b": {"inp": "vcm", "inn": "v2"}}
PATTERN = "babababab"
WIDTH = STACK_RIGHT + 1.0

y = 0.0


def ptap(y):
    return tap_bar(y, -0.8, WIDTH, "p", "vss")


def ntap(y):
    return tap_bar(y, -0.6, WIDTH, "n", "vdd")


# Tap bars stand between every few strips, so no diffusion is 15 um from a tap.

# tails of the hold buffer and the dump load
TAIL = [(4.0, [16.0] * 4)]
y = ptap(y)
y = dummy(y, 0.0, TAIL, "n", "vss", 0.61)
y = fingers(y, 0.0, 4.0, 16.0, 4, "n", "vbn", "vss", "q_tail")
y = fingers(y, 0.0, 4.0, 16.0, 4, "n", "vbn", "vss", "q_tail")
y = ptap(y)
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "q_tail")
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "d_tail")
y = ptap(y)
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "d_tail")
y = fingers(y, 0.0, 4.0, 16.0, 3, "n", "vbn", "vss", "d_tail")
y = dummy(y, 0.0, TAIL, "n", "vss", 0.61)
y = ptap(y)

# hold buffer pair
y = dummy(y, 0.0, [(1.0, [4.0] * 11)], "nlvt", "vss", 0.61)
y = fingers(y, 0.0, 1.0, 4.0, 11, "nlvt", "u1", "q_tail", "q_a1")
y = fingers(y, 0.0, 1.0, 4.0, 11, "nlvt", "hold", "q_tail", "q_b1")
y = ptap(y)
y = fingers(y, 0.0, 2.0, 0.5, 11, "nlvt", "u1", "q_a1", "q_dn")
y = fingers(y, 0.0, 2.0, 0.5, 11, "nlvt", "hold", "q_b1", "hold")
y = dummy(y, 0.0, [(2.0, [0.5] * 11)], "nlvt", "vss", 0.61)
y = ptap(y)

# dump pair
y = dummy(y, 0.0, [(1.0, [1.0] * 9)], "nlvt", "vss", 0.61)
y = fingers(y, 0.0, 1.0, 1.0, 9, "nlvt", "u1", "d_tail", "d_mirror")
y = fingers(y, 0.0, 1.0, 1.0, 9, "nlvt", "dump", "d_tail", "dump")
y = dummy(y, 0.0, [(1.0, [1.0] * 9)], "nlvt", "vss", 0.61)
y = ptap(y)

# steering and hold switches, n side
y = fingers(y, 0.0, 0.42, 0.15, 1, "nlvt", "p1", "u1", "steer")
y = fingers(y, 0.0, 0.42, 0.15, 1, "nlvt", "p1b", "dump", "steer")
u1_line = y - 1.0
y = fingers(y, 0.0, 0.42, 0.15, 1, "nlvt", "p2", "v1", "hold")
y = ptap(y)

# steering and hold switches, p side, in a well of their own beside the n side
y += 1.5
well = y
y = ntap(y)
y = fingers(y, 0.0, 0.42, 0.35, 1, "plvt", "p1b", "u1", "steer")
y = fingers(y, 0.0, 0.42, 0.35, 1, "plvt", "p1", "dump", "steer")
y = fingers(y, 0.0, 0.42, 0.35, 1, "plvt", "p2b", "v1", "hold")
y = ntap(y)
rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)
y += 1.5
y = ptap(y)

# transconductor tails in the pattern of the pair, taps after each third
y = dummy(y, TAIL_X, [(4.0, [16.0])], "n", "vss")
for index, side in enumerate(PATTERN):
    if index in (3, 6):
        y = ptap(y)
    columns, row, pad, top = strip(TAIL_X, y, [(4.0, [16.0])], "n")
    stub("vss", columns[0], row)
    stub(f"{side}_tail", columns[1], row)
    stub("vbn", *pad)
    y = top + CLEARANCE
y = dummy(y, TAIL_X, [(4.0, [16.0])], "n", "vss")
y = ptap(y)

# transconductor pair: B A B A B A B A B, each finger's two sides interleaved
y = dummy(y, 0.0, STACK, "nlvt", "vss")
for index, side in enumerate(PATTERN):
    if index in (3, 6):
        y = ptap(y)
    for half in ("a", "b") if index % 2 == 0 else ("b", "a"):
        columns, row, pad, top = strip(0.0, y, STACK, "nlvt")
        stub(f"{side}_dn" if half == "a" else "steer", columns[0], row)
        stub(GM[side]["inp" if half == "a" else "inn"], *pad)
        rect("met1", columns[1], row - WIRE / 2, columns[2], row + WIRE / 2)
        for k in range(1, 5):
            stub(f"{side}_{half}{k}", columns[k + 1], row)
        stub(f"{side}_tail", columns[6], row)
        y = top + CLEARANCE
y = dummy(y, 0.0, STACK, "nlvt", "vss")
y = ptap(y)

# p side in one nwell: mirrors, dump and buffer loads
y += 1.5
well = y
MIRROR = [(1.0, [8.0] * 5)]
LOAD = [(1.0, [1.0] * 11)]
y = ntap(y)
y = dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
y = fingers(y, 0.0, 1.0, 8.0, 4, "p", "a_dn", "vdd", "a_dn")
y = fingers(y, 0.0, 1.0, 8.0, 4, "p", "a_dn", "vdd", "steer")
y = ntap(y)
y = fingers(y, 0.0, 1.0, 8.0, 5, "p", "b_dn", "vdd", "b_dn")
y = fingers(y, 0.0, 1.0, 8.0, 5, "p", "b_dn", "vdd", "steer")
y = dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
y = ntap(y)
y = dummy(y, 0.0, LOAD, "p", "vdd", 0.61)
y = fingers(y, 0.0, 1.0, 1.0, 9, "p", "d_mirror", "vdd", "d_mirror")
y = fingers(y, 0.0, 1.0, 1.0, 9, "p", "d_mirror", "vdd", "dump")
y = ntap(y)
y = fingers(y, 0.0, 1.0, 1.0, 11, "p", "q_dn", "vdd", "q_dn")
y = fingers(y, 0.0, 1.0, 1.0, 11, "p", "q_dn", "vdd", "hold")
y = dummy(y, 0.0, LOAD, "p", "vdd", 0.61)
y = ntap(y)
rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)

# capacitors: the fixed load and Chold under Cint, a 2 x 2 block level with the switches
CINT, CHOLD, CFIX, GAP = 34.53, 22.21, 15.66, 2.0
left = WIDTH + 3.0
bottom = 1.0
cint_bottom = snap(u1_line - CINT - GAP / 2)
assert cint_bottom > bottom + CHOLD + GAP
for x0, y0, size in [(left, bottom, CFIX), (left + CFIX + GAP, bottom, CHOLD)] + \
        [(left + i * (CINT + GAP), cint_bottom + j * (CINT + GAP), CINT) for i in range(2) for j in range(2)]:
    block.mim(x0, y0, size)
span = 2 * CINT + GAP
rect("met3", left - 0.5, bottom - 0.5, left + span + 0.5, cint_bottom + span + 0.5)

# Cint's four top plates meet at the block's centre, where u1 comes in between the rows of units
centre = (left + CINT + GAP / 2, cint_bottom + CINT + GAP / 2)
rect("met4", centre[0] - 3.0, centre[1] - 3.0, centre[0] + 3.0, centre[1] + 3.0)
for dx in (-2.0, 2.0):
    for dy in (-2.0, 2.0):
        plate_contact(centre[0] + dx, centre[1] + dy)
plate_contact(left + 1.5, bottom + CFIX / 2)
plate_contact(left + CFIX + GAP + 1.5, bottom + CFIX + 1.5)

# plates to the channel: u1, v1 and hold on met4, vss on met3
for net, level, reach, layer in (("u1", centre[1], centre[0], "met4"), ("v1", bottom + CFIX + 1.5, left + CFIX + GAP + 1.5, "met4"),
                                 ("hold", bottom + CFIX / 2, left + 1.5, "met4"), ("vss", bottom + 3.0, left + 1.0, "met3")):
    stack_up(net, level, layer)
    rect(layer, buses[net] - 0.25, level - 0.25, reach, level + 0.25)

block.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_int1.gds", PORTS)
