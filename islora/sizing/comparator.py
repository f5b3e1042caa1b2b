"""Sizing of isl_comparator, which compares VOUT (INP) with VCM (INN) for the one-time trim.

A five-transistor amplifier takes its tail from a copy of the op-amp's IBIAS diode through a CAL
switch, and a NAND with CAL and an inverter turn its output into CMP. INP drives the diode side of the
mirror load, so the output falls no lower than the tail node that INN holds, and the decision stays
right with VOUT anywhere between the rails. The sizes are checked and every figure is predicted from
the gm/ID and mismatch tables at the locked corners.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from ..design import DesignError, Device, load as load_design, spice_subckt
from ..devices.lookup import TableError, Tables
from ..devices.mismatch import Mismatch
from ..kit import CORNERS

ROOT = Path(__file__).resolve().parents[2]

CELL = "isl_comparator"
PORTS = ("VDD", "VSS", "INP", "INN", "CAL", "CMP", "IBIAS")

TABLE_OF = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff", "ss_hot_fastrc": "ss"}
# There is no ff mismatch table, so ff_cold borrows tt's constants
MISMATCH_OF = {"tt": "tt", "ss_hot": "ss", "ff_cold": "tt", "ss_hot_fastrc": "ss"}

# The op-amp's bias diode m0, whose gate is IBIAS
IBIAS = 2e-6
BIAS_DIODE = (4.35, 2.0)

# Requirements
TAIL_CURRENT = 1e-6
OFFSET_SIGMA_MAX_MV = 3.0
TRIP_MAX_MV = 1.0

# Amplifier and switches (W, L) in um
PAIR = (10.0, 4.0)
LOAD = (4.0, 8.0)
SWITCH = (1.0, 0.5)
PULL_UP = (0.42, 0.5)
# The NAND's input P device is long and narrow, so the gate switches close to the amplifier's balanced
# output and draws little current there. Its input N device works in weak inversion at that point, so
# its length moves the threshold by only about 25 mV between 0.5 and 4 um.
NAND_INPUT_P = (0.42, 8.0)
NAND_INPUT_N = (0.42, 1.0)
NAND_CAL_N = (1.0, 0.5)
NAND_CAL_P = (0.42, 0.5)
INVERTER_N = (0.42, 0.5)
INVERTER_P = (0.84, 0.5)

WIDTH_GRID = 0.01
TOLERANCE = 1e-7


class ComparatorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizes:
    tail_w: float


@dataclass
class Prediction:
    """Voltages in V, currents in A, offsets in V, at the amplifier's balance unless named otherwise."""

    corner: str
    vbias: float
    tail_current: float
    v_tail: float
    v_balance: float
    gain: float
    nand_threshold: float
    trip: float
    offset_pair: float
    offset_load: float
    idd_cal_low: float

    @property
    def offset_sigma(self):
        return math.hypot(self.offset_pair, self.offset_load)


# Devices

def nfet(name, drain, gate, source, size):
    return Device(name, "nfet", {"d": drain, "g": gate, "s": source, "b": "VSS"}, size[0], size[1], 1, 1)


def pfet(name, drain, gate, source, size):
    return Device(name, "pfet", {"d": drain, "g": gate, "s": source, "b": "VDD"}, size[0], size[1], 1, 1)


def comparator_devices(sizes):
    """The cell as drawn. a is the diode side of the load, out the amplifier's output, nd the NAND's output."""
    return [
        nfet("mt", "tailm", "IBIAS", "VSS", (sizes.tail_w, BIAS_DIODE[1])),
        nfet("ms", "tail", "CAL", "tailm", SWITCH),
        nfet("m1", "a", "INP", "tail", PAIR),
        nfet("m2", "out", "INN", "tail", PAIR),
        pfet("m3", "a", "a", "VDD", LOAD),
        pfet("m4", "out", "a", "VDD", LOAD),
        pfet("mu", "out", "CAL", "VDD", PULL_UP),
        nfet("mna", "nx", "out", "VSS", NAND_INPUT_N),
        nfet("mnb", "nd", "CAL", "nx", NAND_CAL_N),
        pfet("mpa", "nd", "out", "VDD", NAND_INPUT_P),
        pfet("mpb", "nd", "CAL", "VDD", NAND_CAL_P),
        nfet("mon", "CMP", "nd", "VSS", INVERTER_N),
        pfet("mop", "CMP", "nd", "VDD", INVERTER_P),
    ]


def subckt(devices):
    return spice_subckt(CELL, PORTS, devices)


# Table lookups

