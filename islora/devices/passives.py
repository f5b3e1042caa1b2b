"""The kit's equations for res_xhigh_po, res_high_po and cap_mim_m3_1, at each passive corner.

These follow the kit's continuous model cards, so a drawn size gives the value that ngspice
will simulate, heads and fringe included. The voltage coefficient of res_xhigh_po is left out.
"""

# sheet resistance, head factor, MIM area capacitance (F/um2) and plate growth (um)
CORNERS = {
    "typ": {"rs": 2000.0, "head": 1.0, "ca": 2.0e-15, "dw": 0.15},
    "low": {"rs": 1700.0, "head": 0.875, "ca": 1.78e-15, "dw": 0.055},
    "high": {"rs": 2300.0, "head": 1.125, "ca": 2.23e-15, "dw": 0.245},
}

# res_high_po's sheet resistance by passive corner, and its width bias by transistor process
HIGH_PO_RS = {"typ": 325.0, "low": 277.0, "high": 370.0}
POLY_CD = {"tt": 0.0, "ss": 0.011, "ff": -0.011, "sf": 0.0, "fs": 0.0}

# res_high_po's body coefficients against 30 C; its single head has none
HIGH_PO_TC = (0.514e-3, 0.122e-5)
HIGH_PO_TNOM = 30.0

# The kit's resistor generator centres the body on its origin, so it draws lengths in steps of 10 nm and
# rounds a length between them, which the extracted netlist then carries.
HIGH_PO_GRID = 0.01


def xhigh_po(w, l, passives="typ", temp=27.0):
    """Resistance in ohm of one res_xhigh_po of width w and length l in um."""
    corner = CORNERS[passives]
    leff, weff = l - 0.0592, w - 0.056
    narrow = 0.0672 * max(0.69 - w, 0.0)
    body = corner["rs"] * leff / (weff - narrow)
    head = corner["head"] * 188.2 / (weff - narrow + 1.41)
    delta = temp - 25.0
    body *= 1 + (-1.47e-3 - 5e-7 * corner["rs"]) * delta + 2.7e-6 * delta**2
    head *= 1 - 4.3e-4 * delta - 1.3e-5 * delta**2
    return body + 2 * head


def high_po_width(w, process="tt"):
    """Effective width in um of a res_high_po body, which the process corner's poly bias moves."""
    return w - 0.001 + POLY_CD[process] - 0.0672 * max(0.69 - w, 0.0)


def high_po(w, l, passives="typ", temp=27.0, process="tt"):
    """Resistance in ohm of one res_high_po of width w and length l in um.

    The kit draws one head only, in series with the body, and its poly bias shifts the width by 11 nm
    at ss and ff, which is 3 % of a 0.35 um body.
    """
    weff = high_po_width(w, process)
    body = HIGH_PO_RS[passives] * (l + 0.247) / weff
    delta = temp - HIGH_PO_TNOM
    body *= 1 + HIGH_PO_TC[0] * delta + HIGH_PO_TC[1] * delta**2
    return body + high_po_head(w, passives, process)


def high_po_head(w, passives="typ", process="tt"):
    """Resistance in ohm of the head of one res_high_po, which has no temperature coefficient."""
    return CORNERS[passives]["head"] * 345.8312 / (high_po_width(w, process) + 0.1558)


def high_po_length(value, w, passives="typ", temp=27.0):
    """Drawn length of one res_high_po of width w that gives value, on the generator's grid."""
    per_um = high_po(w, 1.0, passives, temp) - high_po(w, 0.0, passives, temp)
    return round(round((value - high_po(w, 0.0, passives, temp)) / per_um / HIGH_PO_GRID) * HIGH_PO_GRID, 3)


def mim(w, l, passives="typ"):
    """Capacitance in F of one cap_mim_m3_1 of width w and length l in um."""
    corner = CORNERS[passives]
    return corner["ca"] * (w + corner["dw"]) * (l + corner["dw"])
