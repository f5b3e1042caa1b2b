"""Sizing of the integrator's R, RF and C from f_int, with predictions at every locked corner.

R and RF are chains of equal res_xhigh_po segments, two for R and eight for RF, so RF/R is exactly 4
whatever the sheet resistance, the heads or the temperature. C is an array of equal cap_mim_m3_1 units.
The segment length and the unit side are chosen together on the drawn grid so that f_int at tt, taken
where Im(vin/vout) = 1 on a model of the devices with the kit's own parasitics, is the reference
paper's f_int for R = 250 kOhm and C = 30 pF.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from ..devices.passives import mim, xhigh_po
from ..kit import CORNERS

ROOT = Path(__file__).resolve().parents[2]

# equation 13 of the reference paper
R_TARGET, RF_TARGET, C_TARGET = 250e3, 1e6, 30e-12
CODES = 256, 4095
FULL_SCALE = 4095

# res_xhigh_po segments, all alike
WIDTH = 1.41
R_SEGMENTS, RF_SEGMENTS = 2, 8
SEGMENT_MAX = 100.0

# cap_mim_m3_1 array, columns by rows
CAP_COLUMNS, CAP_ROWS = 3, 6
CAP_SIDE_MAX = 30.0

GRID = 0.005

# The kit lumps the poly-to-substrate capacitance of res_xhigh_po at both ends of every device, half at
# each, over the body and heads (l + 2.08 um). Only the nodes between segments matter for f_int.
POLY_SUBSTRATE = 0.106e-15
POLY_SUBSTRATE_SCALE = {"typ": 1.0, "low": 0.81, "high": 1.19}
HEAD_LENGTH = 2.08

# Outlines of the kit generators' arrays with their guard rings, measured in Magic: res_xhigh_po side by
# side at w + 0.48 um, cap_mim_m3_1 with 3.06 um between columns and 1.84 um between rows.
RESISTOR_PITCH, RESISTOR_MARGIN, RESISTOR_ENDS = 0.48, 1.66, 5.82
CAP_COLUMN_GAP, CAP_ROW_GAP, CAP_MARGIN_X, CAP_MARGIN_Y = 3.06, 1.84, 1.86, 0.40

LIMIT_ROWS = {"fstep_typical": "fstep_hz", "fmax_typical": "fint_4095_hz"}


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizes:
    segment_l: float
    cap_w: float
    cap_l: float

    @property
    def cap_units(self):
        return CAP_COLUMNS * CAP_ROWS


@dataclass(frozen=True)
class Network:
    segment: float
    node: float
    c: float

    @property
    def r(self):
        return R_SEGMENTS * self.segment

    @property
    def rf(self):
        return RF_SEGMENTS * self.segment


@dataclass
class Prediction:
    corner: str
    r_ohm: float
    rf_ohm: float
    c_pf: float
    fstep_hz: float
    fint_4095_hz: float
    rf_lead_deg: float
    fint_4095_hz_ngspice: float


def substrate_factor(vcm):
    """The kit's substrate term of res_xhigh_po with both ends at vcm and the substrate at VSS."""
    def term(v_sub):
        return 1.2 + 41.26e-3 * math.tanh(8.697e-3 * (min(2 * v_sub, 24.0) + 39.86))
    return term(-vcm) / term(0.0)


def as_ngspice(w, l, passives, temp):
    """res_xhigh_po as signoff's decks simulate it, with the heads' temperature coefficients but not the body's.

    The kit's combined library gives the body's tc1 and tc2 on the model card of a behavioural resistor,
    and ngspice does not apply a card's coefficients to one, so the body stays at its 25 C value. The
    kit's ngspice library puts them on the instance, where ngspice applies them. A zero-length body
    isolates the heads.
    """
    heads = xhigh_po(w, 0.0592, passives, temp)
    return xhigh_po(w, l, passives, 25.0) - xhigh_po(w, 0.0592, passives, 25.0) + heads


def segment_capacitance(l, passives):
    return POLY_SUBSTRATE * POLY_SUBSTRATE_SCALE[passives] * (WIDTH - 0.056) * (l + HEAD_LENGTH)


def network(sizes, corner_name, ngspice=False):
    corner = CORNERS[corner_name]
    resistance = as_ngspice if ngspice else xhigh_po
    segment = resistance(WIDTH, sizes.segment_l, corner.passives, corner.temp) * substrate_factor(corner.vdd / 2)
    c = sizes.cap_units * mim(sizes.cap_w, sizes.cap_l, corner.passives)
    return Network(segment, segment_capacitance(sizes.segment_l, corner.passives), c)


def chain_admittance(segments, resistance, node, s):
    """Short-circuit transfer admittance of equal segments with a capacitance node at every inner joint."""
    a, b, c, d = 1.0, 0.0, 0.0, 1.0
    for index in range(segments):
        if index:
            a, c = a + b * s * node, c + d * s * node
        b, d = a * resistance + b, c * resistance + d
    return 1 / b


