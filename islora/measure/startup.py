"""Post script of the startup bench: X - Y of the CCII after a supply ramp, and while VIN is swept down, up and down.

Each run of the deck is one transient from the zero state (uic) in which VDD, IBIAS, VCM, DUMP, LREF and VIN ramp
together, so no operating point is solved and there is no nodeset. The first transient ramps at code 0
and ends 20 us after the ramp. The second ramps at code 4095; at a corner with nominal devices it goes on with the
trim search and then moves VIN slowly from VCM to VCM - 0.6 V, up to VCM + 0.6 V and back down, with a hold at each
end, while a mismatch sample (deck parameter sweep = 0) ends it after the ramp as well. A second, latched operating
point of the X loop shows as X away from Y after a ramp or in one direction of the sweep.

The post script also holds the guarded nets inside the supply at every time point (post.outside_supply), where the
kit's resistor model has non-physical roots, and a run that reaches one is void.
"""

import math
import sys
from pathlib import Path

from . import integrator, post, solve, trim

RAMP_S = trim.RAMP_S
RAMP_STOP_S = trim.SEARCH_START_S
STEP_S = trim.STEP_S
RAMP_CODES = (0, 4095)
SWEEP_CODE = 4095
SWING_V = 0.6
# VIN - VCM of the sweep source against time, from t = 0 and after the trim search and 150 us with CAL low: 0.6 V
# in 25 us is 24 V/ms, and the X loop's own lag at 20 MHz turns that into under 0.2 mV.
SWEEP_START_S = trim.SETTLED_S
SWEEP = ((0.0, 0.0), *((SWEEP_START_S + time, value) for time, value in (
    (0.0, 0.0), (25e-6, -SWING_V), (30e-6, -SWING_V), (55e-6, 0.0), (80e-6, SWING_V), (85e-6, SWING_V),
    (110e-6, 0.0), (135e-6, -SWING_V), (140e-6, -SWING_V))))
SWEEP_STOP_S = SWEEP[-1][0]
SWEEP_SOURCE = "vsweep"
# where each reading is taken in the code-4095 run, and the VIN - VCM that the sweep source holds there
READINGS = (("low_up", SWEEP[3][0], -SWING_V), ("vcm_up", SWEEP[4][0], 0.0), ("high_up", SWEEP[5][0], SWING_V),
            ("high_down", SWEEP[6][0], SWING_V), ("vcm_down", SWEEP[7][0], 0.0), ("low_down", SWEEP[9][0], -SWING_V))
PEAKS = ("low_up", "high_up", "high_down", "low_down")
# a time point this close to a reading's time is taken as it; the PWL corners are break points of the run
TIME_TOLERANCE_S = 1e-12
OFFSET_TOLERANCE_V = 1e-6

PROBE = trim.PROBE
GUARDED = integrator.guarded()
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
    """The deck's .control block: the ramp at code 0, then the ramp at code 4095 with the search and the sweep
    where the deck's sweep parameter is 1."""
    columns = " ".join(HEADER[1:])
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "",
             "* the supply ramp at code 0", *trim.power_up(RAMP_STOP_S, 0, trim.CENTRE),
             *solve.marker("ramp_code0", "tran"), f"wrdata {run_file(0)} {columns}", "",
             f"* the supply ramp at code {SWEEP_CODE}, then the trim search and VIN down, up and down in the same run",
             "if sweep > 0", *("  " + line for line in trim.search(SWEEP_STOP_S)), "  resume", "else",
             *("  " + line for line in trim.power_up(RAMP_STOP_S, SWEEP_CODE, trim.CENTRE)), "end",
             *solve.marker(f"ramp_code{SWEEP_CODE}", "tran"), f"wrdata {run_file(SWEEP_CODE)} {columns}"]
    return "\n".join(lines + [".endc"])


def read(path):
    """Rows of numbers of a wrdata file of this bench, with time rising from 0 and every net inside the supply."""
    return post.guarded_table(Path(path), HEADER, NODES, STEP_S, StartupError)


def at(path, rows, time, offset, exact=True):
    """X - Y in volts at a time of the run, where the sweep source must hold offset; between the two time points
    around it where exact is False."""
    row = min(rows, key=lambda row: abs(row["time"] - time))
    if abs(row["time"] - time) > TIME_TOLERANCE_S:
        if exact:
            raise StartupError(f"{path}: no time point at {time:g} s (the nearest is at {row['time']:g} s)")
        after = next((index for index, row in enumerate(rows) if row["time"] > time), None)
        if not after or rows[after]["time"] - rows[after - 1]["time"] > STEP_S * (1 + 1e-9):
            raise StartupError(f"{path}: no time points within {STEP_S:g} s around {time:g} s")
        before, later = rows[after - 1], rows[after]
        share = (time - before["time"]) / (later["time"] - before["time"])
        row = {name: before[name] + share * (later[name] - before[name]) for name in before}
    held = row["v(vin)"] - row["v(vin_source)"]
    if abs(held - offset) > OFFSET_TOLERANCE_V:
        raise StartupError(f"{path}: VIN - VCM reads {held:g} V at {time:g} s, where the sweep holds {offset:g} V")
    return row[PROBE] - row["v(vcm)"]


def readings(folder):
    """X - Y in volts at every reading, by name, and whether the code-4095 run went on with the sweep."""
    values, swept = {}, False
    for code in RAMP_CODES:
        path = Path(folder) / run_file(code)
        rows = read(path)
        end = rows[-1]["time"]
        if code == SWEEP_CODE and math.isclose(end, SWEEP_STOP_S, rel_tol=1e-9):
            swept = True
        elif not math.isclose(end, RAMP_STOP_S, rel_tol=1e-9):
            stops = f"{RAMP_STOP_S:g} s" + (f" or {SWEEP_STOP_S:g} s" if code == SWEEP_CODE else "")
            raise StartupError(f"{path}: the run ends at {end:g} s, not at {stops}")
        values[f"ramp_code{code}"] = at(path, rows, RAMP_STOP_S, 0.0, exact=not swept)
        if swept:
            values.update((name, at(path, rows, time, offset)) for name, time, offset in READINGS)
    return values, swept


def figures_of(values, trim_code=None):
    """The readings in mV and the judged figures, from X - Y in volts by reading; the sweep's readings and the trim
    code where the run had the sweep."""
    swept = trim_code is not None
    names = [f"ramp_code{code}" for code in RAMP_CODES] + (["vcm_up", "vcm_down"] if swept else [])
    steady = [(f"x_minus_y_mv_{name}", values[name] * 1e3) for name in names]
    peaks = [(f"x_minus_y_mv_{name}", values[name] * 1e3) for name in PEAKS] if swept else []
    for name, value in steady + peaks:
        if not math.isfinite(value):
            raise StartupError(f"{name} is {value:g}")
    lines = steady + peaks + [("x_error_mv", max(abs(value) for _, value in steady))]
    if swept:
        lines += [("trim_code", trim_code), ("x_error_peak_mv", max(abs(value) for _, value in peaks))]
    return lines


def figures(folder):
    counts = solve.check(folder)
    values, swept = readings(folder)
    return figures_of(values, trim.read_code(folder) if swept else None) + counts


def main(argv=None):
    return post.main("startup", figures, (StartupError, trim.TrimError, solve.SolveError), argv)


if __name__ == "__main__":
    sys.exit(main())
