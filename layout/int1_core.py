"""Layout of the SEIRO first integrator core, drawn from the kit's PCells."""
from kit import Drawing, clock_lines, drop_to_lines, span, vss_spines

# switches of the p side: name, plate net, source net, on phase, off phase, nmos W, pmos W (um)
SWITCHES = [
    ("sap_in", "ap", "inp", "p1d", "p1db", 2, 4),
    ("sap_rp", "ap", "vrefp", "rp", "rpb", 2, 4),
    ("sap_rn", "ap", "vrefn", "rn", "rnb", 2, 4),
    ("sbp_in", "bp", "wpp", "p1d", "p1db", 1, 2),
    ("sbp_cm", "bp", "vcm", "tn", "tnb", 1, 2),
    ("sbp_ts", "bp", "vrefn", "tp", "tpb", 1, 2),
    ("sjp_cm", "jp", "vcm", "p1", "p1b", 0.5, 0.5),
    ("sjp_s", "jp", "sp", "p2", "p2b", 2, 0.5),
    ("shp_g", "hp", "gp", "p1", "p1b", 0.5, 0.5),
    ("shp_cm", "hp", "vcm", "p2", "p2b", 1, 2),
]

# the n side is the mirror image, with these nets exchanged
PARTNER = {"ap": "an", "bp": "bn", "jp": "jn", "sp": "sn", "gp": "gn", "hp": "hn", "outp": "outn",
           "inp": "inn", "wpp": "wpn", "vrefp": "vrefn"}
PARTNER.update({n: p for p, n in list(PARTNER.items())})

# capacitor groups: top plate, bottom plate
GROUPS = {"Cs": ("jp", "ap"), "Cwp": ("jp", "bp"), "Cst": ("gp", "jp"), "Ci": ("sp", "outp"), "Ch": ("hp", "outp")}

# left half of the array, columns 0 to 2 from the left, rows 0 to 7 from the bottom; "-" is a dummy.
# Lower-case names belong to the n side. Columns 3 to 5 are the mirror image with the sides exchanged.
LEFT_COLUMNS = [
    ["Ci", "Ci", "Ci", "Ci", "ci", "ci", "ci", "ci"],
    ["Cs", "Cs", "Cst", "Cst", "cst", "cst", "cs", "cs"],
    ["-", "Ch", "Ch", "Cwp", "-", "ch", "ch", "-"],
]

CLOCKS = ["p1", "p1b", "p2", "p2b", "p1d", "p1db", "rp", "rpb", "rn", "rnb", "tp", "tpb", "tn", "tnb"]
# Bus lines from the array (first) down to the switch rows (last). The gate lines gp and gn sit last, nearest
# the switches, and the hold plates hp and hn next to them: the gate-hold switch's two Metal2 drops then run side
# by side for a few microns only. Where they ran 40 um together they coupled gate to hold plate by 10 fF, and hp
# steps to vcm each phi2, so that charge carried the OTA's offset into the integrator every clock.
BUSES = ["vss", "outp", "vss", "outn", "vss", "sp", "vss", "sn", "vss", "jp", "vss", "jn", "vss", "ap", "vss", "an",
         "vss", "bp", "vss", "bn", "vss", "vcm", "vrefp", "vrefn", "inp inn", "wpp wpn", "avdd",
         "vss", "hp", "vss", "hn", "vss", "gp", "vss", "gn"]

MIM = 9.075
ROW_GAP = 2.4
PITCH_Y = MIM + ROW_GAP
TM1_WIDTH = 2.0
TM1_SPACE = 1.8
M4_WIDTH = 0.5
M4_SPACE = 0.6
M4_MARGIN = 0.8
TM1_MARGIN = 1.6
BUS_WIDTH = 0.4
BUS_PITCH = 1.5
DEVICE_PITCH = 2.0

drawing = Drawing("int1_core")
rect, square, label, place, pcell = drawing.rect, drawing.square, drawing.label, drawing.place, drawing.pcell


unit = pcell("cmim", w=MIM * 1e-6, l=MIM * 1e-6)


def nets(kind):
    if kind == "-":
        return ("vss", "vss")
    top_net, bottom_net = GROUPS[kind[0].upper() + kind[1:]]
    return (PARTNER[top_net], PARTNER[bottom_net]) if kind[0].islower() else (top_net, bottom_net)


def swap(name):
    return name.swapcase()[0] + name[1:] if name != "-" else name


