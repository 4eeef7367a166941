# ==============================================================================
# wiring.py: path resistance from drawn straps and via cuts
# ==============================================================================
# Sheet and cut figures are those of the kit's Magic technology file, section
# "Device and Parasitic extraction" (extract style ngspice): the default variant
# for typical, and the high-resistance variant (hrhc) for ss_hot.

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
SHEET = {            # ohm per square
    "typical": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
                "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011},
    "high":    {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103,
                "Metal5": 0.103, "TopMetal1": 0.021, "TopMetal2": 0.015},
}
CUT = {              # ohm per cut
    "typical": {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1},
    "high":    {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2},
}

# Current per cut and per um of width (SG13G2 Process Specification, 2.15)
RATING_CUT   = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
RATING_WIDTH = {"Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}

LEAD_PH_PER_UM = 0.5  # wide line over the ground plane


# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------
def strap(layer, length, width, figures="typical"):
    """Resistance of a strap carrying current along its length."""
    if layer not in SHEET[figures]:
        raise ValueError(f"no sheet resistance for layer {layer!r}")
    if not (length >= 0 and width > 0):
        raise ValueError(f"bad strap on {layer}: length {length}, width {width}")
    return SHEET[figures][layer] * length / width


def cuts(layer, count, figures="typical"):
    """Resistance of count via cuts in parallel."""
    if layer not in CUT[figures]:
        raise ValueError(f"no cut resistance for layer {layer!r}")
    if int(count) != count or count < 1:
        raise ValueError(f"bad cut count on {layer}: {count}")
    return CUT[figures][layer] / count


def path(segments, figures="typical"):
    """Series sum of ("strap", layer, length, width) and ("cuts", layer, count) segments."""
    if not segments:
        raise ValueError("path has no segments")
    total = 0.0
    for segment in segments:
        kind, layer, *values = segment
        if kind == "strap" and len(values) == 2:
            total += strap(layer, *values, figures=figures)
        elif kind == "cuts" and len(values) == 1:
            total += cuts(layer, *values, figures=figures)
        else:
            raise ValueError(f"garbled segment {segment!r}")
    return total


def current_limit(segments):
    """Least current rating (mA) over a path's cut arrays and straps."""
    if not segments:
        raise ValueError("path has no segments")
    limits = []
    for kind, layer, *values in segments:
        if kind == "cuts" and layer in RATING_CUT:
            limits.append(RATING_CUT[layer] * values[0])
        elif kind == "strap" and layer in RATING_WIDTH:
            limits.append(RATING_WIDTH[layer] * values[1])
    return min(limits) if limits else float("inf")


def lead_ph(length):
    """Inductance of a lead of wide line over the ground plane."""
    if length < 0:
        raise ValueError(f"negative lead length {length}")
    return LEAD_PH_PER_UM * length