def solve(function, low, high, what):
    """The root of function between low and high, or ComparatorError when it is not bracketed."""
    try:
        if function(low) * function(high) > 0:
            raise ComparatorError(f"{what} has no solution between {low:.3f} and {high:.3f} V")
        return brentq(function, low, high, xtol=1e-7)
    except TableError as error:
        raise ComparatorError(f"{what}: {error}") from None


def current(table, kind, size, vgs, vds, vsb=0.0):
    """Drain current magnitude in A of a device of (W, L) um at the given magnitudes in V.

    A VDS above the table's last point is read there. This happens only with VDD across an open device
    at ff_cold (1.98 V against 1.8 V), where the leakage hardly depends on VDS at these lengths.
    """
    vds = min(vds, float(table.vds[-1]))
    return size[0] * table.lookup(kind, "id_w", size[1], vgs, vds, vsb)


def triode_conductance(table, kind, size, vgs, vsb=0.0):
    """Channel conductance near VDS = 0, extrapolated from the table's first two VDS points."""
    near, far = (table.lookup(kind, "gds_w", size[1], vgs, vds, vsb) for vds in table.vds[:2])
    return size[0] * (2 * near - far)


def bias_voltage(table):
    def excess(vgs):
        return math.log(current(table, "nfet", BIAS_DIODE, vgs, vgs)) - math.log(IBIAS)
    return solve(excess, 0.3, 1.2, "the IBIAS diode")


def load_gate(table, vdd, load_current, vsd_out=None):
    """The diode side a at which both load devices together carry load_current, the output side at vsd_out."""
    def excess(a):
        diode = current(table, "pfet", LOAD, vdd - a, vdd - a)
        copy = diode if vsd_out is None else current(table, "pfet", LOAD, vdd - a, vsd_out)
        return math.log(diode + copy) - math.log(load_current)
    return solve(excess, max(float(table.vds[0]), vdd - float(table.vgs[-1])), vdd - 0.3, "the load")


def pair_source(table, gate, drain, device_current):
    """The pair's common source at which one pair device with its gate and drain as given carries device_current."""
    def excess(tail):
        return math.log(current(table, "nfet", PAIR, gate - tail, drain - tail, tail)) - math.log(device_current)
    return solve(excess, 0.0, min(gate, drain - 0.05), "the pair's source")


# Operating point at balance

def balance(table, sizes, vdd):
    """Tail current, tail node and balanced output with INP = INN = VDD/2."""
    vcm = vdd / 2
    vbias = bias_voltage(table)
    tailm = 0.3
    for _ in range(50):
        tail_current = current(table, "nfet", (sizes.tail_w, BIAS_DIODE[1]), vbias, max(tailm, table.vds[0]))
        a = load_gate(table, vdd, tail_current)
        tail = pair_source(table, vcm, a, tail_current / 2)
        switch = triode_conductance(table, "nfet", SWITCH, vdd - tailm, tailm)
        updated = tail - tail_current / switch
        if abs(updated - tailm) < TOLERANCE:
            break
        tailm = updated
    else:
        raise ComparatorError("the tail's operating point does not settle")
    if tailm < table.vds[0]:
        raise ComparatorError(f"the tail mirror is left {tailm * 1e3:.0f} mV, below the table's first VDS point")
    return vbias, tail_current, tail, a


def small_signal_gain(table, vdd, tail, a):
    """gm of a pair device over the output's conductance, both at balance."""
    vcm = vdd / 2
    gm, gds = (table.lookup("nfet", quantity, PAIR[1], vcm - tail, a - tail, tail) * PAIR[0]
               for quantity in ("gm_w", "gds_w"))
    load = table.lookup("pfet", "gds_w", LOAD[1], vdd - a, vdd - a) * LOAD[0]
    return gm / (gds + load)


def nand_threshold(table, vdd):
    """The amplifier output at which the NAND's output crosses VDD/2 with CAL high.

    The CAL device above the input device is in deep triode and drops a few mV, which is left out.
    """
    def excess(vin):
        pull_down = current(table, "nfet", NAND_INPUT_N, vin, vdd / 2)
        pull_up = current(table, "pfet", NAND_INPUT_P, vdd - vin, vdd / 2)
        return math.log(pull_down) - math.log(pull_up)
    return solve(excess, max(0.2, vdd - float(table.vgs[-1])), vdd - 0.2, "the NAND's threshold")


def trip_point(table, vdd, tail_current, threshold):
    """INP - INN at which the amplifier's output reaches the NAND's threshold, by the large-signal model."""
    vcm = vdd / 2
    a = load_gate(table, vdd, tail_current, vdd - threshold)
    copy = current(table, "pfet", LOAD, vdd - a, vdd - threshold)
    diode = tail_current - copy
    tail = pair_source(table, vcm, threshold, copy)

    def excess(difference):
        return math.log(current(table, "nfet", PAIR, vcm + difference - tail, a - tail, tail)) - math.log(diode)
    return solve(excess, -0.1, 0.1, "the trip point")


