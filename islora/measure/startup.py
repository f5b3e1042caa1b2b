"""Post script of the startup bench: X - Y of the CCII after a supply ramp and while VIN is swept down, up and down.

The deck trims the block at full supply, then runs two transients that ramp VDD, IBIAS and the VDD/2 references from
0. The first, at code 0, ends at the end of the ramp. The second, at code 4095, goes on in the same run: VIN moves
from VCM to VCM - 0.6 V, up to VCM + 0.6 V and back down to VCM - 0.6 V, slowly against the X loop, with a hold at
each end. A second, latched operating point of the X loop shows as X away from Y after a ramp or in one direction.

The sweep is a transient and not a DC sweep, because ngspice's DC sweep does not carry this circuit from one point to
the next: every point of it fell back to a fresh operating point with gmin stepping, so the two directions were the
same computation and each point could land on a non-physical root of the resistor model (CS/DN study, "The startup
sweep"). In a transient each time point starts from the one before, as the circuit does.

The post script also holds every written net inside the supply (post.outside_supply): the nets on a
res_xhigh_po whose only other connection is a transistor's source are the ones where the kit's resistor model has
non-physical roots, kilovolts away, and a run that reaches one is void. The nets between a resistor and a capacitor
had such roots too until their resistors became res_high_po, and they stay guarded.
"""

import math
import sys
from pathlib import Path

from . import post, trim

RAMP_S = 20e-6
# The X loop's poles are above 20 MHz, so 20 us after the ramp also leaves time for its bias lines, which start
# from 0 with IBIAS. VOUT needs several RF C (30 us) more, but X - Y hardly depends on it.
SETTLE_S = 20e-6
RAMP_STOP_S = RAMP_S + SETTLE_S
# The largest time step. 0.5 us read the same to 0.01 mV as 50 ns in a first version of the sweep. With res_xhigh_po
# in the compensation networks, steps this long met a non-physical root of its model (CS/DN study, "The resistor
# model's root in a transient"), which read() catches; 1 us fell on it at tt in the X loop, 0.5 us in the op-amp.
STEP_S = 0.5e-6
RAMP_CODES = (0, 4095)
SWEEP_CODE = 4095
SWING_V = 0.6
# VIN - VCM of the sweep source against time, in the code-4095 run: 0.6 V in 25 us is 24 V/ms, and the X loop's
# own lag at 20 MHz turns that into under 0.2 mV.
SWEEP = ((0.0, 0.0), (40e-6, 0.0), (65e-6, -SWING_V), (70e-6, -SWING_V), (95e-6, 0.0), (120e-6, SWING_V),
         (125e-6, SWING_V), (150e-6, 0.0), (175e-6, -SWING_V), (180e-6, -SWING_V))
SWEEP_STOP_S = SWEEP[-1][0]
SWEEP_SOURCE = "vsweep"
# where each reading is taken in the code-4095 run, and the VIN - VCM that the sweep source holds there
READINGS = (("ramp_code4095", RAMP_STOP_S, 0.0), ("low_up", 70e-6, -SWING_V), ("vcm_up", 95e-6, 0.0),
            ("high_up", 120e-6, SWING_V), ("high_down", 125e-6, SWING_V), ("vcm_down", 150e-6, 0.0),
            ("low_down", 180e-6, -SWING_V))
PEAKS = ("low_up", "high_up", "high_down", "low_down")
# a time point this close to a reading's time is taken as it; the PWL corners are break points of the run
TIME_TOLERANCE_S = 1e-12
OFFSET_TOLERANCE_V = 1e-6

PROBE = "v(xdut.x)"
# nets on a resistor with no other DC path but a capacitor or a source: the damping and compensation nodes of the
# X loop, the op-amp's Rc node, and the sources of the X stage and the P reference
GUARDED = ("v(xdut.xcsdn.xd)", "v(xdut.xcsdn.ez)", "v(xdut.xcsdn.sxn)", "v(xdut.xcsdn.sxp)", "v(xdut.xcsdn.spref)",
           "v(xdut.xopamp.nc)")
HEADER = ("time", PROBE, "v(vcm)", "v(vin)", "v(vin_source)", "v(vdd)") + GUARDED
NODES = (PROBE, "v(vcm)", "v(vin)") + GUARDED


class StartupError(RuntimeError):
    pass


def run_file(code):
    return f"startup_code{code}.txt"


def sweep_wave():
    """The sweep source's transient value, a PWL of VIN - VCM."""
    return "pwl(" + " ".join(f"{time * 1e6:g}u {value:g}" for time, value in SWEEP) + ")"


