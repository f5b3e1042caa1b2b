"""Reading the gm/ID tables and interpolating them for sizing.

A table file holds one corner of nfet_01v8 and pfet_01v8 on a grid of L, VSB, VDS and VGS,
per um of width and as magnitudes for both polarities. A lookup blends the VGS curves of one
table length linearly between the neighbouring VSB and VDS points (positive quantities as
logarithms) and then interpolates along VGS with a monotone cubic, on which the inverse
lookup by gm/ID solves. Lengths are never interpolated, because the kit models are binned in L
and across a bin edge the current moves by about 15 % and gds by up to a factor of three.
"""

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

FORMAT = 1
DEVICES = ("nfet", "pfet")
AXES = ("lengths", "vsb", "vds", "vgs")

# Per um of width (A/um, S/um, F/um), blended as logarithms
LOG_QUANTITIES = ("id_w", "gm_w", "gds_w", "gmbs_w", "cgg_w", "cgs_w", "cgd_w")
LINEAR_QUANTITIES = ("vth", "vdsat")
STORED = LOG_QUANTITIES + LINEAR_QUANTITIES
DERIVED = ("gm_id", "gm_gds", "ft", "gmbs_gm")
QUANTITIES = STORED + DERIVED

# Slack on the grid edges, so that 1.8 V written as 1.8000000001 is still inside
EDGE = 1e-9
LENGTH_TOLERANCE = 1e-6


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    """Per-width values are per um of W (A/um, S/um, F/um), ft is in Hz and voltages in V."""

    device: str
    L: float
    vgs: float
    vds: float
    vsb: float
    id_w: float
    gm_w: float
    gds_w: float
    gmbs_w: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    vth: float
    vdsat: float
    gm_id: float
    gm_gds: float
    ft: float
    gmbs_gm: float


def table_path(folder, corner):
    return Path(folder) / f"{corner}.npz"


def array_name(device, quantity):
    return f"{device}_{quantity}"


def check_arrays(arrays, where):
    """Raise TableError unless the axes and every device array form a usable table."""
    missing = [name for name in ("metadata",) + AXES if name not in arrays]
    missing += [array_name(device, quantity) for device in DEVICES for quantity in STORED
                if array_name(device, quantity) not in arrays]
    if missing:
        raise TableError(f"{where} lacks the arrays {', '.join(missing)}")

    for name in AXES:
        axis = np.asarray(arrays[name])
        if axis.ndim != 1 or axis.size < 2:
            raise TableError(f"{where}: axis {name} must be 1-D with at least two points, not shape {axis.shape}")
        if not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
            raise TableError(f"{where}: axis {name} is not strictly increasing")
    if arrays["lengths"][0] <= 0:
        raise TableError(f"{where}: lengths must be positive")

    shape = tuple(np.asarray(arrays[name]).size for name in AXES)
    for device in DEVICES:
        for quantity in STORED:
            name = array_name(device, quantity)
            values = np.asarray(arrays[name])
            if values.shape != shape:
                raise TableError(f"{where}: {name} has shape {values.shape}, the axes need {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{where}: {name} holds values that are not finite")
            if quantity in LOG_QUANTITIES and not np.all(values > 0):
                raise TableError(f"{where}: {name} holds values that are zero or negative")


def bracket(axis, value, label, unit):
    """Neighbouring indices and the weight of the upper one, or TableError off the grid."""
    low, high = float(axis[0]), float(axis[-1])
    if not (low - EDGE <= value <= high + EDGE):
        raise TableError(f"{label} = {value:g} {unit} is outside the table ({low:g} to {high:g} {unit})")
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    lower, upper = float(axis[index]), float(axis[index + 1])
    value = min(max(value, lower), upper)
    return index, (value - lower) / (upper - lower)


