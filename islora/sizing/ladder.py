"""Sizing of the CS/DN's 8-bit NMOS R-2R ladder, with its nodal model and predictions per corner.

Every ladder device is the same nfet_01v8 with its gate at VDD and its body on LREF, and each 2R leg is a
leg device in series with the conducting device of its switch pair, so the ladder divides its input
current by the code without a switch resistance to allow for. The length is the kit's longest, and the
width is the narrowest that takes a full unit current at ss, -40 C, 1.62 V with margin and keeps three
sigma of the carry DNL under 1 LSB, after which the noise gain it costs is checked.
"""

import math
import os
import re
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..design import DesignError, Device, load as load_design
from ..devices.lookup import TableError, Tables
from ..devices.mismatch import Mismatch, header as trimmed_header
from ..devices.tables import SPICEINIT
from ..kit import CORNERS, NFET, Corner, KitError, kit

ROOT = Path(__file__).resolve().parents[2]

CELL = "isl_ladder"
BITS = 8
PORTS = ("IN", "OUT", "LREF", *(f"D{bit}" for bit in range(BITS)), "VDD", "VSS")

# The ladder's corners, with ss at -40 C added because there the overdrive is least
LADDER_CORNERS = {
    "tt": CORNERS["tt"],
    "ss_hot": CORNERS["ss_hot"],
    "ff_cold": CORNERS["ff_cold"],
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40),
}
TABLE_OF = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}
# There is no ff mismatch table, so ff_cold borrows tt's constants, and ss_cold borrows ss's from 85 C
MISMATCH_OF = {"tt": "tt", "ss_hot": "ss", "ff_cold": "tt", "ss_cold": "ss"}

# Requirements
UNIT_CURRENT = 2.4e-6
SATURATION_MARGIN = 1.5
RF = 1e6
# The op-amp's offset reaches VOUT multiplied by the noise gain, and at 40 it stays below the X-to-Y term's 64
NOISE_GAIN_MAX = 40.0
DNL_THREE_SIGMA_MAX = 1.0
CARRIES = (63, 127)
DNL_CORNERS = ("tt", "ss_hot", "ss_cold")

# Unit device
# The kit bins nfet_01v8 up to L = 8 um, and the longest unit gives the most gate area for the W/L that
# the saturation current sets. Widths start at the narrowest the mismatch tables sampled.
LENGTH = 8.0
WIDTHS = tuple(4.0 + 0.25 * step for step in range(17))
INVERTER = {"nfet": (0.5, 0.15), "pfet": (1.0, 0.15)}

# Deep triode is read at this drain-source voltage in ngspice
VDS_SMALL = 1e-3


class LadderError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizes:
    w: float
    l: float


@dataclass
class Operating:
    """One unit device at VGS = VDD/2 and VSB = 0, in ohm, 1/V and A."""

    corner: str
    r_ohm: float
    gm_id: float
    saturation_a: float = float("nan")
    vds_at_unit_v: float = float("nan")
    vdsat_at_unit_v: float = float("nan")


@dataclass
class Prediction:
    corner: str
    r_ohm: float
    gm_id: float
    device_sigma_pct: float
    noise_gain: float
    dnl_sigma_lsb: dict
    saturation_a: float = float("nan")
    vds_at_unit_v: float = float("nan")
    vdsat_at_unit_v: float = float("nan")
    r_tables_ohm: float = float("nan")


def corner_of(name):
    if name not in LADDER_CORNERS:
        raise LadderError(f"unknown corner {name!r}; the ladder is predicted at {', '.join(LADDER_CORNERS)}")
    return LADDER_CORNERS[name]


# Devices

def ladder_devices(sizes):
    """The ladder, its switch pairs and the complement inverters, as drawn.

    Nodes run from IN (node 7) down to n0. Leg k runs from node k through leg device leg{k} to its
    midpoint m{k}, then through out{k} to OUT when D{k} is asserted or ref{k} to LREF otherwise.
    """
    def node(bit):
        return "IN" if bit == BITS - 1 else f"n{bit}"

    def nfet(name, drain, gate, source):
        return Device(name, "nfet", {"d": drain, "g": gate, "s": source, "b": "LREF"}, sizes.w, sizes.l, 1, 1)

    devices = []
    for bit in range(BITS - 1, 0, -1):
        devices.append(nfet(f"series{bit}", node(bit), "VDD", node(bit - 1)))
    for bit in range(BITS - 1, -1, -1):
        devices += [nfet(f"leg{bit}", node(bit), "VDD", f"m{bit}"),
                    nfet(f"out{bit}", f"m{bit}", f"D{bit}", "OUT"),
                    nfet(f"ref{bit}", f"m{bit}", f"d{bit}b", "LREF")]
    devices += [nfet("term_a", "n0", "VDD", "t"), nfet("term_b", "t", "VDD", "LREF")]

    # complement inverters
    for bit in range(BITS):
        width, length = INVERTER["nfet"]
        devices.append(Device(f"inv{bit}_n", "nfet", {"d": f"d{bit}b", "g": f"D{bit}", "s": "VSS", "b": "VSS"},
                              width, length, 1, 1))
        width, length = INVERTER["pfet"]
        devices.append(Device(f"inv{bit}_p", "pfet", {"d": f"d{bit}b", "g": f"D{bit}", "s": "VDD", "b": "VDD"},
                              width, length, 1, 1))
    return devices


