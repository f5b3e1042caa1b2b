"""Sizing of isl_opamp, the two-stage Miller op-amp, from the gm/ID tables.

The first stage is a folded cascode with an NMOS input pair, the second a common-source NMOS
stage with a PMOS current-source load, compensated by Rc (res_high_po) in series with Cc. Every
bias current is a whole multiple of IBIAS, so widths come from the tables at a chosen gm/ID and
length. The loop is then predicted at each locked corner with a small nodal model of the op-amp
inside the integrator, and Cc and Rc are searched for the op-amp f_t and phase-margin targets.
"""

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..design import Device
from ..devices.lookup import Tables, TableError
from ..devices.passives import high_po, mim, xhigh_po
from ..kit import CORNERS

ROOT = Path(__file__).resolve().parents[2]

# bias currents (A)
IBIAS = 2e-6
TAIL_UNITS = 10
FOLD_UNITS = 8
LOAD_UNITS = 55

# integrator loop seen by the op-amp (the CS/DN stand-in at code 4095)
C_INTEGRATOR = 30e-12
R_FEEDBACK = 1e6
R_LOAD, C_LOAD = 100e3, 5e-12
C_VIRTUAL_GROUND = 4.6e-12
R_LADDER = 300e3
R_SOURCE = 100.0

# drain or source junction per um of width, an estimate for ad = as = 0.29 W with sidewalls
C_JUNCTION = 1.0e-15

# Wiring capacitance of the drawn cell per node, from signoff's extraction of the first layout
# (pex of isl_opamp, 7,033 um2). OUT couples to nc beside Cc, which adds to Cc itself.
C_WIRING = {"fold": 25e-15, "mirror": 24e-15, "first": 27e-15, "out": 56e-15, "beside_cc": 35e-15}

# Targets. f_t is the loop crossover over the feedback factor C / (C + C_vg + C_in) at high frequency.
# The nodal model reads the crossover 6 to 25 % above the extracted cell (signoff's loop bench on the
# first two layouts), so the search asks it for 10 % more than the op-amp's 25 MHz.
FT_TARGET = 25e6
FT_MARGIN = 1.1
PM_TARGET = (61.0, 66.0)
PM_FLOOR = 55.0

CORNER_TABLES = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff", "ss_hot_fastrc": "ss"}

WIDTH_GRID = 0.05

# Rc is a res_high_po of the kit's narrowest fixed width, which keeps it short and its capacitance to the
# substrate small. Its lengths step by 0.1 um, about 100 ohm, from 1.6 to 12.4 kOhm at tt.
RC_WIDTH = 0.35
RC_LENGTHS = np.round(np.arange(0.6, 11.51, 0.1), 2)


class SizingError(RuntimeError):
    pass


# device, kind, pins, length, gm/ID or None for a unit copy, current per unit, bias (vds, vsb)
TRANSISTORS = [
    ("m0", "nfet", ("IBIAS", "IBIAS", "VSS", "VSS"), "n_unit"),
    ("mt", "nfet", ("tail", "IBIAS", "VSS", "VSS"), "n_unit"),
    ("m1", "nfet", ("f1", "INN", "tail", "VSS"), "pair"),
    ("m2", "nfet", ("f2", "INP", "tail", "VSS"), "pair"),
    ("m3", "pfet", ("f1", "vbf", "VDD", "VDD"), "p_fold"),
    ("m4", "pfet", ("f2", "vbf", "VDD", "VDD"), "p_fold"),
    ("m5", "pfet", ("o1m", "vbpc", "f1", "VDD"), "p_cascode"),
    ("m6", "pfet", ("o1", "vbpc", "f2", "VDD"), "p_cascode"),
    ("m7", "nfet", ("o1m", "vbnc", "n1", "VSS"), "n_cascode"),
    ("m8", "nfet", ("o1", "vbnc", "n2", "VSS"), "n_cascode"),
    ("m9", "nfet", ("n1", "o1m", "VSS", "VSS"), "n_mirror"),
    ("m10", "nfet", ("n2", "o1m", "VSS", "VSS"), "n_mirror"),
    ("m11", "nfet", ("OUT", "o1", "VSS", "VSS"), "driver"),
    ("m12", "pfet", ("OUT", "vbp", "VDD", "VDD"), "p_unit"),
    ("mb1", "pfet", ("vbp", "vbp", "VDD", "VDD"), "p_unit"),
    ("mb2", "nfet", ("vbp", "IBIAS", "VSS", "VSS"), "n_unit"),
    ("mb3", "pfet", ("vbpc", "vbpc", "VDD", "VDD"), "p_cascode_bias"),
    ("mb4", "nfet", ("vbpc", "IBIAS", "VSS", "VSS"), "n_unit"),
    ("mb5", "pfet", ("vbnc", "vbp", "VDD", "VDD"), "p_unit"),
    ("mb6", "nfet", ("vbnc", "vbnc", "VSS", "VSS"), "n_cascode_bias"),
    ("mb7", "pfet", ("vbf", "vbf", "VDD", "VDD"), "p_fold"),
    ("mb8", "nfet", ("vbf", "IBIAS", "VSS", "VSS"), "n_unit"),
]

