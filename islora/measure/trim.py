"""The power-up of isl_integrator's benches and the datasheet's trim search, as control-script fragments.

The startup bench and the nodeset's settle run start the block in a transient from the zero state (uic), in which
VDD, IBIAS, VCM, DUMP, LREF and VIN ramp from 0, so ngspice solves no operating point from nothing. The carry benches
start the search from an operating point of the powered block instead (search). Each digital input is VDD times a
level source that the control block sets with alter, so the code, CAL and the first trial's trim bits rise with the supply
and no input changes at the end of the ramp. The trim search runs in the same transient: TRIM[5:0] by successive
approximation at code 4095 with VIN at VCM and CAL high, from bit 5 down, each trial held for the 150 us that the
datasheet allows and kept while CMP reads low. The found code stays on the trim level sources.
"""

import re
from pathlib import Path

from . import integrator, post

BITS = 6
CENTRE = 1 << (BITS - 1)
LARGEST = (1 << BITS) - 1
SEARCH_CODE = 4095
CODE_BITS = 12
FILE = "trim_code.txt"
LABEL = "trim_code"
WAVE_FILE = "trim_search.txt"

RAMP_S = 20e-6
# the X loop and the bias lines settle within 20 us of the ramp; the first trial runs from t = 0 and is this much longer
SETTLE_S = 20e-6
TRIAL_S = 150e-6
SEARCH_START_S = RAMP_S + SETTLE_S
SEARCH_END_S = SEARCH_START_S + BITS * TRIAL_S
# VOUT settles in five RF C after the last trial
SETTLED_S = SEARCH_END_S + TRIAL_S
# a search from the powered block starts its first trial here, after the operating point at code 0
POWERED_START_S = 1e-6
# The largest time step. 0.5 us and 2 us gave the same trim search to 0.01 mV at tt; 5 us and 10 us ran off to a
# rail after a trim bit changed.
STEP_S = 1e-6

# A digital input changes where the deck's Vevents source has a break point and a second one EVENT_GAP_S after it,
# so ngspice takes its first step after the change at a tenth of the gap.
EVENT_GAP_S = 10e-9

PROBE = integrator.PROBE


class TrimError(RuntimeError):
    pass


def microseconds(seconds):
    return f"{seconds * 1e6:g}u"


def trial_ends():
    """Times at which the trials are read, from bit 5 down."""
    return [SEARCH_START_S + TRIAL_S * (index + 1) for index in range(BITS)]


def event_times():
    """Times at which the control block changes a digital input: the start of a search from the powered block and
    the end of every trial."""
    return [POWERED_START_S, *trial_ends()]


def events_wave():
    """The Vevents source's transient value, a PWL at 0 with a break point at each event and EVENT_GAP_S after it."""
    corners = ["0 0"] + [f"{microseconds(time)} 0 {(time + EVENT_GAP_S) * 1e6:.6g}u 0" for time in event_times()]
    return f"pwl({' '.join(corners)})"


def levels(sources, value):
    """alter lines that put level sources (prefix, bits) at the bits of value, 1 or 0."""
    prefix, count = sources
    return [f"alter {prefix}{bit} dc = {value >> bit & 1}" for bit in range(count)]


def set_code(code):
    return levels(("vd", CODE_BITS), code)


def set_trim(trim_code):
    return levels(("vtrim", BITS), trim_code)


def set_cal(high):
    return [f"alter vcal dc = {1 if high else 0}"]


def power_up(stop_s, code, trim_code, cal=False, first_stop_s=None):
    """Lines that set the inputs and start a transient from 0 to stop_s, held at first_stop_s where given.

    Every source is at 0 at t = 0, so the state there is every node at 0, and the transient starts from it with uic
    and solves no operating point. Solved, that state went to gmin stepping in 29 of 30 samples at ss_hot even with a
    junction gmin of 1e-10 S, and one sample landed on a solution with VOUT at -1.03 V over a supply at 0 V. With the
    CS/DN's source resistors of res_xhigh_po, uic had put VOUT at 0.51 V in the first step; with res_high_po the
    largest net in the first steps is under 1 uV outside the supply.
    """
    if stop_s <= RAMP_S:
        raise ValueError(f"a transient must run past the ramp ({RAMP_S:g} s), not stop at {stop_s:g} s")
    hold = [f"stop when time > {microseconds(first_stop_s)}"] if first_stop_s else []
    return [*set_code(code), *set_trim(trim_code), *set_cal(cal), *hold,
            f"tran {microseconds(STEP_S)} {microseconds(stop_s)} uic"]