def ladder_units(devices):
    return [device for device in devices if device.kind == "nfet" and device.pins["b"] == "LREF"]


# Nodal model

def conducts(gate, code):
    if gate == "VDD":
        return True
    match = re.fullmatch(r"D(\d)", gate) or re.fullmatch(r"d(\d)b", gate)
    if not match:
        raise LadderError(f"a ladder gate on {gate!r} is neither VDD nor a code bit")
    asserted = bool((code >> int(match[1])) & 1)
    return asserted if gate.startswith("D") else not asserted


def output_fraction(devices, code, scale=None, shorted=()):
    """Current into OUT per unit of input current, with OUT and LREF both at VCM.

    Every conducting unit is a conductance of 1 times its entry in scale (by name), an off switch is
    open, and a shorted unit joins its two nodes.
    """
    if not 0 <= code < 2 ** BITS:
        raise LadderError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    units = ladder_units(devices)
    names = {device.name for device in units}
    unknown = set(shorted) - names
    if unknown:
        raise LadderError(f"no ladder device named {', '.join(sorted(unknown))}")
    scale = scale or {}

    # shorts join nodes
    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for device in units:
        if device.name in shorted:
            first, second = root(device.pins["d"]), root(device.pins["s"])
            if first != second:
                if second in ("OUT", "LREF"):
                    first, second = second, first
                joined[second] = first
    fixed = {root("OUT"), root("LREF")}
    if len(fixed) == 1:
        raise LadderError("the shorts join OUT to LREF")

    nodes = sorted({root(device.pins[pin]) for device in units for pin in "ds"} - fixed)
    index = {net: position for position, net in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    into_out = []
    for device in units:
        if device.name in shorted or not conducts(device.pins["g"], code):
            continue
        conductance = scale.get(device.name, 1.0)
        ends = root(device.pins["d"]), root(device.pins["s"])
        for here, there in (ends, ends[::-1]):
            if here in index:
                matrix[index[here], index[here]] += conductance
                if there in index:
                    matrix[index[here], index[there]] -= conductance
            elif here == root("OUT") and there in index:
                into_out.append((there, conductance))

    current = np.zeros(len(nodes))
    if root("IN") not in index:
        raise LadderError("the shorts join IN to OUT or LREF")
    current[index[root("IN")]] = 1.0
    try:
        voltages = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise LadderError(f"the ladder has a floating node at code {code}") from None
    return float(sum(conductance * voltages[index[net]] for net, conductance in into_out))


def dnl(devices, code, scale=None, shorted=()):
    """DNL in LSB of the step from code to code + 1, with one LSB taken as 1/256 of the input current."""
    step = output_fraction(devices, code + 1, scale, shorted) - output_fraction(devices, code, scale, shorted)
    return step * 2 ** BITS - 1


def dnl_sensitivity(devices, code, step=1e-6):
    """d DNL / d(dg/g) in LSB for every ladder unit, by central differences."""
    result = {}
    for device in ladder_units(devices):
        high = dnl(devices, code, {device.name: 1 + step})
        low = dnl(devices, code, {device.name: 1 - step})
        result[device.name] = (high - low) / (2 * step)
    return result


def dnl_gain(devices, code):
    """DNL sigma in LSB per unit of relative sigma of one device's conductance, devices independent."""
    return math.sqrt(sum(value ** 2 for value in dnl_sensitivity(devices, code).values()))


# DNL values closer than this are the same step: the nodal solution's rounding, 1e-14 LSB on this model, is far
# below it, and a real difference between two codes' steps far above it
SAME_STEP_LSB = 1e-9


def first_least(values):
    """The first index whose value is within SAME_STEP_LSB of the least, so rounding never picks among equal steps.

    With the termination shorted, half of the codes step by the same -0.25 LSB to within 1e-14, and the code that
    numpy's argmin returned among them differed between machines.
    """
    values = list(values)
    if not values:
        raise LadderError("no DNL values to take the least of")
    if any(math.isnan(value) for value in values):
        raise LadderError("a DNL value is not a number")
    least = min(values)
    return next(index for index, value in enumerate(values) if value - least <= SAME_STEP_LSB)


def short_table(devices):
    """DNL at the bench's ladder carries, and the least over every code, with each leg device shorted."""
    names = [f"leg{bit}" for bit in range(BITS - 1, -1, -1)] + ["term_a"]
    table = {}
    for name in names:
        values = [dnl(devices, code, shorted=(name,)) for code in range(2 ** BITS - 1)]
        table[name] = {"dnl_63_lsb": values[63], "dnl_127_lsb": values[127], "dnl_least_lsb": min(values),
                       "least_at": first_least(values)}
    return table


# Device figures

def from_tables(tables, corner, sizes):
    """R and the conductance's sensitivity to VGS, d ln g / dVGS, at VDS = 0 from the gm/ID tables.

    The tables start at VDS = 50 mV, and gds in deep triode falls linearly with VDS, so gds at 0 is
    extrapolated from 50 and 100 mV.
    """
    def conductance(vgs):
        near, far = (tables.lookup("nfet", "gds_w", sizes.l, vgs, vds, 0.0) for vds in (0.05, 0.1))
        return (2 * near - far) * sizes.w

    vgs = corner.vdd / 2
    delta = 0.0125
    slope = (math.log(conductance(vgs + delta)) - math.log(conductance(vgs - delta))) / (2 * delta)
    return Operating(corner.name, 1 / conductance(vgs), slope)


def ngspice(folder, name, text):
    """Run one deck in batch ngspice, one thread, and return its printed output."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise LadderError("ngspice is not on PATH") from None
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {done.returncode}"
        raise LadderError(f"ngspice failed on {folder / name} ({detail})")
    return done.stdout


def printed(output):
    """The 'name = value' lines of ngspice's print, by name."""
    return {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\S+) = (\S+)$", output)}


def probe_deck(corner, widths, length):
    """One unit per width three times over: in deep triode, with its drain at VDD, and fed the unit current."""
    found = kit()
    vcm = corner.vdd / 2
    lines = [f"* Islora ladder unit probe, {corner.name}", trimmed_header(found, corner, False).rstrip(), "",
             f"vgate gate 0 {corner.vdd:g}", f"vchannel channel 0 {vcm:g}", f"vtriode triode 0 {vcm + VDS_SMALL:g}",
             f"vtop top 0 {corner.vdd:g}", ""]
    for index, width in enumerate(widths):
        lines += [f"xa{index} triode gate channel channel {NFET} w={width:g} l={length:g}",
                  f"xb{index} top gate channel channel {NFET} w={width:g} l={length:g}",
                  f"xc{index} fed{index} gate channel channel {NFET} w={width:g} l={length:g}",
                  f"ifed{index} 0 fed{index} {UNIT_CURRENT:g}"]
    lines += ["", ".control", "op"]
    for index in range(len(widths)):
        lines.append(f"print @m.xa{index}.m{NFET}[id] @m.xa{index}.m{NFET}[gm] "
                     f"@m.xb{index}.m{NFET}[id] v(fed{index}) @m.xc{index}.m{NFET}[vdsat]")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def from_ngspice(corner, widths, length):
    """Operating figures of a unit at each width, from one ngspice op at the corner."""
    with tempfile.TemporaryDirectory() as scratch:
        output = ngspice(scratch, "probe.spice", probe_deck(corner, widths, length))
    values = printed(output)
    vcm = corner.vdd / 2
    result = []
    for index in range(len(widths)):
        prefix = f"@m.x{{}}{index}.m{NFET}".lower()
        try:
            triode = values[prefix.format("a") + "[id]"]
            gm = values[prefix.format("a") + "[gm]"]
            top = values[prefix.format("b") + "[id]"]
            fed = values[f"v(fed{index})"]
            vdsat = values[prefix.format("c") + "[vdsat]"]
        except KeyError as missing:
            raise LadderError(f"the {corner.name} probe printed no {missing}") from None
        if not (triode > 0 and gm > 0 and top > 0):
            raise LadderError(f"the {corner.name} probe gives no current through a unit of W = {widths[index]:g} um")
        result.append(Operating(corner.name, VDS_SMALL / triode, gm / triode, top, fed - vcm, vdsat))
    return result


def noise_gain(r_ohm):
    """DC noise gain of the op-amp with every ladder bit on OUT, which ties OUT to LREF through 3 R."""
    return 1 + RF / (3 * r_ohm)


# Sizing

def load_tables(folder):
    tables = {name: Tables.load(folder, table) for name, table in TABLE_OF.items()}
    found = {table: Mismatch.load(folder, table) for table in set(MISMATCH_OF.values())}
    return tables, {name: found[table] for name, table in MISMATCH_OF.items()}


def predict(operating, sizes, mismatch, devices, gains=None):
    gains = gains or {code: dnl_gain(devices, code) for code in CARRIES}
    sigma = mismatch.device_sigma("nfet", sizes.w, sizes.l, operating.gm_id)
    return Prediction(operating.corner, operating.r_ohm, operating.gm_id, sigma,
                      noise_gain(operating.r_ohm), {code: gains[code] * sigma / 100 for code in CARRIES},
                      operating.saturation_a, operating.vds_at_unit_v, operating.vdsat_at_unit_v)


def size(tables, mismatch):
    """The narrowest unit on the width list that meets the saturation and DNL aims, with its predictions.

    Every figure comes from an ngspice op of the drawn unit. The tables scale a 10 um wide device by
    width, which reads R about 3 % low at 4 to 5 um, so they are kept beside it as a check.
    """
    probes = {name: from_ngspice(corner, WIDTHS, LENGTH) for name, corner in LADDER_CORNERS.items()}
    gains = {code: dnl_gain(ladder_devices(Sizes(WIDTHS[0], LENGTH)), code) for code in CARRIES}
    reasons = []
    for position, width in enumerate(WIDTHS):
        sizes = Sizes(width, LENGTH)
        devices = ladder_devices(sizes)
        predictions = {name: predict(probes[name][position], sizes, mismatch[name], devices, gains)
                       for name in LADDER_CORNERS}
        for name in TABLE_OF:
            predictions[name].r_tables_ohm = from_tables(tables[name], LADDER_CORNERS[name], sizes).r_ohm
        cold = predictions["ss_cold"]
        worst = max(predictions[name].dnl_sigma_lsb[code] for name in DNL_CORNERS for code in CARRIES)
        if cold.saturation_a < SATURATION_MARGIN * UNIT_CURRENT:
            reasons.append(f"W = {width:g} um saturates at {cold.saturation_a * 1e6:.2f} uA at ss_cold")
            continue
        if cold.vds_at_unit_v >= cold.vdsat_at_unit_v:
            reasons.append(f"W = {width:g} um leaves the linear region at the unit current at ss_cold")
            continue
        if 3 * worst > DNL_THREE_SIGMA_MAX:
            reasons.append(f"W = {width:g} um gives a carry DNL of {3 * worst:.2f} LSB at three sigma")
            continue
        highest = max(predictions.values(), key=lambda prediction: prediction.noise_gain)
        if highest.noise_gain > NOISE_GAIN_MAX:
            raise LadderError(f"W = {width:g} um meets the saturation and DNL aims but gives a noise gain of "
                              f"{highest.noise_gain:.1f} at {highest.corner} (at most {NOISE_GAIN_MAX:g})")
        return sizes, [predictions[name] for name in LADDER_CORNERS]
    raise LadderError(f"no width up to {WIDTHS[-1]:g} um at L = {LENGTH:g} um fits: {reasons[-1]}")


# Design file

def number(value, digits):
    return f"{value:.{digits}f}"


def render(sizes, predictions, shorts, source):
    devices = ladder_devices(sizes)
    resistances = [prediction.r_ohm for prediction in predictions]
    lines = [f"# generated by islora size ladder from ngspice and {source}; "
             "edit islora/sizing/ladder.py, not this file",
             f'cell = "{CELL}"', "ports = [" + ", ".join(f'"{port}"' for port in PORTS) + "]", "",
             "[unit]", f"w = {sizes.w:.3f}", f"l = {sizes.l:.3f}", f"gate_area_um2 = {sizes.w * sizes.l:.2f}", "",
             "[target]", f"unit_current_ua = {UNIT_CURRENT * 1e6:.2f}", f"saturation_margin = {SATURATION_MARGIN:.2f}",
             f"rf_ohm = {RF:.1f}", f"noise_gain_max = {NOISE_GAIN_MAX:.1f}",
             f"dnl_three_sigma_max_lsb = {DNL_THREE_SIGMA_MAX:.2f}", "",
             "# One unit at VGS = VDD/2 and VSB = 0 from an ngspice op, and r_lad_tables_ohm from the gm/ID tables.",
             "# gm_id is d ln g / dVGS of the unit's conductance in deep triode. The DNL sigmas use the mismatch",
             "# tables' constants, tt's at ff_cold and ss's (85 C) at ss_cold."]
    for prediction in predictions:
        lines += [f"[predicted.{prediction.corner}]",
                  f"r_lad_ohm = {number(prediction.r_ohm, 1)}"]
        if not math.isnan(prediction.r_tables_ohm):
            lines.append(f"r_lad_tables_ohm = {number(prediction.r_tables_ohm, 1)}")
        lines += [f"gm_id = {number(prediction.gm_id, 4)}",
                  f"device_sigma_pct = {number(prediction.device_sigma_pct, 4)}",
                  f"noise_gain = {number(prediction.noise_gain, 2)}"]
        lines += [f"dnl_sigma_{code}_lsb = {number(prediction.dnl_sigma_lsb[code], 4)}" for code in CARRIES]
        if prediction.corner == "ss_cold":
            lines += [f"saturation_current_ua = {number(prediction.saturation_a * 1e6, 3)}",
                      f"saturation_margin = {number(prediction.saturation_a / UNIT_CURRENT, 3)}",
                      f"vds_at_unit_mv = {number(prediction.vds_at_unit_v * 1e3, 2)}",
                      f"vdsat_at_unit_mv = {number(prediction.vdsat_at_unit_v * 1e3, 2)}"]
        lines.append("")
    lines += ["[spread]", f"r_lad_min_ohm = {min(resistances):.1f}", f"r_lad_max_ohm = {max(resistances):.1f}",
              f"r_lad_ratio = {max(resistances) / min(resistances):.4f}",
              f"noise_gain_max = {max(prediction.noise_gain for prediction in predictions):.2f}", ""]
    lines += ["# nodal model with one leg device shorted; dnl_least_lsb is over every code of the ladder"]
    for name, values in shorts.items():
        lines += [f"[short.{name}]"] + [f"{key} = {number(value, 3) if isinstance(value, float) else value}"
                                       for key, value in values.items()] + [""]
    for device in devices:
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in device.pins.items())
        lines += [f"[device.{device.name}]", f'kind = "{device.kind}"', f"pins = {{{pins}}}",
                  f"w = {device.w:.3f}", f"l = {device.l:.3f}", f"nf = {device.nf}", f"m = {device.m}", ""]
    return "\n".join(lines)


