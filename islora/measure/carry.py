"""Post script of the carry benches: DNL at the carries and the output offset over every code.

The bench holds one isl_integrator at full supply and runs the trim search in one transient from its operating point
at code 0, and then steps its code with alter on the code's level sources, so every code sees the same mismatch sample
and the same trim code in one load of the circuit. Each code gets an AC run at 100 Hz, from which we take the gain
G = |vout/vin|, and the deck's .option keepopinfo keeps that run's own operating point as a plot of its own, from
which we take VOUT - VCM and X - VCM. Every operating point starts from the corner's nodeset. DNL at c/c+1 is (G(c+1) - G(c)) / (G(4095)/4095) - 1.

The carry bench holds the locked carries and code 4095, with the untrimmed offset at code 4095, which is VOUT - VCM at
the end of the search's first trial (trim.first_trial_offset). An operating point at the centre trim code put VOUT on a
rail for samples with a large offset, far from the nodeset, and went to gmin stepping. The carry_high bench holds the
pairs beside the carries, which only the corners with nominal devices need.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import integrator, post, solve, trim

FULL_SCALE = 4095
LOCKED_PAIRS = ((63, 64), (127, 128), (255, 256), (511, 512), (1023, 1024), (2047, 2048))
HIGH_PAIRS = ((256, 257), (512, 513), (1024, 1025), (2048, 2049), (3839, 3840), (3840, 3841), (4094, 4095))
GAIN_HZ = 100.0
# the budget of a run in operating points: six trim trials, 21 codes and the untrimmed offset
OPERATING_POINTS_MAX = 28


@dataclass(frozen=True)
class Bench:
    name: str
    pairs: tuple
    figure: str
    untrimmed: bool

    @property
    def codes(self):
        return tuple(sorted({code for pair in self.pairs for code in pair} | {FULL_SCALE}))


CARRY = Bench("carry", LOCKED_PAIRS, "dnl_min_lsb", untrimmed=True)
HIGH = Bench("carry_high", HIGH_PAIRS, "dnl_high_min_lsb", untrimmed=False)
CODES = CARRY.codes

AC_HEADER = ("frequency", "v(vout)", "v(vout)", "v(vin)", "v(vin)")
GUARDED = integrator.guarded()
# an operating point has no sweep, so ngspice writes one of its vectors as the scale, whichever comes first
OPERATING_POINT_HEADER = (None, "v(vdd)", "v(vcm)", trim.PROBE) + GUARDED


class CarryError(RuntimeError):
    pass


def gain_file(code):
    return f"carry_code{code}.txt"


def operating_point_file(code):
    return f"carry_op{code}.txt"


def plot_file(code):
    return f"carry_op{code}_plot.txt"


# the name ngspice gives the plot that .option keepopinfo keeps beside an AC run
AC_OPERATING_POINT = "AC Operating Point"


def control(bench=CARRY):
    """The deck's .control block: the trim search, then every code with the found trim code."""
    sweep = f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}"
    written = " ".join(OPERATING_POINT_HEADER[1:])
    lines = ["* every AC run keeps its own operating point as the plot before it", ".option keepopinfo",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "", *trim.search(powered=True),
             "resume",
             *solve.marker("trim_search", "tran"), f"wrdata {trim.WAVE_FILE} {' '.join(trim.wave_columns(GUARDED))}",
             "", "* codes with the trim: the gain from the AC run, then the offsets from its operating point"]
    for code in bench.codes:
        lines += [*trim.set_code(code), sweep, *solve.marker(f"code{code}"), f"wrdata {gain_file(code)} v(vout) v(vin)",
                  "setplot previous", f"echo $curplotname > {plot_file(code)}",
                  f"wrdata {operating_point_file(code)} {written}", ""]
    return "\n".join(lines[:-1] + [".endc"])


