"""Layout of the op-amp isl_opamp: Magic Tcl written from design/opamp.toml, and its GDS.

The cell is two rows of kit devices facing a routing channel, NMOS below and PMOS above in one
n-well, with the bias legs at the left, Rc at the right end of the NMOS row and Cc beside the
channel. Every device has its own guard ring, and the ring sides that face the channel join into
a metal-1 rail (VSS below, VDD above). Gates are strapped in metal 1 inside that rail, sources and
drains drop to metal-2 bars on the far side of the row, and every terminal then climbs in metal 3
to its own net's metal-2 track in the channel, with the two rows on alternate drop columns.
"""

import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..design import Device, DesignError, load
from .magic import (DIFFUSION, Generated, LayoutError, Rect, Script, bounding, components, gds_labels, microns,
                    number, probe, read_mag, run, units)

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design/opamp.toml"

PORTS = ("INP", "INN", "OUT", "VDD", "VSS", "IBIAS")

# floorplan from left to right, with the input pair as one interleaved block
NMOS_ROW = ("m0", "mb2", "mb4", "mb8", "mb6", "mt", ("m1", "m2"), "m7", "m8", "m9", "m10", "m11", "rc")
PMOS_ROW = ("mb1", "mb3", "mb5", "mb7", "m3", "m4", "m5", "m6", "m12")
CAPACITOR = "cc"
KIND = {name: "nfet" for entry in NMOS_ROW for name in ((entry,) if isinstance(entry, str) else entry)}
KIND |= {name: "pfet" for name in PMOS_ROW} | {"rc": "res_high_po", CAPACITOR: "cap_mim_m3_1"}

# kit limits
RESISTORS = ("res_xhigh_po", "res_high_po")
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
MOS_W_MIN, MOS_L_MIN, RES_L_MIN = 0.42, 0.15, 0.5
CAP_SIDE = (2.0, 30.0)

# Below this length the generator puts gate contacts on both ends of a multi-finger device,
# where they would block the source and drain drops, so such devices are drawn finger by finger.
SHARED_GATE_L_MIN = 0.26
MAX_FINGERS = 20

# routing, in internal units of 5 nm
HALF = 40            # half width of a metal-3 drop and of a via stack
CLEAR = 60           # from a device's outline to a drop
COLUMN = 160         # drop grid, even columns for NMOS and odd ones for PMOS
UNIT_GAP = 80
BLOCK_GAP = 120
BAR_WIDTH, BAR_PITCH, BAR_GAP = 80, 160, 80
STRIP_PAD = 32       # half height of the metal-1 landing of a via1 on a source or drain
TRACK_WIDTH, SUPPLY_WIDTH, TRACK_SPACE = 80, 240, 80
CHANNEL_MARGIN = 200
CAP_GAP = 600        # keeps unrelated metal 3 well clear of the MIM (capm.11 asks 1.34 um)
CAP_STUB = 50
VIA1, VIA2, VIA3 = 52, 56, 64


def load_design(path=DESIGN):
    """The sized op-amp, with the checks that its floorplan needs on top of the design file's own."""
    design = load(path)
    if sorted(design.ports) != sorted(PORTS):
        raise DesignError(f"{path}: the ports must be {' '.join(PORTS)}")
    missing = [name for name in KIND if name not in design.devices]
    if missing:
        raise DesignError(f"{path} has no device {', '.join(missing)}")
    extra = [name for name in design.devices if name not in KIND]
    if extra:
        raise DesignError(f"{path}: device {', '.join(extra)} has no place in the isl_opamp floorplan")
    for name, device in design.devices.items():
        if device.kind != KIND[name]:
            raise DesignError(f"{path}: device {name} must be a {KIND[name]}, not a {device.kind}")
    check_sizes(path, design.devices)
    check_nets(path, design.ports, design.devices)
    return design