# role: device kind, L, gm/ID, units, current per unit, (vds, vsb) for the lookup
ROLES = {
    "n_unit": ("nfet", 2.0, 18.0, 1, IBIAS, (0.4, 0.0)),
    "p_unit": ("pfet", 0.5, 8.0, 1, IBIAS, (0.35, 0.0)),
    "p_fold": ("pfet", 4.0, 8.0, 1, IBIAS, (0.35, 0.0)),
    "pair": ("nfet", 1.5, 20.0, 2, IBIAS * TAIL_UNITS / 4, (1.0, 0.25)),
    "p_cascode": ("pfet", 0.5, 14.0, 1, IBIAS * (FOLD_UNITS - TAIL_UNITS / 2), (0.6, 0.3)),
    "n_cascode": ("nfet", 0.5, 18.0, 1, IBIAS * (FOLD_UNITS - TAIL_UNITS / 2), (0.4, 0.25)),
    "n_mirror": ("nfet", 1.0, 12.0, 1, IBIAS * (FOLD_UNITS - TAIL_UNITS / 2), (0.25, 0.0)),
    "driver": ("nfet", 0.25, 14.0, 5, IBIAS * LOAD_UNITS / 5, (0.9, 0.0)),
}
UNITS = {"mt": TAIL_UNITS, "m3": FOLD_UNITS, "m4": FOLD_UNITS, "m12": LOAD_UNITS}

# The cascode bias diodes are long devices whose VGS exceeds the cascode's by the headroom of
# the device below it, the low-voltage cascode scheme.
HEADROOM_MARGIN = 0.15
BIAS_DIODE_LENGTH = {"nfet": 8.0, "pfet": 4.0}


def snap(width):
    return max(0.42, round(width / WIDTH_GRID) * WIDTH_GRID)


def vgs_at(table, kind, L, id_w, vds, vsb):
    """VGS at which one um of width carries id_w, from the table's VGS axis."""
    low, high = float(table.vgs[1]), float(table.vgs[-1])

    def excess(vgs):
        return math.log(table.lookup(kind, "id_w", L, vgs, vds, vsb)) - math.log(id_w)

    if excess(low) > 0 or excess(high) < 0:
        raise SizingError(f"{kind} L={L} can't carry {id_w * 1e6:.3g} uA/um within the table")
    return brentq(excess, low, high, xtol=1e-6)


def point(table, kind, L, current, width, vds, vsb):
    """Operating point of a device of total width carrying current, as a dict of small-signal values."""
    id_w = current / width
    vgs = vgs_at(table, kind, L, id_w, vds, vsb)
    get = lambda quantity: table.lookup(kind, quantity, L, vgs, vds, vsb)
    return {"vgs": vgs, "gm": get("gm_w") * width, "gds": get("gds_w") * width, "cgs": get("cgs_w") * width,
            "cgd": get("cgd_w") * width, "cgg": get("cgg_w") * width, "vdsat": get("vdsat"), "junction": C_JUNCTION * width}