def offset(table, mismatch, vdd, tail, a):
    """Input-referred offset sigma in V of the pair and of the load, each device independent.

    A current error of a fraction e in any one device of the pair or the load is balanced at the input
    by e over the pair's gm/ID.
    """
    vcm = vdd / 2
    pair_gm_id = table.lookup("nfet", "gm_id", PAIR[1], vcm - tail, a - tail, tail)
    load_gm_id = table.lookup("pfet", "gm_id", LOAD[1], vdd - a, vdd - a)
    pair = mismatch.device_sigma("nfet", *PAIR, pair_gm_id) / 100
    load = mismatch.device_sigma("pfet", *LOAD, load_gm_id) / 100
    return math.sqrt(2) * pair / pair_gm_id, math.sqrt(2) * load / pair_gm_id


def leakage(table, vdd):
    """Supply current with CAL low: the open tail switch, the NAND's open CAL device and the inverter's P device.

    The pair's common source floats below VDD/2, and the switch is taken with VDD/2 across it, which
    bounds its share from above.
    """
    switch = current(table, "nfet", SWITCH, 0.0, vdd / 2)
    nand = current(table, "nfet", NAND_CAL_N, 0.0, vdd)
    inverter = current(table, "pfet", INVERTER_P, 0.0, vdd)
    return switch + nand + inverter


def predict(table, mismatch, sizes, corner_name):
    vdd = CORNERS[corner_name].vdd
    vbias, tail_current, tail, a = balance(table, sizes, vdd)
    threshold = nand_threshold(table, vdd)
    pair, load = offset(table, mismatch, vdd, tail, a)
    return Prediction(corner_name, vbias, tail_current, tail, a, small_signal_gain(table, vdd, tail, a),
                      threshold, trip_point(table, vdd, tail_current, threshold), pair, load,
                      leakage(table, vdd))


# Sizing

def tail_width(table, vdd):
    """The mirror width, on the grid, that gives TAIL_CURRENT at its own drain voltage."""
    width = BIAS_DIODE[0] * TAIL_CURRENT / IBIAS
    for _ in range(20):
        _, tail_current, _, _ = balance(table, Sizes(width), vdd)
        updated = round(width * TAIL_CURRENT / tail_current / WIDTH_GRID) * WIDTH_GRID
        if math.isclose(updated, width, abs_tol=WIDTH_GRID / 2):
            return round(updated, 2)
        width = updated
    raise ComparatorError("the tail mirror's width does not settle")


def check(predictions):
    """Raise ComparatorError unless the trip point and the offset sigma stay inside their aims at every corner."""
    if not predictions:
        raise ComparatorError("there are no predictions to check")
    worst = max(predictions, key=lambda prediction: abs(prediction.trip))
    if abs(worst.trip) > TRIP_MAX_MV * 1e-3:
        raise ComparatorError(f"the trip point is {worst.trip * 1e3:+.3f} mV at {worst.corner} "
                              f"(at most {TRIP_MAX_MV:g} mV either way)")
    largest = max(predictions, key=lambda prediction: prediction.offset_sigma)
    if largest.offset_sigma > OFFSET_SIGMA_MAX_MV * 1e-3:
        raise ComparatorError(f"the offset sigma is {largest.offset_sigma * 1e3:.3f} mV at {largest.corner} "
                              f"(at most {OFFSET_SIGMA_MAX_MV:g} mV)")


def size(tables, mismatch):
    """The tail mirror's width for TAIL_CURRENT at tt, and the predictions at every locked corner."""
    sizes = Sizes(tail_width(tables["tt"], CORNERS["tt"].vdd))
    predictions = [predict(tables[name], mismatch[name], sizes, name) for name in TABLE_OF]
    check(predictions)
    return sizes, predictions


def load_tables(folder):
    tables = {name: Tables.load(folder, table) for name, table in TABLE_OF.items()}
    found = {table: Mismatch.load(folder, table) for table in set(MISMATCH_OF.values())}
    return tables, {name: found[table] for name, table in MISMATCH_OF.items()}


# Design file

