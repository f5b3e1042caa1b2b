"""Pointer decoder of the CS/DN, isl_decoder, as static CMOS gates of our own from nfet_01v8 and pfet_01v8.

D[11:8] = k becomes the thermometer T_j = (k > j), j = 0 to 14, in both polarities (OUT_j, OUTB_j). For j = 4a + b,
T_j = G_a + G_(a-1) L_b with G_a = (D11 D10 > a) and L_b = (D9 D8 > b) from a predecode of each pair, so each bit is
a NAND2, NOR2 or OAI21 and an inverter. Unit u goes to OUT on T_u, to DUMP on the complement of T_(u-1) and to the
ladder on LAD_u, the inverse of LADB_u = NAND2(OUTB_u, OUT_(u-1)), so exactly one of the three is asserted for
every pair of levels but T_u high with T_(u-1) low, which no code gives. WIRING names the net behind every unit select.
"""

import tomllib
from collections import defaultdict
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from ..design import Device, spice_subckt

ROOT = Path(__file__).resolve().parents[2]

CELL = "isl_decoder"
UNITS = 16
INPUTS = ("D8", "D9", "D10", "D11")
SELECTS = ("OUT", "OUTB", "LAD", "LADB", "DUMP", "DUMPB")
# the selects of every unit as its switch drivers take them
UNIT_SELECTS = tuple(f"{select}{unit}" for select in SELECTS for unit in range(UNITS))
OUTPUTS = (*(f"OUT{bit}" for bit in range(UNITS - 1)), *(f"OUTB{bit}" for bit in range(UNITS - 1)),
           *(f"LAD{unit}" for unit in range(1, UNITS - 1)), *(f"LADB{unit}" for unit in range(1, UNITS - 1)))
SUPPLIES = ("VDD", "VSS")
# Supplies come first in every port list: in a subcircuit of more than 100 ports ngspice 45 takes a late port
# VDD for the parameter vdd that every corner's header sets, and leaves the cell unpowered without a word.
PORTS = SUPPLIES + INPUTS + OUTPUTS

# Every net drives at most this many gate inputs, the switch drivers that WIRING puts on it included
FANOUT = 6

# near-minimum logic
LENGTH = 0.15
N_WIDTH = 0.42
P_WIDTH = 0.84


class StructureError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    kind: str
    inputs: tuple
    output: str

    @property
    def name(self):
        return self.output.lower()


# gate builders

def nfet(name, drain, gate, source):
    return Device(name, "nfet", {"d": drain, "g": gate, "s": source, "b": "VSS"}, N_WIDTH, LENGTH, 1, 1)


def pfet(name, drain, gate, source):
    return Device(name, "pfet", {"d": drain, "g": gate, "s": source, "b": "VDD"}, P_WIDTH, LENGTH, 1, 1)


def series(name, kind, inputs, output, rail):
    """A stack from the output down to the rail, the first input nearest the output."""
    build = nfet if kind == "nfet" else pfet
    tag = "n" if kind == "nfet" else "p"
    nodes = [output] + [f"{name}_{tag}{index}" for index in range(1, len(inputs))] + [rail]
    return [build(f"{name}_m{tag}{index}", nodes[index], net, nodes[index + 1]) for index, net in enumerate(inputs)]


def parallel(name, kind, inputs, output, rail):
    build = nfet if kind == "nfet" else pfet
    tag = "n" if kind == "nfet" else "p"
    return [build(f"{name}_m{tag}{index}", output, net, rail) for index, net in enumerate(inputs)]


def inverter(name, net, output):
    return [nfet(f"{name}_mn0", output, net, "VSS"), pfet(f"{name}_mp0", output, net, "VDD")]


def nand(name, inputs, output):
    if len(inputs) not in (2, 3):
        raise StructureError(f"{name}: a NAND takes 2 or 3 inputs, not {len(inputs)}")
    return series(name, "nfet", inputs, output, "VSS") + parallel(name, "pfet", inputs, output, "VDD")


def nor(name, inputs, output):
    if len(inputs) not in (2, 3):
        raise StructureError(f"{name}: a NOR takes 2 or 3 inputs, not {len(inputs)}")
    return parallel(name, "nfet", inputs, output, "VSS") + series(name, "pfet", inputs, output, "VDD")