# array map, with the ring of dummies
columns = LEFT_COLUMNS + [[swap(kind) for kind in column] for column in reversed(LEFT_COLUMNS)]
rows = len(columns[0])
grid = {}
for column in range(-1, len(columns) + 1):
    for row in range(-1, rows + 1):
        inside = 0 <= column < len(columns) and 0 <= row < rows
        grid[column, row] = columns[column][row] if inside else "-"

# centroid of every group of more than one unit at the centre of the array
for kind in set(grid.values()) - {"-"}:
    units = [key for key, value in grid.items() if value == kind]
    if len(units) > 1:
        centroid = (sum(c for c, r in units) / len(units), sum(r for c, r in units) / len(units))
        assert centroid == ((len(columns) - 1) / 2, (rows - 1) / 2), (kind, centroid)

# stacks: runs of equal groups in a column, each joined by bridges and leaving by one stub
stacks = []
for column in range(len(columns)):
    row = 0
    while row < rows:
        kind = grid[column, row]
        end = row
        while end + 1 < rows and grid[column, end + 1] == kind:
            end += 1
        if kind != "-":
            stacks.append((column, row, end, kind))
        row = end + 1

# gap contents: the column left of a gap sends bottom plates, the one right of it top plates (left half)
half = len(LEFT_COLUMNS)
gaps = {}
for gap in range(half + 1):
    tops = sorted((s for s in stacks if s[0] == gap and gap < half), key=lambda s: -s[1])
    bottoms = sorted((s for s in stacks if s[0] == gap - 1), key=lambda s: s[1])
    gaps[gap] = ([("m4", s) for s in bottoms], [("tm1", s) for s in tops])


def gap_width(gap):
    bottoms, tops = gaps[gap]
    width = 0
    if bottoms:
        width += M4_MARGIN + len(bottoms) * M4_WIDTH + (len(bottoms) - 1) * M4_SPACE
    if tops:
        width += TM1_MARGIN + len(tops) * TM1_WIDTH + (len(tops) - 1) * TM1_SPACE
    if bottoms and tops:
        width += 1.0
    elif bottoms:
        width += M4_MARGIN
    else:
        width += TM1_MARGIN
    if gap == half:
        width = 2 * width + 2 * M4_SPACE + M4_WIDTH - 2 * M4_MARGIN
    return width


# column positions, symmetric about x = 0
x_mim = {}
x = -gap_width(half) / 2
for column in range(half - 1, -2, -1):
    x -= MIM
    x_mim[column] = x
    x -= gap_width(column) if column >= 0 else 0
for column in range(-1, half):
    x_mim[len(columns) - 1 - column] = -x_mim[column] - MIM
y_mim = {row: row * PITCH_Y for row in range(-1, rows + 1)}

for (column, row), kind in grid.items():
    place(unit, x_mim[column], y_mim[row])

# track positions in each gap of the left half, mirrored for the right half
tracks = []


def add_track(column, first, kind, layer_name, x_track):
    top_net, bottom_net = nets(kind)
    net = top_net if layer_name == "tm1" else bottom_net
    tracks.append((net, layer_name, x_track, column, first))
    tracks.append((PARTNER.get(net, net), layer_name, -x_track, len(columns) - 1 - column, first))


for gap in range(half + 1):
    bottoms, tops = gaps[gap]
    x = x_mim[gap - 1] + MIM + M4_MARGIN if gap > 0 else None
    for _, (column, first, last, kind) in bottoms:
        add_track(column, first, kind, "m4", x + M4_WIDTH / 2)
        x += M4_WIDTH + M4_SPACE
    x = x_mim[gap] - TM1_MARGIN if gap < half else None
    for _, (column, first, last, kind) in reversed(tops):
        add_track(column, first, kind, "tm1", x - TM1_WIDTH / 2)
        x -= TM1_WIDTH + TM1_SPACE

# bridges inside each stack, top plates on TopMetal1 and bottom plates on Metal5
for column, first, last, kind in stacks:
    xc = x_mim[column] + MIM / 2
    for row in range(first, last):
        rect("tm1", xc - 2, y_mim[row] + MIM / 2, xc + 2, y_mim[row + 1] + MIM / 2)
        rect("m5", xc - 2, y_mim[row] + MIM / 2, xc + 2, y_mim[row + 1] + MIM / 2)

