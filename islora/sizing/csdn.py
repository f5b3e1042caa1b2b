"""Sizing of the CS/DN's class-A core: the CCII+ X stage, its error amplifier, the 16 unit Z branches with their
three-way cascode switches, the 6-bit trim DAC on X and the bias network that feeds them from IBIAS.

The X device is an nfet_01v8 with a res_high_po source resistor that carries I_B plus the input current, fed with
I_B by a degenerated pfet_01v8 source, and every unit is one copy of each, so its net output is the signal. A
PMOS-input error amplifier holds X at Y (VCM) through a low-threshold PMOS follower on the N gate line. The sizes
are fixed by the copy and offset studies, and this module predicts the figures of each corner from the gm/ID and
mismatch tables and writes design/csdn.toml, which the schematic writer joins with the ladder and the decoder.
"""

import functools
import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
from scipy.optimize import brentq

from ..design import DesignError, Device
from ..devices import passives
from ..devices.lookup import LOG_QUANTITIES, STORED, TableError, Tables, bracket
from ..devices.mismatch import SWEEP, Mismatch, device_sigma_pct
from ..kit import CORNERS
from . import ladder as ladder_sizing
from .passives import HEAD_LENGTH, POLY_SUBSTRATE, POLY_SUBSTRATE_SCALE, substrate_factor

CELL = "isl_csdn"
# the study cell with the reference paper's binary decoding, never signed off
BINARY_CELL = "isl_csdn_binary"
UNITS = 16
TRIM_BITS = 6
LADDER_BITS = 8
CODE_BITS = 12
PORTS = ("VDD", "VSS", "X", "VCM", "OUT", "DUMP", "LREF", "IBIAS",
         *(f"D{bit}" for bit in range(CODE_BITS)), *(f"TRIM{bit}" for bit in range(TRIM_BITS)))

# the op-amp's bias diode, whose gate is IBIAS: every NMOS mirror unit of the block copies it
IBIAS_UNIT = (4.35, 2.0)
IBIAS_CURRENT = 2e-6


@dataclass(frozen=True)
class Sizes:
    # bias current of every X and unit branch, and the drop across each source resistor at it
    i_b: float = 3.5e-6
    v_degeneration: float = 0.3
    # Every resistor of the core is res_high_po, whose body is a plain resistor. The kit's res_xhigh_po body falls
    # to zero at a few hundred volts, which gives a source or a node in series with a capacitor a false root in a
    # transient.
    resistor_w: float = 0.35
    n_copy: tuple = (4.0, 1.0)
    p_copy: tuple = (16.0, 2.0)
    n_cascode: tuple = (8.0, 0.5)
    p_cascode: tuple = (8.0, 0.5)
    # cascode gates: the copies' drains are held this far from their rails at the generator's current
    v_cascode_n: float = 0.68
    v_cascode_p: float = 0.5
    # error amplifier: low-threshold PMOS pair in its own well, NMOS mirror load, tail from the P bias line
    pair: tuple = (20.0, 4.0)
    load: tuple = (8.0, 8.0)
    follower: tuple = (40.0, 0.5)
    follower_units: int = 3
    tail_units: int = 4
    p_bias: tuple = (4.0, 2.0)
    # X loop damping from X to Y
    damping_r: float = 25e3
    damping_c_side: float = 31.5
    # the error amplifier's output is the loop's dominant pole, with a zero from the resistor in series; without
    # them the X loop oscillates at 5 to 10 MHz
    compensation_c_side: float = 7.5
    compensation_r: float = 80e3
    # trim DAC cells and their reference chain
    dac_cell: tuple = (1.0, 4.0)
    dac_first_diode: int = 18
    dac_second_diode: int = 32
    dac_p_diode: int = 8
    switch: tuple = (0.42, 0.15)
    logic_n: tuple = (0.42, 0.15)
    logic_p: tuple = (0.84, 0.15)


def fet(kind, name, drain, gate, source, body, size, m=1):
    w, l = size
    return Device(name, kind, {"d": drain, "g": gate, "s": source, "b": body}, w, l, 1, m)


def resistor(name, p, n, value, w):
    """One res_high_po of width w that gives value at 27 C."""
    return Device(name, "res_high_po", {"p": p, "n": n, "b": "VSS"}, w, passives.high_po_length(value, w), 1, 1)


def capacitor(name, top, bottom, side):
    return Device(name, "cap_mim_m3_1", {"top": top, "bottom": bottom}, side, side, 1, 1)


def nfet(name, drain, gate, source, size, m=1, body="VSS"):
    return fet("nfet", name, drain, gate, source, body, size, m)


def pfet(name, drain, gate, source, size, m=1, body="VDD"):
    return fet("pfet", name, drain, gate, source, body, size, m)


def degeneration(sizes):
    return sizes.v_degeneration / sizes.i_b


# bias

def bias(sizes):
    """P bias line, the P reference of the copies, the cascode gates and the trim DAC's reference chain."""
    rw, rs = sizes.resistor_w, degeneration(sizes)
    ratio = sizes.i_b / IBIAS_CURRENT
    ref_width = round(IBIAS_UNIT[0] * ratio / 0.005) * 0.005
    return [
        # P bias line, one IBIAS unit
        nfet("mbn_p", "bp", "IBIAS", "VSS", IBIAS_UNIT),
        pfet("mbp_p", "bp", "bp", "VDD", sizes.p_bias),

        # P reference diode of the copies, at I_B
        nfet("mbn_ref", "pref", "IBIAS", "VSS", (ref_width, IBIAS_UNIT[1])),
        pfet("mref", "pref", "pref", "spref", sizes.p_copy),
        resistor("rref", "VDD", "spref", rs, rw),

        # N cascode gate: a cascode diode on a resistor, fed from the P line
        pfet("mbp_cn", "vcasn", "bp", "VDD", sizes.p_bias),
        nfet("mcn", "vcasn", "vcasn", "scn", sizes.n_cascode),
        resistor("rcn", "scn", "VSS", sizes.v_cascode_n / IBIAS_CURRENT, rw),

        # P cascode gate
        nfet("mbn_cp", "vcasp", "IBIAS", "VSS", IBIAS_UNIT),
        pfet("mcp", "vcasp", "vcasp", "scp", sizes.p_cascode),
        resistor("rcp", "VDD", "scp", sizes.v_cascode_p / IBIAS_CURRENT, rw),
    ]


# X stage and error amplifier

