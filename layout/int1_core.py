"""Layout of the SEIRO first integrator core, drawn from the kit's PCells."""
from core_array import MIM, Core
from kit import Drawing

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
# Cst turns its top plate to the summing node, so that every unit on jp shares one TopMetal1 run with Cs and Cwp.
GROUPS = {"Cs": ("jp", "ap"), "Cwp": ("jp", "bp"), "Cst": ("jp", "gp"), "Ci": ("sp", "outp"), "Ch": ("hp", "outp")}

# left half of the array, columns 0 to 2 from the left, rows 0 to 9 from the bottom; "-" is a dummy.
# Lower-case names belong to the n side. Columns 3 to 5 are the mirror image with the sides exchanged.
LEFT_COLUMNS = [
    ["-", "Ci", "Ci", "Ci", "Ci", "ci", "ci", "ci", "ci", "-"],
    ["Cs", "Cst", "Cst", "Cst", "Cst", "cst", "cst", "cst", "cst", "cs"],
    ["Ch", "Ch", "-", "Cs", "Cwp", "-", "cs", "-", "ch", "ch"],
]

CLOCKS = ["p1", "p1b", "p2", "p2b", "p1d", "p1db", "rp", "rpb", "rn", "rnb", "tp", "tpb", "tn", "tnb"]

# Bus lines from the array (first) down to the switch rows (last). The summing, integrating and gate nets have
# two lines each, one under the array that joins their tracks and one over the switches that joins their
# terminals, tied by a single Metal4 drop, so that none of their tracks or terminal drops runs the whole bus.
# Their wiring sets the kT/C of Cst at the input. Over the switches the p and n lines share a row, each over its
# own side.
# The gate lines gp and gn sit last, nearest the switches, and the hold plates hp and hn above them: the
# gate-hold switch's two Metal2 drops then run side by side for a few microns only. Where they ran 40 um
# together they coupled gate to hold plate by 10 fF, and hp steps to vcm each phi2, so that charge carried the
# OTA's offset into the integrator every clock.
BUSES = ["vss", "jp", "gp", "sp", "vss", "sn", "gn", "jn",
         "vss", "outp", "vss", "outn", "vss", "ap", "vss", "an", "vss", "bp", "vss", "bn",
         "vss", "vcm", "vrefp", "vrefn", "inp inn", "wpp wpn", "avdd",
         "vss", "hp", "vss", "hn", "vss", "jp jn", "sp sn", "vss", "gp gn"]
SPLIT = ["jp", "jn", "gp", "gn", "sp", "sn"]

TM1_CLEAR = 8.0


def clash(net, other):
    """Tracks that must not run at the minimum space: p beside n on the summing, integrating and gate nets,
    which counts twice in the differential charge, and any of these beside a hold or switched plate."""
    kinds = {name[0] for name in (net, other)}
    sides = {name[-1] for name in (net, other)}
    return bool(kinds & set("jsg")) and (len(sides) > 1 and kinds <= set("jsg") or bool(kinds & set("hab")))


drawing = Drawing("int1_core")
core = Core(drawing, LEFT_COLUMNS, GROUPS, PARTNER, clash, TM1_CLEAR)
core.draw_array()

# inner dummies of the centre columns: tied across the centre gap and dropped to vss there
centre_rows = [row for row in range(core.rows) if core.grid[core.half - 1, row] == "-" and 0 < row < core.rows - 1]
for row in centre_rows:
    drawing.square("topvia1", 0, core.y_mim[row] + MIM / 2, 0.42)
    drawing.square("via4", 0, core.y_mim[row] + MIM / 2 - 1.2, 0.19)
core.tracks.append(("vss", "m4", 0.0, None, max(centre_rows)))

core.fan_out(BUSES)
core.switch_rows(SWITCHES)
core.wiring(CLOCKS, SPLIT)
drawing.write()