# stubs from the lowest unit of each stack to its tracks
for net, layer_name, x_track, column, first in tracks:
    y = y_mim[first] + MIM / 2
    xc = x_mim[column] + MIM / 2
    if layer_name == "tm1":
        rect("tm1", xc, y - TM1_WIDTH / 2, x_track, y + TM1_WIDTH / 2)
    else:
        edge = x_track + (0.35 if x_track > xc else -0.35)
        rect("m5", xc, y - 0.6, edge, y + 0.6)
        square("via4", x_track, y, 0.19)

# dummies: both plates on vss, joined on Metal5 around the ring
ring_columns = (-1, len(columns))
ring_rows = (-1, rows)
for (column, row), kind in grid.items():
    if kind != "-":
        continue
    xc = x_mim[column] + MIM / 2
    yc = y_mim[row] + MIM / 2
    for dc, dr in ((1, 0), (0, 1)):
        if grid.get((column + dc, row + dr)) != "-":
            continue
        if dc:
            rect("m5", xc, yc - 2, x_mim[column + 1] + MIM / 2, yc + 2)
            if column + 1 == len(columns) // 2:
                rect("tm1", xc, yc - 1, x_mim[column + 1] + MIM / 2, yc + 1)
        else:
            rect("m5", xc - 2, yc, xc + 2, y_mim[row + 1] + MIM / 2)
            if row + 1 in ring_rows or row in ring_rows:
                if column not in ring_columns:
                    rect("tm1", xc - 1, yc, xc + 1, y_mim[row + 1] + MIM / 2)
    # outward tie of top plate to bottom plate
    if column in ring_columns or row in ring_rows:
        if row == -1:
            direction = (0, -1)
        elif row == rows:
            direction = (0, 1)
        else:
            direction = (-1, 0) if column < 0 else (1, 0)
        dx, dy = direction
        for name, width, length in (("tm1", 1.0, MIM / 2 + 2.6), ("m5", 1.5, MIM / 2 + 2.7)):
            x1, x2 = sorted((xc + dx * length, xc - dx * width))
            y1, y2 = sorted((yc + dy * length, yc - dy * width))
            rect(name, x1 if dx else xc - width, y1 if dy else yc - width, x2 if dx else xc + width, y2 if dy else yc + width)
        square("topvia1", xc + dx * (MIM / 2 + 1.9), yc + dy * (MIM / 2 + 1.9), 0.42)

# the inner dummy pair at the centre: tie across the centre gap and drop to vss
centre_row = next(row for row in range(rows) if grid[half - 1, row] == "-" and 0 < row < rows - 1)
yc = y_mim[centre_row] + MIM / 2
square("topvia1", 0, yc, 0.42)
square("via4", 0, yc - 1.2, 0.19)
tracks.append(("vss", "m4", 0.0, None, centre_row))

# fan-out: tracks leave the array downwards, the top plates drop from TopMetal1 to Metal4
y_drop = y_mim[-1] - 4.5
y_bus = {}
y = y_drop - 2.5
for entry in BUSES:
    for net in entry.split():
        y_bus.setdefault(net, []).append(y)
    y -= BUS_PITCH
y_switch_top = y - 1.0

for net, layer_name, x_track, column, first in tracks:
    y_top = y_mim[first] + MIM / 2 + (TM1_WIDTH / 2 if layer_name == "tm1" else 0.3)
    if column is None:
        y_top = yc - 0.9
    y_end = y_bus[net][0]
    if layer_name == "tm1":
        rect("tm1", x_track - TM1_WIDTH / 2, y_drop - TM1_WIDTH / 2, x_track + TM1_WIDTH / 2, y_top)
        square("topvia1", x_track, y_drop, 0.42)
        square("m5", x_track, y_drop, 1.0)
        square("via4", x_track, y_drop, 0.19)
        y_top = y_drop + 0.3
    rect("m4", x_track - M4_WIDTH / 2, y_end - 0.25, x_track + M4_WIDTH / 2, y_top)
    square("via3", x_track, y_end, 0.19)

# the ring drops to vss at both bottom corners of the core
for column in (-1, len(columns)):
    xs = x_mim[column] + MIM / 2
    rect("m5", xs - 1.5, y_mim[-1] - 1.8, xs + 1.5, y_mim[-1] + 1)
    rect("m4", xs - M4_WIDTH / 2, y_bus["vss"][0] - 0.25, xs + M4_WIDTH / 2, y_mim[-1] - 1.0)
    square("via4", xs, y_mim[-1] - 1.2, 0.19)
    square("via3", xs, y_bus["vss"][0], 0.19)

