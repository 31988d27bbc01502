"""Layout of the heat DAC, drawn from the kit's PCells."""
from kit import Drawing, bus_drops, bus_lines, mos, nm, stack, tap

# devices: drain, gate, source, W (um), L (um)
DEVICES = {
    "mref": ("ib", "ib", "vss", 3.75, 8),
    "mu0": ("d0", "ib", "vss", 4, 8),
    "mu1a": ("d1", "ib", "vss", 4, 8),
    "mu1b": ("d1", "ib", "vss", 4, 8),
    "mu2a": ("d2", "ib", "vss", 4, 8),
    "mu2b": ("d2", "ib", "vss", 4, 8),
    "mu2c": ("d2", "ib", "vss", 4, 8),
    "mu2d": ("d2", "ib", "vss", 4, 8),
    "mu3a": ("d3", "ib", "vss", 4, 8),
    "mu3b": ("d3", "ib", "vss", 4, 8),
    "mu3c": ("d3", "ib", "vss", 4, 8),
    "mu3d": ("d3", "ib", "vss", 4, 8),
    "mu3e": ("d3", "ib", "vss", 4, 8),
    "mu3f": ("d3", "ib", "vss", 4, 8),
    "mu3g": ("d3", "ib", "vss", 4, 8),
    "mu3h": ("d3", "ib", "vss", 4, 8),
    "unit_dummy": ("vss", "vss", "vss", 4, 8),
    "mw0": ("cs", "w0", "d0", 1, 0.5),
    "mw1": ("cs", "w1", "d1", 1, 0.5),
    "mw2": ("cs", "w2", "d2", 2, 0.5),
    "mw3": ("cs", "w3", "d3", 4, 0.5),
    "msh": ("heat", "dach", "cs", 10, 2),
    "msd": ("dummy", "dacd", "cs", 10, 2),
    "steer_dummy": ("vss", "vss", "vss", 10, 2),
}

# The unit row holds bit 0 in the middle, and each bit's units pair off about it, with a dummy at each end. The
# steering pair sits in the row above, A B B A between dummies and centred on the same point. Its devices are
# 20 um in the schematic and are drawn as two 10 um halves each, which LVS merges.
UNIT_ROW = ["tap", "mref", "unit_dummy", "mu3a", "mu2a", "mu3b", "mu3c", "mu2b", "mu3d", "mu1a", "mu0", "mu1b",
            "mu3e", "mu2c", "mu3f", "mu3g", "mu2d", "mu3h", "unit_dummy", "tap"]
SWITCH_ROW = ["tap", "mw3", "mw2", "mw1", "mw0", "tap"]
STEER_ROW = ["tap", "steer_dummy", "msh", "msd", "msd", "msh", "steer_dummy", "tap"]
CENTRE = "mu0"

# lines from the upper row (first) down to the unit row; each row has its own vss line
BUSES = ["vss", "w0", "w1", "w2", "w3", "dach", "dacd", "heat", "dummy", "cs", "d0", "d1", "d2", "d3", "ib", "vss"]
PORTS = ["w0", "w1", "w2", "w3", "dach", "dacd", "ib", "heat", "vss"]
LABELS = PORTS + ["dummy"]

# loads, heat then dummy, from the left
LOADS = ["heat", "dummy"]
LOAD_LENGTH = 38.4
LOAD_PITCH = 2.4

BUS_PITCH = 1.5
DEVICE_GAP = 1.2
TAP_STEP = 2.8

drawing = Drawing("heatdac")
rect, square = drawing.rect, drawing.square
drops = []


def device_width(name):
    return DEVICES[name][4] + 1.93


def draw_row(order, y, flip, x, height):
    centres = {}
    for entry in order:
        if entry == "tap":
            drops.append(("vss", *tap(drawing, "ptap1", x, y + height - 1.0 if flip else y)))
            x += TAP_STEP
            continue
        drain, gate, source, w, l = DEVICES[entry]
        width, points = mos(drawing, "nmosHV", x, y, flip, w, l)
        for net, role in ((drain, "d"), (gate, "g"), (source, "s")):
            drops.append((net, *points[role]))
        centres.setdefault(entry, []).append(x + 0.34 + l / 2)
        x += width + DEVICE_GAP
    return x, centres


