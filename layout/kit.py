"""Drawing on the kit's PCells, shared by the layout scripts."""
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import pya  # noqa: E402

# The PCell library writes preprocessed modules under fixed names in the temporary folder on
# import, so two layout builds at once (fault copies) could delete each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="seiro_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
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


def dummy_tie(drawing, xc, yc, dx, dy, mim):
    """The top plate of an outer dummy tied to its bottom plate beyond the array edge, in direction (dx, dy)."""
    for name, width, length in (("tm1", 1.0, mim / 2 + 2.6), ("m5", 1.5, mim / 2 + 2.7)):
        x1, x2 = sorted((xc + dx * length, xc - dx * width))
        y1, y2 = sorted((yc + dy * length, yc - dy * width))
        drawing.rect(name, x1 if dx else xc - width, y1 if dy else yc - width, x2 if dx else xc + width,
                     y2 if dy else yc + width)
    drawing.square("topvia1", xc + dx * (mim / 2 + 1.9), yc + dy * (mim / 2 + 1.9), 0.42)


def track_drop(drawing, x_track, y_top, y_drop, y_end, layer_name, tm1_width, m4_width):
    """A plate's track down to its bus line at y_end, on TopMetal1 as far as y_drop first where it is a top
    plate's, then on Metal4."""
    if layer_name == "tm1":
        drawing.rect("tm1", x_track - tm1_width / 2, y_drop - tm1_width / 2, x_track + tm1_width / 2, y_top)
        drawing.square("topvia1", x_track, y_drop, 0.42)
        drawing.square("m5", x_track, y_drop, 1.0)
        drawing.square("via4", x_track, y_drop, 0.19)
        y_top = y_drop + 0.3
    drawing.rect("m4", x_track - m4_width / 2, y_end - 0.25, x_track + m4_width / 2, y_top)
    drawing.square("via3", x_track, y_end, 0.19)


def stack(drawing, x, y, first="m1"):
    """Vias from the given metal up to Metal4 at one point."""
    levels = [("m1", "via1", 0.32), ("m2", "via2", 0.4), ("m3", "via3", 0.4)]
    start = [name for name, via, size in levels].index(first)
    for name, via, size in levels[start:]:
        drawing.square(name, x, y, size)
        drawing.square(via, x, y, 0.19)


def pcell_boxes(cell, layer):
    index = cell.layout().layer(*layer)
    return sorted((s.box.left / 1000, s.box.right / 1000) for s in cell.shapes(index).each())


def mos(drawing, kind, x, y, flip, w, l, fingers=1, mirror=False):
    """One MOS PCell with its fingers strapped, its gate bar on the side away from the bus lines (below, or above
    when flipped) and its gate contact beyond the last strip (on the right, or on the left when mirrored).
    Returns the width taken and the drop points of gate, source and drain."""
    cell = drawing.pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=fingers)
    height = w / fingers
    sign = -1 if flip else 1
    base = y + height if flip else y
    strips = [(left + right) / 2 for left, right in pcell_boxes(cell, (8, 0)) if right - left < 0.2]
    gates = [(left + right) / 2 for left, right in pcell_boxes(cell, (5, 0))]
    if mirror:
        x_gate = x + 0.5
        origin = x_gate + 0.9 + max(strips)
        at = lambda offset: origin - offset  # noqa: E731
        rotation = pya.Trans.R180 if flip else pya.Trans.M90
    else:
        origin = x
        x_gate = x + max(strips) + 0.9
        at = lambda offset: origin + offset  # noqa: E731
        rotation = pya.Trans.M0 if flip else pya.Trans.R0
    drawing.target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, nm(origin), nm(base))))
    reach = sorted([at(g) for g in gates] + [x_gate])

    # gate bar across the finger ends, its contact beyond the outer strip
    edge = base - sign * 0.18
    bar = base - sign * 0.68
    drawing.rect("poly", reach[0] - (0.25 if mirror else l / 2), edge, reach[-1] + (l / 2 if mirror else 0.25), bar)
    drawing.rect("m1", reach[0] - (0.25 if mirror else 0.2), bar + sign * 0.06, reach[-1] + (0.2 if mirror else 0.25),
                 bar + sign * 0.44)
    for g in gates:
        drawing.square("cont", at(g), bar + sign * 0.25, 0.16)
    drawing.square("cont", x_gate, bar + sign * 0.25, 0.16)
    stack(drawing, x_gate, bar + sign * 0.25)
    points = {"g": (x_gate, bar + sign * 0.25)}

    # source and drain straps, apart in height so that their Metal2 never meets
    for role, parity, fraction in (("s", 0, 0.3), ("d", 1, 0.7)):
        y_strap = base + sign * height * fraction
        chosen = [at(s) for index, s in enumerate(strips) if index % 2 == parity]
        for s in chosen:
            drawing.square("m1", s, y_strap, 0.32)
            drawing.square("via1", s, y_strap, 0.19)
        drawing.rect("m2", min(chosen) - 0.2, y_strap - 0.2, max(chosen) + 0.2, y_strap + 0.2)
        stack(drawing, chosen[0], y_strap, "m2")
        points[role] = (chosen[0], y_strap)
    return (origin + 0.5 if mirror else x_gate + 0.5) - x, points