def x_stage(sizes):
    rw, rs = sizes.resistor_w, degeneration(sizes)
    side = sizes.damping_c_side
    return [
        nfet("mxn", "xn", "gn", "sxn", sizes.n_copy),
        resistor("rxn", "sxn", "VSS", rs, rw),
        nfet("mxnc", "X", "vcasn", "xn", sizes.n_cascode),
        pfet("mxp", "xp", "pref", "sxp", sizes.p_copy),
        resistor("rxp", "VDD", "sxp", rs, rw),
        pfet("mxpc", "X", "vcasp", "xp", sizes.p_cascode),

        # damping of the X loop
        resistor("rd", "X", "xd", sizes.damping_r, rw),
        capacitor("cd", "xd", "VCM", side),

        # error amplifier: X on the diode side, so eo rises with X
        pfet("mtail", "tail", "bp", "VDD", sizes.p_bias, m=sizes.tail_units),
        fet("pfet_lvt", "mea1", "ea1", "X", "tail", "tail", sizes.pair),
        fet("pfet_lvt", "mea2", "eo", "VCM", "tail", "tail", sizes.pair),
        nfet("mea3", "ea1", "ea1", "VSS", sizes.load),
        nfet("mea4", "eo", "ea1", "VSS", sizes.load),
        resistor("rz", "eo", "ez", sizes.compensation_r, rw),
        capacitor("cc", "ez", "VSS", sizes.compensation_c_side),

        # follower on the N gate line, in its own well
        pfet("mfs", "gn", "bp", "VDD", sizes.p_bias, m=sizes.follower_units),
        fet("pfet_lvt", "mf", "VSS", "eo", "gn", "gn", sizes.follower),
    ]


# units and their switches

DESTINATIONS = (("o", "OUT", "OUT"), ("l", "LAD", "ladin"), ("d", "DUMP", "DUMP"))


def unit(sizes, index):
    """One class-A unit: N and P copies with their resistors, and a cascode switch to each destination.

    A switch's gate sits on the cascode gate line when its destination is selected and on the far rail when not,
    so the switch that conducts is the unit's cascode. Each gate has its own inverter, powered from the line.
    """
    rw, rs = sizes.resistor_w, degeneration(sizes)
    k = index
    devices = [
        nfet(f"mn{k}", f"dn{k}", "gn", f"sn{k}", sizes.n_copy),
        resistor(f"rn{k}", f"sn{k}", "VSS", rs, rw),
        pfet(f"mp{k}", f"dp{k}", "pref", f"sp{k}", sizes.p_copy),
        resistor(f"rp{k}", "VDD", f"sp{k}", rs, rw),
    ]
    for tag, select, target in DESTINATIONS:
        n_gate, p_gate = f"gn{tag}{k}", f"gp{tag}{k}"
        devices += [
            nfet(f"msn{tag}{k}", target, n_gate, f"dn{k}", sizes.n_cascode),
            pfet(f"msp{tag}{k}", target, p_gate, f"dp{k}", sizes.p_cascode),
            # the N gate is the line while SELECTB is low, the P gate is the line while SELECT is high
            pfet(f"mdn{tag}{k}_p", n_gate, f"{select.lower()}b{k}", "vcasn", sizes.logic_p),
            nfet(f"mdn{tag}{k}_n", n_gate, f"{select.lower()}b{k}", "VSS", sizes.logic_n),
            pfet(f"mdp{tag}{k}_p", p_gate, f"{select.lower()}{k}", "VDD", sizes.logic_p),
            nfet(f"mdp{tag}{k}_n", p_gate, f"{select.lower()}{k}", "vcasp", sizes.logic_n),
        ]
    return devices


# trim DAC

def trim_dac(sizes):
    """Offset binary: bit k switches 2^k P cells between X and DUMP, and 2^(bits-1) N cells always sink from X.

    The cells run in weak inversion at about I_B/1000. Their reference comes from one IBIAS unit through two
    divisions, 2 uA over dac_first_diode P cells and then that copy over dac_second_diode N cells.
    """
    cell = sizes.dac_cell
    half = 2 ** (TRIM_BITS - 1)
    devices = [
        nfet("mbn_dac", "dac1", "IBIAS", "VSS", IBIAS_UNIT),
        pfet("mdac1", "dac1", "dac1", "VDD", cell, m=sizes.dac_first_diode),
        pfet("mdac1c", "dac2", "dac1", "VDD", cell),
        nfet("mdac2", "dac2", "dac2", "VSS", cell, m=sizes.dac_second_diode),
        nfet("mdac2c", "dac3", "dac2", "VSS", cell, m=sizes.dac_p_diode),
        pfet("mdac3", "dac3", "dac3", "VDD", cell, m=sizes.dac_p_diode),
        nfet("mdacn", "X", "dac2", "VSS", cell, m=half),
    ]
    for bit in range(TRIM_BITS):
        devices += [
            pfet(f"mdacp{bit}", f"dd{bit}", "dac3", "VDD", cell, m=2 ** bit),
            pfet(f"mtx{bit}", "X", f"trimb{bit}", f"dd{bit}", sizes.switch),
            pfet(f"mtd{bit}", "DUMP", f"TRIM{bit}", f"dd{bit}", sizes.switch),
            nfet(f"mti{bit}_n", f"trimb{bit}", f"TRIM{bit}", "VSS", sizes.logic_n),
            pfet(f"mti{bit}_p", f"trimb{bit}", f"TRIM{bit}", "VDD", sizes.logic_p),
        ]
    return devices


def core_devices(sizes=Sizes()):
    devices = bias(sizes) + x_stage(sizes) + trim_dac(sizes)
    for index in range(UNITS):
        devices += unit(sizes, index)
    names = [device.name for device in devices]
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        raise ValueError(f"device names used twice: {', '.join(sorted(duplicates))}")
    return devices


# the whole cell

def renamed(devices, prefix, ports):
    """Devices of a sub-block with its ports mapped to the cell's nets and its own nets and names prefixed."""
    def net(name):
        return ports.get(name, f"{prefix}_{name}")
    return [replace(device, name=f"{prefix}_{device.name}", pins={pin: net(value) for pin, value in device.pins.items()})
            for device in devices]


def ladder_ports():
    return {"IN": "ladin", "OUT": "OUT", "LREF": "LREF", "VDD": "VDD", "VSS": "VSS",
            **{f"D{bit}": f"D{bit}" for bit in range(LADDER_BITS)}}


def decoder_ports(wiring):
    """The decoder's ports on the cell's nets: each output behind a unit select as its own name in lower case."""
    ports = {"VDD": "VDD", "VSS": "VSS", **{f"D{bit}": f"D{bit}" for bit in range(LADDER_BITS, CODE_BITS)}}
    return ports | {net: net.lower() for net in wiring.values() if net not in ("VDD", "VSS")}


DRIVER = re.compile(r"md[np][old]\d+_[np]")