y_bus = {}
for index, net in enumerate(reversed(BUSES)):
    y_bus.setdefault(net, []).insert(0, 2.5 + index * BUS_PITCH)
lowest = min(min(lines) for lines in y_bus.values())
highest = max(max(lines) for lines in y_bus.values())
unit_height = max(DEVICES[name][3] for name in UNIT_ROW if name != "tap")
upper_height = DEVICES["msh"][3]
unit_bottom = lowest - 2.0 - 1.2 - unit_height
upper_bottom = highest + 2.0 + 1.2

# unit row, and every bit's centroid checked against the centre unit
unit_end, centres = draw_row(UNIT_ROW, unit_bottom, False, 0.0, unit_height)
x_centre = centres[CENTRE][0]

for bit in "0123":
    units = [x for name, xs in centres.items() if name.startswith(f"mu{bit}") for x in xs]
    assert abs(sum(units) / len(units) - x_centre) < 1e-6, bit

# A substrate tie runs under the whole unit row, because end ties alone leave the middle units over 20 um
# from one (LU.b). It drops to vss under the end ties.
strip_length = unit_end - 1.8
drawing.place(drawing.pcell("ptap1", w=strip_length * 1e-6, l=0.6e-6), 0.0, unit_bottom - 2.0)
for x in (0.5, unit_end - 2.3):
    stack(drawing, x, unit_bottom - 1.7)
    drops.append(("vss", x, unit_bottom - 1.7))

# upper row: word switches on the left, the steering quad centred over the centre unit
switch_end, _ = draw_row(SWITCH_ROW, upper_bottom, True, 0.0, upper_height)
steer_pitch = device_width("msh") + DEVICE_GAP
steer_start = nm(x_centre - TAP_STEP - 2.5 * steer_pitch - 0.34 - DEVICES["msh"][4] / 2) / 1000
assert steer_start > switch_end
steer_end, centres = draw_row(STEER_ROW, upper_bottom, True, steer_start, upper_height)
for name in ("msh", "msd"):
    assert abs(sum(centres[name]) / 2 - x_centre) < 0.01, name

# loads side by side, hvdd ends at the top joined on Metal1, heat and dummy ends dropped to their lines
x_load = max(unit_end, steer_end) + 1.0
y_load = unit_bottom
resistor = drawing.pcell("rppd", w=1e-6, l=LOAD_LENGTH * 1e-6, b=0)
for index, net in enumerate(LOADS):
    x = x_load + index * LOAD_PITCH
    drawing.place(resistor, x, y_load)
    stack(drawing, x + 0.5, y_load - 0.28)
    drops.append((net, x + 0.5, y_load - 0.28))
y_top = y_load + LOAD_LENGTH + 0.28
rect("m1", x_load + 0.02, y_top - 0.15, x_load + LOAD_PITCH + 0.98, y_top + 0.15)
x_supply = x_load + LOAD_PITCH / 2 + 0.5
for name, via, size in (("m1", "via1", 0.32), ("m2", "via2", 0.4)):
    square(name, x_supply, y_top, size)
    square(via, x_supply, y_top, 0.19)
rect("m3", x_supply - 0.5, y_top - 0.2, x_supply + 0.5, y_top + 0.2)
drawing.label("m3", "hvdd", x_supply, y_top)
x_tap = x_load + len(LOADS) * LOAD_PITCH + 0.5
drops.append(("vss", *tap(drawing, "ptap1", x_tap, lowest - 3.0)))

right = x_tap + 2.0
drawing.rect("tgo", -2.0, unit_bottom - 2.6, right, upper_bottom + upper_height + 1.6)

# the two vss lines joined on Metal4 left of every drop
reach = bus_drops(drawing, drops, y_bus)
x_spine = -1.0
rect("m4", x_spine - 0.25, lowest - 0.25, x_spine + 0.25, highest + 0.25)
for y_line in y_bus["vss"]:
    square("via3", x_spine, y_line, 0.19)
    reach["vss", y_line].append(x_spine)
bus_lines(drawing, y_bus, reach, LABELS)

drawing.write()
