"""The second DC solution of the CS/DN X loop in the trim6 bench of the offset study, taken apart.

We rerun the offset study's code sweeps for the seeds that latched and keep every node, so each latched code
can be solved again from its own solution and from the nearest good one, with the X loop's nodes and the
leakage terms of the devices recorded in both states. Every latched state holds a res_xhigh_po past the pole
of its voltage coefficient, so the same sweeps are repeated with a copy of the kit's resistor whose voltage
term stops at 10 V. Small benches then count solutions directly: one source resistor with its MOSFET over a
forced source voltage, and the X loop opened at the error amplifier's X input. A supply ramp and a VIN sweep
up and down show what a startup bench sees with either resistor.
"""

import argparse
import importlib.util
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset_bench = load("csdn_offset_bench", HERE.parent / "csdn_offset" / "run.py")
unit_bench = offset_bench.unit_bench

from islora.devices.tables import TableError, read_raw, run_ngspice  # noqa: E402
from islora.kit import CORNERS  # noqa: E402

NFET, PFET, PFET_LVT = unit_bench.NFET, unit_bench.PFET, unit_bench.PFET_LVT
POINT = offset_bench.POINTS["trim6"]
VDD = CORNERS["tt"].vdd
VCM = VDD / 2
SEEDS = (13, 20, 24)
MIDDLE, TOP = 2 ** (POINT.dac_bits - 1), 2**POINT.dac_bits - 1

# a solution counts as latched with X this far from Y, as in the copy study
LATCH_V = 0.05
# and as physical only with every node within this margin of the rails, which a forward junction can't exceed
RAIL_MARGIN_V = 0.5
# nodes that carry a number rather than a circuit voltage
NOT_NODES = {"v-sweep", "code", "time"}

LOOP_NODES = ("x", "y", "vg", "eo", "ea1", "tail", "vbp", "sxn0", "sxp0", "sn0", "sp0", "z0",
              "dacgn", "dacgp", "dd0", "dd1", "dd2", "dd3", "dd4", "dd5", "vout", "vn")
DEVICES = {"mxn0": NFET, "mxp0": PFET, "mn0": NFET, "mp0": PFET, "mf": PFET_LVT, "ma1": NFET, "ma2": NFET}
DEVICE_TERMS = ("id", "igisl", "igidl", "isub")
RESISTORS = ("rxn0", "rxp0", "rn0", "rp0", "rbp")

# supply ramp, as the startup bench runs it
RAMP_S, SETTLE_S, STEP_S = 20e-6, 20e-6, 50e-9
RAMPED = {
    "held": ("vdd", "vy", "vin", "vdump", "vvn", "itail", "ibias", "ifol", "irefp", "irefn"),
    "loop": ("vdd", "vy", "vin", "vdump", "vdda", "vddc", "itail", "ibias", "ifol", "irefp", "irefn", "iibias", "ictail"),
}
VIN_SWING_V, VIN_STEP_V = 0.6, 0.01
# transient from the operating point, with steps short against the X loop's poles above 20 MHz
FROM_OP_S, FROM_OP_STEP_S = 4e-6, 2e-9
# an X - Y swing below this is taken as settled, and no period is given for it
LEAST_SWING_V = 1e-3
BREAK_STEP_V = 0.01

# The copy of res_xhigh_po holds its voltage term at 10 V and above. No resistor of the block sees more than
# the supply in a physical state, and the op-amp's 6.4 um Rc, the shortest, turns negative only at 46 V.
KIT_RESISTOR = unit_bench.RES
CLAMPED_RESISTOR = "res_xhigh_po_clamped"
CLAMP_V = 10.0
RESISTOR_MODELS = ("kit", "clamped")

# kit's res_xhigh_po body expression (models_resistors.spice, parameters_res_nom.spice), for the hand figures
SHEET, BP2, BQ2, BP22, BP23 = 2000.0, -0.1228, 1.304, -0.2874, 0.5252
TC1, TC2, TNOM = -1.47e-3 - 5e-7 * SHEET, 2.7e-6, 25.0
SUB1, SUB2, SUB3, SUB4, SUB5 = 1.2, 41.26e-3, 8.697e-3, 24.0, 39.86


class LatchStudyError(RuntimeError):
    pass


# reading runs