def oai(name, inputs, output):
    """NOT((A1 + A2) B) for the inputs (A1, A2, B)."""
    if len(inputs) != 3:
        raise StructureError(f"{name}: an OAI21 takes 3 inputs, not {len(inputs)}")
    first, second, last = inputs
    middle_n, middle_p = f"{name}_n1", f"{name}_p1"
    return [nfet(f"{name}_mn0", output, first, middle_n), nfet(f"{name}_mn1", output, second, middle_n),
            nfet(f"{name}_mn2", middle_n, last, "VSS"),
            pfet(f"{name}_mp0", output, first, middle_p), pfet(f"{name}_mp1", middle_p, second, "VDD"),
            pfet(f"{name}_mp2", output, last, "VDD")]


def expand(gate):
    if gate.kind == "inv":
        return inverter(gate.name, gate.inputs[0], gate.output)
    return {"nand": nand, "nor": nor, "oai": oai}[gate.kind](gate.name, gate.inputs, gate.output)


# gate list

def decoder_gates():
    gates = []

    def add(kind, output, *inputs):
        gates.append(Gate(kind, inputs, output))

    # input complements and the predecode of each pair
    add("inv", "d9b", "D9")
    add("inv", "d11b", "D11")
    add("nor", "gb0", "D11", "D10")
    add("nand", "gb2", "D11", "D10")
    add("nor", "lb0", "D9", "D8")
    add("nand", "lb2", "D9", "D8")
    low = ("lb0", "d9b", "lb2")

    # thermometer
    # Rows 0 and 3 take the complements of G0 and G2 from OUTB3 and OUTB11 rather than from gb0 and gb2, and T7
    # is D11 inverted twice, which holds every fan-out to FANOUT.
    for bit in range(UNITS - 1):
        row, column = divmod(bit, 4)
        out, outb = f"OUT{bit}", f"OUTB{bit}"
        if bit == 7:
            add("inv", outb, "D11")
            add("inv", out, outb)
            continue
        if column == 3:
            add("inv", out, "gb0" if row == 0 else "gb2")
        elif row == 0:
            add("nand", out, "OUTB3", low[column])
        elif row == 1:
            add("oai", out, "gb0", low[column], "d11b")
        elif row == 2:
            add("oai", out, "d11b", low[column], "gb2")
        else:
            add("nor", out, "OUTB11", low[column])
        add("inv", outb, out)

    # ladder selects of units 1 to 14
    for unit in range(1, UNITS - 1):
        add("nand", f"LADB{unit}", f"OUTB{unit}", f"OUT{unit - 1}")
        add("inv", f"LAD{unit}", f"LADB{unit}")

    return gates


def decoder_devices():
    return [device for gate in decoder_gates() for device in expand(gate)]


# wiring of the unit selects

def pointer_wiring():
    """The decoder output or rail behind each unit select. Unit 15 never goes to OUT and unit 0 never to DUMP, so
    those selects sit on the rails, and the ladder selects of units 0 and 15 are OUTB0 and OUT14."""
    last = UNITS - 1
    wiring = {}
    for unit in range(UNITS):
        wiring[f"OUT{unit}"], wiring[f"OUTB{unit}"] = (f"OUT{unit}", f"OUTB{unit}") if unit < last else ("VSS", "VDD")
        below = (f"OUTB{unit - 1}", f"OUT{unit - 1}") if unit else ("VSS", "VDD")
        wiring[f"DUMP{unit}"], wiring[f"DUMPB{unit}"] = below
        if unit == 0:
            wiring["LAD0"], wiring["LADB0"] = "OUTB0", "OUT0"
        elif unit == last:
            wiring[f"LAD{unit}"], wiring[f"LADB{unit}"] = f"OUT{last - 1}", f"OUTB{last - 1}"
        else:
            wiring[f"LAD{unit}"], wiring[f"LADB{unit}"] = f"LAD{unit}", f"LADB{unit}"
    return wiring


WIRING = pointer_wiring()


