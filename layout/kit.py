"""Drawing on the kit's PCells, shared by the layout scripts."""
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import pya  # noqa: E402

# The PCell library writes preprocessed modules under fixed names in the temporary folder on
# import, so two layout builds at once (fault copies) could delete each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="seiro_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0)}
TEXT = {"m3": (30, 25), "m5": (67, 25), "tm1": (126, 25)}


def nm(value):
    """Microns to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.target = self.top
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.target.shapes(self.layer[name]).insert(box)

    def square(self, name, x, y, size):
        x, y = nm(x) / 1000, nm(y) / 1000
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.target.shapes(self.layout.layer(*TEXT[name])).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def place(self, cell, x, y):
        self.target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def write(self):
        output = ROOT / "build" / "gds" / f"{self.name}.gds"
        output.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(output))
        box = self.top.dbbox()
        print(f"wrote {output.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


def span(points, extra=0.6):
    return min(points) - extra, max(points) + extra


def drop_to_lines(drawing, terminals, gates, y_bus, y_clock):
    """Metal2 drops from each switch terminal to the nearest line of its net, and from each gate to its clock."""
    for net, x, y in terminals:
        y_end = min(y_bus[net], key=lambda y_line: abs(y_line - y))
        drawing.rect("m2", x - 0.14, y - 0.145, x + 0.14, y_end + 0.145)
        drawing.square("via2", x, y_end, 0.19)
    for net, x, y in gates:
        drawing.rect("m2", x - 0.14, y + 0.145, x + 0.14, y_clock[net] - 0.145)
        drawing.square("via2", x, y_clock[net], 0.19)


def clock_lines(drawing, gates, y_clock, clocks, width):
    """One Metal3 line a clock, from its first gate to its last, labelled at its left end."""
    reach = {}
    for net, x, y in gates:
        reach.setdefault(net, []).append(x)
    for clock in clocks:
        x1, x2 = span(reach[clock])
        drawing.rect("m3", x1, y_clock[clock] - width / 2, x2, y_clock[clock] + width / 2)
        drawing.label("m3", clock, x1 + 0.3, y_clock[clock])


def vss_spines(drawing, xs, y_vss, width):
    """Metal4 spines that join the vss lines at both ends."""
    for x_spine in xs:
        drawing.rect("m4", x_spine - width / 2, y_vss[-1] - 0.25, x_spine + width / 2, y_vss[0] + 0.25)
        for y_line in y_vss:
            drawing.square("via3", x_spine, y_line, 0.19)
