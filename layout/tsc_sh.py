#!/usr/bin/env python3
"""tsc_sh drawn as two 24-finger buffers beside a channel of met2 buses, with the switch and the MIM units between them."""

import sys

from common import WIRE, Block, snap

block = Block("tsc_sh")
buses = block.buses
fingers, dummy, strip, stub, rect = block.fingers, block.dummy, block.strip, block.stub, block.rect
tap_bar, plate_contact, stack_up, via1 = block.tap_bar, block.plate_contact, block.stack_up, block.via1

# channel of met2 buses, clocks at the far side and hold next to the devices
# sum takes the hold bus's place below the band, where hold does not run, to keep the summing node light.
CHANNEL = ["p1b", "p1", "vdd", "vbn", "t_dn", "t_a1", "t_b1", "t_tail", "track",
           "o_dn", "o_a1", "o_b1", "o_tail", "out", "vss", "hold"]
block.channel(CHANNEL, -1.2)
buses["sum"] = buses["hold"]
PORTS = ["sum", "out", "p1", "p1b", "vbn", "vdd", "vss"]

FINGERS = 24
TAIL = [(4.0, [16.0] * 4)]
BOTTOM = [(1.0, [4.0] * 12)]
TOP = [(2.0, [0.5] * 12)]
MIRROR = [(1.0, [1.0] * 12)]
WIDTH = 2 * 0.29 + 4 * 16.0 + 3 * 0.28 + 0.5


def ptap(y):
    return tap_bar(y, -0.8, WIDTH, "p", "vss")


def ntap(y):
    return tap_bar(y, -0.6, WIDTH, "n", "vdd")


# One tsc_buf in four groups. The pair's in side (a) and feedback side (b) sit in rows A B B A,
# closed by dummies, so both halves share one centroid; the tails and the mirrors have rows of their own.
def tails(y, side):
    y = ptap(y)
    y = dummy(y, 0.0, TAIL, "n", "vss", 0.61)
    for index in range(FINGERS // 4):
        if index in (2, 4):
            y = ptap(y)
        y = fingers(y, 0.0, 4.0, 16.0, 4, "n", "vbn", "vss", f"{side}_tail")
    y = dummy(y, 0.0, TAIL, "n", "vss", 0.61)
    return ptap(y)


def pair_bottom(y, side, inp, out):
    y = dummy(y, 0.0, BOTTOM, "nlvt", "vss", 0.61)
    for half in "abba":
        gate, drain = (inp, f"{side}_a1") if half == "a" else (out, f"{side}_b1")
        y = fingers(y, 0.0, 1.0, 4.0, 12, "nlvt", gate, f"{side}_tail", drain)
    y = dummy(y, 0.0, BOTTOM, "nlvt", "vss", 0.61)
    return ptap(y)


def pair_top(y, side, inp, out):
    y = dummy(y, 0.0, TOP, "nlvt", "vss", 0.61)
    for half in "abba":
        if half == "a":
            y = fingers(y, 0.0, 2.0, 0.5, 12, "nlvt", inp, f"{side}_a1", f"{side}_dn")
        else:
            y = fingers(y, 0.0, 2.0, 0.5, 12, "nlvt", out, f"{side}_b1", out)
    y = dummy(y, 0.0, TOP, "nlvt", "vss", 0.61)
    return ptap(y)


def mirrors(y, side, out):
    y += 1.5
    well = y
    y = ntap(y)
    y = dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
    for half in "abba":
        y = fingers(y, 0.0, 1.0, 1.0, 12, "p", f"{side}_dn", "vdd", f"{side}_dn" if half == "a" else out)
    y = dummy(y, 0.0, MIRROR, "p", "vdd", 0.61)
    y = ntap(y)
    rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)
    return y + 1.5


# track buffer
y = 0.0
y = tails(y, "t")
y = pair_bottom(y, "t", "sum", "track")
y = pair_top(y, "t", "sum", "track")
y = mirrors(y, "t", "track")

# band: sample switch beside its 1 pF unit, then the two fixed loads
band = snap(y)
CHOLD, CFIX, GAP = 22.21, 15.66, 2.0
cap_bottom = band + 1.0
hold_x = 7.0
track_x = hold_x + CHOLD + GAP
out_x = track_x + CFIX + GAP
for x0, size in ((hold_x, CHOLD), (track_x, CFIX), (out_x, CFIX)):
    block.mim(x0, cap_bottom, size)