def read(path, header):
    """The one row of numbers of a wrdata file whose header is header (None where any name may stand)."""
    path = Path(path)
    lines = post.wrdata_lines(path, CarryError)

    # a vector of another plot is written with the plot's name in front (op3.v(vout))
    names = [re.sub(r"^[a-z]+\d+\.(?=[vi]\()", "", word.lower()) for word in lines[0]]
    if len(names) != len(header) or any(want and name != want for name, want in zip(names, header)):
        shown = " ".join(want or "SCALE" for want in header)
        raise CarryError(f"{path}: the header reads {' '.join(lines[0])}, but the deck writes {shown}")
    if len(lines) != 2:
        raise CarryError(f"{path} holds {len(lines) - 1} rows of numbers, where the deck writes exactly one")

    words = lines[1]
    if len(words) != len(header):
        raise CarryError(f"{path} line 2: {len(words)} columns where the header has {len(header)}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise CarryError(f"{path} line 2: not a row of numbers: {' '.join(words)}") from None
    if not all(map(math.isfinite, values)):
        raise CarryError(f"{path} line 2: a value is not finite")
    return values


def gain(folder, code):
    """G = |vout/vin| at GAIN_HZ from the code's AC file."""
    path = Path(folder) / gain_file(code)
    frequency, *parts = read(path, AC_HEADER)
    if not math.isclose(frequency, GAIN_HZ, rel_tol=1e-9):
        raise CarryError(f"{path}: the AC run is at {frequency:g} Hz, not {GAIN_HZ:g} Hz")
    vout, vin = complex(*parts[:2]), complex(*parts[2:])
    if not vin:
        raise CarryError(f"{path}: v(vin) is 0, so the gain is undefined")
    return abs(vout / vin)


def offset(folder, code):
    """V(VOUT) - V(VCM) at one code, in volts."""
    path = Path(folder) / operating_point_file(code)
    if not path.is_file():
        raise CarryError(f"{path} is missing, so there is no operating point at code {code} with the trim")
    plot = Path(folder) / plot_file(code)
    if not plot.is_file():
        raise CarryError(f"{plot} is missing, so the plot that {path.name} was written from is not known")
    name = plot.read_text().strip()
    if name != AC_OPERATING_POINT:
        raise CarryError(f"{path.name} was written from the plot '{name}', not from the AC run's operating point "
                         f"('{AC_OPERATING_POINT}')")
    _, vdd, *values = read(path, OPERATING_POINT_HEADER)
    state = dict(zip(OPERATING_POINT_HEADER[2:], values))
    reason = integrator.broken(state, vdd, GUARDED, f" at code {code}")
    if reason:
        raise CarryError(f"{path}: {reason}, so the run is void")
    return state["v(vout)"] - state["v(vcm)"]


def dnl(gains, pair):
    low, high = pair
    return (gains[high] - gains[low]) / (gains[FULL_SCALE] / FULL_SCALE) - 1


def require_every_code(values, what, codes):
    for code in codes:
        if code not in values:
            raise CarryError(f"the {what} at code {code} is missing")
        if not math.isfinite(values[code]):
            raise CarryError(f"the {what} at code {code} is {values[code]:g}")


def figures_of(gains, offsets, untrimmed, trim_code, bench=CARRY):
    """Per-code figures, per-pair DNL and the judged figures, from G and VOUT - VCM (volts) per code; untrimmed is
    VOUT - VCM at code 4095 at the centre trim code, or None for a bench without it."""
    codes = bench.codes
    require_every_code(gains, "gain", codes)
    for code in codes:
        if gains[code] <= 0:
            raise CarryError(f"the gain at code {code} is {gains[code]:g}, where it must be positive and finite")
    require_every_code(offsets, "offset with the trim", codes)
    if bench.untrimmed and (untrimmed is None or not math.isfinite(untrimmed)):
        raise CarryError(f"the offset at code {FULL_SCALE} at the centre trim code is {untrimmed}")

    steps = {pair: dnl(gains, pair) for pair in bench.pairs}
    worst = max(codes, key=lambda code: abs(offsets[code]))
    lines = [(f"gain_code{code}", gains[code]) for code in codes]
    lines += [(f"offset_mv_code{code}", offsets[code] * 1e3) for code in codes]
    lines += [(f"dnl_lsb_{low}_{high}", value) for (low, high), value in steps.items()]
    lines += [("trim_code", trim_code), (bench.figure, min(steps.values())), ("vout_offset_code", worst),
              ("vout_offset_mv", abs(offsets[worst]) * 1e3)]
    if bench.untrimmed:
        lines.append(("vout_offset_untrimmed_mv", abs(untrimmed) * 1e3))
    return lines


def figures(folder, bench=CARRY):
    counts = solve.check(folder)
    trim_code = trim.read_code(folder)
    rows = trim.check_wave(folder, GUARDED, trim_code, integrator.X_LIMIT_V)
    gains = {code: gain(folder, code) for code in bench.codes}
    offsets = {code: offset(folder, code) for code in bench.codes}
    untrimmed = trim.first_trial_offset(rows) if bench.untrimmed else None
    return figures_of(gains, offsets, untrimmed, trim_code, bench) + counts


def main(argv=None, bench=CARRY):
    return post.main(bench.name, lambda folder: figures(folder, bench),
                     (CarryError, trim.TrimError, solve.SolveError), argv)


if __name__ == "__main__":
    sys.exit(main())
