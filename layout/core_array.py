"""Capacitor array, fan-out, switch rows and bus lines of the two integrator cores."""
from kit import clock_lines, drop_to_lines, dummy_tie, nm, span, track_drop, vss_spines

MIM = 9.075
ROW_GAP = 2.4
PITCH_Y = MIM + ROW_GAP
TM1_WIDTH = 1.7
TM1_SPACE = 1.8
M4_WIDTH = 0.5
M4_SPACE = 0.6
M4_MARGIN = 0.8
M4_CLEAR = 2.0
TM1_MARGIN = 3.0
LINK_OFFSET = 1.9
BUS_WIDTH = 0.4
BUS_PITCH = 1.5
DEVICE_PITCH = 2.0


class Core:
    """A common-centroid MIM array whose left half is given and whose right half mirrors it with the p and n
    sides exchanged, in a ring of dummies. Plates of one net in a column form runs that leave on tracks in the
    gaps, down to Metal3 bus lines over two mirrored rows of transmission-gate switches and their clock lines.
    """

    def __init__(self, drawing, left_columns, groups, partner, clash, tm1_clear):
        self.drawing = drawing
        self.groups = groups
        self.partner = partner
        self.clash = clash
        self.tm1_clear = tm1_clear
        self.half = len(left_columns)
        self.columns = left_columns + [[self.swap(kind) for kind in column] for column in reversed(left_columns)]
        self.rows = len(self.columns[0])
        self.tracks = []

    def nets(self, kind):
        if kind == "-":
            return ("vss", "vss")
        top_net, bottom_net = self.groups[kind[0].upper() + kind[1:]]
        return (self.partner[top_net], self.partner[bottom_net]) if kind[0].islower() else (top_net, bottom_net)

    @staticmethod
    def swap(name):
        return name.swapcase()[0] + name[1:] if name != "-" else name

    def spaces(self, runs_in_gap, space, clear):
        return [clear if self.clash(previous[3], run[3]) else space
                for previous, run in zip(runs_in_gap, runs_in_gap[1:])]

    def gap_width(self, gap):
        clash, tm1_clear = self.clash, self.tm1_clear
        bottoms, outer, tops = self.gaps[gap]
        width = 0
        if bottoms:
            width += M4_MARGIN + len(bottoms) * M4_WIDTH + sum(self.spaces(bottoms, M4_SPACE, M4_CLEAR))
        if outer:
            width += (tm1_clear if clash(bottoms[-1][3], outer[0][3]) else 1.0) + len(outer) * TM1_WIDTH
            width += sum(self.spaces(outer, TM1_SPACE, tm1_clear))
        if tops:
            width += TM1_MARGIN + len(tops) * TM1_WIDTH + sum(self.spaces(list(reversed(tops)), TM1_SPACE, tm1_clear))
        if outer and tops:
            width += tm1_clear if clash(outer[-1][3], tops[0][3]) else TM1_SPACE
        elif bottoms and tops:
            width += tm1_clear if clash(bottoms[-1][3], tops[0][3]) else 1.0
        elif bottoms or outer:
            width += M4_MARGIN
        else:
            width += TM1_MARGIN
        if gap == self.half:
            width = 2 * width + 2 * M4_SPACE + M4_WIDTH - 2 * M4_MARGIN
        return width

    def add_track(self, column, first, net, layer_name, x_track):
        self.tracks.append((net, layer_name, x_track, column, first))
        self.tracks.append((self.partner.get(net, net), layer_name, -x_track, len(self.columns) - 1 - column, first))

    def plan(self):
        columns, rows, half, nets = self.columns, self.rows, self.half, self.nets

        # array map, with the ring of dummies
        grid = {}
        for column in range(-1, len(columns) + 1):
            for row in range(-1, rows + 1):
                inside = 0 <= column < len(columns) and 0 <= row < rows
                grid[column, row] = columns[column][row] if inside else "-"
        self.grid = grid

        # centroid of every group of more than one unit at the centre of the array
        for kind in set(grid.values()) - {"-"}:
            units = [key for key, value in grid.items() if value == kind]
            if len(units) > 1:
                centroid = (sum(c for c, r in units) / len(units), sum(r for c, r in units) / len(units))
                assert centroid == ((len(columns) - 1) / 2, (rows - 1) / 2), (kind, centroid)

        # runs: units of one column whose plates share a net, top and bottom plates apart, each joined by
        # bridges and leaving by one stub from its lowest unit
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
        self.runs = runs

        # links: a top-plate run that meets a unit of its own net in the column to its left joins it across the
        # gap on Metal5, under the gap's tracks, and needs no track of its own
        links = []
        for column, first, last, net, layer_name in runs:
            if layer_name != "tm1" or not 0 < column < half:
                continue
            stubs = {r[1] for r in runs if r[0] == column - 1 and (r[4] == "m4" or column == 1)}
            free = [row for row in range(last, first - 1, -1)
                    if nets(grid[column - 1, row])[0] == net and row not in stubs]
            if free:
                links.append((column, free[0], net))
        self.links = links
        linked = {(column, net) for column, row, net in links}

        # gap contents: the column left of a gap sends bottom plates, the one right of it top plates (left half).
        # The outer column sends its top plates inwards as well, beyond its bottom plates, which keeps its tracks
        # and lines one column nearer the centre.
        self.gaps = {}
        for gap in range(half + 1):
            tops = sorted((r for r in runs if r[0] == gap and 0 < gap < half and r[4] == "tm1"
                           and (r[0], r[3]) not in linked), key=lambda r: -r[1])
            bottoms = sorted((r for r in runs if r[0] == gap - 1 and r[4] == "m4"), key=lambda r: r[1])
            outer = sorted((r for r in runs if r[0] == 0 and gap == 1 and r[4] == "tm1"), key=lambda r: r[1])
            self.gaps[gap] = (bottoms, outer, tops)

        # column positions, symmetric about x = 0
        x_mim = {}
        x = -self.gap_width(half) / 2
        for column in range(half - 1, -2, -1):
            x -= MIM
            x_mim[column] = x
            x -= self.gap_width(column) if column >= 0 else 0
        for column in range(-1, half):
            x_mim[len(columns) - 1 - column] = -x_mim[column] - MIM
        self.x_mim = x_mim
        self.y_mim = {row: row * PITCH_Y for row in range(-1, rows + 1)}

    def draw_array(self):
        self.plan()
        rect, square = self.drawing.rect, self.drawing.square
        clash, tm1_clear = self.clash, self.tm1_clear
        grid, rows, columns, tracks = self.grid, self.rows, self.columns, self.tracks
        x_mim, y_mim = self.x_mim, self.y_mim

        unit = self.drawing.pcell("cmim", w=MIM * 1e-6, l=MIM * 1e-6)
        for (column, row), kind in grid.items():
            self.drawing.place(unit, x_mim[column], y_mim[row])

        # track positions in each gap of the left half, mirrored for the right half
        for gap in range(self.half + 1):
            bottoms, outer, tops = self.gaps[gap]
            if bottoms:
                x = x_mim[gap - 1] + MIM + M4_MARGIN
                for (column, first, last, net, layer_name), space in zip(
                        bottoms, self.spaces(bottoms, M4_SPACE, M4_CLEAR) + [0]):
                    self.add_track(column, first, net, "m4", x + M4_WIDTH / 2)
                    x += M4_WIDTH + space
            if outer:
                x += tm1_clear if clash(bottoms[-1][3], outer[0][3]) else 1.0
                for (column, first, last, net, layer_name), space in zip(
                        outer, self.spaces(outer, TM1_SPACE, tm1_clear) + [0]):
                    self.add_track(column, first, net, "tm1", x + TM1_WIDTH / 2)
                    x += TM1_WIDTH + space
            if tops:
                x = x_mim[gap] - TM1_MARGIN
                lowest_first = list(reversed(tops))
                for (column, first, last, net, layer_name), space in zip(
                        lowest_first, self.spaces(lowest_first, TM1_SPACE, tm1_clear) + [0]):
                    self.add_track(column, first, net, "tm1", x - TM1_WIDTH / 2)
                    x -= TM1_WIDTH + space

        # bridges inside each run, top plates on TopMetal1 and bottom plates on Metal5
        for column, first, last, net, layer_name in self.runs:
            xc = x_mim[column] + MIM / 2
            for row in range(first, last):
                rect("tm1" if layer_name == "tm1" else "m5", xc - 2, y_mim[row] + MIM / 2, xc + 2,
                     y_mim[row + 1] + MIM / 2)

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
        for column, row, net in self.links:
            y = y_mim[row] + MIM / 2
            x_left, x_right = x_mim[column - 1] + MIM + LINK_OFFSET, x_mim[column] - LINK_OFFSET
            for sign in (1, -1):
                rect("tm1", sign * (x_mim[column - 1] + MIM / 2), y - TM1_WIDTH / 2, sign * (x_left + 0.7),
                     y + TM1_WIDTH / 2)
                rect("tm1", sign * (x_mim[column] + MIM / 2), y - TM1_WIDTH / 2, sign * (x_right - 0.7),
                     y + TM1_WIDTH / 2)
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
            if column in ring_columns or row in ring_rows:
                if row == -1:
                    direction = (0, -1)
                elif row == rows:
                    direction = (0, 1)
                else:
                    direction = (-1, 0) if column < 0 else (1, 0)
                dummy_tie(self.drawing, xc, yc, *direction, MIM)

    def fan_out(self, buses):
        """Tracks leave the array downwards to their bus lines, the top plates dropping from TopMetal1 to
        Metal4. A track of no column is a vss drop from the centre gap."""
        rect, square = self.drawing.rect, self.drawing.square
        x_mim, y_mim = self.x_mim, self.y_mim
        y_drop = y_mim[-1] - 4.5
        y_bus = {}
        y = y_drop - 2.5
        for entry in buses:
            for net in entry.split():
                y_bus.setdefault(net, []).append(y)
            y -= BUS_PITCH
        self.y_bus = y_bus
        self.y_switch_top = y - 1.0

        for net, layer_name, x_track, column, first in self.tracks:
            y_top = y_mim[first] + MIM / 2 + (TM1_WIDTH / 2 if layer_name == "tm1" else 0.3)
            if column is None:
                y_top = y_mim[first] + MIM / 2 - 0.9
            track_drop(self.drawing, x_track, y_top, y_drop, y_bus[net][0], layer_name, TM1_WIDTH, M4_WIDTH)

        # the ring drops to vss at both bottom corners of the core
        for column in (-1, len(self.columns)):
            xs = x_mim[column] + MIM / 2
            rect("m5", xs - 1.5, y_mim[-1] - 1.8, xs + 1.5, y_mim[-1] + 1)
            rect("m4", xs - M4_WIDTH / 2, y_bus["vss"][0] - 0.25, xs + M4_WIDTH / 2, y_mim[-1] - 1.0)
            square("via4", xs, y_mim[-1] - 1.2, 0.19)
            square("via3", xs, y_bus["vss"][0], 0.19)

    def via_stack_up(self, x, y, net):
        self.drawing.square("m1", x, y, 0.32)
        self.drawing.square("via1", x, y, 0.19)
        self.terminals.append((net, x, y))

    def draw_device(self, name, x, w, plate, source, gate, mirrored):
        rect, square, y_device = self.drawing.rect, self.drawing.square, self.y_device
        self.drawing.place(self.drawing.pcell(name, w=w * 1e-6, l=0.45e-6), x, y_device)
        left, right = (source, plate) if mirrored else (plate, source)
        self.via_stack_up(x + 0.15, y_device + w - 0.2, left)
        self.via_stack_up(x + 0.98, y_device + w - 0.2, right)
        rect("poly", x + 0.34, y_device - 0.8, x + 0.79, y_device - 0.1)
        square("cont", x + 0.565, y_device - 0.6, 0.16)
        square("m1", x + 0.565, y_device - 0.6, 0.32)
        square("via1", x + 0.565, y_device - 0.6, 0.19)
        self.gates.append((gate, x + 0.565, y_device - 0.6))

    def draw_tap(self, name, x, net):
        self.drawing.place(self.drawing.pcell(name, w=1e-6, l=1e-6), x, self.y_device)
        self.via_stack_up(x + 0.5, self.y_device + 0.5, net)

    def draw_side(self, switches, mirrored):
        rename = (lambda net: self.partner.get(net, net)) if mirrored else (lambda net: net)
        count = len(switches)
        nmos_end = 1.8 + count * DEVICE_PITCH
        well_start = nmos_end + 2.4
        pmos_start = well_start + 3.0
        well_end = pmos_start + count * DEVICE_PITCH + 2.2
        x_left = -2.0 - well_end

        def at(offset, width=0.0):
            return -(x_left + offset) - width if mirrored else x_left + offset

        self.draw_tap("ptap1", at(0, 1.0), "vss")
        for index, (name, plate, source, on, off, wn, wp) in enumerate(switches):
            x = at(1.8 + index * DEVICE_PITCH, 1.13)
            self.draw_device("nmosHV", x, wn, rename(plate), rename(source), on, mirrored)
        self.draw_tap("ptap1", at(nmos_end, 1.0), "vss")
        self.draw_tap("ntap1", at(well_start + 0.8, 1.0), "avdd")
        for index, (name, plate, source, on, off, wn, wp) in enumerate(switches):
            x = at(pmos_start + index * DEVICE_PITCH, 1.13)
            self.draw_device("pmosHV", x, wp, rename(plate), rename(source), off, mirrored)
        self.draw_tap("ntap1", at(well_end - 1.8, 1.0), "avdd")
        x1, x2 = sorted((at(well_start), at(well_end)))
        self.drawing.rect("nwell", x1, self.y_device - 1.2, x2, self.y_device + self.tallest + 1.2)
        x1, x2 = sorted((at(-1.0), at(well_end + 1.0)))
        self.drawing.rect("tgo", x1, self.y_device - 1.4, x2, self.y_device + self.tallest + 1.4)

    def switch_rows(self, switches):
        """Both sides: nmos devices with substrate ties, then pmos devices in one NWell with well ties."""
        self.terminals = []
        self.gates = []
        self.tallest = max(max(wn, wp) for name, plate, source, on, off, wn, wp in switches)
        self.y_device = self.y_switch_top - self.tallest - 0.5
        self.draw_side(switches, False)
        self.draw_side(switches, True)

    def free(self, net, x):
        """Whether a Metal4 drop of the net at x keeps its space to every vertical that reaches its upper line."""
        y_bus = self.y_bus
        return all(abs(x - x_other) >= M4_WIDTH + (M4_CLEAR if self.clash(net, other) else M4_SPACE)
                   for other, x_other, y_end in self.verticals if y_end < y_bus[net][0] + 0.5 and other != net)

    def wiring(self, clocks, split):
        """Clock lines under the switch rows, the terminal drops and the bus lines. The split nets have an upper
        line for their tracks and a lower one for their terminals."""
        rect, square, drawing = self.drawing.rect, self.drawing.square, self.drawing
        y_bus, tracks, terminals = self.y_bus, self.tracks, self.terminals

        self.y_clock = y_clock = {}
        y = self.y_device - 1.8
        for clock in clocks:
            y_clock[clock] = y
            y -= BUS_PITCH

        drop_to_lines(drawing, terminals, self.gates, y_bus, y_clock)

        # what each line reaches, and the Metal4 that runs down through the bus
        full = span([self.x_mim[-1], self.x_mim[len(self.columns)] + MIM], 0)
        reach = {}
        for net, layer_name, x_track, column, first in tracks:
            reach.setdefault((net, 0), []).append(x_track)
        for net, x, y in terminals:
            reach.setdefault((net, -1 if net in split else 0), []).append(x)
        verticals = [(net, x_track, y_bus[net][0]) for net, layer_name, x_track, column, first in tracks]
        verticals += [("vss", x_spine, y_bus["vss"][-1]) for x_spine in full]
        self.verticals = verticals
        free = self.free

        # split nets: the Metal4 drop from the upper line to the lower one goes at the free place nearest the
        # terminals, at mirrored places for p and n
        for net in split[::2]:
            partner = self.partner[net]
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

        # bus lines: each reaches its own tracks and terminals, the vss lines run the full width and are joined
        # at both ends
        for net in y_bus:
            for index in (0, -1) if net in split else (0,):
                if net != "vss":
                    x1, x2 = span(reach.get((net, index), [0]))
                    rect("m3", x1, y_bus[net][index] - BUS_WIDTH / 2, x2, y_bus[net][index] + BUS_WIDTH / 2)
            drawing.label("m3", net, min(reach.get((net, 0), [full[0]])), y_bus[net][0])
        for y_line in y_bus["vss"]:
            x1, x2 = span(full, 0.5)
            rect("m3", x1, y_line - BUS_WIDTH / 2, x2, y_line + BUS_WIDTH / 2)
        vss_spines(drawing, full, y_bus["vss"], M4_WIDTH)
        clock_lines(drawing, self.gates, y_clock, clocks, BUS_WIDTH)