def raw_plots(path, count):
    """The plots of a binary raw file, which must hold exactly count of them."""
    path = Path(path)
    if not path.is_file():
        raise LatchStudyError(f"{path} is missing; the deck writes it")
    try:
        plots = read_raw(path)
    except (TableError, ValueError, KeyError) as error:
        raise LatchStudyError(f"{path} can't be read ({error})") from None
    if len(plots) != count:
        raise LatchStudyError(f"{path} holds {len(plots)} plots where the deck writes {count}")
    return plots


def node_voltages(plot, index):
    """Node name to voltage at one point of a plot, without device-internal nodes."""
    voltages = {}
    for name, values in plot.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match[1]:
            voltages[match[1]] = float(values[index])
    if "x" not in voltages or "y" not in voltages:
        raise LatchStudyError("the plot holds no v(x) and v(y)")
    return voltages


def off_rails(voltages, vdd=VDD, margin=RAIL_MARGIN_V):
    """Nodes outside the rails by more than margin, as name to voltage."""
    return {name: value for name, value in voltages.items()
            if name not in NOT_NODES and not -margin <= value <= vdd + margin}


def node_group(name):
    """Node name with unit and cell numbers removed, so the 16 units' nodes read as one."""
    return re.sub(r"\d+", "", name)


def latched_codes(codes, x_minus_y, limit=LATCH_V):
    if len(codes) != len(x_minus_y) or not len(codes):
        raise LatchStudyError(f"{len(codes)} codes against {len(x_minus_y)} values of X - Y")
    return [int(code) for code, error in zip(codes, x_minus_y) if abs(error) > limit]


def nearest_good(code, codes, bad):
    """The sweep code nearest to code that is not in bad, the lower one on a tie."""
    good = [other for other in codes if other not in bad]
    if not good:
        raise LatchStudyError("every code of the sweep is latched, so no good solution is at hand")
    return min(good, key=lambda other: (abs(other - code), other))


def roots(voltages, residual, through=None):
    """Voltages where residual crosses zero, interpolated. With through, a sign change of through between the
    two points marks a pole of that current, which is not a root."""
    order = np.argsort(voltages)
    v, r = np.asarray(voltages, float)[order], np.asarray(residual, float)[order]
    t = None if through is None else np.asarray(through, float)[order]
    found = []
    for k in range(len(v) - 1):
        if r[k] == 0:
            found.append(float(v[k]))
        elif r[k] * r[k + 1] < 0 and (t is None or t[k] * t[k + 1] > 0):
            found.append(float(v[k] - r[k] * (v[k + 1] - v[k]) / (r[k + 1] - r[k])))
    if len(v) and r[-1] == 0:
        found.append(float(v[-1]))
    return found


# hand figures of the resistor

def body_resistance(width, length, voltage, temperature=27.0, sub_to_r1=0.0):
    """Body resistance of one res_xhigh_po at voltage across it, by the kit's expression without mismatch."""
    leff, weff = length - 0.0592, width - 0.056
    efac = (1 + BP22 / width + BP23 * min(0.2, leff - 0.5) * math.log(leff / width)) / leff
    coefficient = 1 - BP2 + BP2 * math.sqrt(1 + (BQ2 * abs(voltage) * efac) ** 2)
    substrate = ((SUB1 + SUB2 * math.tanh(SUB3 * (min(2 * sub_to_r1, SUB4) + SUB5)))
                 / (SUB1 + SUB2 * math.tanh(SUB3 * SUB5)))
    dt = temperature - TNOM
    return SHEET * leff / weff * coefficient * substrate * (1 + TC1 * dt + TC2 * dt**2)


def pole_voltage(width, length):
    """Voltage across the body where the kit's expression crosses zero resistance."""
    leff = length - 0.0592
    efac = (1 + BP22 / width + BP23 * min(0.2, leff - 0.5) * math.log(leff / width)) / leff
    return math.sqrt(((1 - BP2) / BP2) ** 2 - 1) / (BQ2 * efac)


# decks

def loop_models(seed):
    return unit_bench.models("tt", seed is not None, seed)