def unit_levels(values, wiring=WIRING):
    """The level at every unit select from the net values of the decoder, rails included."""
    return {select: values[wiring[select]] for select in UNIT_SELECTS}


def fanout(devices, wiring=WIRING):
    """Gate inputs on every net: the decoder's own gates, each with one nfet per input, and one switch driver for
    every unit select that wiring puts on the net."""
    loads = defaultdict(int)
    for device in devices:
        if device.kind == "nfet" and device.pins["g"] not in SUPPLIES:
            loads[device.pins["g"]] += 1
    for net in wiring.values():
        if net not in SUPPLIES:
            loads[net] += 1
    return dict(loads)


# the reference paper's binary decoding, for the study cell isl_csdn_binary

# D[11:8] bit b sends a group of 2^(b - 8) units to OUT when set and to DUMP when not, and unit 0 always feeds the
# ladder (the reference paper's Z0), so the full scale is the pointer decoder's: 15 units and the ladder.
BINARY_GROUPS = {"D8": (1,), "D9": (2, 3), "D10": (4, 5, 6, 7), "D11": tuple(range(8, UNITS))}
BINARY_WIRING = {select: select for select in UNIT_SELECTS}


def binary_decoder_gates():
    """One output for every unit select. Each grouped unit has its own four inverters from its bit, and the
    constant selects come from inverters with their input on a rail, so every output is still a gate output."""
    gates = []

    def add(kind, output, *inputs):
        gates.append(Gate(kind, inputs, output))

    for bit, units in BINARY_GROUPS.items():
        for unit in units:
            add("inv", f"OUTB{unit}", bit)
            add("inv", f"OUT{unit}", f"OUTB{unit}")
            add("inv", f"DUMP{unit}", bit)
            add("inv", f"DUMPB{unit}", f"DUMP{unit}")
            add("inv", f"LAD{unit}", "VDD")
            add("inv", f"LADB{unit}", "VSS")
    for select, level in (("OUT", 0), ("DUMP", 0), ("LAD", 1)):
        add("inv", f"{select}0", "VSS" if level else "VDD")
        add("inv", f"{select}B0", "VDD" if level else "VSS")
    return gates


def binary_decoder_devices():
    return [device for gate in binary_decoder_gates() for device in expand(gate)]


def binary_rule(code):
    """Expected port levels of the binary decoding at D[11:8] = code."""
    def selected(unit):
        bit = next((name for name, units in BINARY_GROUPS.items() if unit in units), None)
        on = bit is not None and bool(code_inputs(code)[bit])
        return {"OUT": on, "LAD": bit is None, "DUMP": bit is not None and not on}
    return port_levels(selected)


def levels(gates):
    """Logic depth of every gate output, counted from the D inputs."""
    depth = {net: 0 for net in INPUTS + SUPPLIES}
    pending = list(gates)
    for _ in range(len(gates)):
        waiting = []
        for gate in pending:
            if all(net in depth for net in gate.inputs):
                depth[gate.output] = 1 + max(depth[net] for net in gate.inputs)
            else:
                waiting.append(gate)
        pending = waiting
        if not pending:
            return depth
    raise StructureError("the gate list has a loop or an undriven input")


def subckt():
    return spice_subckt(CELL, PORTS, decoder_devices())


# pointer rule

def port_levels(selected):
    """Port levels from selected(unit), which says for each of OUT, LAD and DUMP whether the unit takes it."""
    levels = {}
    for unit in range(UNITS):
        for select, asserted in selected(unit).items():
            levels[f"{select}{unit}"] = int(asserted)
            levels[f"{select}B{unit}"] = int(not asserted)
    return levels


def pointer_rule(code):
    """Expected port levels at k = code."""
    return port_levels(lambda unit: {"OUT": unit < code, "LAD": unit == code, "DUMP": unit > code})


def code_inputs(code):
    return {bit: code >> index & 1 for index, bit in enumerate(INPUTS)}


# switch-level model