def wired(core, wiring):
    """The core with every unit select net (out3, dumpb4) on the decoder output or rail that wiring gives for it.

    A switch driver whose input lands on a rail holds its switch gate at one level for every code, so it is left out
    and the gate is tied to the net that its conducting device would pass.
    """
    nets = {select.lower(): net if net in ("VDD", "VSS") else net.lower() for select, net in wiring.items()}
    kept, ties = [], {}
    for device in core:
        device = replace(device, pins={pin: nets.get(net, net) for pin, net in device.pins.items()})
        gate = device.pins["g"] if device.kind in ("nfet", "pfet") else None
        if DRIVER.fullmatch(device.name) and gate in ("VDD", "VSS"):
            if (gate == "VDD") == (device.kind == "nfet"):
                ties[device.pins["d"]] = device.pins["s"]
            continue
        kept.append(device)
    return [replace(device, pins={pin: ties.get(net, net) for pin, net in device.pins.items()}) for device in kept]


def cell_devices(core, ladder, decoder, wiring):
    """isl_csdn as one flat list: the core wired to the decoder, the ladder (lad_) and the decoder (dec_), the pointer
    decoder or, for isl_csdn_binary, the binary decoding, each with its own wiring of the unit selects."""
    return (wired(core, wiring) + renamed(ladder, "lad", ladder_ports())
            + renamed(decoder, "dec", decoder_ports(wiring)))


# predictions

ROOT = Path(__file__).resolve().parents[2]
PASSIVES = ROOT / "design/passives.toml"
LADDER = ROOT / "design/ladder.toml"

INPUT_PEAK = 0.6
TABLE_OF = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff", "ss_hot_fastrc": "ss"}
# There is no ff mismatch table, so ff_cold borrows tt's constants
MISMATCH_OF = {"tt": "tt", "ss_hot": "ss", "ff_cold": "tt", "ss_hot_fastrc": "ss"}
# The ladder has no passives, so ss_hot_fastrc has ss_hot's R_lad
LADDER_OF = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold", "ss_hot_fastrc": "ss_hot"}

# Aims of the plan: the pole at ss_hot_fastrc and the unit gain sigma that the linearity row needs
POLE_MIN_HZ = 13e6
POLE_CORNER = "ss_hot_fastrc"
GAIN_SIGMA_MAX_PCT = 1.0

# pfet_01v8_lvt has no tables, so its devices are read from the pfet_01v8 tables at their own current density,
# with VSG lower by LVT_SHIFT, about the difference of the two thresholds. At the pair's and the follower's
# densities this reads gm 10 to 25 % high, gds four to six times low and the gate capacitance high, so the pole
# comes out about 1.5 times and the lag at f_int(4095) about half what ngspice gives.
TABLE_DEVICE = {"nfet": "nfet", "pfet": "pfet", "pfet_lvt": "pfet"}
LVT_SHIFT = 0.56

# The tables hold the intrinsic capacitances only, so the kit's gate overlap and fringe per um of width is added.
OVERLAP = {"nfet": 0.2463e-15, "pfet": 0.0645e-15, "pfet_lvt": 0.02e-15}
# In saturation the drain takes this share of the channel charge (the kit's models use the 40/60 partition),
# which loads the amplifier's high-impedance nodes as much as the gate capacitance does.
DRAIN_SHARE = 0.4

# Mismatch that the tables don't hold, from the kit's model library: the threshold constant of pfet_01v8_lvt
# over that of pfet_01v8, and the relative sigma of a res_high_po body times sqrt(W L) and of its head times
# sqrt(W), drawn sizes in um.
LVT_MISMATCH = 10.89 / 5.856
HIGH_PO_BODY_MISMATCH = 0.0206
POLY_HEAD_MISMATCH = 0.063

# The op-amp's input offset sigma over 30 samples at tt
OPAMP_OFFSET = 1.9e-3

HELD = {"VDD", "VSS", "VCM", "bp", "pref", "vcasn", "vcasp"}
LOW_FREQUENCY = 100.0
FREQUENCIES = np.logspace(4, 9, 251)
X_STAGE = ("mxn", "mxp", "mxnc", "mxpc", "rxn", "rxp")
AMPLIFIER = ("mea1", "mea2", "mea3", "mea4", "mtail", "mf", "mfs")
UNIT_PARTS = ("mn", "mp", "msno", "mspo", "rn", "rp")


class CsdnError(RuntimeError):
    pass


@dataclass(frozen=True)
class Passives:
    """Drawn R and RF as (w, l, segments), and f_int(4095) and R_lad by corner."""

    r: tuple
    rf: tuple
    fint_4095: dict
    r_lad: dict


@dataclass(frozen=True)
class Figures:
    """One device at its operating point: current in A, conductances in S and capacitances in F, whole device."""

    current: float
    gm: float
    gds: float
    gmbs: float
    cgs: float
    cgd: float
    cgb: float
    gm_id: float
    vdsat: float


@dataclass(frozen=True)
class Operating:
    voltages: dict
    figures: dict
    i_p: float
    i_n: float


# design inputs

