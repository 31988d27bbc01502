"""Layout of OTA2, the folded cascode of the second integrator, drawn from the kit's PCells."""
from kit import Drawing, nm, pya, vss_spines

# devices: name, drain, gate, source, W (um), L (um), fingers
NMOS = {
    "mb1": ("ib", "ib", "vss", 4, 2, 1),
    "mb2": ("vbcm", "ib", "vss", 2, 2, 1),
    "mb4": ("vbpc", "ib", "vss", 2, 2, 1),
    "mb7": ("vbnc", "vbnc", "vss", 0.6, 2, 1),
    "m0": ("tail", "ib", "vss", 20, 2, 2),
    "m1": ("foldn", "inp", "tail", 20, 0.5, 2),
    "m2": ("foldp", "inn", "tail", 20, 0.5, 2),
    "m7": ("outn", "vbnc", "sinkn", 20, 1, 2),
    "m8": ("outp", "vbnc", "sinkp", 20, 1, 2),
    "m9": ("sinkn", "ib", "vss", 10, 2, 1),
    "m10": ("sinkp", "ib", "vss", 10, 2, 1),
}
PMOS = {
    "mb3": ("vbcm", "vbcm", "avdd", 3, 0.5, 1),
    "mb5": ("vbpc", "vbpc", "avdd", 3, 2, 1),
    "mb6": ("vbnc", "vbcm", "avdd", 3, 0.5, 1),
    "m3": ("foldn", "cmc", "avdd", 30, 0.5, 3),
    "m4": ("foldp", "cmc", "avdd", 30, 0.5, 3),
    "m5": ("outn", "vbpc", "foldn", 20, 0.5, 2),
    "m6": ("outp", "vbpc", "foldp", 20, 0.5, 2),
}

# Placement from left to right. A matched pair is split in halves and placed A B A B, the second two mirrored,
# so that the group mirrors itself with the sides exchanged and each half has the same neighbours. A B B A
# gave the A halves both row ends and their gate drops other neighbours than B's, and the comparator's
# common-mode kick on the outputs then came back partly differential. Halves of an odd finger count round
# their fingers up, so m3 and m4 are each drawn as four fingers of 7.5 um and m9 and m10 as two of 5 um. LVS
# merges the fingers, and none is taller than the rows' 10 um.
NMOS_ROW = ["tap", "mb7", "mb4", "mb1", "mb2", "tap", "m9 m10", "tap", "m7 m8", "tap", "m1 m2", "tap", "m0", "tap"]
PMOS_ROW = ["tap", "mb3", "mb6", "mb5", "tap", "m3 m4", "tap", "m5 m6", "tap"]

# Every line of a matched pair runs between two vss lines, and the p and n lines alternate, so that both lines
# of a pair see the same neighbours and are crossed by the same number of drops.
BUSES = ["avdd", "cmc", "vbcm", "vbpc", "vss", "foldn", "vss", "foldp", "vss", "outn", "vss", "outp", "vss", "vbnc",
         "vss", "sinkn", "vss", "sinkp", "vss", "inp", "vss", "inn", "vss", "tail", "ib", "vss"]
PORTS = ["inp", "inn", "outp", "outn", "cmc", "vbcm", "ib", "avdd", "vss"]

BUS_WIDTH = 0.4
BUS_PITCH = 1.5
DEVICE_GAP = 1.2
M4_WIDTH = 0.3

drawing = Drawing("ota2")
layout, top = drawing.layout, drawing.top
scratch = layout.create_cell("scratch")
rect, square = drawing.rect, drawing.square


def pcell_boxes(cell, number):
    index = layout.layer(*number)
    return sorted((box.left / 1000, box.right / 1000) for box in (s.box for s in cell.shapes(index).each()))


drops = []


def stack(x, y, first):
    """Vias from the given metal up to Metal4 at one point."""
    levels = [("m1", "via1", 0.32), ("m2", "via2", 0.4), ("m3", "via3", 0.4)]
    start = [name for name, via, size in levels].index(first)
    for name, via, size in levels[start:]:
        square(name, x, y, size)
        square(via, x, y, 0.19)