def evaluate(devices, inputs):
    """Net values of a device list as switches: 1, 0, None for unknown or floating, or "short".

    Unknown gates are carried as possibly conducting, so a net is only settled when it has a path of
    conducting devices to one rail and no possible path to the other. The relaxation is repeated once
    per device at most, which covers any acyclic depth.
    """
    values = dict(inputs) | {"VDD": 1, "VSS": 0}
    links = defaultdict(list)
    for device in devices:
        drain, source = device.pins["d"], device.pins["s"]
        links[drain].append((source, device))
        links[source].append((drain, device))
    nets = {net for device in devices for net in device.pins.values()} - set(values)

    def state(device):
        gate = values.get(device.pins["g"])
        if gate not in (0, 1):
            return None
        return gate == (1 if device.kind == "nfet" else 0)

    def reach(rail, definite):
        found, frontier = {rail}, [rail]
        while frontier:
            net = frontier.pop()
            for other, device in links[net]:
                conducting = state(device)
                if other in found or other in SUPPLIES or conducting is False or (definite and conducting is None):
                    continue
                found.add(other)
                frontier.append(other)
        return found

    for _ in range(len(devices) + 1):
        up, down = reach("VDD", True), reach("VSS", True)
        maybe_up, maybe_down = reach("VDD", False), reach("VSS", False)
        settled = {}
        for net in nets:
            if net in up and net in down:
                settled[net] = "short"
            elif net in up and net not in maybe_down:
                settled[net] = 1
            elif net in down and net not in maybe_up:
                settled[net] = 0
            else:
                settled[net] = None
        if all(values.get(net) == value for net, value in settled.items()):
            return values
        values.update(settled)
    raise StructureError("the switch-level model did not settle")


# structural check