def read_passives(passives_path=PASSIVES, ladder_path=LADDER):
    path = Path(passives_path)
    if not path.is_file():
        raise CsdnError(f"{path} is missing; run `islora size passives` first")
    try:
        data = tomllib.loads(path.read_text())
        drawn = {}
        for name in ("r", "rf"):
            entry = data["device"][name]
            drawn[name] = (float(entry["w"]), float(entry["l"]), int(entry["segments"]))
        fint = {name: float(data["predicted"][name]["fint_4095_hz"]) for name in CORNERS}
    except tomllib.TOMLDecodeError as error:
        raise CsdnError(f"{path} is not valid TOML: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise CsdnError(f"{path} lacks the drawn R and RF or f_int(4095) at every corner (no {error})") from None

    try:
        _, _, predicted = ladder_sizing.load(ladder_path)
        r_lad = {name: float(predicted[LADDER_OF[name]]["r_lad_ohm"]) for name in CORNERS}
    except DesignError as error:
        raise CsdnError(str(error)) from None
    except (KeyError, TypeError, ValueError) as error:
        raise CsdnError(f"{ladder_path} lacks r_lad_ohm at a corner (no {error})") from None
    return Passives(drawn["r"], drawn["rf"], fint, r_lad)


def load_inputs(folder, passives_path=PASSIVES, ladder_path=LADDER):
    """Tables and mismatch tables by locked corner, and the passives and ladder figures."""
    tables = {name: Tables.load(folder, table) for name, table in TABLE_OF.items()}
    found = {table: Mismatch.load(folder, table) for table in set(MISMATCH_OF.values())}
    mismatch = {name: found[table] for name, table in MISMATCH_OF.items()}
    return tables, mismatch, read_passives(passives_path, ladder_path)


def chain(drawn, corner, resistance):
    """R or RF of a corner, as segments of one res_xhigh_po each, with both ends near VCM."""
    w, l, segments = drawn
    return segments * resistance(w, l, corner.passives, corner.temp) * substrate_factor(corner.vdd / 2)


def resistor_values(sizes, corner):
    """Every resistor of the core at a corner by the kit's res_high_po equations, which ngspice applies in whole."""
    return {device.name: passives.high_po(device.w, device.l, corner.passives, corner.temp, corner.process)
            for device in core_devices(sizes) if device.kind == "res_high_po"}


def resistor_sigma(device, corner):
    """Relative sigma of one res_high_po, body and head."""
    head = passives.high_po_head(device.w, corner.passives, corner.process)
    body = passives.high_po(device.w, device.l, corner.passives, corner.temp, corner.process) - head
    return math.hypot(body * HIGH_PO_BODY_MISMATCH / math.sqrt(device.w * device.l),
                      head * POLY_HEAD_MISMATCH / math.sqrt(device.w)) / (body + head)


# operating point

@functools.lru_cache(maxsize=4096)
def vgs_curve(table, device, l, vds, vsb):
    """The table's VGS curves of one length at VDS and VSB. Tables.lookup builds them again on every call, which
    the solver's thousands of lookups at a few VDS and VSB values can't afford."""
    return table.curve(device, l, vds, vsb)


def lookup(table, kind, l, vgs, vds, vsb, quantity):
    """A table quantity at VGS, VDS and VSB magnitudes, VDS and VSB held inside the table.

    Below the table's first VDS the device is in deep triode, where its current and transconductances fall in
    proportion to VDS, so they are scaled from that point. Above the last VDS or VSB they are read there, which
    only ff_cold asks for, by a few tens of mV.
    """
    if kind == "pfet_lvt":
        vgs += LVT_SHIFT
    first, last = float(table.vds[0]), float(table.vds[-1])
    bracket(table.vgs, vgs, "VGS", "V")
    vsb = min(float(vsb), float(table.vsb[-1]))
    values = vgs_curve(table, TABLE_DEVICE[kind], float(l), min(max(vds, first), last), vsb)(vgs)
    stored = {name: math.exp(value) if name in LOG_QUANTITIES else float(value) for name, value in zip(STORED, values)}
    stored["gm_id"] = stored["gm_w"] / stored["id_w"]
    value = stored[quantity]
    if vds < first and quantity in ("id_w", "gm_w", "gmbs_w"):
        value *= max(vds, 0.0) / first
    return value


def gate_voltage(table, kind, size, current, vds, vsb, name):
    """VGS magnitude at which a device of (W, L) um carries current."""
    w, l = size
    shift = LVT_SHIFT if kind == "pfet_lvt" else 0.0
    low, high = float(table.vgs[1]) - shift, float(table.vgs[-1]) - shift

    def excess(vgs):
        return math.log(w * lookup(table, kind, l, vgs, vds, vsb, "id_w")) - math.log(current)

    try:
        if current <= 0 or excess(low) > 0 or excess(high) < 0:
            raise CsdnError(f"{name} can't carry {current * 1e6:.3f} uA at VDS = {vds:.3f} V "
                            f"in the {table.corner} table")
        return brentq(excess, low, high, xtol=1e-9)
    except TableError as error:
        raise CsdnError(f"{name}: {error}") from None


def settle(update, start, what):
    value = start
    for _ in range(100):
        new = update(value)
        if abs(new - value) < 1e-7:
            return new
        value = new
    raise CsdnError(f"{what} does not settle")


def device_figures(table, device, vgs, vds, vsb):
    w, l = device.total_w, device.l
    try:
        values = {quantity: lookup(table, device.kind, l, vgs, vds, vsb, quantity)
                  for quantity in ("id_w", "gm_w", "gds_w", "gmbs_w", "cgs_w", "cgd_w", "cgg_w", "vdsat")}
    except TableError as error:
        raise CsdnError(f"{device.name}: {error}") from None
    cgs, cgd = values["cgs_w"] * w, values["cgd_w"] * w
    return Figures(values["id_w"] * w, values["gm_w"] * w, values["gds_w"] * w, values["gmbs_w"] * w, cgs, cgd,
                   max(values["cgg_w"] * w - cgs - cgd, 0.0), values["gm_w"] / values["id_w"], values["vdsat"])


def signal_nets(sizes):
    """Nets that carry the signal: the X stage's, the error amplifier's and those of the units' copies.

    The bias lines are held, because a change of one moves the X stage and every unit alike.
    """
    devices = x_stage(sizes) + [device for index in range(UNITS) for device in unit(sizes, index)[:4]]
    return {net for device in devices for net in device.pins.values()} - HELD


def operating_point(table, sizes, corner, values, input_current=0.0):
    """The core with X at VCM and input_current into X from R, currents by the mirror ratios and voltages from the
    tables, and the small-signal figures of every device that conducts on a signal net."""
    vdd, vcm = corner.vdd, corner.vdd / 2
    devices = {device.name: device for device in core_devices(sizes)}
    size = {name: (device.total_w, device.l) for name, device in devices.items()}
    rs = values["rxn"]

    def mirrored(name, reference="mbp_p"):
        return IBIAS_CURRENT * devices[name].total_w / devices[reference].total_w

    def diode(name, kind, current, vsb):
        return settle(lambda guess: gate_voltage(table, kind, size[name], current, guess, vsb, name), 0.8, name)

    v = {"VDD": vdd, "VSS": 0.0, "VCM": vcm, "X": vcm, "xd": vcm, "OUT": vcm, "ladin": vcm, "DUMP": vcm}

    # bias lines
    v["bp"] = vdd - diode("mbp_p", "pfet", IBIAS_CURRENT, 0.0)
    v["spref"] = vdd - sizes.i_b * values["rref"]
    v["pref"] = v["spref"] - diode("mref", "pfet", sizes.i_b, vdd - v["spref"])
    v["scn"] = IBIAS_CURRENT * values["rcn"]
    v["vcasn"] = v["scn"] + diode("mcn", "nfet", IBIAS_CURRENT, v["scn"])
    v["scp"] = vdd - IBIAS_CURRENT * values["rcp"]
    v["vcasp"] = v["scp"] - diode("mcp", "pfet", IBIAS_CURRENT, vdd - v["scp"])

    def current(name, kind, vgs, vds, vsb):
        return size[name][0] * lookup(table, kind, size[name][1], vgs, vds, vsb, "id_w")

    def solve(excess, low, high, what):
        try:
            if excess(low) * excess(high) > 0:
                raise CsdnError(f"{what} has no operating point at {corner.name}")
            return brentq(excess, low, high, xtol=1e-12)
        except TableError as error:
            raise CsdnError(f"{what}: {error}") from None

    # P copies: the gate is pref, so the current follows from the copy's own drop and its drain, which the
    # cascode sets in turn
    def p_copy(drain):
        def excess(flowing):
            source = vdd - flowing * rs
            return math.log(current("mxp", "pfet", source - v["pref"], source - drain, vdd - source) / flowing)
        return solve(excess, 1e-3 * sizes.i_b, (vdd - drain) / rs * (1 - 1e-9), "the P copy")

    def p_cascode(drain):
        return math.log(current("mxpc", "pfet", drain - v["vcasp"], drain - vcm, vdd - drain) / p_copy(drain))

    v["xp"] = solve(p_cascode, vcm + 1e-4, vdd - 1e-3 * sizes.i_b * rs - 1e-4, "the P cascode")
    i_p = p_copy(v["xp"])
    v["sxp"] = vdd - i_p * rs

    # N copies carry the P current and the input
    i_n = i_p + input_current
    if i_n <= 0:
        raise CsdnError(f"the N copies cut off at {corner.name}: the input takes {-input_current * 1e6:.3f} uA "
                        f"of the {i_p * 1e6:.3f} uA in X")
    v["sxn"] = i_n * rs

    def n_cascode(drain):
        return math.log(current("mxnc", "nfet", v["vcasn"] - drain, vcm - drain, drain) / i_n)

    v["xn"] = solve(n_cascode, v["sxn"], vcm - 1e-4, "the N cascode")
    v["gn"] = v["sxn"] + gate_voltage(table, "nfet", size["mxn"], i_n, v["xn"] - v["sxn"], v["sxn"], "mxn")

    # error amplifier at balance, and the follower
    pair = mirrored("mtail") / 2
    v["ea1"] = diode("mea3", "nfet", pair, 0.0)
    v["tail"] = settle(lambda guess: vcm + gate_voltage(table, "pfet_lvt", size["mea1"], pair, guess - v["ea1"], 0.0,
                                                        "mea1"), vcm + 0.6, "the pair")
    v["eo"] = v["ez"] = settle(lambda guess: v["gn"] - gate_voltage(table, "pfet_lvt", size["mf"], mirrored("mfs"),
                                                                    guess, 0.0, "mf"), v["gn"] - 0.4, "the follower")

    # the units, and the gates of their cascode switches
    for index in range(UNITS):
        v.update({f"sn{index}": v["sxn"], f"dn{index}": v["xn"], f"sp{index}": v["sxp"], f"dp{index}": v["xp"],
                  f"gno{index}": v["vcasn"], f"gpo{index}": v["vcasp"]})
        for tag in "ld":
            v.update({f"gn{tag}{index}": 0.0, f"gp{tag}{index}": vdd})

    signal = signal_nets(sizes)
    figures = {}
    for name, device in devices.items():
        nets = set(device.pins.values())
        if device.kind not in TABLE_DEVICE or not nets & signal or not nets <= set(v):
            continue
        d, g, s, b = (v[device.pins[pin]] for pin in "dgsb")
        sign = 1 if device.kind == "nfet" else -1
        vgs, vds, vsb = sign * (g - s), sign * (d - s), max(sign * (s - b), 0.0)
        # off switches add their overlap capacitance only
        if vgs > 0.1 and vds > 1e-3:
            figures[name] = device_figures(table, device, vgs, vds, vsb)
    return Operating(v, figures, i_p, i_n)


# small-signal model

class Network:
    """Nodal admittance G + s C over the signal nets, every other net at AC ground."""

    def __init__(self, signal):
        self.signal = signal
        self.index = {}
        self.g, self.c = [], []

    def node(self, net):
        return self.index.setdefault(net, len(self.index)) if net in self.signal else None

    def stamp(self, entries, row, column, value):
        row, column = self.node(row), self.node(column)
        if row is not None and column is not None:
            entries.append((row, column, value))

    def branch(self, entries, a, b, value):
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self.stamp(entries, row, column, sign * value)

    def source(self, entries, out_p, out_n, control_p, control_n, value):
        """value times v(control_p, control_n) flowing from out_p to out_n."""
        for row, row_sign in ((out_p, 1), (out_n, -1)):
            for column, column_sign in ((control_p, 1), (control_n, -1)):
                self.stamp(entries, row, column, row_sign * column_sign * value)

    def matrices(self):
        size = len(self.index)

        def assemble(entries):
            rows, columns, values = zip(*entries) if entries else ((), (), ())
            return sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
        return assemble(self.g), assemble(self.c)


def stamp_mos(net, device, figures):
    d, g, s, b = (device.pins[pin] for pin in "dgsb")
    overlap = OVERLAP[device.kind] * device.total_w
    net.branch(net.c, g, d, overlap)
    net.branch(net.c, g, s, overlap)
    if figures is None:
        return
    net.source(net.g, d, s, g, s, figures.gm)
    net.source(net.g, d, s, b, s, figures.gmbs)
    net.branch(net.g, d, s, figures.gds)
    net.branch(net.c, g, s, figures.cgs)
    net.branch(net.c, g, d, figures.cgd)
    net.branch(net.c, g, b, figures.cgb)
    share = DRAIN_SHARE * figures.cgs
    net.source(net.c, d, s, g, s, -share)
    net.source(net.c, d, s, b, s, -share * figures.gmbs / figures.gm)


class Core:
    """The core's small-signal model at VIN = VCM, with R from X to AC ground and every unit on OUT.

    figures replaces the table figures of the named devices, so a test can put in those of a simulation.
    """

    def __init__(self, sizes, corner, table, values, r_input, figures=None):
        self.sizes, self.corner, self.values, self.r_input = sizes, corner, values, r_input
        self.operating = operating_point(table, sizes, corner, values)
        self.figures = {**self.operating.figures, **(figures or {})}
        self.devices = core_devices(sizes)
        self.net = Network(signal_nets(sizes))
        for device in self.devices:
            if not set(device.pins.values()) & self.net.signal:
                continue
            if device.kind in TABLE_DEVICE:
                stamp_mos(self.net, device, self.figures.get(device.name))
            elif device.kind == "res_high_po":
                p, n = device.pins["p"], device.pins["n"]
                self.net.branch(self.net.g, p, n, 1 / values[device.name])
                width = passives.high_po_width(device.w, corner.process)
                end = POLY_SUBSTRATE * POLY_SUBSTRATE_SCALE[corner.passives] * width * (device.l + HEAD_LENGTH) / 2
                self.net.branch(self.net.c, p, "VSS", end)
                self.net.branch(self.net.c, n, "VSS", end)
            else:
                self.net.branch(self.net.c, device.pins["top"], device.pins["bottom"],
                                passives.mim(device.w, device.l, corner.passives))
        self.net.branch(self.net.g, "X", "VSS", 1 / r_input)
        self.g, self.c = self.net.matrices()
        self.dc = sparse_linalg.splu(self.g)

    def delivered(self, voltages, unit_index):
        """Current that one unit delivers into OUT, through its two cascodes."""
        total = 0.0
        for name, node in ((f"msno{unit_index}", f"dn{unit_index}"), (f"mspo{unit_index}", f"dp{unit_index}")):
            figures = self.figures[name]
            total = total + (figures.gm + figures.gmbs + figures.gds) * voltages[self.net.index[node]]
        return total

    def gain(self, frequency, unit_index=0):
        """One unit's current over the current that enters X from R."""
        matrix = (self.g + 2j * math.pi * frequency * self.c).tocsc()
        injected = np.zeros(len(self.net.index), complex)
        injected[self.net.index["X"]] = 1.0
        voltages = sparse_linalg.spsolve(matrix, injected)
        return self.delivered(voltages, unit_index) / (1.0 - voltages[self.net.index["X"]] / self.r_input)

    def pole(self):
        """The -3 dB frequency of the current gain, the last one below the peak, and the peak over the gain at 100 Hz."""
        low = abs(self.gain(LOW_FREQUENCY))
        magnitude = np.array([abs(self.gain(frequency)) for frequency in FREQUENCIES]) / low
        above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
        if above.size == 0 or above[-1] == FREQUENCIES.size - 1:
            raise CsdnError(f"the current gain at {self.corner.name} has no -3 dB point between "
                            f"{FREQUENCIES[0]:g} and {FREQUENCIES[-1]:g} Hz")
        first, last = FREQUENCIES[above[-1]], FREQUENCIES[above[-1] + 1]
        pole = brentq(lambda frequency: abs(self.gain(frequency)) / low - 1 / math.sqrt(2), first, last, rtol=1e-6)
        return pole, float(magnitude.max())

    def lag(self, frequency):
        return -math.degrees(np.angle(self.gain(frequency) / self.gain(LOW_FREQUENCY)))

    def response(self, pairs):
        """DC change of v(X) and of each unit's delivered current for a unit current from a to b of each pair.

        A pair whose a is OUT is a source across a cascode, whose current leaves OUT directly.
        """
        result = []
        for a, b in pairs:
            injected = np.zeros(len(self.net.index))
            for net, sign in ((a, -1.0), (b, 1.0)):
                if net in self.net.index:
                    injected[self.net.index[net]] += sign
            voltages = self.dc.solve(injected)
            delivered = np.array([self.delivered(voltages, index) for index in range(UNITS)])
            if a == "OUT":
                delivered[int(re.sub(r"\D", "", b))] -= 1.0
            result.append((voltages[self.net.index["X"]], delivered))
        return result


# mismatch

def current_sigma(mismatch, device, gm_id, cells_apart=True):
    """Sigma in % of one device's drain current at a fixed gate voltage.

    Each cell of a device drawn as m cells has its own offset in silicon, while ngspice draws one offset for an
    instance with m on it, so cells_apart=False gives the figure of a schematic netlist. The nfet's threshold
    mismatch grows for narrow or short devices by the kit's own factor, which carries the tables' constant
    below the smallest sampled size.
    """
    area = device.w * device.l * (device.m if cells_apart else 1)
    table_device = TABLE_DEVICE[device.kind]
    a_vt, a_beta = mismatch.a_vt_mv_um(table_device), mismatch.a_beta_pct_um(table_device)
    if device.kind == "pfet_lvt":
        a_vt *= LVT_MISMATCH
    elif device.kind == "nfet":
        smallest = min(SWEEP.sizes, key=lambda size: size[0] * size[1])
        a_vt *= max(nfet_mismatch_factor(device.w, device.l) / nfet_mismatch_factor(*smallest), 1.0)
    return float(device_sigma_pct(a_vt, a_beta, gm_id, area))


def nfet_mismatch_factor(w, l):
    return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)


