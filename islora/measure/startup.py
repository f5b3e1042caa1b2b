"""Post script of the startup bench: X - Y of the CCII after a supply ramp and over a DC sweep of VIN.

The deck trims the block at full supply, then ramps VDD, IBIAS and the VDD/2 references from 0 at codes 0 and 4095
and reads X - Y at the end of each run. At code 4095 it then sweeps VIN from VCM - 0.6 V to VCM + 0.6 V and back
down. A second, latched operating point of the X loop shows as X away from Y after a ramp or in one sweep direction.
"""

import math
import sys
from pathlib import Path

from . import post, trim

RAMP_S = 20e-6
# The X loop's poles are above 20 MHz, so 20 us after the ramp also leaves time for its bias lines, which start
# from 0 with IBIAS. VOUT needs several RF C (30 us) more, but X - Y hardly depends on it.
SETTLE_S = 20e-6
STOP_S = RAMP_S + SETTLE_S
STEP_S = 50e-9
RAMP_CODES = (0, 4095)
SWING_V = 0.6
SWEEP_STEP_V = 0.01
SWEEP_SOURCE = "vsweep"
# a sweep point this close to a wanted VIN - VCM is taken as that point, because the sweep adds up its steps
POINT_TOLERANCE_V = 1e-6
PROBE = "v(xdut.x)"

RAMP_HEADER = ("time", PROBE, "v(vcm)")
SWEEP_HEADER = ("v-sweep", PROBE, "v(vcm)")
DIRECTIONS = ("up", "down")


class StartupError(RuntimeError):
    pass


def ramp_file(code):
    return f"startup_ramp_code{code}.txt"


def sweep_file(direction):
    return f"startup_sweep_{direction}.txt"


def control():
    """The deck's .control block: the trim search, the two ramps and the sweep in both directions."""
    transient = f"tran {STEP_S * 1e9:g}n {STOP_S * 1e6:g}u"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "", *trim.search(), ""]
    lines.append("* supply ramps")
    for code in RAMP_CODES:
        lines += [f"alterparam code = {code}", "reset", transient, f"wrdata {ramp_file(code)} {PROBE} v(vcm)", ""]
    lines.append(f"* VIN swept up and down, at code {RAMP_CODES[-1]} from the last ramp")
    for direction, (start, stop, step) in zip(DIRECTIONS, ((-SWING_V, SWING_V, SWEEP_STEP_V),
                                                           (SWING_V, -SWING_V, -SWEEP_STEP_V))):
        lines += [f"dc {SWEEP_SOURCE} {start:g} {stop:g} {step:g}", f"wrdata {sweep_file(direction)} {PROBE} v(vcm)"]
    return "\n".join(lines + [".endc"])


def read(path, header):
    """Rows of numbers of a wrdata file whose header is header, with the scale in the first column."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path} is missing; the deck writes it with wrdata")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise StartupError(f"{path} is empty")

    names = [word.lower() for word in lines[0]]
    if names != list(header):
        raise StartupError(f"{path}: the header reads {' '.join(lines[0])}, but the deck writes {' '.join(header)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise StartupError(f"{path} line {number}: {len(words)} columns where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StartupError(f"{path} line {number}: not a row of numbers: {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise StartupError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        shown = "1 row" if len(rows) == 1 else f"{len(rows)} rows"
        raise StartupError(f"{path} holds {shown} of numbers, where the deck writes a whole run")
    return rows


def ramp_end(folder, code):
    """X - Y in volts at the end of the ramp at one code."""
    path = Path(folder) / ramp_file(code)
    rows = read(path, RAMP_HEADER)
    times = [row[0] for row in rows]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StartupError(f"{path}: the time does not rise from 0")
    if not math.isclose(times[-1], STOP_S, rel_tol=1e-9):
        raise StartupError(f"{path}: the run ends at {times[-1]:g} s, not at {STOP_S:g} s")
    _, x, y = rows[-1]
    return x - y


def sweep(folder, direction):
    """X - Y in volts at VIN - VCM of -0.6 V, 0 and +0.6 V in one direction of the sweep."""
    path = Path(folder) / sweep_file(direction)
    rows = read(path, SWEEP_HEADER)
    offsets = [row[0] for row in rows]
    sign = 1 if direction == "up" else -1
    if any(sign * (later - earlier) <= 0 for earlier, later in zip(offsets, offsets[1:])):
        raise StartupError(f"{path}: VIN does not move {direction} at every step")
    for end, wanted in (("first", -sign * SWING_V), ("last", sign * SWING_V)):
        value = offsets[0] if end == "first" else offsets[-1]
        if abs(value - wanted) > POINT_TOLERANCE_V:
            raise StartupError(f"{path}: the {end} point is at VIN - VCM = {value:g} V, not {wanted:g} V")
    middle = min(rows, key=lambda row: abs(row[0]))
    if abs(middle[0]) > POINT_TOLERANCE_V:
        raise StartupError(f"{path}: no point at VIN = VCM (the nearest is at VIN - VCM = {middle[0]:g} V)")
    low, high = (rows[0], rows[-1]) if direction == "up" else (rows[-1], rows[0])
    return {place: row[1] - row[2] for place, row in (("low", low), ("vcm", middle), ("high", high))}


def figures_of(ramps, sweeps, trim_code):
    """The readings in mV and the judged figures, from X - Y in volts per ramp code and per sweep direction."""
    readings = [(f"x_minus_y_mv_ramp_code{code}", ramps[code] * 1e3) for code in RAMP_CODES]
    readings += [(f"x_minus_y_mv_vcm_{direction}", sweeps[direction]["vcm"] * 1e3) for direction in DIRECTIONS]
    peaks = [(f"x_minus_y_mv_{place}_{direction}", sweeps[direction][place] * 1e3)
             for direction in DIRECTIONS for place in ("low", "high")]
    for name, value in readings + peaks:
        if not math.isfinite(value):
            raise StartupError(f"{name} is {value:g}")
    return readings + peaks + [("trim_code", trim_code),
                               ("x_error_mv", max(abs(value) for _, value in readings)),
                               ("x_error_peak_mv", max(abs(value) for _, value in peaks))]


def figures(folder):
    trim_code = trim.read_code(folder)
    ramps = {code: ramp_end(folder, code) for code in RAMP_CODES}
    sweeps = {direction: sweep(folder, direction) for direction in DIRECTIONS}
    return figures_of(ramps, sweeps, trim_code)


def main(argv=None):
    return post.main("startup", figures, (StartupError, trim.TrimError), argv)


if __name__ == "__main__":
    sys.exit(main())