def device(kind, x, y, flip, drain, gate, source, w, l, fingers, mirror=False):
    """One PCell with its fingers strapped, mirrored upside down (flip) in the row above the buses, and left to
    right (mirror) with its gate contact on the left."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": fingers})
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

    # gate bar across the finger ends away from the buses, its contact stack beyond the outer strip
    edge = base - sign * 0.18
    bar = base - sign * 0.68
    rect("poly", reach[0] - (0.25 if mirror else l / 2), edge, reach[-1] + (l / 2 if mirror else 0.25), bar)
    rect("m1", reach[0] - (0.25 if mirror else 0.2), bar + sign * 0.06, reach[-1] + (0.2 if mirror else 0.25),
         bar + sign * 0.44)
    for g in gates:
        square("cont", at(g), bar + sign * 0.25, 0.16)
    square("cont", x_gate, bar + sign * 0.25, 0.16)
    stack(x_gate, bar + sign * 0.25, "m1")
    drops.append((gate, x_gate, bar + sign * 0.25))

    # straps across the source and drain strips
    for net, parity, fraction in ((source, 0, 0.3), (drain, 1, 0.7)):
        y_strap = base + sign * height * fraction
        chosen = [at(s) for index, s in enumerate(strips) if index % 2 == parity]
        for s in chosen:
            square("m1", s, y_strap, 0.32)
            square("via1", s, y_strap, 0.19)
        rect("m2", min(chosen) - 0.2, y_strap - 0.2, max(chosen) + 0.2, y_strap + 0.2)
        stack(chosen[0], y_strap, "m2")
        drops.append((net, chosen[0], y_strap))
    return (origin + 0.5 if mirror else x_gate + 0.5) - x


def tap(kind, x, y, net):
    cell = layout.create_cell(kind, "SG13_dev", {"w": 1e-6, "l": 1e-6})
    drawing.place(cell, x, y)
    stack(x + 0.5, y + 0.5, "m1")
    drops.append((net, x + 0.5, y + 0.5))
    return 1.0


def draw_row(kind, devices, order, y, flip, x=0.0):
    tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
    tap_net = "avdd" if kind == "pmosHV" else "vss"
    for entry in order:
        if entry == "tap":
            x += tap(tap_kind, x, y, tap_net) + DEVICE_GAP + 0.6
            continue
        names = entry.split()
        if len(names) == 1:
            x += device(kind, x, y, flip, *devices[names[0]]) + DEVICE_GAP
            continue
        first, second = names
        for name, mirror in ((first, False), (second, False), (first, True), (second, True)):
            drain, gate, source, w, l, fingers = devices[name]
            x += device(kind, x, y, flip, drain, gate, source, w / 2, l, (fingers + 1) // 2, mirror) + DEVICE_GAP
    return x


def row_height(devices):
    return max(w / fingers for drain, gate, source, w, l, fingers in devices.values())


# nmos row under the buses and pmos row over them
levels = [(net, 2.5 + index * BUS_PITCH) for index, net in enumerate(reversed(BUSES))]
y_bus = {net: y for net, y in levels if net != "vss"}
y_vss = sorted((y for net, y in levels if net == "vss"), reverse=True)
y_bus["vss"] = y_vss[-1]
bus_bottom = min(y_bus.values()) - 2.0
bus_top = max(y_bus.values()) + 2.0
nmos_top = bus_bottom
nmos_bottom = nmos_top - 1.2 - row_height(NMOS)
pmos_bottom = bus_top + 1.2
pmos_top = pmos_bottom + row_height(PMOS)

width_n = draw_row("nmosHV", NMOS, NMOS_ROW, nmos_bottom, False)
nmos_drops = list(drops)


def clashes(offset):
    """Whether a pmos drop would run into an nmos drop on Metal4 or meet it on the same bus, found by drawing the
    row aside."""
    drawing.target = scratch
    del drops[len(nmos_drops):]
    draw_row("pmosHV", PMOS, PMOS_ROW, pmos_bottom, True, offset)
    drawing.target = top
    pmos_drops = drops[len(nmos_drops):]
    del drops[len(nmos_drops):]
    scratch.clear()
    return any(abs(xp - xn) < M4_WIDTH + 0.3 and y_bus[np] <= y_bus[nn]
               for np, xp, yp in pmos_drops for nn, xn, yn in nmos_drops)


offset = 0.0
while clashes(offset):
    offset += 0.1
width_p = draw_row("pmosHV", PMOS, PMOS_ROW, pmos_bottom, True, offset)
rect("nwell", offset - 1.0, pmos_bottom - 1.6, width_p, pmos_top + 1.4)
rect("tgo", -1.0, nmos_bottom - 1.6, max(width_n, width_p), pmos_top + 1.6)
layout.delete_cell(scratch.cell_index())

# each terminal on Metal4 to its bus
reach = {}
for net, x, y in drops:
    rect("m4", x - M4_WIDTH / 2, min(y, y_bus[net]) - 0.2, x + M4_WIDTH / 2, max(y, y_bus[net]) + 0.2)
    square("via3", x, y_bus[net], 0.19)
    reach.setdefault(net, []).append(x)

# the two lines of a matched pair run over the same span
PAIRS = [("foldn", "foldp"), ("outn", "outp"), ("sinkn", "sinkp"), ("inp", "inn")]
for first, second in PAIRS:
    reach[first] = reach[second] = reach[first] + reach[second]

# vss lines over the whole width, joined by a Metal4 spine beyond each end
every = [x for xs in reach.values() for x in xs]
spines = (min(every) - 1.5, max(every) + 1.5)
for y in y_vss:
    rect("m3", spines[0] - 0.5, y - BUS_WIDTH / 2, spines[1] + 0.5, y + BUS_WIDTH / 2)
vss_spines(drawing, spines, y_vss, M4_WIDTH)

for net, y in y_bus.items():
    x1, x2 = min(reach[net]) - 0.5, max(reach[net]) + 0.5
    rect("m3", x1, y - BUS_WIDTH / 2, x2, y + BUS_WIDTH / 2)
    if net in PORTS:
        drawing.label("m3", net, x1 + 0.2, y)

drawing.write()
