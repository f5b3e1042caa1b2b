"""Reading a sized cell from design/CELL.toml, as the sizing step writes it."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

PINS = {
    "nfet": ("d", "g", "s", "b"),
    "pfet": ("d", "g", "s", "b"),
    "pfet_lvt": ("d", "g", "s", "b"),
    "res_xhigh_po": ("p", "n", "b"),
    "res_high_po": ("p", "n", "b"),
    "cap_mim_m3_1": ("top", "bottom"),
}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """w is the width of one finger in um, nf the fingers and m the identical devices in parallel."""

    name: str
    kind: str
    pins: dict
    w: float
    l: float
    nf: int
    m: int

    @property
    def total_w(self):
        return self.w * self.nf * self.m


@dataclass(frozen=True)
class Design:
    cell: str
    ports: tuple
    devices: dict
    source: str


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path} is missing; run islora size first")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from None
    for key in ("cell", "ports", "device"):
        if key not in data:
            raise DesignError(f"{path} has no {key}")
    entries = data["device"]
    if not isinstance(entries, dict) or not all(isinstance(entry, dict) for entry in entries.values()):
        raise DesignError(f"{path}: every device must be a table [device.NAME]")

    devices = {}
    for name, entry in entries.items():
        kind = entry.get("kind")
        if kind not in PINS:
            raise DesignError(f"{path}: device {name} has an unknown kind {kind!r}")
        pins = entry.get("pins", {})
        if set(pins) != set(PINS[kind]) or not all(isinstance(net, str) and net for net in pins.values()):
            raise DesignError(f"{path}: device {name} needs the pins {', '.join(PINS[kind])}")
        sizes = {}
        for size in ("w", "l", "nf", "m"):
            value = entry.get(size, 1 if size == "nf" and kind not in ("nfet", "pfet", "pfet_lvt") else None)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise DesignError(f"{path}: device {name} needs a positive {size}")
            if size in ("nf", "m") and not float(value).is_integer():
                raise DesignError(f"{path}: device {name} needs a whole number for {size}")
            sizes[size] = int(value) if size in ("nf", "m") else float(value)
        devices[name] = Device(name, kind, dict(pins), **sizes)

    source = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path.name
    return Design(str(data["cell"]), tuple(data["ports"]), devices, str(source))


MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
    "res_high_po": "sky130_fd_pr__res_high_po",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}


def spice_line(device):
    """One device as the LVS form of xschem's netlist writes it, pins in the kit subcircuit's order."""
    nets = " ".join(device.pins[pin] for pin in PINS[device.kind])
    name = "X" + device.name.upper()
    if device.kind in ("nfet", "pfet", "pfet_lvt"):
        return f"{name} {nets} {MODELS[device.kind]} L={device.l:g} W={device.w * device.nf:g} nf={device.nf} m={device.m}"
    return f"{name} {nets} {MODELS[device.kind]} W={device.w:g} L={device.l:g} m={device.m}"


def spice_subckt(cell, ports, devices):
    """A .subckt of the devices, for tests and studies that simulate a cell before it has a schematic."""
    lines = [f".subckt {cell} {' '.join(ports)}"] + [spice_line(device) for device in devices] + [f".ends {cell}"]
    return "\n".join(lines) + "\n"