def clamped_resistor(models):
    """The kit's res_xhigh_po subcircuit under a new name, with the voltage in its body expression clamped."""
    include = re.search(r"^\.include (\S*models_resistors\.spice)\s*$", models, re.M)
    if not include:
        raise LatchStudyError("the model header includes no models_resistors.spice")
    try:
        text = Path(include[1]).read_text()
    except OSError as error:
        raise LatchStudyError(f"the kit's resistor models can't be read ({error})") from None
    match = re.search(rf"^\.subckt\s+{KIT_RESISTOR}\s.*?^\.ends\s+{KIT_RESISTOR}\s*$", text, re.M | re.S)
    if not match:
        raise LatchStudyError(f"{include[1]} has no subcircuit {KIT_RESISTOR}")
    block = match[0]
    if block.count("abs(v(t1,t2))") != 1:
        raise LatchStudyError(f"the body expression of {KIT_RESISTOR} no longer holds abs(v(t1,t2)) once")
    block = block.replace("abs(v(t1,t2))", f"min(abs(v(t1,t2)),{CLAMP_V:g})")
    return re.sub(rf"^(\.subckt|\.ends)(\s+){KIT_RESISTOR}", rf"\1\2{CLAMPED_RESISTOR}", block, flags=re.M)


def with_clamped_resistor(text, models, opamp_text):
    """A deck with every res_xhigh_po instance, the op-amp's included, on the clamped copy."""
    include = f".include {offset_bench.OPAMP}"
    if include in text:
        text = text.replace(include, opamp_text.rstrip())
    lines = text.split("\n")
    count = 0
    for number, line in enumerate(lines):
        if line[:1] in "Xx" and f" {KIT_RESISTOR} " in line:
            lines[number] = line.replace(f" {KIT_RESISTOR} ", f" {CLAMPED_RESISTOR} ")
            count += 1
    if not count:
        raise LatchStudyError(f"the deck has no {KIT_RESISTOR} to replace")
    return "\n".join(lines) + "\n" + clamped_resistor(models) + "\n"


def netlist(seed, code, mode="loop", resistor="kit", point=POINT):
    """The offset study's deck of point at code, up to its .control block and without a .nodeset."""
    models = loop_models(seed)
    text = offset_bench.deck(point, models, mode, VDD, None, code)
    text = text[:text.index(".control")]
    if point.dac_bits:
        if text.count("Vcode code 0 0\n") != 1:
            raise LatchStudyError("the deck has no single code source Vcode")
        text = text.replace("Vcode code 0 0\n", f"Vcode code 0 {code}\n")
    if resistor == "clamped":
        try:
            opamp_text = offset_bench.OPAMP.read_text()
        except OSError as error:
            raise LatchStudyError(f"the op-amp netlist can't be read ({error})") from None
        text = with_clamped_resistor(text, models, opamp_text)
    return text


def with_nodeset(text, voltages):
    return text + ".nodeset " + " ".join(f"v({name})={value:.12g}" for name, value in voltages.items()
                                         if name not in NOT_NODES) + "\n"


def control(lines):
    return "\n".join([".control", *lines, "quit", ".endc", ".end"]) + "\n"


def device_lets():
    names, lines = [], []
    for device, model in DEVICES.items():
        for term in DEVICE_TERMS:
            names.append(f"{device}_{term}")
            lines.append(f"let {names[-1]} = @m.x{device}.m{model}[{term}]")
    for resistor in RESISTORS:
        names.append(f"{resistor}_i")
        lines.append(f"let {names[-1]} = @r.x{resistor}.rend1[i]")
    return lines + ["write devices.raw " + " ".join(names)]


def run(folder, text, raws):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(unit_bench.SPICEINIT)
    (folder / "bench.spice").write_text(text)
    run_ngspice(folder, "bench.spice", folder / raws[-1], LatchStudyError, folder.name)
    return [folder / raw for raw in raws]


def study_nodeset(out, jobs):
    """The offset study's nodeset for the samples: the held bench's X loop and the nominal loop's VOUT and VN."""
    path = out / "nodeset.json"
    if path.is_file():
        return json.loads(path.read_text())
    held = offset_bench.run(POINT, out / "nominal" / "held_tt", "tt", "held")
    nominal = offset_bench.run(POINT, out / "nominal" / "loop_tt", "tt", "loop", nodeset=held["nodes"])
    nodeset = {name: float(value) for name, value in (held["nodes"] | nominal["nodes_loop"]).items()}
    path.write_text(json.dumps(nodeset, indent=1))
    return nodeset


