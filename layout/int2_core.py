"""Layout of the SEIRO second integrator core, drawn from the kit's PCells."""
from kit import Drawing, clock_lines, drop_to_lines, nm, span, vss_spines

# switches of the p side: name, plate net, source net, on phase, off phase, nmos W, pmos W (um)
SWITCHES = [
    ("sap_in", "ap", "inp", "p1d", "p1db", 2, 4),
    ("sap_rp", "ap", "vrefp", "rp", "rpb", 2, 4),
    ("sap_rn", "ap", "vrefn", "rn", "rnb", 2, 4),
    ("sjp_cm", "jp", "vcm", "p1", "p1b", 1, 2),
    ("sjp_s", "jp", "sp", "p2", "p2b", 4, 8),
]

# the n side is the mirror image, with these nets exchanged
PARTNER = {"ap": "an", "jp": "jn", "sp": "sn", "outp": "outn", "inp": "inn", "vrefp": "vrefn"}
PARTNER.update({n: p for p, n in list(PARTNER.items())})

# capacitor groups: top plate, bottom plate
GROUPS = {"Cs": ("jp", "ap"), "Ci": ("sp", "outp")}

# left half of the array, columns 0 and 1 from the left, rows 0 to 5 from the bottom. Lower-case names belong
# to the n side. Columns 2 and 3 are the mirror image with the sides exchanged.
# Each Ci unit of the inner column sits beside its own side's run in the outer column, so its top plate links
# across the gap and needs no track.
LEFT_COLUMNS = [
    ["Ci", "Ci", "Ci", "ci", "ci", "ci"],
    ["cs", "Ci", "Cs", "Cs", "ci", "cs"],
]

CLOCKS = ["p1", "p1b", "p2", "p2b", "p1d", "p1db", "rp", "rpb", "rn", "rnb"]

# Bus lines from the array (first) down to the switch rows (last). The summing nets jp and sp have two lines
# each, one under the array that joins their tracks and one over the switches that joins their terminals, tied
# by a single Metal4 drop. Over the switches the p and n lines share a row, each over its own side.
BUSES = ["vss", "jp", "sp", "vss", "sn", "jn", "vss", "outp", "vss", "outn", "vss", "ap", "vss", "an",
         "vss", "vcm", "vrefp", "vrefn", "inp inn", "avdd", "vss", "jp jn", "sp sn", "vss"]
SPLIT = ["jp", "jn", "sp", "sn"]

MIM = 9.075
ROW_GAP = 2.4
PITCH_Y = MIM + ROW_GAP
TM1_WIDTH = 1.7
TM1_SPACE = 1.8
M4_WIDTH = 0.5
M4_SPACE = 0.6
M4_MARGIN = 0.8
M4_CLEAR = 2.0
# The second integrator's errors are shaped by the first one's gain, so p and n summing tracks keep only twice
# the TopMetal1 space between them, against 8 um in the first core.
TM1_CLEAR = 3.6
TM1_MARGIN = 3.0
LINK_OFFSET = 1.9
BUS_WIDTH = 0.4
BUS_PITCH = 1.5
DEVICE_PITCH = 2.0

drawing = Drawing("int2_core")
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

# runs: units of one column whose plates share a net, top and bottom plates apart, each joined by bridges
# and leaving by one stub from its lowest unit
runs = []
for column in range(len(columns)):
    for layer_name, plate in (("tm1", 0), ("m4", 1)):
        row = 0
        while row < rows:
            kind = grid[column, row]
            end = row
            while end + 1 < rows and kind != "-" and grid[column, end + 1] != "-" \
                    and nets(grid[column, end + 1])[plate] == nets(kind)[plate]:
                end += 1
            if kind != "-":
                runs.append((column, row, end, nets(kind)[plate], layer_name))
            row = end + 1

# links: a top-plate run that meets a unit of its own net in the column to its left joins it across the gap
# on Metal5, under the gap's tracks, and needs no track of its own
half = len(LEFT_COLUMNS)
links = []
for column, first, last, net, layer_name in runs:
    if layer_name != "tm1" or not 0 < column < half:
        continue
    stubs = {r[1] for r in runs if r[0] == column - 1 and (r[4] == "m4" or column == 1)}
    free = [row for row in range(last, first - 1, -1) if nets(grid[column - 1, row])[0] == net and row not in stubs]
    if free:
        links.append((column, free[0], net))
