#!/usr/bin/env python3
"""tsc_dac drawn as one common-centroid array of nfet units, with the switches, inverters and the PMOS pair
to its right and the met3 straps that join the array's buses underneath."""

import sys

from common import BUS_PITCH, CUT, END, INNER, WIRE, Block, snap

block = Block("tsc_dac")
buses, vias = block.buses, block.vias
rect, square, stub, strip, fingers, dummy, stack_up = (block.rect, block.square, block.stub, block.strip,
                                                       block.fingers, block.dummy, block.stack_up)

# unit groups: gate, mid node, drain and unit count
GROUPS = {
    "g0": ("ratio", "g0_s", "g0", 1), "g1": ("ratio", "g1_s", "g1", 2), "g2": ("ratio", "g2_s", "g2", 4),
    "g3": ("ratio", "g3_s", "g3", 8), "g4": ("ratio", "g4_s", "g4", 16),
    "out": ("ratio", "out_s", "imaster", 78), "in": ("ratio", "in_s", "ratio", 78),
    "ref": ("iref", "ref_s", "iref", 32), "cm": ("iref", "cm_s", "icm", 2), "feed": ("iref", "feed_s", "feed", 8),
    "dummy": (None, None, None, 2),
}

# common-centroid placement
# 7 x 33 cells inside a ring of dummies (ring columns 0 and 8, ring rows 0 and 34). The one-unit group takes
# the centre cell and every other group takes point-symmetric pairs, handed out along a serpentine through the
# upper half to whichever group lags its share most, so each group is spread over the whole array.
COLUMNS, ROWS = 9, 35
CENTRE = (4, 17)
placement = {CENTRE: "g0"}
half = [(c, r) for r in range(17, 34) for c in (range(1, 8) if r % 2 else range(7, 0, -1)) if r > 17 or c > 4]
pairs = {name: count // 2 for name, (_, _, _, count) in GROUPS.items() if name != "g0"}
given = dict.fromkeys(pairs, 0)
for index, cell in enumerate(half):
    name = max((name for name in pairs if given[name] < pairs[name]),
               key=lambda name: (pairs[name] * (index + 1) / len(half) - given[name], -pairs[name]))
    given[name] += 1
    placement[cell] = placement[(COLUMNS - 1 - cell[0], ROWS - 1 - cell[1])] = name
assert given == pairs and len(placement) == 7 * 33

# centroids, each exactly on the centre cell
for name, (_, _, _, count) in GROUPS.items():
    cells = [cell for cell, group in placement.items() if group == name]
    centroid = (sum(c for c, _ in cells) / len(cells), sum(r for _, r in cells) / len(cells))
    assert len(cells) == count and centroid == CENTRE, (name, centroid)
    print(f"{name:6s} {count:3d} units, centroid column {centroid[0]:.3f} row {centroid[1]:.3f}")

# unit: a 4/20 nfet_01v8 and its 4/1 nfet_01v8_lvt cascode on one gate bar
UNIT = [(4.0, [20.0]), (4.0, [1.0])]
UNIT_LENGTH = 2 * END + 20.0 + 0.4 + 2 * END + 1.0
PITCH_X, PITCH_Y = 24.0, 5.0
MID, DRAIN = 1.6, 3.0
ARRAY_NETS = ["vss", "iref", "ratio", "icm", "feed", "imaster", "g0", "g1", "g2", "g3", "g4",
              "ref_s", "cm_s", "feed_s", "out_s", "in_s", "g0_s", "g1_s", "g2_s", "g3_s", "g4_s"]


def lvt_cascode(x0, y0):
    rect("lvtn", x0 + UNIT_LENGTH - 2 * END - 1.0 - 0.18, y0 - 0.18, x0 + UNIT_LENGTH + 0.18, y0 + 4.18)


def mcon(x, y):
    square("mcon", x, y, CUT)


def widen(x, row):
    """Widens the strip's own met1 pad on a column wired elsewhere, which alone is under met1's least area."""
    rect("met1", x - 0.115, row - 0.21, x + 0.115, row + 0.21)


def unit(x0, y0, column, group):
    gate, mid, drain, _ = GROUPS[group]
    columns, row, pad, _ = strip(x0, y0, UNIT, "n")
    lvt_cascode(x0, y0)
    source, mid_left, mid_right, drain_column = columns
    stub(f"vss@{column}", source, row)
    for x in (mid_left, mid_right, drain_column):
        widen(x, row)
    mcon(mid_left, y0 + MID)
    mcon(mid_right, y0 + MID)
    stub(f"{mid}@{column}", mid_right, y0 + MID)
    mcon(drain_column, y0 + DRAIN)
    stub(f"{drain}@{column}", drain_column, y0 + DRAIN)
    stub(f"{gate}@{column}", *pad)


def dummy_unit(x0, y0, column):
    dummy(y0, x0, UNIT, "n", f"vss@{column}")
    lvt_cascode(x0, y0)


for column in range(COLUMNS):
    for index, net in enumerate(ARRAY_NETS if 0 < column < COLUMNS - 1 else ["vss"]):
        buses[f"{net}@{column}"] = snap(column * PITCH_X + 1.2 + BUS_PITCH * index)

# the array, in row groups of two between tap bars, three about the centre row so the taps stay symmetric
ARRAY_LEFT, ARRAY_RIGHT = -1.0, (COLUMNS - 1) * PITCH_X + UNIT_LENGTH + 0.5
GROUP_TOPS = [1 + 2 * k for k in range(8)] + [18] + [20 + 2 * k for k in range(8)]
y = 0.0
array_bottom = y


def array_tap(y):
    top = block.tap_bar(y, ARRAY_LEFT, ARRAY_RIGHT, "p", "vss@0")
    for column in range(1, COLUMNS):
        key = f"vss@{column}"
        block.via1(buses[key], y + 0.25)
        vias.setdefault(key, []).append(y + 0.25)
    return top


y = array_tap(y)
for r in range(ROWS):
    for column in range(COLUMNS):
        x0 = column * PITCH_X
        group = placement.get((column, r), "dummy")
        if group == "dummy":
            dummy_unit(x0, y, column)
        else:
            unit(x0, y, column, group)
    if r in GROUP_TOPS:
        y = array_tap(y + 4.85)
    else:
        y += PITCH_Y
array_top = y

# channel of the side circuits
SIDE = ARRAY_RIGHT + 2.0
CHANNEL = ["vss", "vdd", "iref", "icm", "imaster", "ratio", "g0", "g1", "g2", "g3", "g4"] + \
    [f"trim{k}" for k in range(5)] + [f"trim{k}_b" for k in range(5)]
block.channel(CHANNEL, SIDE + BUS_PITCH * (len(CHANNEL) - 1))
DEVICES = buses[CHANNEL[-1]] + 1.5
PORTS = ["iref", "trim4", "trim3", "trim2", "trim1", "trim0", "imaster", "icm", "vdd", "vss"]


def ptap(y, x1=DEVICES + 14.0):
    return block.tap_bar(y, DEVICES - 0.8, x1, "p", "vss")


def ntap(y, x1=DEVICES + 14.0):
    return block.tap_bar(y, DEVICES - 0.6, x1, "n", "vdd")


# switches, one 0.42/0.5 finger a unit
y = ptap(0.0)
for k in range(5):
    y = fingers(y, DEVICES, 0.42, 0.5, 2 ** k, "n", f"trim{k}", "imaster", f"g{k}")
    y = fingers(y, DEVICES, 0.42, 0.5, 2 ** k, "n", f"trim{k}_b", "ratio", f"g{k}")
    y = ptap(y)

# bit complements
for k in range(5):
    y = fingers(y, DEVICES, 0.42, 0.5, 1, "n", f"trim{k}", "vss", f"trim{k}_b")
    if k in (2, 4):
        y = ptap(y)
y += 1.5
well = y
y = ntap(y)
for k in range(5):
    y = fingers(y, DEVICES, 0.42, 0.5, 1, "p", f"trim{k}", "vdd", f"trim{k}_b")
    if k in (2, 4):
        y = ntap(y)
rect("nwell", DEVICES - 0.9, well - 0.3, DEVICES + 14.3, y - 0.3)
y += 1.5

# PMOS pair, four 4/20 fingers a strip between dummies: in each strip the fingers that share a drain column
# belong to one device, and the diode's eight drain columns sit in point-symmetric pairs about the centre
LEFT_DUMMY = DEVICES
PMOS = LEFT_DUMMY + 2 * END + 20.0 + 1.6
PMOS_LENGTH = 2 * END + 4 * 20.0 + 3 * INNER
RIGHT_DUMMY = PMOS + PMOS_LENGTH + 1.2
buses["feed@pmos"] = snap(PMOS - 1.0)
buses["vdd@pmos"] = snap(RIGHT_DUMMY + 2 * END + 20.0 + 1.0)
PMOS_RIGHT = buses["vdd@pmos"] + 0.5
STRIPS = 20
DIODE = {(1, 0), (3, 1), (6, 0), (8, 1)}
DIODE |= {(STRIPS - 1 - s, 1 - c) for s, c in DIODE}
assert len(DIODE) == 8 and sum(s for s, _ in DIODE) == 4 * (STRIPS - 1) and sum(c for _, c in DIODE) == 4
S_RAIL, D_STUBS = 1.0, (2.0, 3.0)


def pmos_tap(y):
    top = block.tap_bar(y, LEFT_DUMMY - 1.0, PMOS_RIGHT, "n", "vdd")
    block.via1(buses["vdd@pmos"], y + 0.25)
    vias.setdefault("vdd@pmos", []).append(y + 0.25)
    return top


def pmos_dummies(y, middle):
    dummy(y, LEFT_DUMMY, [(4.0, [20.0])], "p", "vdd")
    if middle:
        dummy(y, PMOS, [(4.0, [20.0] * 4)], "p", "vdd")
    dummy(y, RIGHT_DUMMY, [(4.0, [20.0])], "p", "vdd@pmos")


y = pmos_tap(y)
well = y - 1.225
pmos_dummies(y, True)
y += PITCH_Y
for s in range(STRIPS):
    pmos_dummies(y, False)
    columns, row, pad, _ = strip(PMOS, y, [(4.0, [20.0] * 4)], "p")
    sources = columns[::2]
    for x in columns:
        widen(x, row)
    for x in sources:
        mcon(x, y + S_RAIL)
    rect("met1", sources[0] - WIRE / 2, y + S_RAIL - WIRE / 2, sources[-1] + WIRE / 2, y + S_RAIL + WIRE / 2)
    stub("vdd", sources[0], y + S_RAIL)
    for c, (x, height) in enumerate(zip(columns[1::2], D_STUBS)):
        mcon(x, y + height)
        stub("feed@pmos" if (s, c) in DIODE else "ratio", x, y + height)
    stub("feed@pmos", *pad)
    if s % 2:
        y = pmos_tap(y + 4.85)
    else:
        y += PITCH_Y
pmos_dummies(y, True)
y = pmos_tap(y + 4.85)
rect("nwell", LEFT_DUMMY - 1.3, well - 0.3, PMOS_RIGHT + 0.3, y - 0.3)
side_top = y

# straps under everything: one met3 line a net, via2 onto each of its buses
y = -1.5
for net in ARRAY_NETS:
    keys = [key for key in buses if key.split("@")[0] == net and (key in vias or key in CHANNEL)]
    if len(keys) > 1:
        for key in keys:
            stack_up(key, y, "met3")
        xs = [buses[key] for key in keys]
        rect("met3", min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)
        y -= 1.0

print(f"array {ARRAY_RIGHT - ARRAY_LEFT:.1f} x {array_top - array_bottom:.1f} um, "
      f"cell {PMOS_RIGHT + 0.3 - ARRAY_LEFT:.1f} x {max(array_top, side_top) - y:.1f} um")
block.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_dac.gds", PORTS)
