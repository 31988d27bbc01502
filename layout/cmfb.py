"""Layout of the switched-capacitor common-mode feedback, drawn from the kit's PCells."""
from kit import Drawing, clock_lines, drop_to_lines, dummy_tie, span, track_drop, vss_spines

# switches in placement order, p row from the left and n row mirrored on the right:
# name, plate net, source net, on phase, off phase, nmos W, pmos W, L (um)
P_SWITCHES = [
    ("s3", "bot", "vbcm", "p1", "p1b", 1, 0.5, 0.5),
    ("s1", "topp", "vcm", "p1", "p1b", 1, 1, 0.5),
    ("s4", "topp", "outp", "p2", "p2b", 1, 1, 0.5),
]
N_SWITCHES = [
    ("s6", "bot", "cmc", "p2", "p2b", 1, 0.5, 0.5),
    ("s2", "topn", "vcm", "p1", "p1b", 1, 1, 0.5),
    ("s5", "topn", "outn", "p2", "p2b", 1, 1, 0.5),
]

# capacitor units: column, row, top plate, bottom plate; the sides mirror each other
UNITS = [(0, 0, "outp", "cmc"), (1, 0, "outn", "cmc"), (0, 1, "topp", "bot"), (1, 1, "topn", "bot")]

CLOCKS = ["p1", "p1b", "p2", "p2b"]
BUSES = ["vss", "outp", "outn", "vss", "topp", "topn", "vss", "cmc", "bot", "vcm", "vbcm", "avdd"]
PORTS = ["outp", "outn", "cmc", "vcm", "vbcm", "avdd", "vss"]

MIM = 9.075
PITCH_Y = MIM + 2.4
TM1_WIDTH = 2.0
TM1_SPACE = 1.8
TM1_MARGIN = 1.6
M4_WIDTH = 0.5
BUS_WIDTH = 0.4
BUS_PITCH = 1.5
DEVICE_PITCH = 2.2

drawing = Drawing("cmfb")
layout = drawing.layout
rect, square, place, pcell = drawing.rect, drawing.square, drawing.place, drawing.pcell


# array of four units in a ring of dummies, symmetric about x = 0
unit = pcell("cmim", w=MIM * 1e-6, l=MIM * 1e-6)
outer_gap = 2 * TM1_MARGIN + 2 * TM1_WIDTH + TM1_SPACE
centre_gap = 3.2
x_mim = {0: -centre_gap / 2 - MIM, 1: centre_gap / 2}
x_mim[-1] = x_mim[0] - outer_gap - MIM
x_mim[2] = -x_mim[-1] - MIM
y_mim = {row: row * PITCH_Y for row in range(-1, 3)}
active = {(column, row): (top_net, bottom_net) for column, row, top_net, bottom_net in UNITS}
for column in range(-1, 3):
    for row in range(-1, 3):
        place(unit, x_mim[column], y_mim[row])


def centre(column, row):
    return x_mim[column] + MIM / 2, y_mim[row] + MIM / 2


# bottom plates of each row joined across the centre gap, each row with its own Metal4 track
tracks = []
for row, x_track in ((0, -0.55), (1, 0.55)):
    (xl, yc), (xr, _) = centre(0, row), centre(1, row)
    rect("m5", xl, yc - 2, xr, yc + 2)
    square("via4", x_track, yc, 0.19)
    tracks.append((active[0, row][1], "m4", x_track, yc + 0.3))

# top plates out to the outer gaps on TopMetal1, the lower row nearest the array
for column, row, top_net, bottom_net in UNITS:
    xc, yc = centre(column, row)
    side = -1 if column == 0 else 1
    edge = x_mim[column] if column == 0 else x_mim[column] + MIM
    x_track = edge + side * (TM1_MARGIN + TM1_WIDTH / 2 + row * (TM1_WIDTH + TM1_SPACE))
    rect("tm1", xc, yc - TM1_WIDTH / 2, x_track, yc + TM1_WIDTH / 2)
    tracks.append((top_net, "tm1", x_track, yc + TM1_WIDTH / 2))

# dummies: both plates on vss, joined on Metal5 around the ring, each top plate tied outwards
for column in range(-1, 3):
    for row in range(-1, 3):
        if (column, row) in active:
            continue
        xc, yc = centre(column, row)
        if column < 2 and (column + 1, row) not in active:
            rect("m5", xc, yc - 2, centre(column + 1, row)[0], yc + 2)
        if row < 2 and (column, row + 1) not in active:
            rect("m5", xc - 2, yc, xc + 2, centre(column, row + 1)[1])
        if row == -1:
            dx, dy = 0, -1
        elif row == 2:
            dx, dy = 0, 1
        else:
            dx, dy = (-1, 0) if column < 0 else (1, 0)
        dummy_tie(drawing, xc, yc, dx, dy, MIM)

# fan-out under the array
y_drop = y_mim[-1] - 4.5
y_bus = {}
y = y_drop - 2.5
for net in BUSES:
    y_bus.setdefault(net, []).append(y)
    y -= BUS_PITCH
