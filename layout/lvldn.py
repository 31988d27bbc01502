"""Layout of the level shifter down to the core domain, drawn from the kit's PCells."""
from kit import Drawing, Rows

# name: drain, gate, source, W, L (um)
NMOS = {
    "m1": ("inn", "in", "vss", 1, 0.45),
    "m3": ("out", "inn", "vss", 1, 0.45),
}
PMOS = {
    "m2": ("inn", "in", "vdd_core", 2, 0.4),
    "m4": ("out", "inn", "vdd_core", 2, 0.4),
}

BUSES = ["vdd_core", "in", "inn", "out", "vss"]

drawing = Drawing("lvldn")
rows = Rows(drawing, BUSES)
rows.row("nmosHV", NMOS, [["vss", "tap", "m1", "m3"]])
rows.row("pmosHV", PMOS, [["vdd_core", "tap", "m2", "m4"]])
rows.lines(BUSES)
drawing.write()
