"""Layout of OTA1, the folded cascode of the first integrator, drawn from the kit's PCells."""
from kit import Drawing, bus_lines, rows_around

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

# nmos row under the buses and pmos row over them, every terminal on Metal4 to its bus. The nmos row's substrate
# ties run its full 18 um: 1 um ties at its foot would leave the tops of m7's and m8's inner halves 21.9 um from
# the nearest, where LU.b allows 20 um; full ties keep every part within 15.0 um.
y_bus = {net: 2.5 + index * BUS_PITCH for index, net in enumerate(reversed(BUSES))}
width, reach = rows_around(drawing, y_bus, (NMOS, NMOS_ROW), (PMOS, PMOS_ROW), DEVICE_GAP, HALVES, M4_WIDTH,
                           tall_ties=True)

# output capacitors, each plate led out on its left to a Metal4 drop
mim = drawing.pcell("cmim", w=MIM * 1e-6, l=MIM * 1e-6)
x_cap = width + MIM_GAP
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

# capacitor plates on Metal4 to their buses
for net, x, y in cap_drops:
    rect("m4", x - 0.25, min(y, y_bus[net]) - 0.25, x + 0.25, max(y, y_bus[net]) + 0.25)
    square("via3", x, y_bus[net], 0.19)
    reach[net].append(x)
bus_lines(drawing, y_bus, {(net, y_bus[net]): xs for net, xs in reach.items()}, PORTS, BUS_WIDTH)

drawing.write()