def tap(drawing, kind, x, y, height=1.0):
    """A substrate or well tie 1 um wide and height um tall, with its via stack at its foot; returns its drop
    point."""
    drawing.place(drawing.pcell(kind, w=1e-6, l=height * 1e-6), x, y)
    stack(drawing, x + 0.5, y + 0.5)
    return x + 0.5, y + 0.5


def pair_row(drawing, kind, devices, order, y, flip, x, gap, halves, tie_height=1.0):
    """Ties and strapped devices from the left; returns the right end and the drop points. An entry "A B" is a
    matched pair split in halves, placed in the order of halves, a list of (index in the pair, mirrored). Each
    tie is tie_height um tall from y."""
    tap_kind, tap_net = ("ntap1", "avdd") if kind == "pmosHV" else ("ptap1", "vss")
    drops = []
    for entry in order:
        if entry == "tap":
            drops.append((tap_net, *tap(drawing, tap_kind, x, y, tie_height)))
            x += 1.0 + gap + 0.6
            continue
        names = entry.split()
        if len(names) == 1:
            parts = [(devices[names[0]], False)]
        else:
            parts = []
            for index, mirror in halves:
                drain, gate, source, w, l, fingers = devices[names[index]]
                parts.append(((drain, gate, source, w / 2, l, (fingers + 1) // 2), mirror))
        for (drain, gate, source, w, l, fingers), mirror in parts:
            width, points = mos(drawing, kind, x, y, flip, w, l, fingers, mirror)
            drops += [(gate, *points["g"]), (source, *points["s"]), (drain, *points["d"])]
            x += width + gap
    return x, drops


def clear_offset(drawing, draw, below, y_bus, width, same_line=False):
    """The shift, from zero in steps of 0.1 um, at which no Metal4 drop of a row runs into a drop of the row
    below it on the way to its line, and with same_line none lands on the same line either. Each try is drawn
    by draw(offset) into a scratch cell and cleared again."""
    scratch = drawing.layout.create_cell("scratch")
    top = drawing.target
    offset = 0.0
    while True:
        drawing.target = scratch
        above = draw(offset)
        drawing.target = top
        scratch.clear()
        if not any(abs(x_above - x_below) < width + 0.3
                   and (y_bus[net_above] <= y_bus[net_below] if same_line else y_bus[net_above] < y_bus[net_below])
                   for net_above, x_above, y_above in above for net_below, x_below, y_below in below):
            break
        offset += 0.1
    drawing.layout.delete_cell(scratch.cell_index())
    return offset


def rows_around(drawing, y_bus, nmos, pmos, gap, halves, drop_width, same_line=False, tall_ties=False):
    """An nmos row under the bus lines and a pmos row upside down over them, shifted right until its drops clear
    the nmos drops (see clear_offset), and every terminal dropped on Metal4 to its line. nmos and pmos are each
    (devices, order) for pair_row. With tall_ties the nmos row's substrate ties run its full height, for fingers
    so tall that a 1 um tie at their foot leaves their far ends over 20 um from it (LU.b). Returns the right end
    of the longer row and the x reach of each net."""
    def height(devices):
        return max(w / fingers for drain, gate, source, w, l, fingers in devices.values())

    bus_bottom = min(y_bus.values()) - 2.0
    bus_top = max(y_bus.values()) + 2.0
    nmos_top = bus_bottom
    nmos_bottom = nmos_top - 1.2 - height(nmos[0])
    pmos_bottom = bus_top + 1.2
    pmos_top = pmos_bottom + height(pmos[0])

    tie_height = nmos_top - 1.2 - nmos_bottom if tall_ties else 1.0
    width_n, nmos_drops = pair_row(drawing, "nmosHV", *nmos, nmos_bottom, False, 0.0, gap, halves, tie_height)

    def pmos_row(offset):
        return pair_row(drawing, "pmosHV", *pmos, pmos_bottom, True, offset, gap, halves)

    offset = clear_offset(drawing, lambda offset: pmos_row(offset)[1], nmos_drops, y_bus, drop_width, same_line)
    width_p, pmos_drops = pmos_row(offset)
    drawing.rect("nwell", offset - 1.0, pmos_bottom - 1.6, width_p, pmos_top + 1.4)
    drawing.rect("tgo", -1.0, nmos_bottom - 1.6, max(width_n, width_p), pmos_top + 1.6)

    reach = {}
    for net, x, y in nmos_drops + pmos_drops:
        drawing.rect("m4", x - drop_width / 2, min(y, y_bus[net]) - 0.2, x + drop_width / 2, max(y, y_bus[net]) + 0.2)
        drawing.square("via3", x, y_bus[net], 0.19)
        reach.setdefault(net, []).append(x)
    return max(width_n, width_p), reach


def lines_of(y_bus, net):
    return y_bus[net] if isinstance(y_bus[net], list) else [y_bus[net]]


def nearest(y_bus, net, y):
    return min(lines_of(y_bus, net), key=lambda y_line: abs(y_line - y))


def clashes(drops, y_bus, width=0.3):
    """Pairs of drops that would meet on Metal4, or sit too close on one net without lying on each other; a net
    with several lines drops to the nearest."""
    found = []
    for index, (net, x, y) in enumerate(drops):
        for other, x_other, y_other in drops[index + 1:]:
            if abs(x - x_other) < width + 0.3 and (other != net or abs(x - x_other) > 0.001):
                low, high = sorted((y, nearest(y_bus, net, y)))
                low_other, high_other = sorted((y_other, nearest(y_bus, other, y_other)))
                if not (high + 0.5 < low_other or high_other + 0.5 < low):
                    found.append((net, other, round(x, 2), round(x_other, 2)))
    return found


def bus_drops(drawing, drops, y_bus, width=0.3):
    """Metal4 from each drop point to its net's nearest line; returns the x reach of every line."""
    assert not clashes(drops, y_bus, width), clashes(drops, y_bus, width)
    reach = {}
    for net, x, y in drops:
        y_line = nearest(y_bus, net, y)
        drawing.rect("m4", x - width / 2, min(y, y_line) - 0.2, x + width / 2, max(y, y_line) + 0.2)
        drawing.square("via3", x, y_line, 0.19)
        reach.setdefault((net, y_line), []).append(x)
    return reach


def bus_lines(drawing, y_bus, reach, labels, width=0.4):
    """Metal3 lines over the reach of their drops, the named ones labelled at the left end of their first line."""
    for net in y_bus:
        for index, y in enumerate(lines_of(y_bus, net)):
            x1, x2 = span(reach[net, y], 0.5)
            drawing.rect("m3", x1, y - width / 2, x2, y + width / 2)
            if net in labels and index == 0:
                drawing.label("m3", net, x1 + 0.2, y)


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
