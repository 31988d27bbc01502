"""Layout of the on-chip carrier oscillator, drawn from the kit's PCells."""
from kit import Drawing, bus_drops, bus_lines, clashes, mos, tap

# devices: drain, gate, source, W (um), L (um)
NMOS = {
    "m1": ("ramp", "p2b", "vss", 1, 0.45),
    "m2": ("ramp", "mq", "vss", 0.5, 0.45),
    "m3": ("n1", "ramp", "vss", 0.5, 1),
    "m5": ("n2", "n1", "vss", 0.5, 0.45),
    "m7": ("osc", "n2", "vss", 1, 0.45),
    "m9": ("mode", "p2b", "ml", 0.5, 0.45),
    "m11": ("mlb", "ml", "vss", 0.5, 0.45),
    "m13": ("mq", "mlb", "vss", 0.5, 0.45),
    "m15": ("mq", "p2", "ml", 0.5, 0.45),
    "m17": ("carrier", "mq", "out", 1, 0.45),
    "m19": ("osc", "mlb", "out", 1, 0.45),
}
PMOS = {
    "m4": ("n1", "ramp", "dvdd", 1.1, 1),
    "m6": ("n2", "n1", "dvdd", 1, 0.4),
    "m8": ("osc", "n2", "dvdd", 2, 0.4),
    "m10": ("mode", "p2", "ml", 0.5, 0.4),
    "m12": ("mlb", "ml", "dvdd", 1, 0.4),
    "m14": ("mq", "mlb", "dvdd", 1, 0.4),
    "m16": ("mq", "p2b", "ml", 0.5, 0.4),
    "m18": ("carrier", "mlb", "out", 2, 0.4),
    "m20": ("osc", "mq", "out", 2, 0.4),
}

# The ramp devices sit at the right end, next to the capacitor, so that the ramp line stays short.
NMOS_ROW = ["tap", "m17", "m19", "m15", "m9", "m11", "m13", "m7", "m5", "tap", "m3", "m2", "m1", "tap"]
PMOS_ROW = ["tap", "m18", "m20", "m16", "m10", "tap", "m12", "m14", "m8", "m6", "m4", "tap"]

# The static mode line sits between the ramp and n1, so that the threshold inverter's output line does not run
# beside its input.
BUSES = ["dvdd", "p2", "p2b", "ml", "mlb", "mq", "carrier", "out", "osc", "n2", "n1", "mode", "ramp", "vss"]
PORTS = ["p2", "p2b", "carrier", "mode", "ramp", "out", "dvdd", "vss"]

# ramp capacitor right of the rows, top plate on the ramp
MIM = 9.075
MIM_GAP = 6.0

BUS_PITCH = 1.5
DEVICE_GAP = 1.2

drawing = Drawing("carosc")
layout, top = drawing.layout, drawing.top
rect, square = drawing.rect, drawing.square


def draw_row(kind, devices, order, y, flip, x):
    """Devices and ties from the left; returns the right end and the drops."""
    tap_kind, tap_net = ("ntap1", "dvdd") if kind == "pmosHV" else ("ptap1", "vss")
    height = max(w for drain, gate, source, w, l in devices.values())
    found = []
    for entry in order:
        if entry == "tap":
            found.append((tap_net, *tap(drawing, tap_kind, x, y + height - 1.0 if flip else y)))
            x += 2.8
            continue
        drain, gate, source, w, l = devices[entry]
        width, points = mos(drawing, kind, x, y + height - w if flip else y, flip, w, l)
        for net, role in ((drain, "d"), (gate, "g"), (source, "s")):
            found.append((net, *points[role]))
        x += width + DEVICE_GAP
    return x, found


# nmos row under the lines and pmos row over them
y_bus = {net: 2.5 + index * BUS_PITCH for index, net in enumerate(reversed(BUSES))}
nmos_height = max(w for drain, gate, source, w, l in NMOS.values())
pmos_height = max(w for drain, gate, source, w, l in PMOS.values())
nmos_bottom = min(y_bus.values()) - 2.0 - 1.2 - nmos_height
pmos_bottom = max(y_bus.values()) + 2.0 + 1.2
pmos_top = pmos_bottom + pmos_height

width_n, drops = draw_row("nmosHV", NMOS, NMOS_ROW, nmos_bottom, False, 0.0)

# the pmos row moves right until none of its drops meets an nmos drop, found by drawing it aside first
scratch = layout.create_cell("scratch")
offset = 0.0
while True:
    drawing.target = scratch
    trial = draw_row("pmosHV", PMOS, PMOS_ROW, pmos_bottom, True, offset)[1]
    scratch.clear()
    if not clashes(drops + trial, y_bus):
        break
    offset += 0.1
drawing.target = top
layout.delete_cell(scratch.cell_index())
width_p, pmos_drops = draw_row("pmosHV", PMOS, PMOS_ROW, pmos_bottom, True, offset)
drops += pmos_drops
rect("nwell", offset - 1.0, pmos_bottom - 1.6, width_p, pmos_top + 1.4)
rect("tgo", -1.0, nmos_bottom - 1.6, max(width_n, width_p), pmos_top + 1.6)

# ramp capacitor, the bottom plate led out on its left to a Metal4 drop, the top plate over it to another
mim = drawing.pcell("cmim", w=MIM * 1e-6, l=MIM * 1e-6)
x_cap = max(width_n, width_p) + MIM_GAP
y_cap = (y_bus["vss"] + y_bus["ramp"] - MIM) / 2
drawing.place(mim, x_cap, y_cap)
rect("m5", x_cap - 3.0, y_cap + 1.0, x_cap, y_cap + 3.0)
square("via4", x_cap - 2.5, y_cap + 2.0, 0.19)
y_top = y_cap + MIM - 3.0
rect("tm1", x_cap - 6.0, y_top - 1.0, x_cap + MIM / 2, y_top + 1.0)
square("topvia1", x_cap - 5.0, y_top, 0.42)
square("m5", x_cap - 5.0, y_top, 1.0)
square("via4", x_cap - 5.0, y_top, 0.19)
cap_drops = [("vss", x_cap - 2.5, y_cap + 2.0), ("ramp", x_cap - 5.0, y_top)]

reach = bus_drops(drawing, drops, y_bus)
for net, x, y in cap_drops:
    rect("m4", x - 0.25, min(y, y_bus[net]) - 0.25, x + 0.25, max(y, y_bus[net]) + 0.25)
    square("via3", x, y_bus[net], 0.19)
    reach[net, y_bus[net]].append(x)
bus_lines(drawing, y_bus, reach, PORTS)

drawing.write()