def code_sweep(seed, folder, nodeset, resistor):
    """The study's sequence: op at the middle code, then dc of the code down and up, every node kept."""
    # The code is set by alter, as the study does, because the solver's path, and with it which codes land on
    # the latched solution, changes when the deck starts from another value.
    text = with_nodeset(netlist(seed, 0, "loop", resistor), nodeset) + control([
        f"alter vcode dc = {MIDDLE}", "op", "write op.raw",
        f"dc vcode {MIDDLE} 0 -1", "write low.raw",
        f"dc vcode {MIDDLE} {TOP} 1", "write high.raw",
    ])
    _, low, high = run(folder, text, ["op.raw", "low.raw", "high.raw"])
    solutions = {}
    for path in (low, high):
        plot = raw_plots(path, 1)[0]
        for index, value in enumerate(plot["v(v-sweep)"]):
            solutions.setdefault(int(round(value)), node_voltages(plot, index))
    if sorted(solutions) != list(range(TOP + 1)):
        raise LatchStudyError(f"the code sweeps in {folder} miss codes")
    log = (folder / "bench.log").read_text(errors="replace")
    return solutions, log.count("Starting dynamic gmin stepping")


def trim(solutions):
    """The study's search on the comparator decisions of a code sweep, and VOUT - VCM at the code it picks."""
    codes = sorted(solutions)
    decisions = [solutions[code]["cmp"] > VDD / 2 for code in codes]
    code = offset_bench.search(codes, decisions)
    return {"code": code, "vout_mv": 1e3 * (solutions[code]["vout"] - solutions[code]["y"])}


def state(seed, code, start, folder):
    """Op at code from a nodeset of a whole solution, with the loop's nodes and the devices' currents."""
    text = with_nodeset(netlist(seed, code), start) + control(["op", "write op.raw", *device_lets()])
    op, devices = run(folder, text, ["op.raw", "devices.raw"])
    plot = raw_plots(op, 1)[0]
    voltages = node_voltages(plot, 0)
    currents = {name: float(values[0]) for name, values in raw_plots(devices, 1)[0].items()}
    moved = max(abs(voltages[name] - value) for name, value in start.items() if name in voltages)
    return {
        "x_minus_y_mv": 1e3 * (voltages["x"] - voltages["y"]),
        "nodes": {name: voltages[name] for name in LOOP_NODES},
        "off_rails": off_rails(voltages),
        "currents": currents | {"r_input": float(plot["i(vsense)"][0])},
        "moved_from_start_v": moved,
    }


def group_counts(solutions):
    """How many solutions hold a node of each group off the rails."""
    counts = {}
    for solution in solutions:
        for group in {node_group(name) for name in off_rails(solution)}:
            counts[group] = counts.get(group, 0) + 1
    return dict(sorted(counts.items()))


def broken_loop(seed, code, folder, resistor):
    """The X loop opened at MA1's gate, whose DC current is zero, and MA1 driven from a swept source, with the
    unit outputs held at VCM."""
    closed = unit_bench.fet("MA1", "ea1", "x", "tail", "0", NFET, 10, 4)
    opened = unit_bench.fet("MA1", "ea1", "xin", "tail", "0", NFET, 10, 4)
    text = netlist(seed, code, "held", resistor)
    if text.count(closed + "\n") != 1:
        raise LatchStudyError("the deck has no single MA1 line to open")
    # The source goes after every kit instance, so each instance draws the same mismatch as in the study.
    text = text.replace(closed + "\n", opened + "\n") + f"Vbreak xin 0 {VCM}\n"
    text += control(["op", "write op.raw", f"dc vbreak 0 {VDD} {BREAK_STEP_V}", "write up.raw",
                     f"dc vbreak {VDD} 0 {-BREAK_STEP_V}", "write down.raw"])
    op, up, down = run(folder, text, ["op.raw", "up.raw", "down.raw"])
    at_vcm = node_voltages(raw_plots(op, 1)[0], 0)
    result = {"x_at_vcm_in": at_vcm["x"], "off_rails_at_vcm_in": sorted({node_group(name) for name in off_rails(at_vcm)})}
    for name, path in (("up", up), ("down", down)):
        plot = raw_plots(path, 1)[0]
        order = np.argsort(plot["v(v-sweep)"])
        solutions = [node_voltages(plot, k) for k in order]
        physical = np.array([not off_rails(solution) for solution in solutions])
        drive, x = plot["v(v-sweep)"][order][physical], plot["v(x)"][order][physical]
        crossings = roots(drive, x - drive)
        slopes = np.diff(x) / np.diff(drive)
        middles = (drive[1:] + drive[:-1]) / 2
        result[name] = {
            "points": len(order),
            "non_physical": group_counts(solutions),
            "non_physical_points": int(len(order) - physical.sum()),
            "roots_v": crossings,
            "loop_gain_at_roots": [float(-np.interp(root, middles, slopes)) for root in crossings],
            "rising_steps": int(np.sum(slopes > 1e-3)),
            "x_at": {f"{value:.2f}": float(np.interp(value, drive, x)) for value in (0.0, 0.78, 0.85, 0.9, 0.95, 1.56, VDD)},
        }
    return result