linked = {(column, net) for column, row, net in links}

# gap contents: the column left of a gap sends bottom plates, the one right of it top plates (left half). The
# outer column sends its top plates inwards as well, beyond its bottom plates, which keeps its tracks and lines
# one column nearer the centre.
gaps = {}
for gap in range(half + 1):
    tops = sorted((r for r in runs if r[0] == gap and 0 < gap < half and r[4] == "tm1" and (r[0], r[3]) not in linked),
                  key=lambda r: -r[1])
    bottoms = sorted((r for r in runs if r[0] == gap - 1 and r[4] == "m4"), key=lambda r: r[1])
    outer = sorted((r for r in runs if r[0] == 0 and gap == 1 and r[4] == "tm1"), key=lambda r: r[1])
    gaps[gap] = (bottoms, outer, tops)


def clash(net, other):
    """Tracks that must not run at the minimum space: p beside n on the summing nets, which counts twice in
    the differential charge, and a summing net beside a switched plate."""
    kinds = {name[0] for name in (net, other)}
    sides = {name[-1] for name in (net, other)}
    return bool(kinds & set("js")) and (len(sides) > 1 and kinds <= set("js") or "a" in kinds)


def spaces(runs_in_gap, space, clear):
    return [clear if clash(previous[3], run[3]) else space for previous, run in zip(runs_in_gap, runs_in_gap[1:])]


def gap_width(gap):
    bottoms, outer, tops = gaps[gap]
    width = 0
    if bottoms:
        width += M4_MARGIN + len(bottoms) * M4_WIDTH + sum(spaces(bottoms, M4_SPACE, M4_CLEAR))
    if outer:
        width += (TM1_CLEAR if clash(bottoms[-1][3], outer[0][3]) else 1.0) + len(outer) * TM1_WIDTH
        width += sum(spaces(outer, TM1_SPACE, TM1_CLEAR))
    if tops:
        width += TM1_MARGIN + len(tops) * TM1_WIDTH + sum(spaces(list(reversed(tops)), TM1_SPACE, TM1_CLEAR))
    if outer and tops:
        width += TM1_CLEAR if clash(outer[-1][3], tops[0][3]) else TM1_SPACE
    elif bottoms and tops:
        width += TM1_CLEAR if clash(bottoms[-1][3], tops[0][3]) else 1.0
    elif bottoms or outer:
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


def add_track(column, first, net, layer_name, x_track):
    tracks.append((net, layer_name, x_track, column, first))
    tracks.append((PARTNER.get(net, net), layer_name, -x_track, len(columns) - 1 - column, first))


for gap in range(half + 1):
    bottoms, outer, tops = gaps[gap]
    if bottoms:
        x = x_mim[gap - 1] + MIM + M4_MARGIN
        for (column, first, last, net, layer_name), space in zip(bottoms, spaces(bottoms, M4_SPACE, M4_CLEAR) + [0]):
            add_track(column, first, net, "m4", x + M4_WIDTH / 2)
            x += M4_WIDTH + space
    if outer:
        x += TM1_CLEAR if clash(bottoms[-1][3], outer[0][3]) else 1.0
        for (column, first, last, net, layer_name), space in zip(outer, spaces(outer, TM1_SPACE, TM1_CLEAR) + [0]):
            add_track(column, first, net, "tm1", x + TM1_WIDTH / 2)
            x += TM1_WIDTH + space
    if tops:
        x = x_mim[gap] - TM1_MARGIN
        lowest_first = list(reversed(tops))
        for (column, first, last, net, layer_name), space in zip(lowest_first, spaces(lowest_first, TM1_SPACE, TM1_CLEAR) + [0]):
            add_track(column, first, net, "tm1", x - TM1_WIDTH / 2)
            x -= TM1_WIDTH + space

# bridges inside each run, top plates on TopMetal1 and bottom plates on Metal5
for column, first, last, net, layer_name in runs:
    xc = x_mim[column] + MIM / 2
    for row in range(first, last):
        rect("tm1" if layer_name == "tm1" else "m5", xc - 2, y_mim[row] + MIM / 2, xc + 2, y_mim[row + 1] + MIM / 2)