def load(path):
    """The ladder's design file, checked for the unit and the predictions at every ladder corner."""
    design = load_design(path)
    data = tomllib.loads(Path(path).read_text())
    if design.cell != CELL or design.ports != PORTS:
        raise DesignError(f"{path} is not the {CELL} design file (cell or ports differ)")
    unit = data.get("unit")
    if not isinstance(unit, dict) or not all(isinstance(unit.get(key), (int, float)) and unit[key] > 0
                                             for key in ("w", "l")):
        raise DesignError(f"{path} has no usable [unit] w and l")
    predicted = data.get("predicted")
    if not isinstance(predicted, dict) or set(predicted) != set(LADDER_CORNERS):
        raise DesignError(f"{path} needs [predicted] at exactly {', '.join(LADDER_CORNERS)}")
    return design, Sizes(float(unit["w"]), float(unit["l"])), predicted


def predicted(path, corner):
    _, _, table = load(path)
    corner_of(corner)
    return table[corner]


def source_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(args):
    try:
        tables, mismatch = load_tables(args.tables)
        sizes, predictions = size(tables, mismatch)
    except (TableError, KitError, LadderError) as error:
        print(f"islora size ladder: {error}")
        return 1
    shorts = short_table(ladder_devices(sizes))
    text = render(sizes, predictions, shorts, source_name(args.tables))
    tomllib.loads(text)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"unit W/L {sizes.w:g}/{sizes.l:g} um")
    for prediction in predictions:
        extra = ""
        if prediction.corner == "ss_cold":
            extra = (f", saturation {prediction.saturation_a * 1e6:.2f} uA "
                     f"({prediction.saturation_a / UNIT_CURRENT:.2f} units)")
        print(f"{prediction.corner}: R_lad {prediction.r_ohm / 1e3:.2f} kOhm, "
              f"noise gain {prediction.noise_gain:.1f}, DNL sigma "
              + ", ".join(f"{prediction.dnl_sigma_lsb[code]:.3f} LSB at {code}/{code + 1}" for code in CARRIES)
              + extra)
    return 0

