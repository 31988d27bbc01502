"""Layout of OTA1, the folded cascode of the first integrator, drawn from the kit's PCells."""
from kit import Drawing, clear_offset, pair_row

# devices: name, drain, gate, source, W (um), L (um), fingers
NMOS = {
    "mb1": ("ib", "ib", "vss", 3, 2, 1),
    "mb2": ("vbcm", "ib", "vss", 1.5, 2, 1),
    "mb4": ("vbpc", "ib", "vss", 1.5, 2, 1),
    "mb7": ("vbnc", "vbnc", "vss", 0.6, 2, 1),
    "m0": ("tail", "ib", "vss", 72, 2, 8),
    "m1": ("foldn", "inp", "tail", 90, 0.5, 6),
    "m2": ("foldp", "inn", "tail", 90, 0.5, 6),
    "m7": ("outn", "vbnc", "sinkn", 108, 1, 6),
    "m8": ("outp", "vbnc", "sinkp", 108, 1, 6),
    "m9": ("sinkn", "ib", "vss", 27, 2, 4),
    "m10": ("sinkp", "ib", "vss", 27, 2, 4),
}
PMOS = {
    "mb3": ("vbcm", "vbcm", "avdd", 3, 1, 1),
    "mb5": ("vbpc", "vbpc", "avdd", 3, 2, 1),
    "mb6": ("vbnc", "vbcm", "avdd", 3, 1, 1),
    "m3": ("foldn", "cmc", "avdd", 126, 1, 6),
    "m4": ("foldp", "cmc", "avdd", 126, 1, 6),
    "m5": ("outn", "vbpc", "foldn", 115.2, 0.8, 6),
    "m6": ("outp", "vbpc", "foldp", 115.2, 0.8, 6),
}

# placement from left to right; a matched pair is split in halves and placed A B B A
NMOS_ROW = ["tap", "mb7", "mb4", "mb1", "mb2", "tap", "m9 m10", "tap", "m7 m8", "tap", "m1 m2", "tap", "m0", "tap"]
PMOS_ROW = ["tap", "mb3", "mb6", "mb5", "tap", "m3 m4", "tap", "m5 m6", "tap"]
HALVES = [(0, False), (1, False), (1, False), (0, False)]

BUSES = ["avdd", "cmc", "vbcm", "vbpc", "foldn", "foldp", "outn", "outp", "vbnc", "sinkn", "sinkp", "inp", "inn",
         "tail", "ib", "vss"]
PORTS = ["inp", "inn", "outp", "outn", "cmc", "vbcm", "ib", "avdd", "vss"]

# output capacitors right of the rows: top plate, bottom plate
CAPS = [("outp", "outn"), ("outn", "outp")]
MIM = 12.85
MIM_GAP = 9.0

BUS_WIDTH = 0.4
BUS_PITCH = 1.5
DEVICE_GAP = 1.2
M4_WIDTH = 0.3

drawing = Drawing("ota1")
rect, square = drawing.rect, drawing.square


def row_height(devices):
    return max(w / fingers for drain, gate, source, w, l, fingers in devices.values())


# nmos row under the buses and pmos row over them
y_bus = {net: 2.5 + index * BUS_PITCH for index, net in enumerate(reversed(BUSES))}
bus_bottom = min(y_bus.values()) - 2.0
bus_top = max(y_bus.values()) + 2.0
nmos_top = bus_bottom
nmos_bottom = nmos_top - 1.2 - row_height(NMOS)
pmos_bottom = bus_top + 1.2
pmos_top = pmos_bottom + row_height(PMOS)

width_n, nmos_drops = pair_row(drawing, "nmosHV", NMOS, NMOS_ROW, nmos_bottom, False, 0.0, DEVICE_GAP, HALVES)


def pmos_row(offset):
    return pair_row(drawing, "pmosHV", PMOS, PMOS_ROW, pmos_bottom, True, offset, DEVICE_GAP, HALVES)


# pmos row shifted clear of the nmos drops
offset = clear_offset(drawing, lambda offset: pmos_row(offset)[1], nmos_drops, y_bus, M4_WIDTH)
width_p, pmos_drops = pmos_row(offset)
drops = nmos_drops + pmos_drops
rect("nwell", offset - 1.0, pmos_bottom - 1.6, width_p, pmos_top + 1.4)
rect("tgo", -1.0, nmos_bottom - 1.6, max(width_n, width_p), pmos_top + 1.6)

# output capacitors, each plate led out on its left to a Metal4 drop
mim = drawing.pcell("cmim", w=MIM * 1e-6, l=MIM * 1e-6)
x_cap = max(width_n, width_p) + MIM_GAP
y_cap = (min(y_bus.values()) + max(y_bus.values()) - MIM) / 2
cap_drops = []
for top_net, bottom_net in CAPS:
    drawing.place(mim, x_cap, y_cap)
    rect("m5", x_cap - 3.0, y_cap + 1.0, x_cap, y_cap + 3.0)
    square("via4", x_cap - 2.5, y_cap + 2.0, 0.19)
    cap_drops.append((bottom_net, x_cap - 2.5, y_cap + 2.0))
    y_top = y_cap + MIM - 3.0
    rect("tm1", x_cap - 6.0, y_top - 1.0, x_cap + MIM / 2, y_top + 1.0)
    square("topvia1", x_cap - 5.0, y_top, 0.42)
    square("m5", x_cap - 5.0, y_top, 1.0)
    square("via4", x_cap - 5.0, y_top, 0.19)
    cap_drops.append((top_net, x_cap - 5.0, y_top))
    x_cap += MIM + MIM_GAP

# each terminal on Metal4 to its bus
reach = {}
for net, x, y in drops:
    rect("m4", x - M4_WIDTH / 2, min(y, y_bus[net]) - 0.2, x + M4_WIDTH / 2, max(y, y_bus[net]) + 0.2)
    square("via3", x, y_bus[net], 0.19)
    reach.setdefault(net, []).append(x)
for net, x, y in cap_drops:
    rect("m4", x - 0.25, min(y, y_bus[net]) - 0.25, x + 0.25, max(y, y_bus[net]) + 0.25)
    square("via3", x, y_bus[net], 0.19)
    reach[net].append(x)
for net, y in y_bus.items():
    x1, x2 = min(reach[net]) - 0.5, max(reach[net]) + 0.5
    rect("m3", x1, y - BUS_WIDTH / 2, x2, y + BUS_WIDTH / 2)
    if net in PORTS:
        drawing.label("m3", net, x1 + 0.2, y)

drawing.write()
