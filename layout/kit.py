"""Drawing on the kit's PCells, shared by the layout scripts."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0)}
TEXT = {"m3": (30, 25), "m5": (67, 25), "tm1": (126, 25)}


def nm(value):
    """Microns to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.target = self.top
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.target.shapes(self.layer[name]).insert(box)

    def square(self, name, x, y, size):
        x, y = nm(x) / 1000, nm(y) / 1000
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.target.shapes(self.layout.layer(*TEXT[name])).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def place(self, cell, x, y):
        self.target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def write(self):
        output = ROOT / "build" / "gds" / f"{self.name}.gds"
        output.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(output))
        box = self.top.dbbox()
        print(f"wrote {output.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


def span(points, extra=0.6):
    return min(points) - extra, max(points) + extra


def drop_to_lines(drawing, terminals, gates, y_bus, y_clock):
    """Metal2 drops from each switch terminal to the nearest line of its net, and from each gate to its clock."""
    for net, x, y in terminals:
        y_end = min(y_bus[net], key=lambda y_line: abs(y_line - y))
        drawing.rect("m2", x - 0.14, y - 0.145, x + 0.14, y_end + 0.145)
        drawing.square("via2", x, y_end, 0.19)
    for net, x, y in gates:
        drawing.rect("m2", x - 0.14, y + 0.145, x + 0.14, y_clock[net] - 0.145)
        drawing.square("via2", x, y_clock[net], 0.19)


def clock_lines(drawing, gates, y_clock, clocks, width):
    """One Metal3 line a clock, from its first gate to its last, labelled at its left end."""
    reach = {}
    for net, x, y in gates:
        reach.setdefault(net, []).append(x)
    for clock in clocks:
        x1, x2 = span(reach[clock])
        drawing.rect("m3", x1, y_clock[clock] - width / 2, x2, y_clock[clock] + width / 2)
        drawing.label("m3", clock, x1 + 0.3, y_clock[clock])


def vss_spines(drawing, xs, y_vss, width):
    """Metal4 spines that join the vss lines at both ends."""
    for x_spine in xs:
        drawing.rect("m4", x_spine - width / 2, y_vss[-1] - 0.25, x_spine + width / 2, y_vss[0] + 0.25)
        for y_line in y_vss:
            drawing.square("via3", x_spine, y_line, 0.19)


class Rows:
    """Small leaves: an nmos row under Metal3 bus lines and a pmos row over them. A net has one line, or one
    for each time it is listed.

    Each device is one PCell finger with its gate led out beyond the drain. The nmos terminals rise to their
    lines on Metal4 and the pmos terminals fall on Metal2, so the two rows never meet on one layer.
    """

    GAP = 0.6
    TAP_GAP = 1.2
    WELL_GAP = 3.0
    ROW_CLEAR = 1.6

    def __init__(self, drawing, buses, pitch=1.0, width=0.4, pairs=()):
        self.drawing = drawing
        self.partner = {a: b for a, b in pairs}
        self.partner.update({b: a for a, b in pairs})
        self.width = width
        self.y_bus = {}
        for index, net in enumerate(reversed(buses)):
            self.y_bus.setdefault(net, []).insert(0, index * pitch)
        self.reach = {}
        self.extent = []

    def stack(self, x, y, first, last):
        levels = [("m1", "via1", 0.32), ("m2", "via2", 0.4), ("m3", "via3", 0.4), ("m4", None, 0.4)]
        names = [name for name, via, size in levels]
        for name, via, size in levels[names.index(first):names.index(last) + 1]:
            self.drawing.square(name, x, y, size)
            if name != last:
                self.drawing.square(via, x, y, 0.19)

    def drop(self, net, x, y, pmos):
        """A terminal's vertical to the nearest line of its net: Metal2 down from the pmos row, Metal4 up from the
        nmos row."""
        y_line = min(self.y_bus[net], key=lambda y_bus: abs(y_bus - y))

        # a drop to the nearer line of a pair runs on to the other's, so partners' drops have one length
        y_end = y_line
        if net in self.partner:
            y_end = max(self.y_bus[self.partner[net]] + [y_line], key=lambda y_bus: abs(y_bus - y))
        if pmos:
            self.drawing.rect("m2", x - 0.15, y_end - 0.2, x + 0.15, y)
            self.drawing.square("via2", x, y_line, 0.19)
        else:
            self.drawing.rect("m4", x - 0.15, y, x + 0.15, y_end + 0.2)
            self.drawing.square("via3", x, y_line, 0.19)
        self.reach.setdefault((net, y_line), []).append(x)

    def device(self, kind, x, base, drain, gate, source, w, l, mirrored=False):
        """One finger, its gate led out beside the drain: right of it, or left where mirrored."""
        pmos = kind == "pmosHV"
        square, rect = self.drawing.square, self.drawing.rect
        cell = self.drawing.pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=1)
        index = self.drawing.layout.layer(8, 0)
        strips = sorted((s.box.left + s.box.right) / 2000 for s in cell.shapes(index).each()
                        if s.box.width() < 200)
        poly = [s.box for s in cell.shapes(self.drawing.layout.layer(5, 0)).each()][0]
        if mirrored:
            x, x_gate = x + 1.4 - strips[0], x + 0.5
            drain_strip, source_strip = strips[0], strips[-1]
        else:
            x_gate = x + strips[-1] + 0.9
            drain_strip, source_strip = strips[-1], strips[0]
        x_poly = x + (poly.left + poly.right) / 2000

        # pmos upside down, so that both rows keep their gates away from the lines
        sign = -1 if pmos else 1
        origin = base + w if pmos else base
        placement = pya.Trans(pya.Trans.M0, nm(x), nm(origin)) if pmos else pya.Trans(nm(x), nm(origin))
        self.drawing.target.insert(pya.CellInstArray(cell.cell_index(), placement))

        # gate bar under the channel end
        edge, bar = origin - sign * 0.18, origin - sign * 0.68
        y_gate = bar + sign * 0.25
        if mirrored:
            poly_span, metal_span = (x_gate - 0.25, x_poly + l / 2), (x_gate - 0.25, x_poly + 0.2)
        else:
            poly_span, metal_span = (x_poly - l / 2, x_gate + 0.25), (x_poly - 0.2, x_gate + 0.25)
        rect("poly", poly_span[0], edge, poly_span[1], bar)
        rect("m1", metal_span[0], bar + sign * 0.06, metal_span[1], bar + sign * 0.44)
        square("cont", x_poly, y_gate, 0.16)
        square("cont", x_gate, y_gate, 0.16)
        self.stack(x_gate, y_gate, "m1", "m2" if pmos else "m4")
        self.drop(gate, x_gate, y_gate, pmos)

        for net, strip, fraction in ((source, source_strip, 0.3), (drain, drain_strip, 0.7)):
            y_strap = origin + sign * w * fraction
            self.stack(x + strip, y_strap, "m1", "m2" if pmos else "m4")
            self.drop(net, x + strip, y_strap, pmos)
        return x + strips[-1] + strips[0] if mirrored else x_gate + 0.5

    def tap(self, kind, x, base, net):
        self.drawing.place(self.drawing.pcell(kind, w=1e-6, l=1e-6), x, base)
        pmos = kind == "ntap1"
        self.stack(x + 0.5, base + 0.5, "m1", "m2" if pmos else "m4")
        self.drop(net, x + 0.5, base + 0.5, pmos)
        return x + 1.0

    def row(self, kind, devices, groups, x=0.0, mirrored=()):
        """Groups of devices from the left, each a list of its tap and body net then entries: a device, a tie
        ('tap') or extra space in um."""
        pmos = kind == "pmosHV"
        first = x
        height = max(devices[name][3] for group in groups for name in group[1:] if name in devices)
        if pmos:
            base = max(max(lines) for lines in self.y_bus.values()) + self.ROW_CLEAR
        else:
            base = min(min(lines) for lines in self.y_bus.values()) - self.ROW_CLEAR - height
        for net, *entries in groups:
            start = x
            for entry in entries:
                if isinstance(entry, float):
                    x += entry
                elif entry == "tap":
                    x = self.tap("ntap1" if pmos else "ptap1", x, base, net) + self.TAP_GAP
                else:
                    x = self.device(kind, x, base, *devices[entry], mirrored=entry in mirrored) + self.GAP
            if pmos:
                self.drawing.rect("nwell", start - 1.0, base - 1.0, x, base + height + 1.4)
            x += self.WELL_GAP
        self.extent.append((base - 1.6, base + height + 1.6, first - 1.6, x))
        return x

    def lines(self, labelled, shields=(), full=None):
        """Each line from its first terminal to its last, labelled at its left end. The lines of the shield nets
        run the full span instead, and the two nets of a pair both run the span of the pair."""
        partner = self.partner
        for net, ys in self.y_bus.items():
            for y in ys:
                if net in shields:
                    x1, x2 = full
                else:
                    reach = self.reach[net, y] + [x for line in self.y_bus.get(partner.get(net), [])
                                                  for x in self.reach[partner[net], line]]
                    x1, x2 = min(reach) - 0.5, max(reach) + 0.5
                self.drawing.rect("m3", x1, y - self.width / 2, x2, y + self.width / 2)
                if net in labelled and y == ys[0]:
                    self.drawing.label("m3", net, x1 + 0.2, y)
        low, high, start, end = zip(*self.extent)
        self.drawing.rect("tgo", min(start), min(low), max(end), max(high))