# stubs from the lowest unit of each run to its track
for net, layer_name, x_track, column, first in tracks:
    y = y_mim[first] + MIM / 2
    xc = x_mim[column] + MIM / 2
    if layer_name == "tm1":
        rect("tm1", xc, y - TM1_WIDTH / 2, x_track, y + TM1_WIDTH / 2)
    else:
        edge = x_track + (0.35 if x_track > xc else -0.35)
        rect("m5", xc, y - 0.6, edge, y + 0.6)
        square("via4", x_track, y, 0.19)

# links across the gaps, mirrored for the right half
for column, row, net in links:
    y = y_mim[row] + MIM / 2
    x_left, x_right = x_mim[column - 1] + MIM + LINK_OFFSET, x_mim[column] - LINK_OFFSET
    for sign in (1, -1):
        rect("tm1", sign * (x_mim[column - 1] + MIM / 2), y - TM1_WIDTH / 2, sign * (x_left + 0.7), y + TM1_WIDTH / 2)
        rect("tm1", sign * (x_mim[column] + MIM / 2), y - TM1_WIDTH / 2, sign * (x_right - 0.7), y + TM1_WIDTH / 2)
        rect("m5", sign * (x_left - 0.5), y - 0.5, sign * (x_right + 0.5), y + 0.5)
        square("topvia1", sign * x_left, y, 0.42)
        square("topvia1", sign * x_right, y, 0.42)
    passing = [x for other, layer_name, x, c, first in tracks if layer_name == "tm1" and first > row
               and x_left < x < x_right]
    assert all(x < x_right - 0.7 - TM1_SPACE - TM1_WIDTH / 2 for x in passing), (column, row, net)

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

# what each line reaches, and the Metal4 that runs down through the bus
full = span([x_mim[-1], x_mim[len(columns)] + MIM], 0)
reach = {}
for net, layer_name, x_track, column, first in tracks:
    reach.setdefault((net, 0), []).append(x_track)
for net, x, y in terminals:
    reach.setdefault((net, -1 if net in SPLIT else 0), []).append(x)
verticals = [(net, x_track, y_bus[net][0]) for net, layer_name, x_track, column, first in tracks]
verticals += [("vss", x_spine, y_bus["vss"][-1]) for x_spine in full]


def free(net, x):
    return all(abs(x - x_other) >= M4_WIDTH + (M4_CLEAR if clash(net, other) else M4_SPACE)
               for other, x_other, y_end in verticals if y_end < y_bus[net][0] + 0.5 and other != net)


# split nets: the Metal4 drop from the upper line to the lower one goes at the free place nearest the
# terminals, at mirrored places for p and n
for net in SPLIT[::2]:
    partner = PARTNER[net]
    middle = sum(reach[net, -1]) / len(reach[net, -1])
    candidates = sorted((middle + step * 0.05 for step in range(-2000, 2001)), key=lambda x: abs(x - middle))
    x_tie = nm(next(x for x in candidates if free(net, x) and free(partner, -x))) / 1000
    for name, x in ((net, x_tie), (partner, -x_tie)):
        verticals.append((name, x, y_bus[name][-1]))
        reach[name, 0].append(x)
        reach[name, -1].append(x)
        rect("m4", x - M4_WIDTH / 2, y_bus[name][-1] - 0.25, x + M4_WIDTH / 2, y_bus[name][0] + 0.25)
        square("via3", x, y_bus[name][0], 0.19)
        square("via3", x, y_bus[name][-1], 0.19)

# bus lines: each reaches its own tracks and terminals, the vss lines run the full width and are joined at both ends
for net in y_bus:
    for index in (0, -1) if net in SPLIT else (0,):
        if net != "vss":
            x1, x2 = span(reach.get((net, index), [0]))
            rect("m3", x1, y_bus[net][index] - BUS_WIDTH / 2, x2, y_bus[net][index] + BUS_WIDTH / 2)
    label("m3", net, min(reach.get((net, 0), [full[0]])), y_bus[net][0])
for y_line in y_bus["vss"]:
    x1, x2 = span(full, 0.5)
    rect("m3", x1, y_line - BUS_WIDTH / 2, x2, y_line + BUS_WIDTH / 2)
vss_spines(drawing, full, y_bus["vss"], M4_WIDTH)
clock_lines(drawing, gates, y_clock, CLOCKS, BUS_WIDTH)

drawing.write()
