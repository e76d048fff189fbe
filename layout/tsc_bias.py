#!/usr/bin/env python3
"""tsc_bias drawn as three matched groups beside one met2 channel: the vbn diode stack at the bottom, the
common-mode load and mirror above it, the master diode and its vbn copy at the top, and both MIM decaps at
the right."""

import sys

from common import CLEARANCE, CUT, END, INNER, WIRE, Block, snap

block = Block("tsc_bias")
buses, vias = block.buses, block.vias
rect, square, stub, strip, fingers, dummy, stack_up = (block.rect, block.square, block.stub, block.strip,
                                                       block.fingers, block.dummy, block.stack_up)

# channel, the port buses two pitches apart so each has room for the via stack that the level above drops on it
# The decaps' met4 runs leave vbn and vcm to the right, so they cross no bus but vdd and vss.
PORT_PITCH = 1.4
for index, net in enumerate(["vss", "vdd", "vbn", "vcm", "imaster", "icm"]):
    buses[net] = snap(-1.2 - PORT_PITCH * index)
buses["bn_mid"] = snap(-1.2 - PORT_PITCH / 2)
PORTS = ["imaster", "icm", "vbn", "vcm", "vdd", "vss"]

PITCH_X = 16.0 + INNER
ROW = 2 * END + 5 * 16.0 + 4 * INNER
WIDTH = ROW + 0.5


def mcon(x, y):
    square("mcon", x, y, CUT)


def widen(x, row):
    """Widens the strip's own met1 pad on a column wired elsewhere, which alone is under met1's least area."""
    rect("met1", x - 0.115, row - 0.21, x + 0.115, row + 0.21)


def ptap(y):
    return block.tap_bar(y, -0.8, WIDTH, "p", "vss")


def ntap(y, net="vdd"):
    return block.tap_bar(y, -0.6, WIDTH, "n", net)


def railed_row(y0, x0, width, nets, kind, heights, gate):
    """One strip of 16 um gates whose columns join met1 rails inside the diffusion, one rail a net at its own
    height; the gate pad drops onto the gate net's rail, which is the top one."""
    columns, row, pad, _ = strip(x0, y0, [(width, [16.0] * (len(nets) - 1))], kind)
    for x in columns:
        widen(x, row)
    for net in dict.fromkeys(nets):
        xs = [x for x, other in zip(columns, nets) if other == net]
        for x in xs:
            mcon(x, y0 + heights[net])
        stub(net, xs[-1], y0 + heights[net])
    assert heights[gate] == max(heights.values())
    rect("met1", pad[0] - WIRE / 2, y0 + heights[gate], pad[0] + WIRE / 2, pad[1])


def gate_centres(x0, count):
    return [x0 + END + 8.0 + k * PITCH_X for k in range(count)]


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


# vbn diode stack
# Four rows of five 4/16 fingers on a uniform slot pitch, with the tap bar in a slot of its own so the rows
# sit symmetric about it. Each row's columns cycle vss, mid, vbn, mid, so the halves alternate in pairs, and
# the four rows place both halves' centroids on the middle of the group.
STACK_ROWS = {0: "vss bn_mid vbn bn_mid vss bn_mid", 1: "bn_mid vbn bn_mid vss bn_mid vbn",
              3: "vbn bn_mid vss bn_mid vbn bn_mid", 4: "bn_mid vss bn_mid vbn bn_mid vss"}
STACK_HEIGHTS = {"vss": 1.1, "bn_mid": 2.1, "vbn": 3.1}
STACK_PITCH = 4.91
halves = {"top": [], "bottom": []}

y = ptap(0.0)
stack_base = y + STACK_PITCH
for slot in range(-1, 6):
    y0 = stack_base + slot * STACK_PITCH
    if slot in (-1, 5):
        dummy(y0, 0.0, [(4.0, [16.0] * 5)], "n", "vss")
    elif slot == 2:
        ptap(y0 + 1.75)
    else:
        nets = STACK_ROWS[slot].split()
        railed_row(y0, 0.0, 4.0, nets, "n", STACK_HEIGHTS, "vbn")
        for x, pair in zip(gate_centres(0.0, 5), zip(nets, nets[1:])):
            halves["top" if "vbn" in pair else "bottom"].append((x, y0 + 2.0))
for name, points in halves.items():
    assert len(points) == 10
    print(f"vbn stack {name:6s} {len(points)} fingers, centroid ({centroid(points)[0]:.3f}, {centroid(points)[1]:.3f})")
assert all(abs(a - b) < 1e-9 for a, b in zip(centroid(halves["top"]), centroid(halves["bottom"])))
y = ptap(stack_base + 5 * STACK_PITCH + 4.46 + CLEARANCE)

# common-mode load, n side: five 0.42/16 in series above the tap, vss end dropped onto the tap's rail
tap_rail = y - 1.225 + 0.25
columns, row, y = block.single(y, 0.0, [(0.42, [16.0] * 5)], "n", "vcm", ["vcm"] + [None] * 5)
for x in columns[1:-1]:
    widen(x, row)
rect("met1", columns[-1] - 0.115, tap_rail, columns[-1] + 0.115, row + 0.16)