def control():
    """The deck's .control block: the trim search, then the two transients."""
    step = f"{STEP_S * 1e6:g}u"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "", *trim.search(), ""]
    columns = " ".join(HEADER[1:])
    lines += ["* the supply ramp at code 0", f"alterparam code = {RAMP_CODES[0]}", "reset",
              f"tran {step} {RAMP_STOP_S * 1e6:g}u", f"wrdata {run_file(RAMP_CODES[0])} {columns}", ""]
    lines += [f"* the supply ramp at code {SWEEP_CODE}, then VIN down, up and down again in the same run",
              f"alterparam code = {SWEEP_CODE}", "reset", f"tran {step} {SWEEP_STOP_S * 1e6:g}u",
              f"wrdata {run_file(SWEEP_CODE)} {columns}"]
    return "\n".join(lines + [".endc"])


def read(path):
    """Rows of numbers of a wrdata file of this bench, with time rising from 0 and every net inside the supply."""
    path = Path(path)
    lines = post.wrdata_lines(path, StartupError)

    names = [word.lower() for word in lines[0]]
    if names != list(HEADER):
        raise StartupError(f"{path}: the header reads {' '.join(lines[0])}, but the deck writes {' '.join(HEADER)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(HEADER):
            raise StartupError(f"{path} line {number}: {len(words)} columns where the header has {len(HEADER)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StartupError(f"{path} line {number}: not a row of numbers: {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise StartupError(f"{path} line {number}: a value is not finite")
        rows.append(dict(zip(HEADER, values)))
    if len(rows) < 2:
        shown = "1 row" if len(rows) == 1 else f"{len(rows)} rows"
        raise StartupError(f"{path} holds {shown} of numbers, where the deck writes a whole run")

    times = [row["time"] for row in rows]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StartupError(f"{path}: the time does not rise from 0")
    for row in rows:
        for node in NODES:
            reason = post.outside_supply(node, row[node], row["v(vdd)"], f" at {row['time']:g} s")
            if reason:
                raise StartupError(f"{path}: {reason}, so the run fell on a {post.VOID} and is void")
    return rows


def at(path, rows, time, offset):
    """X - Y in volts at a time point of the run, where the sweep source must hold offset."""
    row = min(rows, key=lambda row: abs(row["time"] - time))
    if abs(row["time"] - time) > TIME_TOLERANCE_S:
        raise StartupError(f"{path}: no time point at {time:g} s (the nearest is at {row['time']:g} s)")
    held = row["v(vin)"] - row["v(vin_source)"]
    if abs(held - offset) > OFFSET_TOLERANCE_V:
        raise StartupError(f"{path}: VIN - VCM reads {held:g} V at {time:g} s, where the sweep holds {offset:g} V")
    return row[PROBE] - row["v(vcm)"]


def readings(folder):
    """X - Y in volts at every reading, by name."""
    values = {}
    for code in RAMP_CODES:
        path = Path(folder) / run_file(code)
        rows = read(path)
        stop = RAMP_STOP_S if code != SWEEP_CODE else SWEEP_STOP_S
        if not math.isclose(rows[-1]["time"], stop, rel_tol=1e-9):
            raise StartupError(f"{path}: the run ends at {rows[-1]['time']:g} s, not at {stop:g} s")
        if code != SWEEP_CODE:
            values[f"ramp_code{code}"] = at(path, rows, RAMP_STOP_S, 0.0)
        else:
            values.update((name, at(path, rows, time, offset)) for name, time, offset in READINGS)
    return values


def figures_of(values, trim_code):
    """The readings in mV and the judged figures, from X - Y in volts by reading."""
    names = [f"ramp_code{code}" for code in RAMP_CODES] + ["vcm_up", "vcm_down"]
    steady = [(f"x_minus_y_mv_{name}", values[name] * 1e3) for name in names]
    peaks = [(f"x_minus_y_mv_{name}", values[name] * 1e3) for name in PEAKS]
    for name, value in steady + peaks:
        if not math.isfinite(value):
            raise StartupError(f"{name} is {value:g}")
    return steady + peaks + [("trim_code", trim_code),
                             ("x_error_mv", max(abs(value) for _, value in steady)),
                             ("x_error_peak_mv", max(abs(value) for _, value in peaks))]


def figures(folder):
    trim_code = trim.read_code(folder)
    return figures_of(readings(folder), trim_code)


def main(argv=None):
    return post.main("startup", figures, (StartupError, trim.TrimError), argv)


if __name__ == "__main__":
    sys.exit(main())