def ramp_deck(seed, code, mode, resistor):
    """The deck with every supply, reference and ideal current ramped from 0, and the code drivers scaled by VDD."""
    lines = netlist(seed, code, mode, resistor).split("\n")
    found = set()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in RAMPED[mode]:
            tail = " ".join(words[4:])
            lines[number] = f"{words[0]} {words[1]} {words[2]} PWL(0 0 {RAMP_S:g} {words[3]}) {tail}".rstrip()
            found.add(words[0].lower())
        elif words and words[0].startswith("Bg"):
            lines[number] = line.replace("{vdd} *", "v(VDD) *")
    missing = set(RAMPED[mode]) - found
    if missing:
        raise LatchStudyError(f"the deck has no source {', '.join(sorted(missing))} to ramp")
    return "\n".join(lines)


def supply_ramp(seed, code, folder, mode, resistor):
    text = ramp_deck(seed, code, mode, resistor) + control([f"tran {STEP_S:g} {RAMP_S + SETTLE_S:g}", "write ramp.raw"])
    (path,) = run(folder, text, ["ramp.raw"])
    plot = raw_plots(path, 1)[0]
    solutions = [node_voltages(plot, k) for k in range(len(plot["time"]))]
    end = solutions[-1]
    settled = [solution["x"] - solution["y"] for solution, time in zip(solutions, plot["time"]) if time >= RAMP_S + SETTLE_S / 2]
    result = {
        "x_minus_y_mv": 1e3 * (end["x"] - end["y"]),
        "x_minus_y_spread_mv_last_half": 1e3 * float(np.ptp(settled)),
        "non_physical": group_counts(solutions),
        "largest_excursion_v": max((abs(value) for solution in solutions for value in off_rails(solution).values()), default=0.0),
    }
    if mode == "loop":
        result["vout"] = end["vout"]
    return result


def period(time, values, least_swing=LEAST_SWING_V):
    """Mean period of a waveform from its rising crossings of its own mean, which needs three crossings and a
    swing of least_swing or more."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) != len(values) or len(time) < 3:
        raise LatchStudyError(f"{len(time)} times against {len(values)} values")
    if np.ptp(values) < least_swing:
        return None
    level = values - values.mean()
    rising = [time[k] - level[k] * (time[k + 1] - time[k]) / (level[k + 1] - level[k])
              for k in range(len(level) - 1) if level[k] <= 0 < level[k + 1]]
    if len(rising) < 3:
        return None
    return float(np.mean(np.diff(rising)))


def from_op(seed, code, folder, point=POINT):
    """The held bench left alone after its own operating point. A stable point stays where it is. The clamped
    resistor keeps the operating point off the latched solution, and inside the rails it equals the kit's."""
    text = netlist(seed, code, "held", "clamped", point)
    text += control([f"tran {FROM_OP_STEP_S:g} {FROM_OP_S:g} 0 {FROM_OP_STEP_S:g}", "write from_op.raw v(x) v(y)"])
    (path,) = run(folder, text, ["from_op.raw"])
    plot = raw_plots(path, 1)[0]
    time, error = plot["time"], plot["v(x)"] - plot["v(y)"]
    late = time >= FROM_OP_S / 2
    return {
        "x_minus_y_mv_at_op": 1e3 * float(error[0]),
        "x_minus_y_mv_late": [1e3 * float(error[late].min()), 1e3 * float(error[late].max())],
        "period_ns": None if period(time[late], error[late]) is None else 1e9 * period(time[late], error[late]),
    }


