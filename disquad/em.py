"""Electromigration limits of the kit's metals, contacts and vias, and the check of a drawn cell's DC paths."""

import math

# SG13G2 Process Specification, maximum current density of metal lines, contacts and vias
# (11 years at 105 C). A line below its wide width may carry its narrow figure in mA.
LINES = {
    "Metal1": {"ma_per_um": 1.0, "wide": 0.36, "narrow_ma": 0.36},
    "Metal2": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "Metal3": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "Metal4": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "Metal5": {"ma_per_um": 2.0, "wide": 0.30, "narrow_ma": 0.60},
    "TopMetal1": {"ma_per_um": 15.0, "wide": 1.64, "narrow_ma": 24.6},
    "TopMetal2": {"ma_per_um": 16.0, "wide": 2.00, "narrow_ma": 32.0},
}
CUTS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# GDS layer and datatype of each drawing layer
GDS_LAYERS = {
    "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}


def line_limit_ma(layer, width):
    rule = LINES[layer]
    if width >= rule["wide"]:
        return rule["ma_per_um"] * width
    return rule["narrow_ma"]


def cut_limit_ma(layer, count):
    return CUTS[layer] * count


def width_for(layer, current_ma):
    """Narrowest wide-rule width that carries current_ma."""
    rule = LINES[layer]
    return max(rule["wide"], current_ma / rule["ma_per_um"])


def cuts_for(layer, current_ma):
    return max(1, math.ceil(current_ma / CUTS[layer] - 1e-9))