# switch rows: nmos devices with substrate ties, then pmos devices in one NWell with well ties
terminals = []
gates = []
tallest = max(max(wn, wp) for name, plate, source, on, off, wn, wp in SWITCHES)
y_device = y_switch_top - tallest - 0.5


def via_stack_up(x, y, net):
    square("m1", x, y, 0.32)
    square("via1", x, y, 0.19)
    terminals.append((net, x, y))


def draw_device(name, x, w, plate, source, gate, mirrored):
    place(pcell(name, w=w * 1e-6, l=0.45e-6), x, y_device)
    left, right = (source, plate) if mirrored else (plate, source)
    via_stack_up(x + 0.15, y_device + w - 0.2, left)
    via_stack_up(x + 0.98, y_device + w - 0.2, right)
    rect("poly", x + 0.34, y_device - 0.8, x + 0.79, y_device - 0.1)
    square("cont", x + 0.565, y_device - 0.6, 0.16)
    square("m1", x + 0.565, y_device - 0.6, 0.32)
    square("via1", x + 0.565, y_device - 0.6, 0.19)
    gates.append((gate, x + 0.565, y_device - 0.6))


def draw_tap(name, x, net):
    place(pcell(name, w=1e-6, l=1e-6), x, y_device)
    via_stack_up(x + 0.5, y_device + 0.5, net)


def draw_side(mirrored):
    rename = (lambda net: PARTNER.get(net, net)) if mirrored else (lambda net: net)
    count = len(SWITCHES)
    nmos_end = 1.8 + count * DEVICE_PITCH
    well_start = nmos_end + 2.4
    pmos_start = well_start + 3.0
    well_end = pmos_start + count * DEVICE_PITCH + 2.2
    x_left = -2.0 - well_end

    def at(offset, width=0.0):
        return -(x_left + offset) - width if mirrored else x_left + offset

    draw_tap("ptap1", at(0, 1.0), "vss")
    for index, (name, plate, source, on, off, wn, wp) in enumerate(SWITCHES):
        x = at(1.8 + index * DEVICE_PITCH, 1.13)
        draw_device("nmosHV", x, wn, rename(plate), rename(source), on, mirrored)
    draw_tap("ptap1", at(nmos_end, 1.0), "vss")
    draw_tap("ntap1", at(well_start + 0.8, 1.0), "avdd")
    for index, (name, plate, source, on, off, wn, wp) in enumerate(SWITCHES):
        x = at(pmos_start + index * DEVICE_PITCH, 1.13)
        draw_device("pmosHV", x, wp, rename(plate), rename(source), off, mirrored)
    draw_tap("ntap1", at(well_end - 1.8, 1.0), "avdd")
    x1, x2 = sorted((at(well_start), at(well_end)))
    rect("nwell", x1, y_device - 1.2, x2, y_device + tallest + 1.2)
    x1, x2 = sorted((at(-1.0), at(well_end + 1.0)))
    rect("tgo", x1, y_device - 1.4, x2, y_device + tallest + 1.4)


draw_side(False)
draw_side(True)

# clock lines under the switch rows
y_clock = {}
y = y_device - 1.8
for clock in CLOCKS:
    y_clock[clock] = y
    y -= BUS_PITCH

drop_to_lines(drawing, terminals, gates, y_bus, y_clock)

# bus lines: each reaches its own terminals, the vss lines run the full width and are joined at both ends
reach = {}
for net, layer_name, x_track, column, first in tracks:
    reach.setdefault(net, []).append(x_track)
for net, x, y in terminals:
    reach.setdefault(net, []).append(x)
full = span([x_mim[-1], x_mim[len(columns)] + MIM], 0)
for entry in BUSES:
    for net in entry.split():
        for y_line in y_bus[net]:
            x1, x2 = span(full, 0.5) if net == "vss" else span(reach.get(net, [0]))
            rect("m3", x1, y_line - BUS_WIDTH / 2, x2, y_line + BUS_WIDTH / 2)
        x_label = min(reach.get(net, [full[0]]))
        label("m3", net, x_label, y_bus[net][0])
vss_spines(drawing, full, y_bus["vss"], M4_WIDTH)
clock_lines(drawing, gates, y_clock, CLOCKS, BUS_WIDTH)

drawing.write()
