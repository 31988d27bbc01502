"""Layout of the StrongARM comparator and its SR latch, drawn from the kit's PCells."""
from kit import Drawing, Rows, vss_spines

# name: drain, gate, source, W, L (um)
NMOS = {
    "m1a": ("tail", "clk", "vss", 0.5, 1),
    "m1b": ("tail", "clk", "vss", 0.5, 1),
    "m2a": ("xp", "inp", "tail", 4, 1),
    "m2b": ("xp", "inp", "tail", 4, 1),
    "m3a": ("xn", "inn", "tail", 4, 1),
    "m3b": ("xn", "inn", "tail", 4, 1),
    "m4": ("sn", "rn", "xp", 2, 1),
    "m5": ("rn", "sn", "xn", 2, 1),
    "m14": ("y", "yb", "ny", 1, 0.45),
    "m15": ("ny", "sn", "vss", 1, 0.45),
    "m18": ("yb", "y", "nyb", 1, 0.45),
    "m19": ("nyb", "rn", "vss", 1, 0.45),
}
PMOS = {
    "m6": ("sn", "rn", "dvdd", 2, 1),
    "m7": ("rn", "sn", "dvdd", 2, 1),
    "m8": ("sn", "clk", "dvdd", 1, 0.4),
    "m9": ("rn", "clk", "dvdd", 1, 0.4),
    "m10": ("xp", "clk", "dvdd", 1, 0.4),
    "m11": ("xn", "clk", "dvdd", 1, 0.4),
    "m12": ("y", "sn", "dvdd", 0.5, 0.4),
    "m13": ("y", "yb", "dvdd", 1, 0.4),
    "m16": ("yb", "rn", "dvdd", 0.5, 0.4),
    "m17": ("yb", "y", "dvdd", 1, 0.4),
}

# Both rows are mirror images about one axis, each device of one side facing its partner. The input pair is
# split in halves and interdigitated about the tail, itself in two halves (A B T T A B), so the mirror takes
# every net of one side onto its partner.
NMOS_ROW = ["tap", "m14", "m15", "m4", "m2a", "m3a", "m1a", "m1b", "m2b", "m3b", "m5", "m19", "m18", 0.6, "tap"]
PMOS_ROW = ["tap", "m13", "m12", "m10", "m8", "m6", "m7", "m9", "m11", "m16", "m17", 0.6, "tap"]
MIRRORED = ["m1b", "m2b", "m3b", "m5", "m19", "m18", "m7", "m9", "m11", "m16", "m17"]

# Lines from the pmos row down to the nmos row. Partners lie side by side between static lines, so each has
# the other and a shield as neighbours. With the stack
# mirrored about its centre instead, the p side's drops ran a whole stack further, inp coupled 3.6 fF to xp
# against 2.7 fF from inn to xn, and the extracted comparator could not resolve 1 mV.
BUSES = ["dvdd", "y", "yb", "vss", "ny", "nyb", "vss", "sn", "rn", "vss", "xp", "xn", "vss", "inp", "inn", "vss",
         "clk", "tail", "vss"]
PAIRS = [("inp", "inn"), ("xp", "xn"), ("sn", "rn"), ("y", "yb"), ("ny", "nyb")]
SPINE = 0.5

drawing = Drawing("comparator")
rows = Rows(drawing, BUSES, pairs=PAIRS)

# both rows share one axis of symmetry, so the pmos row is measured aside first
width_p = Rows(Drawing("scratch"), BUSES, pairs=PAIRS).row("pmosHV", PMOS, [["dvdd"] + PMOS_ROW], mirrored=MIRRORED)
width_n = rows.row("nmosHV", NMOS, [["vss"] + NMOS_ROW], mirrored=MIRRORED)
rows.row("pmosHV", PMOS, [["dvdd"] + PMOS_ROW], x=(width_n - width_p) / 2, mirrored=MIRRORED)

# every line labelled, shields across the whole width, joined by spines beyond the rows
left = min(0, (width_n - width_p) / 2) - 2.0
right = max(width_n, (width_n + width_p) / 2) - Rows.WELL_GAP - Rows.TAP_GAP + 2.0
rows.lines(BUSES, shields=["vss"], full=(left - 0.5, right + 0.5))
vss_spines(drawing, [left, right], rows.y_bus["vss"], SPINE)
drawing.write()