def search(stop_s=SEARCH_END_S + STEP_S, powered=False):
    """Lines of the trim search in a transient, for a deck whose level sources are vd0 to vd11, vtrim0 to vtrim5
    and vcal, with CMP on v(cmp) and the supply on v(vdd).

    From zero, the block powers up with the code, CAL and bit 5 already set. A powered search is for a deck whose
    sources hold their full values and which includes the corner's nodeset: the transient starts from the operating
    point at code 0, where VOUT sits near VCM whatever the mismatch, and the code and CAL are set at
    POWERED_START_S. The operating point at t = 0 of a deck with sources at 0 and a nodeset of the powered state
    went to gmin stepping at ss_hot_fastrc.

    The transient is left stopped after the last trial, at SEARCH_END_S, with CAL low again; `resume` runs it on to
    stop_s. The search state lives in shell variables, because a vector made with let belongs to the plot that was
    current and can't be read once a later analysis makes another.
    """
    if stop_s <= SEARCH_END_S:
        raise ValueError(f"the transient must run past the last trial ({SEARCH_END_S:g} s), not stop at {stop_s:g} s")
    ends = trial_ends()
    if powered:
        lines = ["* the trim search from the operating point at code 0", *set_code(0), *set_trim(CENTRE),
                 *set_cal(False), f"stop when time > {microseconds(POWERED_START_S)}",
                 f"tran {microseconds(STEP_S)} {microseconds(stop_s)}", "delete all", *set_code(SEARCH_CODE),
                 *set_cal(True), f"stop when time > {microseconds(ends[0])}", "resume"]
    else:
        lines = ["* power-up, then the trim search in the same transient, bit 5 set from the start",
                 *power_up(stop_s, SEARCH_CODE, CENTRE, cal=True, first_stop_s=ends[0])]
    lines.append("set trim_found = 0")
    for index, (bit, end) in enumerate(zip(reversed(range(BITS)), ends)):
        if index:
            lines += [f"alter vtrim{bit} dc = 1", f"stop when time > {microseconds(end)}", "resume"]
        lines += ["delete all", "let cmp_now = v(cmp)[length(v(cmp)) - 1]", "let vdd_now = v(vdd)[length(v(vdd)) - 1]",
                  "if cmp_now < vdd_now / 2", f"  let trim_sum = $trim_found + {1 << bit}",
                  "  set trim_found = $&trim_sum", "else", f"  alter vtrim{bit} dc = 0", "end"]
    return lines + [*set_cal(False), f"echo {LABEL} $trim_found > {FILE}"]


def read_code(folder):
    """The trim code that the fragment wrote into the run folder."""
    path = Path(folder) / FILE
    if not path.is_file():
        raise TrimError(f"{path} is missing, so the trim search did not finish")
    text = path.read_text().strip()
    found = re.fullmatch(rf"{LABEL} (-?\d+)", text)
    if not found:
        raise TrimError(f"{path} reads {text!r}, where the trim search writes '{LABEL} N'")
    code = int(found[1])
    if not 0 <= code <= LARGEST:
        raise TrimError(f"{path}: the trim code {code} is outside 0 to {LARGEST}")
    return code


def wave_columns(guarded):
    """The columns that a bench writes of its power-up and trim transient, after the time."""
    return ("v(vdd)", "v(vcm)", "v(cmp)", PROBE, *guarded)


def point_after(rows, end):
    """The first time point after end, where the transient stopped, or None unless it lies within a step of end."""
    row = next((row for row in rows if row["time"] > end), None)
    return row if row is not None and row["time"] <= end + STEP_S * (1 + 1e-9) else None


def first_trial_offset(rows):
    """VOUT - VCM at the end of the first trial, where the block has held code 4095 at the centre trim code for the
    whole trial: the untrimmed offset. CAL only enables the comparator, whose input draws no current."""
    end = trial_ends()[0]
    row = point_after(rows, end)
    if row is None:
        raise TrimError(f"the trim wave has no time point within {STEP_S:g} s after the first trial ends at {end:g} s")
    return row["v(vout)"] - row["v(vcm)"]


def check_wave(folder, guarded, trim_code, x_limit_v):
    """The power-up and trim transient of a run: every guarded net inside the supply at every time point, X within
    x_limit_v of VCM at the end of every trial, and CMP at the trial ends giving the code that the search kept."""
    path = Path(folder) / WAVE_FILE
    header = ("time",) + wave_columns(guarded)
    rows = post.guarded_table(path, header, guarded, STEP_S, TrimError)

    found = 0
    for bit, end in zip(reversed(range(BITS)), trial_ends()):
        row = point_after(rows, end)
        if row is None:
            raise TrimError(f"{path} has no time point within {STEP_S:g} s after the trial of bit {bit} ends at "
                            f"{end:g} s")
        error = row[PROBE] - row["v(vcm)"]
        if not abs(error) < x_limit_v:
            raise TrimError(f"{path}: X - VCM reads {error * 1e3:.4g} mV at the end of the trial of bit {bit}, where "
                            f"{x_limit_v * 1e3:g} mV is the limit, so the run is void")
        if row["v(cmp)"] < row["v(vdd)"] / 2:
            found |= 1 << bit
    if found != trim_code:
        raise TrimError(f"{path}: CMP at the ends of the trials gives the trim code {found}, but the search wrote "
                        f"{trim_code}")
    return rows
