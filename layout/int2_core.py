"""Layout of the SEIRO second integrator core, drawn from the kit's PCells."""
from core_array import Core
from kit import Drawing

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

# The second integrator's errors are shaped by the first one's gain, so p and n summing tracks keep only twice
# the TopMetal1 space between them, against 8 um in the first core.
TM1_CLEAR = 3.6


def clash(net, other):
    """Tracks that must not run at the minimum space: p beside n on the summing nets, which counts twice in
    the differential charge, and a summing net beside a switched plate."""
    kinds = {name[0] for name in (net, other)}
    sides = {name[-1] for name in (net, other)}
    return bool(kinds & set("js")) and (len(sides) > 1 and kinds <= set("js") or "a" in kinds)


drawing = Drawing("int2_core")
core = Core(drawing, LEFT_COLUMNS, GROUPS, PARTNER, clash, TM1_CLEAR)
core.draw_array()
core.fan_out(BUSES)
core.switch_rows(SWITCHES)
core.wiring(CLOCKS, SPLIT)
drawing.write()