def dac_sigma(table, mismatch, sizes, corner, cells_apart=True):
    """Sigma in A of the trim DAC's net current into X at the centre code.

    The N sink and bit 5's P cells share the reference chain up to dac2, so only the copy into dac3, the dac3
    diode and the two output groups differ between them.
    """
    devices = {device.name: device for device in trim_dac(sizes)}
    lsb = trim_lsb(sizes)
    vcm = corner.vdd / 2
    squares = 0.0
    for name, kind in (("mdac2c", "nfet"), ("mdacn", "nfet"), ("mdac3", "pfet"), (f"mdacp{TRIM_BITS - 1}", "pfet")):
        device = devices[name]
        cell = (device.w, device.l)
        vgs = gate_voltage(table, kind, cell, lsb, vcm, 0.0, name)
        gm_id = lookup(table, kind, device.l, vgs, vcm, 0.0, "gm_id")
        squares += (current_sigma(mismatch, device, gm_id, cells_apart) / 100) ** 2
    return 2 ** (TRIM_BITS - 1) * lsb * math.sqrt(squares)


def offset_sources(core, mismatch, cells_apart=True):
    """Each device's current sigma in A and the nets it flows between, by group."""
    devices = {device.name: device for device in core.devices}
    operating = core.operating
    groups = {"common": [], "units": [], "amplifier": []}
    for name, device in devices.items():
        base = re.sub(r"\d+$", "", name)
        group = ("common" if name in X_STAGE else "amplifier" if name in AMPLIFIER
                 else "units" if base in UNIT_PARTS and name != base else None)
        if group is None:
            continue
        if device.kind == "res_high_po":
            current = operating.i_n if device.pins["n"] == "VSS" else operating.i_p
            sigma = current * resistor_sigma(device, core.corner)
            groups[group].append((sigma, device.pins["p"], device.pins["n"]))
        else:
            figures = core.figures[name]
            sigma = figures.current * current_sigma(mismatch, device, figures.gm_id, cells_apart) / 100
            groups[group].append((sigma, device.pins["d"], device.pins["s"]))
    return groups