def size_transistors(tt):
    devices = {}
    for name, kind, pins, role in TRANSISTORS:
        pins = dict(zip("dgsb", pins))
        if role in ROLES:
            _, L, gm_id, units, current, (vds, vsb) = ROLES[role]
            width = current / tt.by_gm_id(kind, gm_id, L, vds, vsb).id_w
            devices[name] = Device(name, kind, pins, snap(width), L, 1, UNITS.get(name, units))
        else:
            devices[name] = Device(name, kind, pins, 1.0, BIAS_DIODE_LENGTH[kind], 1, 1)

    # cascode bias diodes: the width that gives the needed VGS at IBIAS
    cascode_current = IBIAS * (FOLD_UNITS - TAIL_UNITS / 2)
    for diode, cascode, below, (vds_below, _) in (("mb3", "m5", "m3", ROLES["p_fold"][5]),
                                                   ("mb6", "m7", "m9", ROLES["n_mirror"][5])):
        kind = devices[diode].kind
        lower = devices[below]
        lower_current = IBIAS * UNITS.get(below, 1) if below == "m3" else cascode_current
        below_point = point(tt, kind, lower.l, lower_current, lower.total_w, vds_below, 0.0)
        headroom = below_point["vdsat"] + HEADROOM_MARGIN
        upper = devices[cascode]
        needed = point(tt, kind, upper.l, cascode_current, upper.total_w, 0.5, headroom)["vgs"] + headroom
        width = IBIAS / tt.lookup(kind, "id_w", devices[diode].l, needed, needed, 0.0)
        if width < 0.42:
            raise SizingError(f"{diode} would need W = {width:.2f} um to reach {needed:.3f} V at {IBIAS * 1e6:g} uA")
        devices[diode] = replace(devices[diode], w=snap(width))
    return devices


@dataclass
class Passives:
    cc_side: float
    rc_width: float
    rc_length: float


@dataclass
class Prediction:
    corner: str
    dc_gain_db: float
    ft_hz: float
    ugf_hz: float
    pm_deg: float
    idd_ua: float
    rc_ohm: float


def operating_points(table, devices, vdd):
    cascode_current = IBIAS * (FOLD_UNITS - TAIL_UNITS / 2)
    currents = {"m1": IBIAS * TAIL_UNITS / 2, "m2": IBIAS * TAIL_UNITS / 2, "m3": IBIAS * FOLD_UNITS,
                "m4": IBIAS * FOLD_UNITS, "m5": cascode_current, "m6": cascode_current, "m7": cascode_current,
                "m8": cascode_current, "m9": cascode_current, "m10": cascode_current, "m11": IBIAS * LOAD_UNITS,
                "m12": IBIAS * LOAD_UNITS}
    bias = {"m1": (1.0, 0.25), "m2": (1.0, 0.25), "m3": (0.35, 0.0), "m4": (0.35, 0.0), "m5": (0.6, 0.3),
            "m6": (0.6, 0.3), "m7": (0.4, 0.25), "m8": (0.4, 0.25), "m9": (0.25, 0.0), "m10": (0.25, 0.0),
            "m11": (vdd / 2, 0.0), "m12": (vdd / 2, 0.0)}
    return {name: point(table, devices[name].kind, devices[name].l, current, devices[name].total_w, *bias[name])
            for name, current in currents.items()}


