"""Post script of the carry bench: DNL at the carries and the output offset over every code.

The bench holds one isl_integrator, runs the trim search, and then steps its code with alterparam and reset, so every
code sees the same mismatch sample and the same trim code. Each code gets an AC run at 100 Hz, from which we take the
gain G = |vout/vin|, and the deck's .option keepopinfo keeps that run's own operating point as a plot of its own, from
which we take VOUT - VCM. So the gain and the offset of a code come from one operating point, and each code costs one
fresh operating point rather than two. DNL at c/c+1 is (G(c+1) - G(c)) / (G(4095)/4095) - 1. The operating points are
then taken once more at the centre trim code for the untrimmed offset.
"""

import math
import re
import sys
from pathlib import Path

from . import post, trim

FULL_SCALE = 4095
LOCKED_PAIRS = ((63, 64), (127, 128), (255, 256), (511, 512), (1023, 1024), (2047, 2048))
HIGH_PAIRS = ((3839, 3840), (3840, 3841), (4094, 4095))
CODES = tuple(sorted({code for pair in LOCKED_PAIRS + HIGH_PAIRS for code in pair} | {FULL_SCALE}))
GAIN_HZ = 100.0

AC_HEADER = ("frequency", "v(vout)", "v(vout)", "v(vin)", "v(vin)")
# Nets an operating point must hold inside the supply (post.outside_supply): VOUT, and the sources of the X
# stage, the P reference and every unit's copies, each on a res_xhigh_po. A fresh operating point can land on a
# non-physical root of the kit's resistor model, with a source node kilovolts away or VOUT past the supply
# (CS/DN study, "The benches on the integrator"), and a run that does is void.
GUARDED = ("v(vout)", "v(xdut.xcsdn.sxn)", "v(xdut.xcsdn.sxp)", "v(xdut.xcsdn.spref)",
           *(f"v(xdut.xcsdn.s{side}{unit})" for unit in range(16) for side in "np"))
# an operating point has no sweep, so ngspice writes one of its vectors as the scale, whichever comes first
OPERATING_POINT_HEADER = (None, "v(vdd)", "v(vcm)") + GUARDED


class CarryError(RuntimeError):
    pass


def gain_file(code):
    return f"carry_code{code}.txt"


def operating_point_file(code, trimmed=True):
    return f"carry_op{code}.txt" if trimmed else f"carry_untrimmed_op{code}.txt"


def plot_file(code):
    return f"carry_op{code}_plot.txt"


# the name ngspice gives the plot that .option keepopinfo keeps beside an AC run
AC_OPERATING_POINT = "AC Operating Point"


def control():
    """The deck's .control block: the trim search, every code with the found trim code, then at the centre code."""
    sweep = f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}"
    written = " ".join(OPERATING_POINT_HEADER[1:])
    lines = ["* every AC run keeps its own operating point as the plot before it", ".option keepopinfo",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "", *trim.search(), "",
             "* codes with the trim: the gain from the AC run, then the offset from its operating point"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", sweep, f"wrdata {gain_file(code)} v(vout) v(vin)",
                  "setplot previous", f"echo $curplotname > {plot_file(code)}",
                  f"wrdata {operating_point_file(code)} {written}", ""]
    lines += ["* codes at the centre trim code", f"alterparam trim = {trim.CENTRE}"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", "op",
                  f"wrdata {operating_point_file(code, trimmed=False)} {written}", ""]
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


def offset(folder, code, trimmed=True):
    """V(VOUT) - V(VCM) at one code, in volts."""
    path = Path(folder) / operating_point_file(code, trimmed)
    if not path.is_file():
        state = "with the trim" if trimmed else "at the centre trim code"
        raise CarryError(f"{path} is missing, so there is no operating point at code {code} {state}")
    if trimmed:
        plot = Path(folder) / plot_file(code)
        if not plot.is_file():
            raise CarryError(f"{plot} is missing, so the plot that {path.name} was written from is not known")
        name = plot.read_text().strip()
        if name != AC_OPERATING_POINT:
            raise CarryError(f"{path.name} was written from the plot '{name}', not from the AC run's operating point "
                             f"('{AC_OPERATING_POINT}')")
    _, vdd, vcm, *guarded = read(path, OPERATING_POINT_HEADER)
    for net, value in zip(GUARDED, guarded):
        reason = post.outside_supply(net, value, vdd)
        if reason:
            raise CarryError(f"{path}: {reason}, so the operating point at code {code} fell on a {post.VOID} and the "
                             "run is void")
    return guarded[0] - vcm


def dnl(gains, pair):
    low, high = pair
    return (gains[high] - gains[low]) / (gains[FULL_SCALE] / FULL_SCALE) - 1


def require_every_code(values, what):
    for code in CODES:
        if code not in values:
            raise CarryError(f"the {what} at code {code} is missing")
        if not math.isfinite(values[code]):
            raise CarryError(f"the {what} at code {code} is {values[code]:g}")


def figures_of(gains, offsets, untrimmed, trim_code):
    """Per-code figures, per-pair DNL and the judged figures, from G and VOUT - VCM (volts) per code."""
    require_every_code(gains, "gain")
    for code in CODES:
        if gains[code] <= 0:
            raise CarryError(f"the gain at code {code} is {gains[code]:g}, where it must be positive and finite")
    require_every_code(offsets, "offset with the trim")
    require_every_code(untrimmed, "offset at the centre trim code")

    steps = {pair: dnl(gains, pair) for pair in LOCKED_PAIRS + HIGH_PAIRS}
    worst = max(CODES, key=lambda code: abs(offsets[code]))
    lines = [(f"gain_code{code}", gains[code]) for code in CODES]
    lines += [(f"offset_mv_code{code}", offsets[code] * 1e3) for code in CODES]
    lines += [(f"dnl_lsb_{low}_{high}", value) for (low, high), value in steps.items()]
    lines += [("trim_code", trim_code),
              ("dnl_min_lsb", min(steps[pair] for pair in LOCKED_PAIRS)),
              ("dnl_high_min_lsb", min(steps[pair] for pair in HIGH_PAIRS)),
              ("vout_offset_code", worst),
              ("vout_offset_mv", abs(offsets[worst]) * 1e3),
              ("vout_offset_untrimmed_mv", max(abs(untrimmed[code]) for code in CODES) * 1e3)]
    return lines


def figures(folder):
    trim_code = trim.read_code(folder)
    gains = {code: gain(folder, code) for code in CODES}
    offsets = {code: offset(folder, code) for code in CODES}
    untrimmed = {code: offset(folder, code, trimmed=False) for code in CODES}
    return figures_of(gains, offsets, untrimmed, trim_code)


def main(argv=None):
    return post.main("carry", figures, (CarryError, trim.TrimError), argv)


if __name__ == "__main__":
    sys.exit(main())