def check_sizes(path, devices):
    for device in devices.values():
        if device.kind in ("nfet", "pfet") and (device.w < MOS_W_MIN or device.l < MOS_L_MIN):
            raise DesignError(f"{path}: {device.name} is below the kit's {MOS_W_MIN} um width or {MOS_L_MIN} um length")
        if device.kind in RESISTORS:
            if resistor_generator(device.kind, device.w) is None:
                widths = ", ".join(f"{width:g}" for width in RESISTOR_WIDTHS)
                raise DesignError(f"{path}: {device.name} must have one of the kit's widths {widths} um")
            if device.l < RES_L_MIN:
                raise DesignError(f"{path}: {device.name} is shorter than {RES_L_MIN} um")
        if device.kind == "cap_mim_m3_1" and not all(CAP_SIDE[0] <= side <= CAP_SIDE[1] for side in (device.w, device.l)):
            raise DesignError(f"{path}: {device.name} sides must lie between {CAP_SIDE[0]:g} and {CAP_SIDE[1]:g} um")
    first, second = devices["m1"], devices["m2"]
    if (first.w, first.l, first.nf, first.m) != (second.w, second.l, second.nf, second.m):
        raise DesignError(f"{path}: the input pair m1 and m2 must be sized alike")


def check_nets(path, ports, devices):
    # every ring of a row joins one rail
    grounds = {device.pins["b"] for device in devices.values() if device.kind in ("nfet", *RESISTORS)}
    wells = {device.pins["b"] for device in devices.values() if device.kind == "pfet"}
    if len(grounds) != 1 or len(wells) != 1 or grounds == wells:
        raise DesignError(f"{path}: every NMOS and Rc body must share one net, and every PMOS body another")
    nets = {net for device in devices.values() for net in device.pins.values()}
    absent = [port for port in ports if port not in nets]
    if absent:
        raise DesignError(f"{path}: port {', '.join(absent)} is on no device")


def resistor_generator(kind, width):
    for drawn, suffix in RESISTOR_WIDTHS.items():
        if abs(width - drawn) < 0.003:
            return f"sky130_fd_pr__{kind}_{suffix}"
    return None


# units, one generated device each

@dataclass(frozen=True)
class Unit:
    device: str
    spec: Generated
    gate: str       # gate, or the resistor end next to the rail
    source: str     # even strips, or the far end of a resistor
    drain: str      # odd strips
    fingers: int

    @property
    def is_mos(self):
        return self.spec.generator.endswith("fet_01v8")

    @property
    def flipped(self):
        return self.spec.generator.endswith("pfet_01v8")

    def strip_net(self, index):
        return self.source if index % 2 == 0 else self.drain


def mos_spec(kind, w, l, fingers):
    # NMOS face the channel with their top side and PMOS with their bottom side
    top = kind == "nfet"
    return Generated(f"sky130_fd_pr__{kind}_01v8", (
        ("w", number(w)), ("l", number(l)), ("nf", fingers), ("m", 1), ("guard", 1), ("full_metal", 1),
        ("topc", int(top)), ("botc", int(not top)), ("viagt", 100 if top else 0), ("viagb", 0 if top else 100)))