def offsets(core, table, mismatch, rf, cells_apart=True):
    """Sigma of each untrimmed offset term at VOUT, at code 4095 and VIN = VCM, and of X - Y."""
    groups = offset_sources(core, mismatch, cells_apart)
    terms = {}
    for group, sources in groups.items():
        responses = core.response([(a, b) for _, a, b in sources])
        terms[group] = rf * math.sqrt(sum((sigma * delivered.sum()) ** 2
                                          for (sigma, _, _), (_, delivered) in zip(sources, responses)))
        if group == "amplifier":
            terms["x_to_y"] = math.sqrt(sum((sigma * x) ** 2 for (sigma, _, _), (x, _) in zip(sources, responses)))

    # the DAC's net current enters X, so every unit copies it as it does the X stage's error
    (_, delivered), = core.response([("VSS", "X")])
    terms["common"] = math.hypot(terms["common"],
                                 rf * dac_sigma(table, mismatch, core.sizes, core.corner, cells_apart) * delivered.sum())
    return terms


def unit_gain_sigma(core, table, mismatch):
    """Sigma in % of a unit's small-signal gain relative to the X stage's.

    The N copy's gain is gm / (1 + g Rs), with g = gm + gmbs + gds, so the resistor's mismatch reaches it almost
    whole, and the threshold's only through the change of gm with the current, twice divided by 1 + g Rs.
    """
    device = next(device for device in core.devices if device.name == "mn0")
    figures = core.figures["mn0"]
    rs = core.values["rn0"]
    loop = (figures.gm + figures.gmbs + figures.gds) * rs
    follow, divide = loop / (1 + loop), 1 / (1 + loop)

    # d ln gm / d ln ID of the copy at its drain and body voltages
    v = core.operating.voltages
    vds, vsb = v["dn0"] - v["sn0"], v["sn0"]
    steps = [gate_voltage(table, "nfet", (device.total_w, device.l), figures.current * factor, vds, vsb, "mn0")
             for factor in (0.99, 1.01)]
    gm = [lookup(table, "nfet", device.l, vgs, vds, vsb, "gm_w") for vgs in steps]
    slope = math.log(gm[1] / gm[0]) / math.log(1.01 / 0.99)

    resistor = follow * (1 + divide * slope) * resistor_sigma(next(d for d in core.devices if d.name == "rn0"),
                                                              core.corner)
    threshold = divide * slope * divide * current_sigma(mismatch, device, figures.gm_id) / 100
    return 100 * math.sqrt(2) * math.hypot(resistor, threshold)


