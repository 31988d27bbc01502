"""Layout of the level shifter up to the 3.3 V domain, drawn from the kit's PCells."""
from kit import Drawing, Rows

# name: drain, gate, source, W, L (um)
NMOS = {
    "m1": ("inb", "in", "vss", 1, 0.45),
    "m3": ("outb", "in", "vss", 4, 0.45),
    "m4": ("out", "inb", "vss", 4, 0.45),
}
PMOS = {
    "m2": ("inb", "in", "vdd_core", 2, 0.4),
    "m5": ("outb", "out", "vdd", 0.5, 1),
    "m6": ("out", "outb", "vdd", 0.5, 1),
}

BUSES = ["vdd", "vdd_core", "outb", "out", "inb", "in", "vss"]

# the core inverter's pmos sits in a well of its own on vdd_core
drawing = Drawing("lvlup")
rows = Rows(drawing, BUSES)
rows.row("nmosHV", NMOS, [["vss", "tap", "m1", "m3", "m4", "tap"]])
rows.row("pmosHV", PMOS, [["vdd_core", "tap", "m2"], ["vdd", "m5", "m6", "tap"]])
rows.lines(BUSES)
drawing.write()
