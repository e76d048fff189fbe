"""The kit's layers and the shapes that every drawn block of godtsc shares.

A block is drawn as horizontal device strips beside a channel of vertical met2 buses: each device
terminal runs on met1 to its net's bus, which a via1 joins. The shapes are a multi-finger nfet or
pfet (regular or low-threshold) with its contacts, a dummy of a row's shape, a tap bar, a via stack
from a bus to met3 or met4, a MIM unit and its top-plate contact. Every script places these by its
own coordinates; nothing here places or routes.
"""

from pathlib import Path

import gdstk

# sky130A layer map (libs.tech/klayout/tech/sky130A.map)
LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
END = 0.29           # diffusion beyond the last gate: licon 0.06 from the edge, 0.055 from the gate
INNER = 0.28         # diffusion between two gates
CUT = 0.17
PART_GAP = 0.4
BAR = 0.33           # gate bar, licon with 0.08 of poly above and below
WIRE = 0.32          # met1 stubs and met2 buses, so every via1 has 0.085 of both metals
BUS_PITCH = 0.7
CLEARANCE = 0.45


def snap(value):
    return round(value / GRID) * GRID


def part_size(lengths):
    """Length along x of one diffusion part with the given gates."""
    return 2 * END + sum(lengths) + INNER * (len(lengths) - 1)