def room(operating, corner):
    """Room left for the cascode switch on each side: VCM less the copy's source, its vdsat and the switch's."""
    v, figures, vcm = operating.voltages, operating.figures, corner.vdd / 2
    n = vcm - v["sn0"] - figures["mn0"].vdsat - figures["msno0"].vdsat
    p = v["sp0"] - vcm - figures["mp0"].vdsat - figures["mspo0"].vdsat
    return n, p


def predict(sizes, corner_name, tables, mismatch, inputs, resistance=passives.xhigh_po, cells_apart=True):
    """Figures of one locked corner from the tables, the mismatch tables and the kit's passive equations, with R
    and RF by resistance."""
    corner = CORNERS[corner_name]
    table = tables[corner_name]
    values = resistor_values(sizes, corner)
    r_input = chain(inputs.r, corner, resistance)
    rf = chain(inputs.rf, corner, resistance)
    peak = INPUT_PEAK / r_input

    core = Core(sizes, corner, table, values, r_input)
    pole, peaking = core.pole()
    terms = offsets(core, table, mismatch[corner_name], rf, cells_apart)
    noise_gain = 1 + rf / (3 * inputs.r_lad[corner_name])
    opamp = OPAMP_OFFSET * noise_gain
    total = math.sqrt(terms["common"] ** 2 + terms["units"] ** 2 + terms["amplifier"] ** 2 + opamp ** 2)
    trim_range = 2 ** (TRIM_BITS - 1) * trim_lsb(sizes) * UNITS * rf

    high = operating_point(table, sizes, corner, values, peak)
    low = operating_point(table, sizes, corner, values, -peak)
    room_n_high, room_p_high = room(high, corner)
    room_n_low, room_p_low = room(low, corner)
    copy_n = high.voltages["dn0"] - high.voltages["sn0"] - high.figures["mn0"].vdsat
    copy_p = core.operating.voltages["sp0"] - core.operating.voltages["dp0"] - core.operating.figures["mp0"].vdsat
    gain_sigma = unit_gain_sigma(core, table, mismatch[corner_name])
    return {
        "r_input_ohm": r_input,
        "degeneration_ohm": values["rxn"],
        "damping_ohm": values["rd"],
        "compensation_ohm": values["rz"],
        "fint_4095_khz": inputs.fint_4095[corner_name] / 1e3,
        "pole_mhz": pole / 1e6,
        "peaking_db": 20 * math.log10(peaking),
        "lag_deg": core.lag(inputs.fint_4095[corner_name]),
        "unit_gain_sigma_pct": gain_sigma,
        "x_to_y_mv": terms["x_to_y"] * 1e3,
        "offset_common_mv": terms["common"] * 1e3,
        "offset_units_mv": terms["units"] * 1e3,
        "offset_x_to_y_mv": terms["amplifier"] * 1e3,
        "noise_gain": noise_gain,
        "offset_opamp_mv": opamp * 1e3,
        "offset_total_mv": total * 1e3,
        "trim_range_sigma": trim_range / terms["common"],
        "room_n_high_v": room_n_high,
        "room_n_low_v": room_n_low,
        "room_p_high_v": room_p_high,
        "room_p_low_v": room_p_low,
        "n_copy_margin_high_v": copy_n,
        "p_copy_margin_v": copy_p,
        "unit_current_least_ua": low.i_n * 1e6,
        "unit_current_most_ua": high.i_n * 1e6,
        "source_drop_most_v": high.i_n * values["rxn"],
        "supply_ua": supply_current(sizes) * 1e6,
        **{f"dnl_{decoding}_{carry}_sigma_lsb": carry_dnl_sigma(gain_sigma / 100, carry, decoding)
           for decoding in ("pointer", "binary") for carry in MSB_CARRIES},
    }


# the MSB carries of the carry bench, c/c+1 with c + 1 = 256 m
MSB_CARRIES = (255, 511, 1023, 2047)


def carry_dnl_sigma(unit_sigma, carry, decoding):
    """DNL sigma in LSB at the MSB carry carry/carry+1 from the units' gain sigma (a fraction).

    One unit is 256 LSB. The pointer decoder moves the unit that fed the ladder at 255/256 whole to OUT, so the
    step is that unit's last ladder LSB and its error is the unit's own: unit_sigma LSB. The binary decoding turns
    on the groups whose bits rise, turns off those whose bits fall, and takes 255/256 of unit 0 off the ladder,
    so the step holds n_on + n_off unit errors and 255/256 of one more.
    """
    m = (carry + 1) // 256
    if carry + 1 != 256 * m or not 1 <= m <= 15:
        raise CsdnError(f"{carry}/{carry + 1} is not an MSB carry")
    if decoding == "pointer":
        return unit_sigma
    if decoding != "binary":
        raise CsdnError(f"no decoding {decoding!r}; pointer or binary")
    # bit b of D[11:8] switches 2^b units, so the units that switch number the bits that change, as an integer
    units = m ^ (m - 1)
    return 256 * unit_sigma * math.sqrt(units + (255 / 256) ** 2)


def supply_current(sizes):
    """Current from VDD by the mirror ratios, with every trim cell switched to X."""
    unit = IBIAS_CURRENT
    bias = unit + sizes.i_b + unit + unit + sizes.tail_units * unit + sizes.follower_units * unit
    branches = (UNITS + 1) * sizes.i_b
    first = unit / sizes.dac_first_diode
    lsb = first / sizes.dac_second_diode
    dac = unit + first + sizes.dac_p_diode * lsb + (2 ** TRIM_BITS - 1) * lsb
    return bias + branches + dac