def loop_response(ops, passives, corner, frequencies, cc_scale=1.0, drawn=True):
    """Loaded op-amp gain A = vout / (v+ - v-) and loop gain T, from a nodal model of the loop.

    drawn adds the wiring of the drawn cell; without it the model stands for the schematic.
    """
    wiring = {node: value if drawn else 0.0 for node, value in C_WIRING.items()}
    res, temp = corner.passives, corner.temp
    cc = mim(passives.cc_side, passives.cc_side, res) * cc_scale + wiring["beside_cc"]
    rc = rc_value(passives, corner)
    cap_scale = mim(100, 100, res) / mim(100, 100)
    res_scale = xhigh_po(1.41, 100, res, temp) / xhigh_po(1.41, 100, "typ", 27)
    c_int, r_fb = C_INTEGRATOR * cap_scale, R_FEEDBACK * res_scale
    r_load, c_load = R_LOAD * res_scale, C_LOAD * cap_scale

    m1, m2, m4, m5, m6 = ops["m1"], ops["m2"], ops["m4"], ops["m5"], ops["m6"]
    m7, m8, m9, m10, m11, m12 = ops["m7"], ops["m8"], ops["m9"], ops["m10"], ops["m11"], ops["m12"]
    gm1 = m2["gm"]
    c_fold = m4["cgd"] + m4["junction"] + m2["cgd"] + m2["junction"] + m6["cgs"] + m6["junction"] + wiring["fold"]
    c_mirror = m9["cgs"] + m10["cgs"] + m5["cgd"] + m5["junction"] + m7["cgd"] + m7["junction"] + wiring["mirror"]
    c_first = m6["cgd"] + m6["junction"] + m8["cgd"] + m8["junction"] + m11["cgs"] + wiring["first"]
    c_out = m12["cgd"] + m12["junction"] + m11["junction"] + wiring["out"]
    c_input = m1["cgs"] / 2 + m1["cgd"]
    g_down = m8["gds"] * m10["gds"] / m8["gm"]
    g_out = m11["gds"] + m12["gds"]

    # Modified nodal analysis of the loop bench: nodes f2, o1, nc, out, fb, vg and vcm, then the current of
    # Tian's probe source from fb to out. Three drives, as in the bench: a signal current into vg, the
    # probe's voltage and the probe's current into fb.
    f2, o1, nc, out, fb, vg, vcm, probe = range(8)
    s = 2j * math.pi * np.asarray(frequencies, float)
    y = np.zeros((len(s), 8, 8), complex)
    feedback = 1 / r_fb + s * c_int
    load = 1 / r_load + s * c_load
    mirror = 1 / ((1 + s * c_fold / m5["gm"]) * (1 + s * c_mirror / m9["gm"]))
    y[:, f2, f2] = m4["gds"] + m2["gds"] + s * c_fold + m6["gm"] + m6["gds"]
    y[:, f2, o1] = -m6["gds"]
    y[:, f2, vcm] += gm1 / 2
    y[:, f2, vg] -= gm1 / 2
    y[:, o1, f2] = -(m6["gm"] + m6["gds"])
    y[:, o1, o1] = m6["gds"] + g_down + s * (c_first + m11["cgd"]) + 1 / rc
    y[:, o1, nc] = -1 / rc
    y[:, o1, out] = -s * m11["cgd"]
    y[:, o1, vcm] += gm1 / 2 * mirror
    y[:, o1, vg] -= gm1 / 2 * mirror
    y[:, nc, o1] = -1 / rc
    y[:, nc, nc] = 1 / rc + s * cc
    y[:, nc, out] = -s * cc
    y[:, out, o1] = m11["gm"] - s * m11["cgd"]
    y[:, out, nc] = -s * cc
    y[:, out, out] = g_out + s * (c_out + cc + m11["cgd"])
    y[:, out, probe] = -1
    y[:, fb, fb] = feedback + load
    y[:, fb, vg] = -feedback
    y[:, fb, vcm] = -load
    y[:, fb, probe] = 1
    y[:, vg, fb] = -feedback
    y[:, vg, vg] = feedback + s * (C_VIRTUAL_GROUND + c_input) + 1 / R_LADDER
    y[:, vcm, fb] = -load
    y[:, vcm, vcm] = load + 1 / R_SOURCE
    y[:, probe, fb] = 1
    y[:, probe, out] = -1
    drives = np.zeros((len(s), 8, 3), complex)
    drives[:, vg, 0] = 1
    drives[:, probe, 1] = 1
    drives[:, fb, 2] = 1
    v = np.linalg.solve(y, drives)

    gain = v[:, out, 0] / (v[:, vcm, 0] - v[:, vg, 0])
    v1, i1, v2, i2 = v[:, fb, 1], v[:, probe, 1], v[:, fb, 2], v[:, probe, 2]
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return gain, x / (1 - x)


def rc_value(passives, corner):
    return high_po(passives.rc_width, passives.rc_length, corner.passives, corner.temp, corner.process)


def feedback_factor(ops, corner):
    c_int = C_INTEGRATOR * mim(100, 100, corner.passives) / mim(100, 100)
    c_input = ops["m1"]["cgs"] / 2 + ops["m1"]["cgd"]
    return c_int / (c_int + C_VIRTUAL_GROUND + c_input)


def crossing(frequencies, values):
    magnitude = np.abs(values)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError("the predicted gain never crosses unity inside the sweep")
    k = below[0]
    x0, x1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    at = x0 - y0 * (x1 - x0) / (y1 - y0)
    return math.exp(at), k


def predict(tables, devices, passives, corner_name, cc_scale=1.0, cache=None, drawn=True):
    corner = CORNERS[corner_name]
    cache = {} if cache is None else cache
    if corner_name not in cache:
        cache[corner_name] = operating_points(tables[CORNER_TABLES[corner_name]], devices, corner.vdd)
    ops = cache[corner_name]
    frequencies = np.logspace(0, 9, 361)
    gain, loop = loop_response(ops, passives, corner, frequencies, cc_scale, drawn)
    ugf, k = crossing(frequencies, loop)
    ft = ugf / feedback_factor(ops, corner)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    pm = 180 + float(np.interp(math.log(ugf), np.log(frequencies[k - 1:k + 1]), phase[k - 1:k + 1]))
    idd = IBIAS * (1 + 1 + 1 + 1 + 1 + 2 * FOLD_UNITS + LOAD_UNITS)
    return Prediction(corner_name, 20 * math.log10(abs(gain[0])), ft, ugf, pm, idd * 1e6, rc_value(passives, corner))