def ratio(net, code, frequency):
    """vin/vout of the integrator with an ideal op-amp and an ideal current copy of D/256.

    Capacitance from X or the virtual ground to AC ground carries no signal here, so it is left out. With a
    real op-amp it moves the phase of vin/vout to first order but not Im(vin/vout).
    """
    s = 2j * math.pi * frequency
    feedback = chain_admittance(RF_SEGMENTS, net.segment, net.node, s) + s * net.c
    return 256 / code * feedback / chain_admittance(R_SEGMENTS, net.segment, net.node, s)


def fint(net, code):
    ideal = code / (256 * 2 * math.pi * net.r * net.c)
    return brentq(lambda f: ratio(net, code, f).imag - 1, ideal / 2, ideal * 2, xtol=ideal * 1e-12, rtol=1e-14)


def ideal_fint(code):
    return code / (256 * 2 * math.pi * R_TARGET * C_TARGET)


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def solve_segment(target, cap_side):
    """The segment length, off the grid, that puts f_int(4095) at tt on target for a given unit side."""
    def miss(length):
        return fint(network(Sizes(length, cap_side, cap_side), "tt"), FULL_SCALE) / target - 1
    return brentq(miss, 10.0, 2 * SEGMENT_MAX, xtol=1e-9)


def size():
    tt = CORNERS["tt"]
    scale = substrate_factor(tt.vdd / 2)
    nominal = brentq(lambda l: xhigh_po(WIDTH, l, tt.passives, tt.temp) * scale - R_TARGET / R_SEGMENTS,
                     1.0, 4 * SEGMENT_MAX, xtol=1e-9)
    target = ideal_fint(FULL_SCALE)

    def miss(side):
        return fint(network(Sizes(nominal, side, side), "tt"), FULL_SCALE) / target - 1
    side = brentq(miss, 10.0, 2 * CAP_SIDE_MAX, xtol=1e-9)

    # Unit sides on the grid near the solution, each with the segment lengths on either side of the one
    # that absorbs its rounding. The pair that keeps both f_int and R nearest their targets is kept.
    best = None
    for step in range(-3, 4):
        cap_side = on_grid(side + step * GRID)
        exact = solve_segment(target, cap_side)
        for length in (on_grid(exact - GRID / 2), on_grid(exact + GRID / 2)):
            sizes = Sizes(length, cap_side, cap_side)
            net = network(sizes, "tt")
            worst = max(abs(fint(net, FULL_SCALE) / target - 1), abs(net.r / R_TARGET - 1))
            if best is None or worst < best[0]:
                best = (worst, sizes)
    sizes = best[1]
    if sizes.segment_l > SEGMENT_MAX:
        raise SizingError(f"a segment of {sizes.segment_l:.3f} um is longer than the {SEGMENT_MAX:g} um allowed")
    if sizes.cap_w > CAP_SIDE_MAX:
        raise SizingError(f"a MIM unit of {sizes.cap_w:.3f} um is wider than the {CAP_SIDE_MAX:g} um allowed")
    return sizes


def predict(sizes, corner_name):
    net = network(sizes, corner_name)
    low, high = (fint(net, code) for code in CODES)
    lead = math.degrees(math.atan(256 * net.r / (FULL_SCALE * net.rf)))
    simulated = fint(network(sizes, corner_name, ngspice=True), FULL_SCALE)
    return Prediction(corner_name, net.r, net.rf, net.c * 1e12, (high - low) / (CODES[1] - CODES[0]), high, lead,
                      simulated)


def areas(sizes):
    def resistor(segments):
        width = segments * WIDTH + (segments - 1) * RESISTOR_PITCH + RESISTOR_MARGIN
        return width * (sizes.segment_l + RESISTOR_ENDS)
    width = CAP_COLUMNS * sizes.cap_w + (CAP_COLUMNS - 1) * CAP_COLUMN_GAP + CAP_MARGIN_X
    height = CAP_ROWS * sizes.cap_l + (CAP_ROWS - 1) * CAP_ROW_GAP + CAP_MARGIN_Y
    return {"r": resistor(R_SEGMENTS), "rf": resistor(RF_SEGMENTS), "c": width * height}


def equivalent_capacitance(sizes):
    """Capacitance that the segment joints of R and RF add in parallel with C at tt, as seen by f_int."""
    net = network(sizes, "tt")
    return FULL_SCALE / (256 * 2 * math.pi * fint(net, FULL_SCALE) * net.r) - net.c


