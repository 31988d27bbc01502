"""Layout of the bias distribution, drawn from the kit's PCells."""
from kit import Drawing, bus_drops, bus_lines, mos, tap

# devices: drain, gate, source, W (um), L (um)
NMOS = {
    "mn0a": ("ibias", "ibias", "vss", 4, 8),
    "mn0b": ("ibias", "ibias", "vss", 4, 8),
    "mn1": ("pg", "ibias", "vss", 4, 8),
}
PMOS = {
    "mp0": ("pg", "pg", "avdd", 6, 8),
    "mp1": ("ib1", "pg", "avdd", 6, 8),
    "mp2": ("ib2", "pg", "avdd", 6, 8),
    "mp3": ("ib3", "pg", "avdd", 6, 8),
    "mp4": ("ib4", "pg", "avdd", 6, 8),
}

# The 12 um outputs are drawn as two 6 um units each, so that every output and the diode sit in one common
# centroid row of equal units; LVS merges the halves. A well tie every two units keeps every PMOS within
# 20 um of one (LU.a).
NMOS_ROW = ["tap", "mn0a", "mn1", "mn0b", "tap"]
PMOS_ROW = ["tap", "mp1", "mp2", "tap", "mp3", "mp0", "tap", "mp4", "mp3", "tap", "mp2", "mp1", "tap"]

BUSES = ["avdd", "ib1", "ib2", "ib3", "ib4", "pg", "ibias", "vss"]
PORTS = ["ibias", "ib1", "ib2", "ib3", "ib4", "avdd", "vss"]

BUS_PITCH = 1.5
DEVICE_GAP = 1.2

drawing = Drawing("bias")
drops = []


def draw_row(kind, devices, order, y, flip, x):
    tap_kind, tap_net = ("ntap1", "avdd") if kind == "pmosHV" else ("ptap1", "vss")
    for entry in order:
        if entry == "tap":
            drops.append((tap_net, *tap(drawing, tap_kind, x, y if not flip else y + row_height(devices) - 1.0)))
            x += 1.0 + DEVICE_GAP + 0.6
            continue
        drain, gate, source, w, l = devices[entry]
        width, points = mos(drawing, kind, x, y, flip, w, l)
        for net, role in ((drain, "d"), (gate, "g"), (source, "s")):
            drops.append((net, *points[role]))
        x += width + DEVICE_GAP
    return x


def row_height(devices):
    return max(w for drain, gate, source, w, l in devices.values())


def row_width(devices, order):
    return sum(1.0 + DEVICE_GAP + 0.6 if entry == "tap" else devices[entry][4] + 1.93 + DEVICE_GAP for entry in order)


# nmos row under the lines and pmos row over them, centred on each other
y_bus = {net: 2.5 + index * BUS_PITCH for index, net in enumerate(reversed(BUSES))}
nmos_bottom = min(y_bus.values()) - 2.0 - 1.2 - row_height(NMOS)
pmos_bottom = max(y_bus.values()) + 2.0 + 1.2
pmos_top = pmos_bottom + row_height(PMOS)

width_p = draw_row("pmosHV", PMOS, PMOS_ROW, pmos_bottom, True, 0.0)
offset = (row_width(PMOS, PMOS_ROW) - row_width(NMOS, NMOS_ROW)) / 2
width_n = draw_row("nmosHV", NMOS, NMOS_ROW, nmos_bottom, False, offset)
drawing.rect("nwell", -1.0, pmos_bottom - 1.6, width_p, pmos_top + 1.4)
drawing.rect("tgo", -1.0, nmos_bottom - 1.6, max(width_n, width_p), pmos_top + 1.6)

reach = bus_drops(drawing, drops, y_bus)
bus_lines(drawing, y_bus, reach, PORTS)

drawing.write()