y_switch_top = y - 1.0

for net, layer_name, x_track, y_top in tracks:
    track_drop(drawing, x_track, y_top, y_drop, y_bus[net][0], layer_name, TM1_WIDTH, M4_WIDTH)

for column in (-1, 2):
    xs = centre(column, -1)[0]
    rect("m4", xs - M4_WIDTH / 2, y_bus["vss"][0] - 0.25, xs + M4_WIDTH / 2, y_mim[-1] - 1.0)
    square("via4", xs, y_mim[-1] - 1.2, 0.19)
    square("via3", xs, y_bus["vss"][0], 0.19)

# switch rows: nmos devices beside a substrate tie, pmos devices in one NWell with its tie
terminals = []
gates = []
tallest = max(max(wn, wp) for switches in (P_SWITCHES, N_SWITCHES) for *_, wn, wp, length in switches)
y_device = y_switch_top - tallest - 0.5


def boxes(cell, number):
    index = layout.layer(*number)
    return sorted((s.box.left / 1000, s.box.right / 1000) for s in cell.shapes(index).each())


def via_up(x, y, net):
    square("m1", x, y, 0.32)
    square("via1", x, y, 0.19)
    terminals.append((net, x, y))


def draw_device(name, x, w, length, plate, source, gate, mirrored):
    cell = pcell(name, w=w * 1e-6, l=length * 1e-6)
    place(cell, x, y_device)
    strips = [(left + right) / 2 for left, right in boxes(cell, (8, 0)) if right - left < 0.2]
    left, right = (source, plate) if mirrored else (plate, source)
    via_up(x + strips[0], y_device + w - 0.2, left)
    via_up(x + strips[-1], y_device + w - 0.2, right)
    (gate_left, gate_right), = boxes(cell, (5, 0))
    x_gate = x + (gate_left + gate_right) / 2
    rect("poly", x + gate_left, y_device - 0.8, x + gate_right, y_device - 0.1)
    square("cont", x_gate, y_device - 0.6, 0.16)
    square("m1", x_gate, y_device - 0.6, 0.32)
    square("via1", x_gate, y_device - 0.6, 0.19)
    gates.append((gate, x_gate, y_device - 0.6))


def draw_tap(name, x, net):
    place(pcell(name, w=1e-6, l=1e-6), x, y_device)
    via_up(x + 0.5, y_device + 0.5, net)


def draw_side(switches, mirrored):
    count = len(switches)
    nmos_end = 1.8 + count * DEVICE_PITCH
    well_start = nmos_end + 1.4
    pmos_start = well_start + 3.0
    well_end = pmos_start + count * DEVICE_PITCH + 2.2
    x_left = -1.5 - well_end

    def at(offset, width=0.0):
        return -(x_left + offset) - width if mirrored else x_left + offset

    draw_tap("ptap1", at(0, 1.0), "vss")
    for index, (name, plate, source, on, off, wn, wp, length) in enumerate(switches):
        draw_device("nmosHV", at(1.8 + index * DEVICE_PITCH, 1.18), wn, length, plate, source, on, mirrored)
    draw_tap("ntap1", at(well_start + 0.8, 1.0), "avdd")
    for index, (name, plate, source, on, off, wn, wp, length) in enumerate(switches):
        draw_device("pmosHV", at(pmos_start + index * DEVICE_PITCH, 1.18), wp, length, plate, source, off, mirrored)
    x1, x2 = sorted((at(well_start), at(well_end)))
    rect("nwell", x1, y_device - 1.2, x2, y_device + tallest + 1.2)
    x1, x2 = sorted((at(-1.0), at(well_end + 0.2)))
    rect("tgo", x1, y_device - 1.4, x2, y_device + tallest + 1.4)


draw_side(P_SWITCHES, False)
draw_side(N_SWITCHES, True)

# clock lines under the switch rows
y_clock = {}
y = y_device - 1.8
for clock in CLOCKS:
    y_clock[clock] = y
    y -= BUS_PITCH

drop_to_lines(drawing, terminals, gates, y_bus, y_clock)

# bus lines, the vss lines full width and joined at both ends
reach = {}
for net, layer_name, x_track, y_top in tracks:
    reach.setdefault(net, []).append(x_track)
for net, x, y in terminals:
    reach.setdefault(net, []).append(x)
full = span([x_mim[-1], x_mim[2] + MIM], 0)
labelled = set()
for net in BUSES:
    for y_line in y_bus[net]:
        x1, x2 = span(full, 0.5) if net == "vss" else span(reach[net])
        rect("m3", x1, y_line - BUS_WIDTH / 2, x2, y_line + BUS_WIDTH / 2)
        if net in PORTS and net not in labelled:
            drawing.label("m3", net, x1 + 0.3, y_line)
            labelled.add(net)
vss_spines(drawing, full, y_bus["vss"], M4_WIDTH)
clock_lines(drawing, gates, y_clock, CLOCKS, BUS_WIDTH)

drawing.write()