def load_rows(path):
    """The fstep_typical and fmax_typical rows of the locked specification, as (min, max) by figure."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    specs = {spec.get("name"): spec for spec in data.get("spec", []) if isinstance(spec, dict)}
    rows = {}
    for name, figure in LIMIT_ROWS.items():
        spec = specs.get(name)
        if spec is None:
            raise SizingError(f"{path} has no {name} row")
        try:
            low, high = float(spec["min"]), float(spec["max"])
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: the {name} row needs a numeric min and max") from None
        if spec.get("corners") != ["tt"]:
            raise SizingError(f"{path}: the {name} row should hold at tt only, as the sizing assumes")
        rows[figure] = (name, low, high)
    return rows


def check_rows(rows, prediction):
    for figure, (name, low, high) in rows.items():
        value = getattr(prediction, figure)
        if not low <= value <= high:
            raise SizingError(f"the predicted {figure} at tt ({value:.6g}) is outside the {name} row ({low:g} to {high:g})")


def render(sizes, predictions, source):
    area = areas(sizes)
    segment = f"{sizes.segment_l:.3f}"
    lines = [f"# generated by islora size passives from the kit's passive equations and {source}; "
             "edit islora/sizing/passives.py, not this file",
             'cell = "isl_integrator"', "",
             "[target]", f"r_ohm = {R_TARGET:.1f}", f"rf_ohm = {RF_TARGET:.1f}", f"c_pf = {C_TARGET * 1e12:.2f}",
             f"fstep_hz = {ideal_fint(1):.4f}", f"fint_4095_hz = {ideal_fint(FULL_SCALE):.1f}", "",
             "# capacitance in parallel with C that the joints between resistor segments add at tt, which C absorbs",
             "[correction]", f"c_pf = {equivalent_capacitance(sizes) * 1e12:.4f}", ""]
    lines += ["# predictions from the kit's equations",
              "# fint_4095_hz_ngspice is what signoff's decks give, because ngspice does not apply the resistor "
              "body's temperature coefficient from the kit's combined library"]
    for prediction in predictions:
        lines += [f"[predicted.{prediction.corner}]", f"r_ohm = {prediction.r_ohm:.1f}",
                  f"rf_ohm = {prediction.rf_ohm:.1f}", f"c_pf = {prediction.c_pf:.4f}",
                  f"fstep_hz = {prediction.fstep_hz:.4f}", f"fint_4095_hz = {prediction.fint_4095_hz:.1f}",
                  f"rf_lead_deg = {prediction.rf_lead_deg:.4f}",
                  f"fint_4095_hz_ngspice = {prediction.fint_4095_hz_ngspice:.1f}", ""]
    lines += ["# r and rf are chains of equal series segments, each of length l",
              "[device.r]", 'kind = "res_xhigh_po"', 'pins = {p = "VIN", n = "x", b = "VSS"}',
              f"w = {WIDTH:.2f}", f"l = {segment}", f"segments = {R_SEGMENTS}", "m = 1", "",
              "[device.rf]", 'kind = "res_xhigh_po"', 'pins = {p = "VOUT", n = "vg", b = "VSS"}',
              f"w = {WIDTH:.2f}", f"l = {segment}", f"segments = {RF_SEGMENTS}", "m = 1", ""]
    lines += ["# bottom plate on VOUT, so its capacitance to the substrate loads the output and not the virtual ground",
              "[device.c]", 'kind = "cap_mim_m3_1"', 'pins = {top = "vg", bottom = "VOUT"}',
              f"w = {sizes.cap_w:.3f}", f"l = {sizes.cap_l:.3f}", f"m = {sizes.cap_units}",
              f"columns = {CAP_COLUMNS}", f"rows = {CAP_ROWS}", ""]
    lines += ["# outlines of the generated arrays with guard rings, before routing",
              "[area]", f"r_um2 = {area['r']:.0f}", f"rf_um2 = {area['rf']:.0f}", f"c_um2 = {area['c']:.0f}",
              f"total_um2 = {sum(area.values()):.0f}", ""]
    return "\n".join(lines)


def source_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(args):
    try:
        rows = load_rows(args.limits)
        sizes = size()
        predictions = [predict(sizes, name) for name in CORNERS]
        check_rows(rows, next(prediction for prediction in predictions if prediction.corner == "tt"))
    except SizingError as error:
        print(f"islora size passives: {error}")
        return 1
    text = render(sizes, predictions, source_name(args.limits))
    tomllib.loads(text)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for prediction in predictions:
        print(f"{prediction.corner}: R {prediction.r_ohm / 1e3:.2f} kOhm, RF {prediction.rf_ohm / 1e6:.4f} MOhm, "
              f"C {prediction.c_pf:.3f} pF, f_step {prediction.fstep_hz:.2f} Hz, "
              f"f_int(4095) {prediction.fint_4095_hz / 1e3:.1f} kHz "
              f"(ngspice {prediction.fint_4095_hz_ngspice / 1e3:.1f} kHz), RF lead {prediction.rf_lead_deg:.2f} deg")
    return 0
