"""Layout of OTA2, the folded cascode of the second integrator, drawn from the kit's PCells."""
from kit import Drawing, bus_lines, rows_around, vss_spines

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
HALVES = [(0, False), (1, False), (0, True), (1, True)]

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
rect = drawing.rect

# nmos row under the buses and pmos row over them, every terminal on Metal4 to its bus; a pmos drop
# keeps clear of an nmos drop on the same bus as well
levels = [(net, 2.5 + index * BUS_PITCH) for index, net in enumerate(reversed(BUSES))]
y_bus = {net: y for net, y in levels if net != "vss"}
y_vss = sorted((y for net, y in levels if net == "vss"), reverse=True)
y_bus["vss"] = y_vss[-1]
rows = (NMOS, NMOS_ROW), (PMOS, PMOS_ROW)
_, reach = rows_around(drawing, y_bus, *rows, DEVICE_GAP, HALVES, M4_WIDTH, same_line=True)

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

bus_lines(drawing, y_bus, {(net, y_bus[net]): xs for net, xs in reach.items()}, PORTS, BUS_WIDTH)

drawing.write()
