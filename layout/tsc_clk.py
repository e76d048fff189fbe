#!/usr/bin/env python3
"""tsc_clk drawn as a stack of inverter strips beside a channel of met2 buses, every p strip in one nwell."""

import sys

from common import Block, snap

block = Block("tsc_clk")
buses = block.buses
fingers, tap_bar, rect = block.fingers, block.tap_bar, block.rect

# channel: the inner nodes next to the devices, the ports at the left edge
# n1 and m1 swing against each other, so a bus of the quiet phase runs between them.
# The ports sit 1 um apart, so the top level can take each one up to met4 at its label.
block.channel(["n1", "n2", "m1", "m2"], -1.2)
PORTS = ["phi1", "phi2", "vdd", "vss", "p1", "p1b", "p2", "p2b"]
for index, net in enumerate(reversed(PORTS)):
    buses[net] = snap(buses["n1"] - 1.0 * (index + 1))
WIDTH = 2.0

# each phase: a small first inverter, p through one inverter, and the complement through two
GATE = {"a": "phi{k}", "b": "n{k}", "c": "n{k}", "d": "m{k}"}
DRAIN = {"a": "n{k}", "b": "p{k}", "c": "m{k}", "d": "p{k}b"}
WIDTH_N = {"a": 0.42, "b": 1.0, "c": 0.42, "d": 1.0}
WIDTH_P = {"a": 0.84, "b": 2.0, "c": 0.84, "d": 3.0}
LENGTH = 0.35


def ptap(y):
    return tap_bar(y, -0.8, WIDTH, "p", "vss")


def ntap(y):
    return tap_bar(y, -0.6, WIDTH, "n", "vdd")


def inverters(y, k, order, kind, tap):
    """One strip a stage in the given order, with a tap bar after every two."""
    for index, stage in enumerate(order):
        width = (WIDTH_P if kind == "p" else WIDTH_N)[stage]
        rail = "vdd" if kind == "p" else "vss"
        y = fingers(y, 0.0, width, LENGTH, 1, kind, GATE[stage].format(k=k), rail, DRAIN[stage].format(k=k))
        if index % 2:
            y = tap(y)
    return y


# Phase 1's n side sits under the nwell and phase 2's over it, each mirrored about the well's edge.
# The complement's inner node m then stays within the four strips next to the edge.
y = ptap(0.0)
y = inverters(y, 1, "abdc", "n", ptap)

y += 1.5
well = y
y = ntap(y)
y = inverters(y, 1, "cdba", "p", ntap)
y = inverters(y, 2, "abdc", "p", ntap)
rect("nwell", -0.8, well - 0.3, WIDTH + 0.2, y - 0.3)
y += 1.5

y = ptap(y)
inverters(y, 2, "cdba", "n", ptap)

block.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tsc_clk.gds", PORTS)
