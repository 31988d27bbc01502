"""Layout of the switch drivers, drawn from the kit's PCells."""
from kit import Drawing, Rows

# name: drain, gate, source, W, L (um)
NMOS = {
    "m1": ("p1b", "phi1", "vss", 3, 0.45),
    "m3": ("p1", "p1b", "vss", 1.5, 0.45),
    "m5": ("p2b", "phi2", "vss", 3, 0.45),
    "m7": ("p2", "p2b", "vss", 1.5, 0.45),
    "m9": ("p1db", "phi1d", "vss", 1, 0.45),
    "m11": ("p1d", "p1db", "vss", 1, 0.45),
    "m17": ("yn", "y", "vss", 1, 0.45),
    "m19": ("bs", "yn", "vss", 2, 0.45),
    "m21": ("rpb", "y", "nrp", 2, 0.45),
    "m22": ("nrp", "phi2d", "vss", 2, 0.45),
    "m25": ("rp", "rpb", "vss", 1, 0.45),
    "m27": ("rnb", "yn", "nrn", 2, 0.45),
    "m28": ("nrn", "phi2d", "vss", 2, 0.45),
    "m31": ("rn", "rnb", "vss", 1, 0.45),
    "m33": ("tsin", "p1", "tsl", 0.5, 0.45),
    "m35": ("tsn", "tsl", "vss", 0.5, 0.45),
    "m37": ("ts", "tsn", "vss", 0.5, 0.45),
    "m39": ("ts", "p1b", "tsl", 0.5, 0.45),
    "m41": ("tpb", "ts", "ntp", 1, 0.45),
    "m42": ("ntp", "phi2d", "vss", 1, 0.45),
    "m45": ("tp", "tpb", "vss", 0.5, 0.45),
    "m47": ("tnb", "tsn", "ntn", 1, 0.45),
    "m48": ("ntn", "phi2d", "vss", 1, 0.45),
    "m51": ("tn", "tnb", "vss", 0.5, 0.45),
    "m53": ("cb", "carrier", "vss", 0.5, 0.45),
    "m55": ("dach", "y", "nh1", 3, 0.45),
    "m56": ("nh1", "phi2", "nh2", 3, 0.45),
    "m57": ("nh2", "cb", "vss", 3, 0.45),
    "m61": ("dacd", "y", "nd1", 3, 0.45),
    "m62": ("nd1", "phi2", "nd2", 3, 0.45),
    "m63": ("nd2", "carrier", "vss", 3, 0.45),
}
PMOS = {
    "m2": ("p1b", "phi1", "dvdd", 6, 0.4),
    "m4": ("p1", "p1b", "dvdd", 3, 0.4),
    "m6": ("p2b", "phi2", "dvdd", 6, 0.4),
    "m8": ("p2", "p2b", "dvdd", 3, 0.4),
    "m10": ("p1db", "phi1d", "dvdd", 2, 0.4),
    "m12": ("p1d", "p1db", "dvdd", 2, 0.4),
    "m18": ("yn", "y", "dvdd", 2, 0.4),
    "m20": ("bs", "yn", "dvdd", 4, 0.4),
    "m23": ("rpb", "y", "dvdd", 2, 0.4),
    "m24": ("rpb", "phi2d", "dvdd", 2, 0.4),
    "m26": ("rp", "rpb", "dvdd", 2, 0.4),
    "m29": ("rnb", "yn", "dvdd", 2, 0.4),
    "m30": ("rnb", "phi2d", "dvdd", 2, 0.4),
    "m32": ("rn", "rnb", "dvdd", 2, 0.4),
    "m34": ("tsin", "p1b", "tsl", 0.5, 0.4),
    "m36": ("tsn", "tsl", "dvdd", 1, 0.4),
    "m38": ("ts", "tsn", "dvdd", 1, 0.4),
    "m40": ("ts", "p1", "tsl", 0.5, 0.4),
    "m43": ("tpb", "ts", "dvdd", 1, 0.4),
    "m44": ("tpb", "phi2d", "dvdd", 1, 0.4),
    "m46": ("tp", "tpb", "dvdd", 1, 0.4),
    "m49": ("tnb", "tsn", "dvdd", 1, 0.4),
    "m50": ("tnb", "phi2d", "dvdd", 1, 0.4),
    "m52": ("tn", "tnb", "dvdd", 1, 0.4),
    "m54": ("cb", "carrier", "dvdd", 1, 0.4),
    "m58": ("dach", "y", "dvdd", 2, 0.4),
    "m59": ("dach", "phi2", "dvdd", 2, 0.4),
    "m60": ("dach", "cb", "dvdd", 2, 0.4),
    "m64": ("dacd", "y", "dvdd", 2, 0.4),
    "m65": ("dacd", "phi2", "dvdd", 2, 0.4),
    "m66": ("dacd", "carrier", "dvdd", 2, 0.4),
}

# each stage's nmos under its pmos, in the order of the schematic, with ties at both ends and between groups
NMOS_ROW = ["tap", "m1", "m3", "m5", "m7", "m9", "m11", "tap", "m17", "m19", "m21", "m22", "m25", "m27", "m28", "m31",
            "tap", "m33", "m35", "m37", "m39", "m41", "m42", "m45", "m47", "m48", "m51", "tap",
            "m53", "m55", "m56", "m57", "m61", "m62", "m63", "tap"]
PMOS_ROW = ["tap", "m2", "m4", "m6", "m8", "m10", "m12", "tap", "m18", "m20", "m23", "m24", "m26", "m29", "m30", "m32",
            "tap", "m34", "m36", "m38", "m40", "m43", "m44", "m46", "m49", "m50", "m52", "tap",
            "m54", "m58", "m59", "m60", "m64", "m65", "m66", "tap"]

# lines from the pmos row (first) down to the nmos row
BUSES = ["dvdd", "phi1", "phi1d", "phi2", "phi2d", "carrier", "y", "yn", "tsin", "tsl", "tsn", "ts",
         "p1b", "p1", "p2b", "p2", "p1db", "p1d", "bs", "rpb", "rp", "rnb", "rn", "tpb", "tp", "tnb", "tn",
         "cb", "dach", "dacd", "nrp", "nrn", "ntp", "ntn", "nh1", "nh2", "nd1", "nd2", "vss"]

drawing = Drawing("swdrv")
rows = Rows(drawing, BUSES)
rows.row("nmosHV", NMOS, [["vss"] + NMOS_ROW])
rows.row("pmosHV", PMOS, [["dvdd"] + PMOS_ROW])
rows.lines(BUSES)
drawing.write()