def trim_lsb(sizes):
    return IBIAS_CURRENT / sizes.dac_first_diode / sizes.dac_second_diode


def check(predictions):
    """Raise CsdnError at the worst corner of the first aim that a prediction misses, the pole at POLE_CORNER."""
    if not predictions:
        raise CsdnError("there are no predictions to check")

    def worst(figures, pick):
        return pick(((predictions[corner][figure], corner, figure) for corner in predictions for figure in figures),
                    key=lambda entry: entry[0])

    if POLE_CORNER not in predictions:
        raise CsdnError(f"there is no prediction at {POLE_CORNER}, where the pole is checked")
    value = predictions[POLE_CORNER]["pole_mhz"]
    if value < POLE_MIN_HZ / 1e6:
        raise CsdnError(f"the pole is {value:.2f} MHz at {POLE_CORNER} (at least {POLE_MIN_HZ / 1e6:g} MHz)")
    value, corner, _ = worst(("unit_gain_sigma_pct",), max)
    if value > GAIN_SIGMA_MAX_PCT:
        raise CsdnError(f"the unit gain sigma is {value:.3f} % at {corner} (at most {GAIN_SIGMA_MAX_PCT:g} %)")
    value, corner, _ = worst(("unit_current_least_ua",), min)
    if value <= 0:
        raise CsdnError(f"the least unit current is {value:.3f} uA at {corner}, so the N copies cut off")


# design file

DESCRIPTIONS = (
    "# Each corner from the gm/ID and mismatch tables (tt's constants at ff_cold), the kit's passive equations,",
    "# design/passives.toml and design/ladder.toml, with X at VCM and every unit on OUT. pfet_01v8_lvt has no tables,",
    "# so the pair and the follower are read from pfet_01v8's at their current density.",
    "# pole_mhz, peaking_db: -3 dB point and peak of a unit's current over the current into X from R, on a nodal",
    "#   model of the core with the tables' gm, gds, gmbs and capacitances, the drain's 40 % of the channel charge",
    "#   and the kit's overlap capacitance; lag_deg: its phase lag at fint_4095_khz",
    "# unit_gain_sigma_pct: the N copy's gain gm / (1 + g Rs) against the X device's, from the copy's threshold",
    "#   and the resistor's mismatch",
    "# offset_*_mv: sigma at VOUT at code 4095 and VIN = VCM, each device's current sigma carried through the same",
    "#   model at DC into RF times the sixteen units' sum; common is the X stage and the trim DAC, units their own",
    "#   copies, x_to_y the error amplifier and follower (x_to_y_mv is X - Y itself), opamp 1.9 mV times",
    "#   noise_gain = 1 + RF / (3 R_lad); total is their root sum. Each DAC cell draws its own offset here.",
    "# trim_range_sigma: 32 trim LSB times 16 RF over the common term",
    "# room_*: room for the cascode switch at VIN = VCM + 0.6 V (high) and VCM - 0.6 V (low), VCM less the copy's",
    "#   source, its vdsat and the switch's (N), or the copy's source less VCM and both vdsat (P)",
    "# n_copy_margin_high_v, p_copy_margin_v: the copy's own VDS less its vdsat, the N copy at VIN = VCM + 0.6 V,",
    "#   where the cascode gate leaves it least, and the P copy at any input; below zero the copy is in triode",
    "# unit_current_*: the N copy's current at the input's peaks, source_drop_most_v across its resistor then;",
    "#   r_input_ohm, degeneration_ohm, damping_ohm (Rd) and compensation_ohm (Rz) by the kit's equations;",
    "#   supply_ua by the mirror ratios",
    "# dnl_DECODING_C_sigma_lsb: DNL sigma at the MSB carry C/C+1 from unit_gain_sigma_pct, for the pointer decoder",
    "#   (the unit's own error) and the reference paper's binary decoding (isl_csdn_binary, 256 LSB a unit times",
    "#   the root of the units that switch plus 255/256 of unit 0); the ladder's carries are in design/ladder.toml",
)


def render(sizes, devices, predictions, source):
    lines = [f"# generated by islora size csdn from {source} and the kit's passive equations; "
             "edit islora/sizing/csdn.py, not this file",
             f'cell = "{CELL}"', "ports = [" + ", ".join(f'"{port}"' for port in PORTS) + "]", "",
             "[target]", f"i_b_ua = {sizes.i_b * 1e6:.3f}", f"v_degeneration_v = {sizes.v_degeneration:.3f}",
             f"trim_lsb_na = {trim_lsb(sizes) * 1e9:.4f}", f"trim_range_lsb = {2 ** (TRIM_BITS - 1)}",
             f"trim_step_at_vout_mv = {trim_lsb(sizes) * UNITS * 1e6 * 1e3:.2f}",
             f"pole_min_mhz = {POLE_MIN_HZ / 1e6:.1f}", f'pole_corner = "{POLE_CORNER}"',
             f"unit_gain_sigma_max_pct = {GAIN_SIGMA_MAX_PCT:.2f}", "",
             *DESCRIPTIONS]
    for corner_name, figures in predictions.items():
        lines.append(f"[predicted.{corner_name}]")
        lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
        lines.append("")
    for device in devices:
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in device.pins.items())
        lines += [f"[device.{device.name}]", f'kind = "{device.kind}"', f"pins = {{{pins}}}",
                  f"w = {device.w:.3f}", f"l = {device.l:.3f}", f"nf = {device.nf}", f"m = {device.m}", ""]
    return "\n".join(lines)


def source_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(args):
    sizes = Sizes()
    devices = core_devices(sizes)
    try:
        tables, mismatch, inputs = load_inputs(args.tables)
        predictions = {name: predict(sizes, name, tables, mismatch, inputs) for name in CORNERS}
        check(predictions)
    except (TableError, CsdnError) as error:
        print(f"islora size csdn: {error}")
        return 1
    text = render(sizes, devices, predictions, source_name(args.tables))
    tomllib.loads(text)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{CELL}: {len(devices)} devices in the core, supply {supply_current(sizes) * 1e6:.1f} uA")
    for name, figures in predictions.items():
        print(f"{name}: pole {figures['pole_mhz']:.1f} MHz, lag {figures['lag_deg']:.2f} deg at "
              f"{figures['fint_4095_khz']:.0f} kHz, unit gain sigma {figures['unit_gain_sigma_pct']:.2f} %, "
              f"untrimmed offset {figures['offset_total_mv']:.0f} mV sigma (common {figures['offset_common_mv']:.0f}), "
              f"trim range {figures['trim_range_sigma']:.1f} sigma, least unit current "
              f"{figures['unit_current_least_ua']:.2f} uA")
    return 0