class Block:
    """One drawn cell with its met2 buses: buses maps a net to its x, vias collects each bus's via heights."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.buses = {}
        self.vias = {}

    # plain shapes
    def rect(self, layer, x0, y0, x1, y1):
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met1", x, y, WIRE)
        self.square("met2", x, y, WIRE)

    def channel(self, nets, right, pitch=BUS_PITCH):
        """Buses for the nets, left to right, the last one at x = right."""
        for index, net in enumerate(nets):
            self.buses[net] = snap(right - pitch * (len(nets) - 1 - index))

    def stub(self, net, x, y):
        """met1 from a pad at x to the net's bus, and a via onto the bus."""
        bus = self.buses[net]
        self.rect("met1", min(x, bus) - WIRE / 2, y - WIRE / 2, max(x, bus) + WIRE / 2, y + WIRE / 2)
        self.via1(bus, y)
        self.vias.setdefault(net, []).append(y)

    # devices
    def strip(self, x0, y0, parts, kind):
        """Diffusion parts left to right, each (width, gate lengths), under one gate bar.
        Returns the column centres, the contact row's y, the gate pad and the strip's top."""
        top_width = max(width for width, _ in parts)
        bar = y0 + top_width + 0.13
        columns, x = [], x0
        for width, lengths in parts:
            size = part_size(lengths)
            self.rect("diff", x, y0, x + size, y0 + width)
            count = max(1, int((width - 0.08 + CUT) / (2 * CUT)))
            rows = [y0 + width / 2 + (k - (count - 1) / 2) * 2 * CUT for k in range(count)]
            gate = x + END
            centres = [x + END / 2]
            for index, length in enumerate(lengths):
                self.rect("poly", gate, y0 - 0.13, gate + length, bar)
                gate += length
                centres.append(gate + (INNER if index < len(lengths) - 1 else END) / 2)
                gate += INNER
            for centre in centres:
                for row in rows:
                    self.square("licon", centre, row, CUT)
                low, high = min(rows[0], y0 + 0.21) - CUT / 2 - 0.08, max(rows[-1], y0 + 0.21) + CUT / 2 + 0.08
                self.rect("li", centre - CUT / 2, low, centre + CUT / 2, high)
                self.square("mcon", centre, y0 + 0.21, CUT)
                self.rect("met1", centre - 0.115, y0 + 0.21 - WIRE / 2, centre + 0.115, y0 + 0.21 + WIRE / 2)
            columns += centres
            x += size + PART_GAP
        right = x - PART_GAP
        self.rect("poly", x0 - 0.63, bar, right - END, bar + BAR)
        pad = (x0 - 0.45, bar + BAR / 2)
        self.square("licon", *pad, CUT)
        self.square("npc", *pad, CUT + 0.2)
        self.rect("li", pad[0] - CUT / 2, bar, pad[0] + CUT / 2, bar + BAR)
        self.square("mcon", *pad, CUT)
        self.square("met1", *pad, WIRE)
        implant = "psdm" if kind[0] == "p" else "nsdm"
        self.rect(implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + top_width + 0.125)
        if kind.endswith("lvt"):
            self.rect("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, y0 + top_width + 0.18)
        return columns, y0 + 0.21, pad, bar + BAR

    def fingers(self, y0, x0, width, length, count, kind, gate, even, odd):
        """A multi-finger device: even columns to a met1 rail below, odd ones to a rail above, both run to the
        channel. Returns the y where the next strip may start."""
        y0 += 0.61
        columns, row, pad, top = self.strip(x0, y0, [(width, [length] * count)], kind)
        low, high = y0 - 0.45, top + 0.36
        for index, centre in enumerate(columns):
            rail = high if index % 2 else low
            self.rect("met1", centre - 0.115, min(row, rail), centre + 0.115, max(row, rail))
        for net, rail, ends in ((even, low, columns[::2]), (odd, high, columns[1::2])):
            self.rect("met1", ends[0], rail - WIRE / 2, ends[-1] + 0.115, rail + WIRE / 2)
            self.stub(net, ends[0], rail)
        self.stub(gate, *pad)
        return high + WIRE / 2 + CLEARANCE

    def single(self, y0, x0, parts, kind, gate, nets):
        """One strip whose columns go each to its own net (nets left to right; None leaves a column to a
        met1 link drawn by the caller). Returns the columns, the contact row's y and the next strip's y."""
        columns, row, pad, top = self.strip(x0, y0, parts, kind)
        for centre, net in zip(columns, nets):
            if net is not None:
                self.stub(net, centre, row)
        self.stub(gate, *pad)
        return columns, row, top + CLEARANCE

    def dummy(self, y0, x0, parts, kind, rail, spread=0.0):
        """A device of a row's own shape with every terminal on the rail, which LVS drops."""
        y0 += spread
        columns, row, pad, top = self.strip(x0, y0, parts, kind)
        self.rect("met1", columns[0], row - WIRE / 2, columns[-1], row + WIRE / 2)
        self.stub(rail, columns[0], row)
        self.stub(rail, *pad)
        return top + CLEARANCE

    def tap_bar(self, y0, x0, x1, kind, net):
        """A substrate (p) or well (n) tap across x0..x1, tied to the net's bus."""
        self.rect("tap", x0, y0, x1, y0 + 0.5)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
        self.rect("li", x0 + 0.1, y0 + 0.04, x1 - 0.1, y0 + 0.46)
        x = x0 + 0.3
        while x < x1 - 0.3:
            self.square("licon", x, y0 + 0.25, CUT)
            self.square("mcon", x, y0 + 0.25, CUT)
            x += 0.6
        self.rect("met1", x0 + 0.1, y0 + 0.25 - WIRE / 2, x1 - 0.1, y0 + 0.25 + WIRE / 2)
        self.stub(net, x0 + 0.1, y0 + 0.25)
        return y0 + 0.625 + 0.6

    def nwell(self, x0, y0, x1, y1):
        self.rect("nwell", x0, y0, x1, y1)

    # vias and capacitors
    def stack_up(self, net, y, layer):
        """From the net's met2 bus up to met3, or on to met4."""
        x = self.buses[net]
        self.square("via2", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.vias.setdefault(net, []).append(y)
        if layer == "met4":
            self.square("via3", x, y, 0.2)
            self.square("met4", x, y, 0.5)

    def mim(self, x0, y0, size):
        """One square cap_mim_m3_1 unit: capm of the given side over its own met3 bottom plate."""
        self.rect("capm", x0, y0, x0 + size, y0 + size)
        self.rect("met3", x0 - 0.5, y0 - 0.5, x0 + size + 0.5, y0 + size + 0.5)

    def plate_contact(self, x, y):
        """Four via3 from a MIM top plate to a 2 um met4 pad. The plates take no more met4 than this, because
        Magic counts met4 over the met3 plate as wiring capacitance beside the unit: full met4 plates added
        5% to Cint."""
        self.rect("met4", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        for dx in (-0.5, 0.5):
            for dy in (-0.5, 0.5):
                self.square("via3", x + dx, y + dy, 0.2)

    # the end of a script
    def write(self, path, ports):
        """Each bus from its lowest to its highest via, the port labels on the met2 buses, and the GDS."""
        for net, ys in self.vias.items():
            if net in self.buses:
                self.rect("met2", self.buses[net] - WIRE / 2, min(ys) - 0.3, self.buses[net] + WIRE / 2, max(ys) + 0.3)
        number, kind = LABEL["met2"]
        for net in ports:
            self.cell.add(gdstk.Label(net, (self.buses[net], snap(max(self.vias[net]))), layer=number, texttype=kind))
        library = gdstk.Library(self.name, unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)
        return path