def render(sizes, predictions, source):
    lines = [f"# generated by islora size comparator from {source}; edit islora/sizing/comparator.py, not this file",
             f'cell = "{CELL}"', "ports = [" + ", ".join(f'"{port}"' for port in PORTS) + "]", "",
             "[target]", f"tail_current_ua = {TAIL_CURRENT * 1e6:.2f}",
             f"offset_sigma_max_mv = {OFFSET_SIGMA_MAX_MV:.2f}", f"trip_max_mv = {TRIP_MAX_MV:.2f}", "",
             "# At balance (INP = INN = VDD/2) from the gm/ID tables, and the offset sigmas from the mismatch",
             "# tables (tt's constants at ff_cold). trip_mv is INP - INN where CMP switches, idd_cal_high_ua",
             "# the tail current, which is all the cell draws once CMP is decided."]
    for prediction in predictions:
        lines += [f"[predicted.{prediction.corner}]",
                  f"vbias_v = {prediction.vbias:.4f}",
                  f"v_tail_v = {prediction.v_tail:.4f}",
                  f"v_balance_v = {prediction.v_balance:.4f}",
                  f"gain = {prediction.gain:.1f}",
                  f"nand_threshold_v = {prediction.nand_threshold:.4f}",
                  f"trip_mv = {prediction.trip * 1e3:.4f}",
                  f"offset_pair_mv = {prediction.offset_pair * 1e3:.4f}",
                  f"offset_load_mv = {prediction.offset_load * 1e3:.4f}",
                  f"offset_sigma_mv = {prediction.offset_sigma * 1e3:.4f}",
                  f"idd_cal_high_ua = {prediction.tail_current * 1e6:.4f}",
                  f"idd_cal_low_pa = {prediction.idd_cal_low * 1e12:.4g}", ""]
    for device in comparator_devices(sizes):
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in device.pins.items())
        lines += [f"[device.{device.name}]", f'kind = "{device.kind}"', f"pins = {{{pins}}}",
                  f"w = {device.w:.3f}", f"l = {device.l:.3f}", f"nf = {device.nf}", f"m = {device.m}", ""]
    return "\n".join(lines)


PREDICTED = ("vbias_v", "v_tail_v", "v_balance_v", "gain", "nand_threshold_v", "trip_mv", "offset_pair_mv",
             "offset_load_mv", "offset_sigma_mv", "idd_cal_high_ua", "idd_cal_low_pa")


def load(path):
    """The comparator's design file, checked for its cell, ports and a full set of predictions at every corner."""
    design = load_design(path)
    if design.cell != CELL or design.ports != PORTS:
        raise DesignError(f"{path} is not the {CELL} design file (cell or ports differ)")
    names = {device.name for device in comparator_devices(Sizes(1.0))}
    if set(design.devices) != names:
        raise DesignError(f"{path} must hold exactly the devices {', '.join(sorted(names))}")
    predicted = tomllib.loads(Path(path).read_text()).get("predicted")
    if not isinstance(predicted, dict) or set(predicted) != set(TABLE_OF):
        raise DesignError(f"{path} needs [predicted] at exactly {', '.join(TABLE_OF)}")
    for corner, values in predicted.items():
        missing = [key for key in PREDICTED if not isinstance(values.get(key), (int, float))
                   or isinstance(values.get(key), bool) or not math.isfinite(values[key])]
        if missing:
            raise DesignError(f"{path}: [predicted.{corner}] has no number for {', '.join(missing)}")
    return design, predicted


def source_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


# Simulation output

def readings(output, names):
    """The named figures of an ngspice run, from its 'name = value' lines, each printed exactly once."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\S+)\s*=\s*(\S+)", output):
        name = match[1].lower()
        if name in names:
            found.setdefault(name, []).append(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ComparatorError(f"the ngspice run gave no {', '.join(missing)}")
    result = {}
    for name in names:
        if len(found[name]) != 1:
            raise ComparatorError(f"the ngspice run printed {name} {len(found[name])} times")
        try:
            value = float(found[name][0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ComparatorError(f"the ngspice run gave {name} = {found[name][0]!r}, not a number")
        result[name] = value
    return result


def main(args):
    try:
        tables, mismatch = load_tables(args.tables)
        sizes, predictions = size(tables, mismatch)
    except (TableError, ComparatorError) as error:
        print(f"islora size comparator: {error}")
        return 1
    text = render(sizes, predictions, source_name(args.tables))
    tomllib.loads(text)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"tail mirror W/L {sizes.tail_w:g}/{BIAS_DIODE[1]:g} um")
    for prediction in predictions:
        print(f"{prediction.corner}: tail {prediction.tail_current * 1e6:.3f} uA, offset sigma "
              f"{prediction.offset_sigma * 1e3:.2f} mV, trip {prediction.trip * 1e3:+.3f} mV, "
              f"CAL low {prediction.idd_cal_low * 1e12:.3g} pA")
    return 0