# common-mode load, p side: the diode in a well of its own on vcm, body to source
y += 1.5
well = y
y = ntap(y, "vcm")
y = fingers(y, 0.0, 0.42, 16.0, 4, "p", "vss", "vcm", "vss")
y = ntap(y, "vcm")
rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)
y += 1.5

# common-mode mirror, 3 diode fingers and 6 out, in the well of the master diode
well = y
y = ntap(y)
y = fingers(y, 0.0, 1.0, 8.0, 3, "p", "icm", "vdd", "icm")
y = fingers(y, 0.0, 1.0, 8.0, 6, "p", "icm", "vdd", "vcm")
y = ntap(y)

# master diode (m) and vbn copy (C)
# Fourteen rows of five 2/16 slots, seven each side of a tap bar that takes a slot of its own, rows +-1
# four fingers long. A drain column serves its two neighbours, so each device is placed in pairs and
# end singles; the copy's thirteen fingers sit where both sums of position come out exactly on the
# middle of the array (doc/notes/bias-mirror-centroid.md).
MIRROR_ROWS = {
    7: ("D", 0, "mCCmm"), 6: ("S", 0, "mmmmm"), 5: ("S", 0, "mmmmC"), 4: ("S", 0, "mmmmm"),
    3: ("S", 0, "CCmmm"), 2: ("S", 0, "mmmmm"), 1: ("D", 0, "mmmC"),
    -1: ("D", 1, "Cmmm"), -2: ("D", 0, "mmmCC"), -3: ("D", 0, "mmmmm"), -4: ("D", 0, "mCCmm"),
    -5: ("D", 0, "mmmmm"), -6: ("D", 0, "Cmmmm"), -7: ("S", 0, "mmmmC"),
}
MIRROR_HEIGHTS = {"vdd": 0.77, "vbn": 1.24, "imaster": 1.71}
MIRROR_PITCH = 2.91
OWNER = {"m": "imaster", "C": "vbn"}
devices = {"imaster": [], "vbn": []}

mirror_base = y + 8 * MIRROR_PITCH
for slot in range(-8, 9):
    y0 = mirror_base + slot * MIRROR_PITCH
    if abs(slot) == 8:
        dummy(y0, 0.0, [(2.0, [16.0] * 5)], "p", "vdd")
    elif slot == 0:
        ntap(y0 + 0.75)
    else:
        start, offset, pattern = MIRROR_ROWS[slot]
        nets = []
        for column in range(len(pattern) + 1):
            if (column % 2 == 1) == (start == "S"):
                owners = {pattern[f] for f in (column - 1, column) if 0 <= f < len(pattern)}
                assert len(owners) == 1, (slot, column)
                nets.append(OWNER[owners.pop()])
            else:
                nets.append("vdd")
        x0 = offset * PITCH_X
        railed_row(y0, x0, 2.0, nets, "p", MIRROR_HEIGHTS, "imaster")
        for x, owner in zip(gate_centres(x0, len(pattern)), pattern):
            devices[OWNER[owner]].append((x, y0 + 1.0))
for net, points in devices.items():
    print(f"{net:8s} {len(points)} fingers, centroid ({centroid(points)[0]:.3f}, {centroid(points)[1]:.3f})")
assert len(devices["imaster"]) == 55 and len(devices["vbn"]) == 13
assert all(abs(a - b) < 1e-9 for a, b in zip(centroid(devices["imaster"]), centroid(devices["vbn"])))
y = ntap(mirror_base + 8 * MIRROR_PITCH + 2.46 + CLEARANCE)
rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)
top = y

# decaps in one column at the right, on one met3 bottom plate: two vbn units beside the stack, four vcm
# units above them
MIM_X = WIDTH + 2.0
UNITS = [("vbn", 15.655)] * 2 + [("vcm", 15.675)] * 4
MIM_GAP = 1.5
contacts = {"vbn": [], "vcm": []}
y = 1.0
for net, size in UNITS:
    block.mim(MIM_X, y, size)
    level = snap(y + size / 2)
    block.plate_contact(MIM_X + 1.5, level)
    contacts[net].append(level)
    y += size + MIM_GAP
mim_top = y - MIM_GAP
rect("met3", MIM_X - 0.5, 0.5, MIM_X + max(size for _, size in UNITS) + 0.5, mim_top + 0.5)
assert mim_top + 0.5 < top

# plates to the channel: each net's tops joined on met4 down the column, the bottom plate on met3
for net, levels in contacts.items():
    rect("met4", MIM_X + 1.0, levels[0], MIM_X + 2.0, levels[-1])
    level = levels[0]
    stack_up(net, level, "met4")
    rect("met4", buses[net] - 0.25, level - 0.25, MIM_X + 1.5, level + 0.25)
stack_up("vss", 2.0, "met3")
rect("met3", buses["vss"] - 0.25, 1.75, MIM_X, 2.25)

# every port bus up to the top tap, where Block.write puts its label
for net in PORTS:
    vias[net].append(top - 0.6)

left = buses["icm"] - WIRE / 2
right = MIM_X + max(size for _, size in UNITS) + 0.5
print(f"cell {right - left:.1f} x {top:.1f} um")
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_bias.gds", PORTS)
