"""Writes the xschem schematic and symbol of a sized cell, and netlists it with xschem.

The schematic is drawn from design/CELL.toml: each device is placed on a grid with its
W, L, nf and m shown, and every pin carries a net label, so no wires are needed.
"""

import tomllib
from pathlib import Path

import jinja2

from . import testbench, xschem
from ..measure import carry
from ..design import MODELS, Design, DesignError, Device, load

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# symbol, pin offsets and the order of the kit subcircuit's pins
SYMBOLS = {
    "nfet": ("nfet_01v8.sym", {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}),
    "pfet": ("pfet_01v8.sym", {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}),
    "pfet_lvt": ("pfet_01v8_lvt.sym", {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}),
    "res_xhigh_po": ("res_xhigh_po.sym", {"p": (0, -30), "n": (0, 30), "b": (-20, 0)}),
    "res_high_po": ("res_high_po.sym", {"p": (0, -30), "n": (0, 30), "b": (-20, 0)}),
    "cap_mim_m3_1": ("cap_mim_m3_1.sym", {"top": (0, -30), "bottom": (0, 30)}),
}
OUTPUTS = {"OUT", "CMP", "VOUT"}
COLUMNS = 6
PITCH_X, PITCH_Y = 260, 200


def attributes(device):
    name, kind, m = device.name, device.kind, device.m
    if kind in ("nfet", "pfet", "pfet_lvt"):
        return (f"name=M{name[1:].upper()} W={device.w * device.nf:g} L={device.l:g} nf={device.nf} mult={m} "
                f"model={MODELS[kind].removeprefix('sky130_fd_pr__')} spiceprefix=X "
                f"ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                f"as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
    if kind in ("res_xhigh_po", "res_high_po"):
        return f"name=R{name[1:].upper()} W={device.w:g} L={device.l:g} model={kind} spiceprefix=X mult={m}"
    return f"name=C{name[1:].upper()} model=cap_mim_m3_1 W={device.w:g} L={device.l:g} MF={m} spiceprefix=X"


def placed(design):
    devices = []
    for index, device in enumerate(design.devices.values()):
        symbol, pins = SYMBOLS[device.kind]
        x, y = PITCH_X * (index % COLUMNS), PITCH_Y * (index // COLUMNS)
        labels = [{"pin": pin, "net": device.pins[pin], "x": x + dx, "y": y + dy, "rotation": 2 if dx > 0 else 0}
                  for pin, (dx, dy) in pins.items()]
        devices.append({"name": device.name, "symbol": symbol, "x": x, "y": y, "attributes": attributes(device),
                        "labels": labels})
    return devices


def write_cell(design, folder, symbol=None):
    """Render CELL.sch and CELL.sym into folder, and return the schematic's path.

    design is a design file or a Design. symbol is the rendered symbol text; by default the op-amp's own.
    """
    design = design if isinstance(design, Design) else load(design)
    cell, folder, source = design.cell, Path(folder), design.source
    folder.mkdir(parents=True, exist_ok=True)
    ports = [{"name": port, "symbol": "opin.sym" if port in OUTPUTS else "iopin.sym" if port in ("VDD", "VSS") else "ipin.sym",
              "x": -200, "y": -200 + 20 * index} for index, port in enumerate(design.ports)]
    schematic = folder / f"{cell}.sch"
    schematic.write_text(TEMPLATES.get_template("cell.sch.j2").render(source=source, ports=ports, instances=[],
                                                                         devices=placed(design)))
    (folder / f"{cell}.sym").write_text(symbol or TEMPLATES.get_template("cell.sym.j2").render(source=source))
    return schematic


# block symbols and the integrator

BOX_WIDTH = 140
OPAMP_PINS = {"INP": (-80, -20), "INN": (-80, 20), "OUT": (80, 0), "VDD": (0, -60), "VSS": (0, 60), "IBIAS": (-40, 60)}


def box_pins(ports):
    """Pins of a plain box symbol: inputs down the left side, outputs and supplies down the right."""
    left = [port for port in ports if port not in OUTPUTS and port not in ("VDD", "VSS")]
    right = [port for port in ports if port in OUTPUTS or port in ("VDD", "VSS")]
    height = 20 * (max(len(left), len(right)) + 1) // 2
    pins = {}
    for side, names in ((-1, left), (1, right)):
        for index, name in enumerate(names):
            pins[name] = (side * (BOX_WIDTH + 20), -height + 20 * (index + 1))
    return pins, height


def box_symbol(ports):
    pins, height = box_pins(ports)
    direction = {port: "out" if port in OUTPUTS else "inout" if port in ("VDD", "VSS") else "in" for port in ports}
    listed = [{"name": port, "direction": direction[port], "x": pins[port][0], "y": pins[port][1]} for port in ports]
    return TEMPLATES.get_template("integrator.sym.j2").render(source="islora/schematic/templates/integrator.sym.j2",
                                                              pins=listed, width=BOX_WIDTH, height=height)


def csdn_design():
    """isl_csdn joined from its core, the ladder and the pointer decoder, each from its design file."""
    from ..sizing import csdn, decoder as pointer
    core, ladder, decoder = (load(ROOT / f"design/{name}.toml") for name in ("csdn", "ladder", "decoder"))
    if decoder.ports != pointer.PORTS:
        raise DesignError(f"{decoder.source} does not have the ports of islora/sizing/decoder.py; "
                          "run islora size decoder")
    devices = csdn.cell_devices(core.devices.values(), ladder.devices.values(), decoder.devices.values(),
                                pointer.WIRING)
    return Design(core.cell, core.ports, {device.name: device for device in devices},
                  "design/csdn.toml, design/ladder.toml and design/decoder.toml")


def csdn_binary_design():
    """isl_csdn_binary, the study cell: isl_csdn with the reference paper's binary decoding in place of the pointer
    decoder. It is never signed off; the carry study runs it inside isl_integrator (islora.measure.run --csdn)."""
    from ..sizing import csdn, decoder
    core, ladder = (load(ROOT / f"design/{name}.toml") for name in ("csdn", "ladder"))
    devices = csdn.cell_devices(core.devices.values(), ladder.devices.values(), decoder.binary_decoder_devices(),
                                decoder.BINARY_WIRING)
    return Design(csdn.BINARY_CELL, core.ports, {device.name: device for device in devices},
                  "design/csdn.toml, design/ladder.toml and islora/sizing/decoder.py (binary decoding)")


def passive_devices():
    """R, RF and C of the integrator as `islora size passives` drew them, R and RF as chains of segments."""
    path = ROOT / "design/passives.toml"
    try:
        entries = tomllib.loads(path.read_text())["device"]
        chain = []
        for name in ("r", "rf"):
            entry = entries[name]
            count = int(entry["segments"])
            nets = [entry["pins"]["p"]] + [f"{name}_{step}" for step in range(1, count)] + [entry["pins"]["n"]]
            chain += [Device(f"{name}{step}", "res_xhigh_po", {"p": nets[step], "n": nets[step + 1], "b": "VSS"},
                             float(entry["w"]), float(entry["l"]), 1, 1) for step in range(count)]
        entry = entries["c"]
        return chain + [Device("c", "cap_mim_m3_1", dict(entry["pins"]), float(entry["w"]), float(entry["l"]), 1,
                               int(entry["m"]))]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path} does not give R, RF and C ({error}); run islora size passives") from None


INSTANCES = (
    ("xopamp", "isl_opamp", {"INP": "VCM", "INN": "vg", "OUT": "VOUT", "VDD": "VDD", "VSS": "VSS", "IBIAS": "IBIAS"}),
    ("xcsdn", "isl_csdn", {"X": "x", "OUT": "vg"}),
    ("xcmp", "isl_comparator", {"INP": "VOUT", "INN": "VCM"}),
)


def integrator_instances(csdn_ports, comparator_ports):
    placed_instances = []
    for column, (name, cell, nets) in enumerate(INSTANCES):
        ports = {"isl_opamp": OPAMP_PINS, "isl_csdn": box_pins(csdn_ports)[0],
                 "isl_comparator": box_pins(comparator_ports)[0]}[cell]
        nets = {port: port for port in ports} | nets
        x, y = 600 * column, -600
        labels = [{"pin": pin, "net": nets[pin], "x": x + dx, "y": y + dy, "rotation": 2 if dx > 0 else 0}
                  for pin, (dx, dy) in ports.items()]
        placed_instances.append({"name": name, "symbol": f"{cell}.sym", "x": x, "y": y, "labels": labels})
    return placed_instances


def write_integrator(out):
    """xschem/isl_integrator.sch: the op-amp, the CS/DN and the comparator with R, RF and C."""
    csdn_ports, comparator_ports = load(ROOT / "design/csdn.toml").ports, load(ROOT / "design/comparator.toml").ports
    ports = [{"name": name, "symbol": "opin.sym" if direction == "out" else "iopin.sym" if direction == "inout" else "ipin.sym",
              "x": -400, "y": -200 + 20 * index} for index, (name, direction, *_) in enumerate(testbench.INTEGRATOR_PINS)]
    schematic = Path(out) / "xschem/isl_integrator.sch"
    schematic.write_text(TEMPLATES.get_template("cell.sch.j2").render(
        source="design/passives.toml and the cells' design files", ports=ports,
        instances=integrator_instances(csdn_ports, comparator_ports), devices=placed(Design("isl_integrator", (), {
            device.name: device for device in passive_devices()}, ""))))
    testbench.write_integrator_symbol(out)
    return schematic


def main(args):
    out = Path(args.out)
    schematic = write_cell(ROOT / "design/opamp.toml", out / "xschem")
    xschem.netlist(schematic, out / "build/netlist/isl_opamp.spice", subckt=True, lvs=True)
    comparator = load(ROOT / "design/comparator.toml")
    schematic = write_cell(comparator, out / "xschem", box_symbol(comparator.ports))
    xschem.netlist(schematic, out / "build/netlist/isl_comparator.spice", subckt=True, lvs=True)
    csdn = csdn_design()
    schematic = write_cell(csdn, out / "xschem", box_symbol(csdn.ports))
    xschem.netlist(schematic, out / "build/netlist/isl_csdn.spice", subckt=True, lvs=True)
    binary = csdn_binary_design()
    schematic = write_cell(binary, out / "xschem", box_symbol(binary.ports))
    xschem.netlist(schematic, out / "build/netlist/isl_csdn_binary.spice", subckt=True, lvs=True)
    schematic = write_integrator(out)
    xschem.netlist(schematic, out / "build/netlist/isl_integrator.spice", subckt=True, lvs=True)
    testbench.write_loop(out)
    testbench.write_loop(out, "swing")
    testbench.write_carry(out)
    testbench.write_carry(out, carry.HIGH)
    testbench.write_startup(out)
    return 0