class Tables:
    """One corner of the gm/ID tables, as written by `islora tables`.

    Lengths are in um and must be table lengths, voltages are magnitudes in V within the grid,
    and the per-width quantities are per um of W.
    """

    def __init__(self, path, metadata, axes, data):
        self.path = Path(path)
        self.metadata = metadata
        self.kit = metadata["kit"]
        self.corner = metadata["corner"]
        self.lengths, self.vsb, self.vds, self.vgs = axes
        self._data = data

    @classmethod
    def load(cls, folder, corner):
        path = table_path(folder, corner)
        if not path.is_file():
            raise TableError(f"there is no {corner} table at {path}; run `islora tables --corners {corner}` first")

        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a readable table file ({error})") from None

        check_arrays(arrays, str(path))
        try:
            metadata = json.loads(str(arrays["metadata"]))
            missing = {"format", "kit", "corner", "devices"} - set(metadata)
        except (ValueError, TypeError) as error:
            raise TableError(f"{path} has unreadable metadata ({error})") from None
        if missing:
            raise TableError(f"{path} metadata lacks {', '.join(sorted(missing))}")
        if metadata["corner"] != corner:
            raise TableError(f"{path} holds corner {metadata['corner']!r}, not {corner!r}")
        if metadata["format"] != FORMAT:
            raise TableError(f"{path} is in table format {metadata['format']!r}; this Islora reads format {FORMAT}")

        axes = tuple(np.array(arrays[name], dtype=float) for name in AXES)
        for axis in axes:
            axis.flags.writeable = False

        # Stacked as (quantity, L, VSB, VDS, VGS), with logarithms where blending needs them
        data = {}
        for device in DEVICES:
            layers = []
            for quantity in STORED:
                values = np.asarray(arrays[array_name(device, quantity)], dtype=float)
                layers.append(np.log(values) if quantity in LOG_QUANTITIES else values)
            data[device] = np.stack(layers)
        return cls(path, metadata, axes, data)

    def lookup(self, device, quantity, L, vgs, vds, vsb=0.0):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}; the tables give {', '.join(QUANTITIES)}")
        curve = self._curve(device, L, vds, vsb)
        bracket(self.vgs, vgs, "VGS", "V")
        return getattr(self._point(curve, device, L, vgs, vds, vsb), quantity)

    def by_gm_id(self, device, gm_id, L, vds, vsb=0.0):
        """The operating point at a given gm/ID, solved for VGS.

        The short pfet has a hump of gm/ID in moderate inversion, so a value can be reached at
        more than one VGS. We take the highest such VGS, which gives the densest current and the
        smallest device.
        """
        curve = self._curve(device, L, vds, vsb)
        nodes = curve(self.vgs)
        ratio = np.exp(nodes[STORED.index("gm_w")] - nodes[STORED.index("id_w")])
        where = f"{device} at L = {L:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        if not gm_id <= ratio.max():
            raise TableError(f"gm/ID = {gm_id:g} /V is above the largest value of the {where} ({ratio.max():.3g} /V)")
        if gm_id < ratio[-1]:
            raise TableError(f"gm/ID = {gm_id:g} /V is below the smallest value of the {where} "
                             f"({ratio[-1]:.3g} /V at VGS = {self.vgs[-1]:g} V)")

        index = int(np.nonzero(ratio >= gm_id)[0][-1])
        if index == ratio.size - 1:
            vgs = float(self.vgs[index])
        else:
            def excess(voltage):
                values = curve(voltage)
                return math.exp(values[STORED.index("gm_w")] - values[STORED.index("id_w")]) - gm_id
            vgs = brentq(excess, self.vgs[index], self.vgs[index + 1], xtol=1e-7)
        return self._point(curve, device, L, vgs, vds, vsb)

    def curve(self, device, L, vds, vsb=0.0):
        """The VGS sweep of one device at a length, VDS and VSB, as the lookups interpolate it."""
        return self._curve(device, L, vds, vsb)

    def _curve(self, device, L, vds, vsb):
        if device not in self._data:
            raise TableError(f"unknown device {device!r}; the tables hold {' and '.join(DEVICES)}")
        matches = np.nonzero(np.abs(self.lengths - L) <= LENGTH_TOLERANCE * self.lengths)[0]
        if matches.size != 1:
            listed = ", ".join(f"{length:g}" for length in self.lengths)
            raise TableError(f"L = {L:g} um is not a table length; the {self.corner} table holds {listed} um")
        length = int(matches[0])
        low_vsb, upper_vsb = bracket(self.vsb, vsb, "VSB", "V")
        low_vds, upper_vds = bracket(self.vds, vds, "VDS", "V")

        # Blend the four neighbouring VGS curves
        table = self._data[device][:, length]
        blend = np.zeros((len(STORED), self.vgs.size))
        for step_vsb, weight_vsb in ((0, 1.0 - upper_vsb), (1, upper_vsb)):
            for step_vds, weight_vds in ((0, 1.0 - upper_vds), (1, upper_vds)):
                if weight_vsb * weight_vds > 0:
                    blend += weight_vsb * weight_vds * table[:, low_vsb + step_vsb, low_vds + step_vds]
        return PchipInterpolator(self.vgs, blend, axis=1)

    def _point(self, curve, device, L, vgs, vds, vsb):
        values = curve(vgs)
        stored = {quantity: float(math.exp(value) if quantity in LOG_QUANTITIES else value)
                  for quantity, value in zip(STORED, values)}
        return OperatingPoint(
            device=device, L=float(L), vgs=float(vgs), vds=float(vds), vsb=float(vsb), **stored,
            gm_id=stored["gm_w"] / stored["id_w"],
            gm_gds=stored["gm_w"] / stored["gds_w"],
            ft=stored["gm_w"] / (2 * math.pi * stored["cgg_w"]),
            gmbs_gm=stored["gmbs_w"] / stored["gm_w"],
        )