rect("met3", hold_x - 0.5, cap_bottom - 0.5, out_x + CFIX + 0.5, cap_bottom + CHOLD + 0.5)
stack_up("vss", band + 3.0, "met3")
rect("met3", buses["vss"] - 0.25, band + 2.75, hold_x, band + 3.25)

# Both switch strips start at the same height, so their gate pads and every clock wire stay below
# the point where hold leaves for the channel, and no clock wire crosses the hold bus.
switch = band + 16.0
hold_level = switch + 3.0
p_x = 2.4
n_columns, n_row, n_pad, _ = strip(0.0, switch, [(1.0, [0.15])], "nlvt")
p_columns, p_row, p_pad, _ = strip(p_x, switch, [(1.0, [0.35])], "plvt")

# n side: track to the left, p1 on its pad
stub("track", n_columns[0], n_row)
stub("p1", *n_pad)

# p side: p1b and track leave downwards and run to the channel under the n strip
# Track takes the column next to the p1b pad, so that hold keeps a column's width from the clock.
rect("met1", p_pad[0] - WIRE / 2, switch - 0.8 - WIRE / 2, p_pad[0] + WIRE / 2, p_pad[1])
stub("p1b", p_pad[0], switch - 0.8)
rect("met1", p_columns[0] - 0.115, switch - 1.6, p_columns[0] + 0.115, p_row)
stub("track", p_columns[0], switch - 1.6)

# hold rises from the n strip's right column and the p strip's far column to one line, which goes
# left to the bus and right to Chold
for x in (n_columns[1], p_columns[1]):
    rect("met1", x - 0.115, n_row, x + 0.115, hold_level)
stub("hold", p_columns[1], hold_level)
stack = hold_x - 1.8
rect("met1", p_columns[1], hold_level - WIRE / 2, stack - 0.6, hold_level + WIRE / 2)
via1(stack - 0.6, hold_level)
rect("met2", stack - 0.6, hold_level - WIRE / 2, stack, hold_level + WIRE / 2)
# The stack's met2 is a 0.5 um pad, because via2 needs 0.085 um of met2 on two adjacent sides.
block.square("met2", stack, hold_level, 0.5)
block.square("via2", stack, hold_level, 0.2)
block.square("met3", stack, hold_level, 0.5)
block.square("via3", stack, hold_level, 0.2)
rect("met4", stack - 0.25, hold_level - 0.25, hold_x + 1.5, hold_level + 0.25)
plate_contact(hold_x + 1.5, hold_level)

# taps of the switches: a short p-tap under the n strip, an n-tap inside the p strip's own well
tap_bar(switch - 4.5, -0.8, 1.0, "p", "vss")
tap_bar(switch - 2.6, p_x - 0.6, p_x + 1.5, "n", "vdd")
rect("nwell", p_x - 0.95, switch - 2.9, p_x + 1.8, switch + 1.9)

# fixed loads: track leaves downwards and out upwards, each on met4 to its bus
track_contact = (track_x + 1.5, cap_bottom + 1.5)
plate_contact(*track_contact)
track_level = band - 1.0
rect("met4", track_contact[0] - 0.25, track_level - 0.25, track_contact[0] + 0.25, track_contact[1])
stack_up("track", track_level, "met4")
rect("met4", buses["track"] - 0.25, track_level - 0.25, track_contact[0], track_level + 0.25)

out_contact = (out_x + 1.5, cap_bottom + CFIX - 1.5)
plate_contact(*out_contact)
out_level = band + 24.0
rect("met4", out_contact[0] - 0.25, out_contact[1], out_contact[0] + 0.25, out_level + 0.25)
stack_up("out", out_level, "met4")
rect("met4", buses["out"] - 0.25, out_level - 0.25, out_contact[0], out_level + 0.25)

# output buffer, its hold-side rows first
y = band + 25.0
y = ptap(y)
y = pair_bottom(y, "o", "hold", "out")
y = pair_top(y, "o", "hold", "out")
y = tails(y, "o")
y = mirrors(y, "o", "out")

block.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_sh.gds", PORTS)