def channel_groups(devices):
    """Devices joined through drains and sources, the rails excepted; each group is one gate."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in devices:
        drain, source = device.pins["d"], device.pins["s"]
        if drain not in SUPPLIES and source not in SUPPLIES:
            parent[root(drain)] = root(source)
    groups = defaultdict(list)
    for device in devices:
        net = next((net for net in (device.pins["d"], device.pins["s"]) if net not in SUPPLIES), None)
        groups[root(net) if net else None].append(device)
    return groups


def conducts(devices, start, rail, values):
    found, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for device in devices:
            gate = values[device.pins["g"]]
            if gate != (1 if device.kind == "nfet" else 0):
                continue
            for here, there in ((device.pins["d"], device.pins["s"]), (device.pins["s"], device.pins["d"])):
                if here == net and there not in found:
                    if there == rail:
                        return True
                    if there not in SUPPLIES:
                        found.add(there)
                        frontier.append(there)
    return False


def check_structure(devices, inputs=INPUTS, outputs=OUTPUTS):
    """Problems of a device list as static CMOS, an empty list when there are none.

    Every channel-connected group must be one complementary gate: nfets only to VSS and pfets only to
    VDD, exactly one net where the two networks meet, each gate input on exactly one nfet and one pfet
    of the group, and a pull-up that conducts exactly when the pull-down does not. Every gate input
    must be a D input, a rail or the output of a gate, and every output port a gate output.
    """
    problems = []
    names = [device.name.lower() for device in devices]
    for name in sorted({name for name in names if names.count(name) > 1}):
        problems.append(f"device name {name} is used twice")
    for device in devices:
        if device.kind not in ("nfet", "pfet"):
            problems.append(f"{device.name}: a {device.kind} has no place in static logic")
        elif device.pins["b"] != ("VSS" if device.kind == "nfet" else "VDD"):
            problems.append(f"{device.name}: body on {device.pins['b']}")
    if problems:
        return problems

    driven = {}
    for key, group in channel_groups(devices).items():
        label = ", ".join(device.name for device in group[:2])
        if key is None:
            problems.append(f"{label}: channel between the rails")
            continue
        wrong = [device.name for device in group
                 if (device.kind == "nfet" and "VDD" in (device.pins["d"], device.pins["s"]))
                 or (device.kind == "pfet" and "VSS" in (device.pins["d"], device.pins["s"]))]
        if wrong:
            problems.append(f"{', '.join(wrong)}: channel to the wrong rail")
            continue
        touched = defaultdict(set)
        for device in group:
            for pin in ("d", "s"):
                touched[device.pins[pin]].add(device.kind)
        meeting = [net for net, kinds in touched.items() if kinds == {"nfet", "pfet"}]
        if len(meeting) != 1:
            problems.append(f"{label}: {len(meeting)} nets where pull-up and pull-down meet")
            continue
        output = meeting[0]
        gate_inputs = sorted({device.pins["g"] for device in group} - set(SUPPLIES))
        uses = [(device.pins["g"], device.kind) for device in group]
        unpaired = [net for net in sorted({net for net, _ in uses})
                    if uses.count((net, "nfet")) != 1 or uses.count((net, "pfet")) != 1]
        if unpaired:
            problems.append(f"{output}: {', '.join(unpaired)} not on exactly one nfet and one pfet")
            continue
        for assignment in product((0, 1), repeat=len(gate_inputs)):
            values = dict(zip(gate_inputs, assignment)) | {"VDD": 1, "VSS": 0}
            pull_up = conducts([device for device in group if device.kind == "pfet"], output, "VDD", values)
            pull_down = conducts([device for device in group if device.kind == "nfet"], output, "VSS", values)
            if pull_up == pull_down:
                state = "shorts" if pull_up else "floats"
                problems.append(f"{output}: {state} at {dict(zip(gate_inputs, assignment))}")
                break
        if output in driven:
            problems.append(f"{output}: driven by two gates")
        driven[output] = group

    sources = set(inputs) | set(SUPPLIES) | set(driven)
    for net in sorted({device.pins["g"] for device in devices} - sources):
        problems.append(f"{net}: gate input that nothing drives")
    for net in outputs:
        if net not in driven:
            problems.append(f"{net}: output port that no gate drives")
    return problems


# design file

def render(devices):
    ports = ", ".join(f'"{port}"' for port in PORTS)
    lines = ["# generated by islora size decoder; edit islora/sizing/decoder.py, not this file",
             f'cell = "{CELL}"', f"ports = [{ports}]", ""]
    for device in devices:
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in device.pins.items())
        lines += [f"[device.{device.name}]", f'kind = "{device.kind}"', f"pins = {{{pins}}}",
                  f"w = {device.w:.2f}", f"l = {device.l:.2f}", f"nf = {device.nf}", f"m = {device.m}", ""]
    return "\n".join(lines)


def check(devices, wiring=WIRING):
    """Problems of the pointer decoder, an empty list when there are none: its structure as static CMOS, the level
    at every unit select through wiring against the pointer rule at all 16 codes, and the fan-out."""
    problems = check_structure(devices)
    if problems:
        return problems
    missing = [select for select in UNIT_SELECTS if select not in wiring]
    if missing:
        return [f"{', '.join(missing)}: unit select wired to nothing"]
    nets = {net for device in devices for net in device.pins.values()}
    unknown = sorted({net for net in wiring.values() if net not in nets})
    if unknown:
        return [f"{', '.join(unknown)}: wired to a unit select but no net of the decoder"]
    for code in range(UNITS):
        levels = unit_levels(evaluate(devices, code_inputs(code)), wiring)
        expected = pointer_rule(code)
        wrong = [select for select in UNIT_SELECTS if levels[select] != expected[select]]
        if wrong:
            problems.append(f"code {code}: {', '.join(f'{select} = {levels[select]}' for select in wrong)}")
    for net, loads in sorted(fanout(devices, wiring).items()):
        if loads > FANOUT:
            problems.append(f"{net}: drives {loads} gate inputs, more than {FANOUT}")
    return problems


def write(out):
    devices = decoder_devices()
    problems = check(devices)
    if problems:
        raise StructureError("; ".join(problems))
    text = render(devices)
    tomllib.loads(text)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return devices


def main(args):
    try:
        devices = write(args.out)
    except StructureError as error:
        print(f"islora size decoder: {error}")
        return 1
    gates = decoder_gates()
    depth = levels(gates)
    print(f"{CELL}: {len(gates)} gates, {len(devices)} devices, {max(depth[net] for net in OUTPUTS)} levels, "
          f"fan-out at most {max(fanout(devices).values())}")
    return 0