def split(total, most):
    count = math.ceil(total / most)
    return [total // count + (1 if index < total % count else 0) for index in range(count)]


def device_units(device):
    pins = device.pins
    if device.kind in RESISTORS:
        spec = Generated(resistor_generator(device.kind, device.w), (
            ("w", number(device.w)), ("l", number(device.l)), ("m", 1), ("nx", 1), ("guard", 1),
            ("full_metal", 1), ("viagt", 100)))
        return [Unit(device.name, spec, pins["p"], pins["n"], pins["n"], 1) for _ in range(device.m)]
    most = 1 if device.l < SHARED_GATE_L_MIN else MAX_FINGERS
    return [Unit(device.name, mos_spec(device.kind, device.w, device.l, count), pins["g"], pins["s"], pins["d"], count)
            for count in split(device.nf * device.m, most)]


def pair_units(first, second):
    """The input pair as units placed ABBA, ABBA, ... so both halves share one centroid."""
    width = first.w
    per_unit = 1 if first.l < SHARED_GATE_L_MIN else first.nf
    count = first.nf * first.m // per_unit
    if count % 2:
        if per_unit % 2 == 0:
            per_unit, count = per_unit // 2, count * 2
        elif units(width / 2) * 2 == units(width) and width / 2 >= MOS_W_MIN:
            width, count = width / 2, count * 2
        else:
            raise DesignError(f"the input pair ({first.m} x {first.nf} fingers of {first.w:g} um) "
                              "can't be split into an even number of units for a common centroid")
    spec = mos_spec(first.kind, width, first.l, per_unit)
    halves = {"A": first, "B": second}
    return [Unit(halves[side].name, spec, halves[side].pins["g"], halves[side].pins["s"], halves[side].pins["d"], per_unit)
            for side in "ABBA" * (count // 2)]


def row_blocks(devices, row):
    return [pair_units(*(devices[name] for name in entry)) if isinstance(entry, tuple) else device_units(devices[entry])
            for entry in row]


# where the generator put the contacts, in a frame with the channel above

@dataclass(frozen=True)
class Shape:
    extent: Rect
    ring: Rect           # metal-1 side of the guard ring next to the channel
    pads: tuple          # gate contacts, or the resistor end next to the channel
    strips: tuple        # sources and drains left to right, or the far resistor end
    nwell: Rect
    fixed: Rect          # the generator's bounding box in the cell's own frame, which getcell places by

    @property
    def gate_row(self):
        return self.pads[0].y0, self.pads[0].y1


def shape_of(cell, unit):
    def frame(rect):
        return rect.flipped() if unit.flipped else rect

    metal = [frame(rect) for rect in cell.conductor("metal1")]
    ring = max(metal, key=lambda rect: (rect.y1, rect.width))
    others = [rect for rect in metal if rect is not ring]
    if unit.is_mos:
        diffusion = frame(bounding(cell.rects(*DIFFUSION)))
        strips = sorted((rect for rect in others if rect.y0 < diffusion.y1 and rect.y1 > diffusion.y0), key=lambda rect: rect.x0)
        pads = sorted((rect for rect in others if rect not in strips), key=lambda rect: rect.x0)
        if len(strips) != unit.fingers + 1 or not pads or any(pad.y0 <= max(strip.y1 for strip in strips) for pad in pads):
            raise LayoutError(f"{cell.name}: the generator's contacts are not the expected row of "
                              f"{unit.fingers + 1} sources and drains under one row of gate contacts")
        if len({(pad.y0, pad.y1) for pad in pads}) != 1:
            raise LayoutError(f"{cell.name}: the gate contacts are not in one row")
    else:
        ends = sorted(others, key=lambda rect: rect.y0)
        if len(ends) != 2:
            raise LayoutError(f"{cell.name}: expected the two resistor ends in metal 1, found {len(ends)} shapes")
        strips, pads = [ends[0]], [ends[1]]
    nwells = cell.rects("nwell")
    return Shape(frame(cell.extent()), ring, tuple(pads), tuple(strips),
                 frame(bounding(nwells)) if nwells else None, cell.fixed_bbox() or cell.extent())


@dataclass(frozen=True)
class Drop:
    net: str
    x: int
    start: int      # far end, in the row's frame


def square(x, y, size):
    return Rect(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


class Row:
    """Devices, straps and bars of one row, in a frame with the rail's top at v = 0 and the channel above."""

    def __init__(self, shapes, parity, supply):
        self.shapes, self.parity, self.supply = shapes, parity, supply
        self.paint = []
        self.placed = []
        self.drops = []
        self.cursor = 0
        self.rail_bottom = None

    def column(self):
        """Reserve the next drop column of this row's parity."""
        wanted = self.cursor + CLEAR + HALF
        column = wanted + (self.parity * COLUMN - wanted) % (2 * COLUMN)
        self.cursor = column + HALF + CLEAR
        return column

    def stack(self, x, y):
        pad = Rect(x - HALF, y - HALF, x + HALF, y + HALF)
        self.paint += [("metal1", pad), ("metal2", pad), ("via1", square(x, y, VIA1)), ("via2", square(x, y, VIA2))]

    def rail_drop(self):
        column = self.column()
        self.stack(column, self.rail_bottom + HALF)
        self.drops.append(Drop(self.supply, column, self.rail_bottom))

    def build(self, blocks):
        rings = [self.shapes[unit.spec].ring for block in blocks for unit in block]
        self.rail_bottom = max(ring.y0 - ring.y1 for ring in rings)
        self.rail_drop()
        for block in blocks:
            self.add_block(block)
        self.rail_drop()
        self.paint.append(("metal1", Rect(0, self.rail_bottom, self.cursor, 0)))
        wells = [shape.nwell.shifted(x, v) for _, shape, x, v in self.placed if shape.nwell]
        if wells:
            self.paint.append(("nwell", bounding(wells)))

    def add_block(self, block):
        placed = []
        for run in self.runs(block):
            pads = []
            for index, unit in enumerate(run):
                if index:
                    self.cursor += UNIT_GAP
                shape = self.shapes[unit.spec]
                x, v = self.cursor - shape.extent.x0, -shape.ring.y1
                self.cursor = x + shape.extent.x1
                placed.append((unit, shape, x, v))
                pads += [pad.shifted(x, v) for pad in shape.pads]
            self.gate_strap(run[0].gate, pads)
        self.bars(placed)
        self.placed += placed
        self.cursor += BLOCK_GAP

    def runs(self, block):
        """Neighbouring units with one gate net and one gate row, which share a strap."""
        groups = []
        for unit in block:
            key = (unit.gate, self.shapes[unit.spec].gate_row)
            if groups and groups[-1][0] == key:
                groups[-1][1].append(unit)
            else:
                groups.append((key, [unit]))
        return [members for _, members in groups]

    def gate_strap(self, net, pads):
        column = self.column()
        bottom, top = pads[0].y0, pads[0].y1
        self.paint.append(("metal1", Rect(min(pad.x0 for pad in pads), bottom, column + HALF, top)))
        self.stack(column, top - HALF)
        self.drops.append(Drop(net, column, top - 2 * HALF))

    def bars(self, placed):
        low = min(shape.extent.y0 + v for _, shape, _, v in placed) - BAR_GAP
        nets = list(dict.fromkeys(unit.strip_net(index) for unit, shape, _, _ in placed for index in range(len(shape.strips))))
        for order, net in enumerate(nets):
            center = low - BAR_WIDTH // 2 - order * BAR_PITCH
            column = self.column()
            reach = []
            for unit, shape, x, v in placed:
                for index, strip in enumerate(shape.strips):
                    if unit.strip_net(index) != net:
                        continue
                    strip = strip.shifted(x, v)
                    middle = strip.center_x
                    self.paint += [
                        ("metal1", Rect(strip.x0, center - STRIP_PAD, strip.x1, strip.y0)),
                        ("metal1", Rect(middle - VIA1 // 2, center - STRIP_PAD, middle + VIA1 // 2, center + STRIP_PAD)),
                        ("via1", square(middle, center, VIA1)),
                    ]
                    reach.append(middle)
            self.paint.append(("metal2", Rect(min(reach) - VIA1 // 2 - 10, center - BAR_WIDTH // 2,
                                              column + HALF + 20, center + BAR_WIDTH // 2)))
            self.paint.append(("via2", square(column, center, VIA2)))
            self.drops.append(Drop(net, column, center - BAR_WIDTH // 2))


# whole cell

@dataclass
class Layout:
    script: Script
    width_um: float
    height_um: float


def track_order(drops, ground, supply, bottom_plate, top_plate):
    """Ground by the NMOS row, supply by the PMOS row, the rest by where their drops come from."""
    rows = {}
    for row, drop in drops:
        rows.setdefault(drop.net, []).append(row)
    middle = [net for net in rows if net not in (ground, supply, top_plate)]
    middle.sort(key=lambda net: (sum(rows[net]) / len(rows[net]), net))
    # the plates' tracks sit side by side, so one capacitor spans both
    middle.insert(middle.index(bottom_plate) + 1, top_plate)
    return [ground] + middle + [supply]


def plan(design, kit="sky130"):
    devices = design.devices
    nmos_blocks, pmos_blocks = row_blocks(devices, NMOS_ROW), row_blocks(devices, PMOS_ROW)
    capacitor = devices[CAPACITOR]
    cap_spec = Generated("sky130_fd_pr__cap_mim_m3_1", (
        ("w", number(capacitor.w)), ("l", number(capacitor.l)), ("nx", 1), ("ny", capacitor.m)))
    units_all = {unit.spec: unit for block in nmos_blocks + pmos_blocks for unit in block}
    cells = probe({spec: spec for spec in sorted(units_all, key=str)} | {cap_spec: cap_spec}, kit)
    shapes = {spec: shape_of(cells[spec], unit) for spec, unit in units_all.items()}

    ground, supply = devices["m0"].pins["b"], devices["m3"].pins["b"]
    nmos, pmos = Row(shapes, 0, ground), Row(shapes, 1, supply)
    nmos.build(nmos_blocks)
    pmos.build(pmos_blocks)

    # channel tracks, bottom to top
    drops = [(0, drop) for drop in nmos.drops] + [(1, drop) for drop in pmos.drops]
    top_plate, bottom_plate = capacitor.pins["top"], capacitor.pins["bottom"]
    tracks, y = {}, CHANNEL_MARGIN
    for net in track_order(drops, ground, supply, bottom_plate, top_plate):
        width = SUPPLY_WIDTH if net in (ground, supply) else TRACK_WIDTH
        tracks[net] = (y, y + width)
        y += width + TRACK_SPACE
    pmos_base = y - TRACK_SPACE + CHANNEL_MARGIN

    def from_pmos(rect):
        return Rect(rect.x0, pmos_base - rect.y1, rect.x1, pmos_base - rect.y0)

    shapes_abs = nmos.paint + [(layer, from_pmos(rect)) for layer, rect in pmos.paint]
    devices_abs, counts = [], {}
    for row, base, sign in ((nmos, 0, 1), (pmos, pmos_base, -1)):
        for unit, shape, x, v in row.placed:
            index = counts[unit.device] = counts.get(unit.device, -1) + 1
            devices_abs.append((f"{unit.device}_{index}", unit.spec, (x, base + sign * v), shape.fixed))

    # metal-3 drops onto the tracks
    reach = {net: [] for net in tracks}
    for row, drop in drops:
        middle = sum(tracks[drop.net]) // 2
        if row == 0:
            rect = Rect(drop.x - HALF, drop.start, drop.x + HALF, middle + HALF)
        else:
            rect = Rect(drop.x - HALF, middle - HALF, drop.x + HALF, pmos_base - drop.start)
        shapes_abs += [("metal3", rect), ("via2", square(drop.x, middle, VIA2))]
        reach[drop.net].append(drop.x)

    # Cc beside the channel, its bottom plate reached in metal 3 and its top plate in metal 4.
    # The generator joins the plates of a column of capacitors only, so m of them are stacked
    # and the middle one is centred on the two tracks.
    cap = cells[cap_spec]
    middle = sorted(components(cap.rects("mimcapcontact")), key=lambda rect: rect.y0)[capacitor.m // 2]
    plate = next(rect for rect in cap.conductor("metal3") if rect.touches(middle))
    top = next(rect for rect in cap.conductor("metal4") if rect.touches(middle))
    bottom_y, top_y = sum(tracks[bottom_plate]) // 2, sum(tracks[top_plate]) // 2
    cap_left = max(nmos.cursor, pmos.cursor) + CAP_GAP
    origin = (cap_left - plate.x0, (bottom_y + top_y) // 2 - (middle.y0 + middle.y1) // 2)
    plate, top, cap_outline = (rect.shifted(*origin) for rect in (plate, top, cap.extent()))
    if not all(top.y0 + CAP_STUB <= y <= top.y1 - CAP_STUB for y in (bottom_y, top_y)):
        raise LayoutError(f"{CAPACITOR} is too small to reach its two channel tracks")
    bottom_via = cap_left - 200
    top_via = bottom_via - 300
    shapes_abs += [
        ("metal3", Rect(bottom_via - CAP_STUB, bottom_y - CAP_STUB, plate.x0 + 2 * CAP_STUB, bottom_y + CAP_STUB)),
        ("via2", square(bottom_via, bottom_y, VIA2)),
        ("metal3", Rect(top_via - CAP_STUB, top_y - CAP_STUB, top_via + CAP_STUB, top_y + CAP_STUB)),
        ("via2", square(top_via, top_y, VIA2)),
        ("via3", square(top_via, top_y, VIA3)),
        ("metal4", Rect(top_via - CAP_STUB, top_y - CAP_STUB, top.x0 + 2 * CAP_STUB, top_y + CAP_STUB)),
    ]
    reach[bottom_plate].append(bottom_via)
    reach[top_plate].append(top_via)
    devices_abs.append((f"{CAPACITOR}_0", cap_spec, origin, cap.fixed_bbox() or cap.extent()))

    # tracks, the ports carried to the left edge
    for net, (low, high) in tracks.items():
        left = 0 if net in design.ports else min(reach[net]) - HALF - 20
        shapes_abs.append(("metal2", Rect(left, low, max(reach[net]) + HALF + 20, high)))

    # the cell's origin at its lower left corner
    outline = bounding([rect for _, rect in shapes_abs] + [cap_outline] +
                       [shape.extent.shifted(x, v) for _, shape, x, v in nmos.placed] +
                       [from_pmos(shape.extent.shifted(x, v)) for _, shape, x, v in pmos.placed])
    dx, dy = -outline.x0, -outline.y0
    script = Script(design.cell, design.source)
    for layer, rect in shapes_abs:
        script.paint(layer, rect.shifted(dx, dy))
    for instance, spec, (x, y), fixed in devices_abs:
        script.place(instance, spec, (x + dx, y + dy), fixed)
    uses = {supply: "power", ground: "ground"}
    directions = {supply: "inout", ground: "inout", bottom_plate: "output"}
    for index, port in enumerate(design.ports, start=1):
        low, high = tracks[port]
        script.label(port, "metal2", Rect(dx, low + dy, dx + 2 * HALF, high + dy), index,
                     directions.get(port, "input"), uses.get(port, "signal"))
    return Layout(script, microns(outline.width), microns(outline.height))


def write(design_path=DESIGN, out="build/layout", kit="sky130"):
    """Write OUT/CELL.tcl and run it in Magic to OUT/../gds/CELL.gds; return (tcl, gds, layout)."""
    design = load_design(design_path)
    out = Path(out).resolve()
    gds = out.parent / "gds" / f"{design.cell}.gds"
    mag = out.parent / "mag"
    for folder in (out, gds.parent, mag):
        folder.mkdir(parents=True, exist_ok=True)
    layout = plan(design, kit)
    tcl = out / f"{design.cell}.tcl"
    tcl.write_text(layout.script.text(gds))
    gds.unlink(missing_ok=True)

    # a fresh folder, so Magic can't load a stale cell of an earlier run
    with tempfile.TemporaryDirectory(prefix="islora-layout-") as folder:
        run(tcl, folder, kit)
        check_placement(layout.script, read_mag(Path(folder, f"{design.cell}.mag")))
        for path in Path(folder).glob("*.mag"):
            shutil.copy(path, mag / path.name)
    labels = {label.text for label in gds_labels(gds) if label.structure == design.cell}
    missing = [port for port in design.ports if port not in labels]
    if missing:
        raise LayoutError(f"{gds} has no label for {', '.join(missing)}")
    return tcl, gds, layout


def check_placement(script, top):
    """Every device must land where the router expects it."""
    placed = {use["instance"]: use.get("transform") for use in top.uses}
    for instance, _, _, origin in script.devices:
        transform = placed.get(instance)
        if transform is None or transform[:2] != (1, 0) or (transform[2], transform[5]) != tuple(origin):
            raise LayoutError(f"Magic placed {instance} at {transform}, not at {origin}")


def main(args):
    tcl, gds, layout = write(DESIGN, args.out)
    print(f"wrote {tcl} and {gds}: {layout.width_um:.2f} x {layout.height_um:.2f} um, "
          f"{layout.width_um * layout.height_um:.0f} um2")
    return 0