def vin_sweep(seed, code, folder, mode, resistor):
    """A fresh op with no nodeset, then VIN from VCM - 0.6 V to VCM + 0.6 V and back in DC sweeps, as the first startup
    bench did (it now sweeps in a transient; CS/DN study, "The startup sweep")."""
    low, high = VCM - VIN_SWING_V, VCM + VIN_SWING_V
    text = netlist(seed, code, mode, resistor) + control([
        "op", "write op.raw", f"dc vin {low:g} {high:g} {VIN_STEP_V:g}", "write up.raw",
        f"dc vin {high:g} {low:g} {-VIN_STEP_V:g}", "write down.raw"])
    op, up, down = run(folder, text, ["op.raw", "up.raw", "down.raw"])
    fresh = node_voltages(raw_plots(op, 1)[0], 0)
    result = {"fresh_op": {"x_minus_y_mv": 1e3 * (fresh["x"] - fresh["y"]),
                           "non_physical": sorted({node_group(name) for name in off_rails(fresh)})}}
    for name, path in (("up", up), ("down", down)):
        plot = raw_plots(path, 1)[0]
        order = np.argsort(plot["v(v-sweep)"])
        vin = plot["v(v-sweep)"][order]
        solutions = [node_voltages(plot, k) for k in order]
        errors = np.array([solution["x"] - solution["y"] for solution in solutions])
        result[name] = {
            "latched_points": int(np.sum(abs(errors) > LATCH_V)),
            "non_physical": group_counts(solutions),
            "non_physical_points": sum(bool(off_rails(solution)) for solution in solutions),
            "x_minus_y_mv_at_ends": [1e3 * float(errors[0]), 1e3 * float(errors[-1])],
            "x_minus_y_mv_at_vcm": 1e3 * float(np.interp(VCM, vin, errors)),
        }
    return result


def pair(name, folder, case, length):
    """One source resistor and its MOSFET with the shared node forced. Where the resistor's current equals the
    MOSFET's source current, the unforced pair has a DC solution."""
    p_side = case["model"] == PFET
    supply, supply_v = ("VDD", VDD) if p_side else ("0", 0.0)
    lines = [
        f"* CS/DN latch study, {name}: source resistor and MOSFET with the source node forced",
        unit_bench.models("tt", False).rstrip(),
        f"Vdd VDD 0 {VDD}",
        f"Vg g 0 {case['gate']}",
        f"Vd d 0 {case['drain']}",
        "Vs s 0 0",
        # the resistor keeps the study's orientation, so its substrate term sees the same terminal
        unit_bench.resistor("R", supply, "rr", 1.41, length) if p_side else unit_bench.resistor("R", "rr", supply, 1.41, length),
        "Vr s rr 0",
        "Vm s sm 0",
        unit_bench.fet("M", "d", "g", "sm", supply, case["model"], 4.0, 4.0 if p_side else 1.0),
    ]
    analyses = []
    for index, (start, stop, step) in enumerate(case["ranges"]):
        analyses += [f"dc vs {start:g} {stop:g} {step:g}", f"write sweep{index}.raw v(s) i(vr) i(vm)"]
    paths = run(folder, "\n".join(lines) + "\n" + control(analyses), [f"sweep{k}.raw" for k in range(len(case["ranges"]))])
    plots = [raw_plots(path, 1)[0] for path in paths]
    node = np.concatenate([plot["v(v-sweep)"] for plot in plots])
    order = np.argsort(node)
    node = node[order]
    # i(vr) flows from the node into the resistor and i(vm) from the node into the MOSFET's source
    into_resistor = np.concatenate([plot["i(vr)"] for plot in plots])[order]
    into_source = np.concatenate([plot["i(vm)"] for plot in plots])[order]
    found = roots(node, into_resistor + into_source, through=into_resistor)

    checks = []
    for root in found:
        across = supply_v - root
        sub_to_r1 = -root if p_side else 0.0
        checks.append({
            "node_v": root,
            "resistor_current_a": float(np.interp(root, node, -into_resistor)),
            "hand_current_a": across / body_resistance(1.41, length, across, sub_to_r1=sub_to_r1),
        })
    flips = [k for k in range(len(node) - 1) if into_resistor[k] * into_resistor[k + 1] < 0 and abs(node[k] - supply_v) > 10]
    return {
        "roots_v": found,
        "pole_hand_v": supply_v - pole_voltage(1.41, length) if p_side else pole_voltage(1.41, length),
        "pole_sweep_v": [float((node[k] + node[k + 1]) / 2) for k in flips],
        "checks": checks,
    }


def resistor_length():
    design = offset_bench.BASE
    return unit_bench.resistor_length(design.v_degeneration / design.current, design.resistor_w)