def compensate(tables, devices):
    """The Cc and Rc that meet the f_t target at ss_hot_fastrc with the worst margin inside the target band."""
    best, cache = None, {}
    for side in np.arange(14.0, 30.01, 0.5):
        for length in RC_LENGTHS:
            passives = Passives(float(side), RC_WIDTH, float(length))
            try:
                fast = predict(tables, devices, passives, "ss_hot_fastrc", cache=cache)
                if fast.ft_hz < FT_TARGET * FT_MARGIN:
                    continue
                worst = min(predict(tables, devices, passives, name, cache=cache).pm_deg for name in CORNER_TABLES)
            except SizingError:
                continue
            # the shortest Rc, so the margin leans least on the zero and its resistor's spread
            miss = max(PM_TARGET[0] - worst, worst - PM_TARGET[1], 0.0)
            key = (miss, length, -side)
            if best is None or key < best[0]:
                best = (key, passives)
    if best is None:
        raise SizingError("no Cc and Rc meet the f_t target at ss_hot_fastrc")
    return best[1]


def size(tables):
    devices = size_transistors(tables["tt"])
    passives = compensate(tables, devices)
    predictions = [predict(tables, devices, passives, name) for name in CORNER_TABLES]
    halved = [predict(tables, devices, passives, name, cc_scale=0.5) for name in CORNER_TABLES]
    return devices, passives, predictions, halved


def render(devices, passives, predictions, halved):
    lines = ["# generated by islora size opamp from the gm/ID tables; edit islora/sizing/opamp.py, not this file",
             'cell = "isl_opamp"', 'ports = ["INP", "INN", "OUT", "VDD", "VSS", "IBIAS"]', ""]
    lines += ["# predictions in the integrator loop (CS/DN stand-in at code 4095), estimates of the nodal model;",
              "# rc_ohm is Rc by the kit's equations"]
    for prediction, weak in zip(predictions, halved):
        lines += [f"[predicted.{prediction.corner}]", f"dc_gain_db = {prediction.dc_gain_db:.1f}",
                  f"ft_hz = {prediction.ft_hz:.4g}", f"ugf_hz = {prediction.ugf_hz:.4g}",
                  f"pm_deg = {prediction.pm_deg:.1f}", f"pm_deg_cc_halved = {weak.pm_deg:.1f}",
                  f"idd_ua = {prediction.idd_ua:.1f}", f"rc_ohm = {prediction.rc_ohm:.0f}", ""]
    for device in devices.values():
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in device.pins.items())
        lines += [f"[device.{device.name}]", f'kind = "{device.kind}"', f"pins = {{{pins}}}",
                  f"w = {device.w:.2f}", f"l = {device.l:.2f}", f"nf = {device.nf}", f"m = {device.m}", ""]
    lines += ["[device.rc]", 'kind = "res_high_po"', 'pins = {p = "o1", n = "nc", b = "VSS"}',
              f"w = {passives.rc_width:.2f}", f"l = {passives.rc_length:.2f}", "m = 1", "",
              "[device.cc]", 'kind = "cap_mim_m3_1"', 'pins = {top = "nc", bottom = "OUT"}',
              f"w = {passives.cc_side:.2f}", f"l = {passives.cc_side:.2f}", "m = 1", ""]
    return "\n".join(lines)


def load_tables(folder):
    return {name: Tables.load(folder, name) for name in set(CORNER_TABLES.values())}


def main(args):
    try:
        tables = load_tables(args.tables)
        devices, passives, predictions, halved = size(tables)
    except (TableError, SizingError) as error:
        print(f"islora size opamp: {error}")
        return 1
    text = render(devices, passives, predictions, halved)
    tomllib.loads(text)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for prediction, weak in zip(predictions, halved):
        print(f"{prediction.corner}: A0 {prediction.dc_gain_db:.1f} dB, f_t {prediction.ft_hz / 1e6:.1f} MHz, "
              f"loop {prediction.ugf_hz / 1e6:.1f} MHz, PM {prediction.pm_deg:.1f} deg "
              f"(Cc halved {weak.pm_deg:.1f}), {prediction.idd_ua:.0f} uA, Rc {prediction.rc_ohm / 1e3:.2f} kOhm")
    return 0