# gate and drain of each pair as in the latched and good states of the loop deck
PAIRS = {
    "p_source": {"model": PFET, "gate": 0.0896, "drain": VCM, "ranges": [(-1.0, VDD, 0.01), (-120e3, -2.0, 100.0)]},
    "n_source_gate_1v01": {"model": NFET, "gate": 1.012, "drain": VCM, "ranges": [(-0.5, VDD, 0.01), (2.0, 120e3, 100.0)]},
    "n_source_gate_2v15": {"model": NFET, "gate": 2.154, "drain": 1.559, "ranges": [(-0.5, VDD, 0.01), (2.0, 120e3, 100.0)]},
}


def pairs(out, jobs):
    length = resistor_length()
    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(lambda name: (name, pair(name, out / "pair" / name, PAIRS[name], length)), PAIRS))


def seed_study(seed, out, nodeset):
    folder = out / f"seed{seed:02d}"
    result = {}
    sweeps = {}
    for resistor in RESISTOR_MODELS:
        solutions, gmin_steps = code_sweep(seed, folder / f"{resistor}_sweep", nodeset, resistor)
        codes = sorted(solutions)
        bad = latched_codes(codes, [solutions[code]["x"] - solutions[code]["y"] for code in codes])
        sweeps[resistor] = solutions
        result[resistor] = {
            "latched_codes": bad,
            "non_physical_codes": [code for code in codes if off_rails(solutions[code])],
            "gmin_stepping_points": gmin_steps,
            "trim": trim(solutions),
            "off_rails_by_code": {str(code): sorted({node_group(name) for name in off_rails(solutions[code])}) for code in bad},
        }

    # the clamped copy against the kit at every code the kit solved physically
    physical = [code for code in range(TOP + 1) if not off_rails(sweeps["kit"][code]) and not off_rails(sweeps["clamped"][code])]
    result["clamped_against_kit_v"] = max(abs(sweeps["kit"][code][name] - sweeps["clamped"][code][name])
                                          for code in physical for name in LOOP_NODES)
    result["codes_compared"] = len(physical)

    kit = result["kit"]
    kinds = {}
    for code in kit["latched_codes"]:
        kinds.setdefault(tuple(kit["off_rails_by_code"][str(code)]), code)
    result["states"] = {}
    for kind, code in kinds.items():
        good = nearest_good(code, range(TOP + 1), set(kit["latched_codes"]))
        result["states"][str(code)] = {
            "off_rail_groups": list(kind),
            "latched": state(seed, code, sweeps["kit"][code], folder / f"code{code:02d}_latched"),
            "good": state(seed, code, sweeps["kit"][good], folder / f"code{code:02d}_good"),
            "good_started_from_code": good,
        }

    if kit["latched_codes"]:
        code = kit["latched_codes"][0]
        result["probe_code"] = code
        result["from_op"] = from_op(seed, code, folder / f"code{code:02d}_from_op")
        for resistor in RESISTOR_MODELS:
            probe = folder / f"code{code:02d}_{resistor}"
            result[resistor] |= {
                "broken_loop": broken_loop(seed, code, probe / "broken", resistor),
                "ramp_held": supply_ramp(seed, code, probe / "ramp_held", "held", resistor),
                "ramp_loop": supply_ramp(seed, code, probe / "ramp_loop", "loop", resistor),
                "vin_held": vin_sweep(seed, code, probe / "vin_held", "held", resistor),
                "vin_loop": vin_sweep(seed, code, probe / "vin_loop", "loop", resistor),
            }
    return seed, result


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("seeds", nargs="*", type=int, default=list(SEEDS), help="tt_mm seeds of the trim6 bench")
    parser.add_argument("--out", default="build/studies/csdn_latch")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    nodeset = study_nodeset(out, args.jobs)
    summary = {"pairs": pairs(out, args.jobs)}
    nominal = [("x1", offset_bench.POINTS["x1"], 0), ("trim6", POINT, MIDDLE)]
    with ThreadPoolExecutor(args.jobs) as pool:
        summary["from_op_nominal"] = dict(pool.map(
            lambda item: (item[0], from_op(None, item[2], out / "nominal" / f"{item[0]}_from_op", item[1])), nominal))
    with ThreadPoolExecutor(args.jobs) as pool:
        summary["seeds"] = dict(pool.map(lambda seed: seed_study(seed, out, nodeset), args.seeds))
    (out / "summary.json").write_text(json.dumps(summary, indent=1))
    print(json.dumps(summary, indent=1))


if __name__ == "__main__":
    main()
