import math
import re
from pathlib import Path

import pytest

from islora.measure import integrator, post, trim

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
GUARDED = integrator.guarded()
HEADER = ("time",) + trim.wave_columns(GUARDED)
STOP_S = trim.SEARCH_END_S + trim.STEP_S
# a coarse grid that never falls on a trial end, and one point shortly after each end
GRID_S = 3e-6
READ_AFTER_S = 0.5e-6


def seconds(word):
    return float(word[:-1]) * 1e-6 if word.endswith("u") else float(word)


def pwl_points(wave):
    words = re.fullmatch(r"pwl\((.*)\)", wave)[1].split()
    return [(seconds(time), float(value)) for time, value in zip(words[::2], words[1::2])]


# events and control lines

def test_events_wave_has_a_corner_at_each_event_and_one_gap_after():
    points = pwl_points(trim.events_wave())
    assert points[0] == (0.0, 0.0)
    assert all(value == 0 for _, value in points)
    times = [time for time, _ in points[1:]]
    expected = [time for event in trim.event_times() for time in (event, event + trim.EVENT_GAP_S)]
    assert times == pytest.approx(expected, abs=1e-13)
    assert all(later > earlier for earlier, later in zip([0.0, *times], times))


def test_trials_end_at_the_search_end():
    ends = trim.trial_ends()
    assert len(ends) == trim.BITS
    assert ends[0] == pytest.approx(trim.SEARCH_START_S + trim.TRIAL_S, abs=1e-15)
    assert ends[-1] == pytest.approx(trim.SEARCH_END_S, abs=1e-15)
    assert all(later - earlier == pytest.approx(trim.TRIAL_S, abs=1e-15) for earlier, later in zip(ends, ends[1:]))


def test_every_stop_of_the_search_is_an_event():
    stops = [seconds(line.split()[-1]) for line in trim.search() if line.startswith("stop when time > ")]
    assert stops == pytest.approx(trim.trial_ends(), abs=1e-13)
    powered = [seconds(line.split()[-1]) for line in trim.search(powered=True) if line.startswith("stop when time > ")]
    assert powered == pytest.approx(trim.event_times(), abs=1e-13)


def test_powered_search_starts_from_code_0_and_sets_the_search_code_at_its_first_event():
    lines = trim.search(powered=True)
    assert not any("gmin" in line or "uic" in line for line in lines)
    start = lines.index(f"stop when time > {trim.microseconds(trim.POWERED_START_S)}")
    assert lines[start + 1].startswith("tran ")
    before, after = levels_of(lines[:start]), levels_of(lines[start + 2:start + 2 + trim.CODE_BITS + 2])
    assert [source for source, level in before.items() if level] == ["vtrim5"]
    assert all(after[f"vd{bit}"] for bit in range(trim.CODE_BITS)) and after["vcal"]


@pytest.mark.parametrize("bench", ["carry", "carry_high", "startup"])
def test_committed_benches_carry_the_events_wave(bench):
    text = (ROOT / "benches" / f"{bench}.spice").read_text().replace("\n+ ", " ")
    found = re.search(r"(?m)^Vevents events VSS (pwl\(.*\))$", text)
    assert found, bench
    assert pwl_points(found[1]) == pwl_points(trim.events_wave())


@pytest.mark.parametrize("stop_s", [trim.SEARCH_END_S, trim.SEARCH_END_S - trim.STEP_S, trim.RAMP_S])
def test_search_refuses_a_stop_not_past_the_last_trial(stop_s):
    with pytest.raises(ValueError, match="past the last trial"):
        trim.search(stop_s)


@pytest.mark.parametrize("stop_s", [trim.SEARCH_END_S + 1e-9, trim.SEARCH_END_S + trim.STEP_S])
def test_search_just_past_the_last_trial(stop_s):
    lines = trim.search(stop_s)
    assert f"tran {trim.microseconds(trim.STEP_S)} {trim.microseconds(stop_s)} uic" in lines
    assert f"tran {trim.microseconds(trim.STEP_S)} {trim.microseconds(stop_s)}" in trim.search(stop_s, powered=True)
    assert lines[-1] == f"echo {trim.LABEL} $trim_found > {trim.FILE}"


@pytest.mark.parametrize("stop_s", [trim.RAMP_S, trim.RAMP_S - trim.STEP_S, 0.0])
def test_power_up_refuses_a_stop_at_or_before_the_ramp(stop_s):
    with pytest.raises(ValueError, match="past the ramp"):
        trim.power_up(stop_s, trim.SEARCH_CODE, trim.CENTRE)


def levels_of(lines):
    """Source by source, whether the alter lines set it high."""
    return {found[1]: found[2] != "0" for found in map(re.compile(r"alter (\w+) dc = (\S+)").fullmatch, lines) if found}


def test_power_up_just_past_the_ramp():
    lines = trim.power_up(trim.RAMP_S + trim.STEP_S, 2048, trim.CENTRE)
    assert lines[-1] == "tran 1u 21u uic"
    assert not any(line.startswith(("stop ", "option")) for line in lines)
    high = levels_of(lines)
    assert len(high) == trim.CODE_BITS + trim.BITS + 1
    assert [source for source, level in high.items() if level] == ["vd11", "vtrim5"]


def test_power_up_held_at_its_first_stop():
    lines = trim.power_up(trim.SEARCH_END_S + trim.STEP_S, trim.SEARCH_CODE, trim.CENTRE, cal=True,
                          first_stop_s=trim.trial_ends()[0])
    assert lines[-2:] == ["stop when time > 190u", "tran 1u 941u uic"]
    high = levels_of(lines)
    assert all(high[f"vd{bit}"] for bit in range(trim.CODE_BITS)) and high["vcal"]


def test_levels_put_each_bit_on_its_own_source():
    high = levels_of(trim.set_code(2048))
    assert list(high) == [f"vd{bit}" for bit in range(trim.CODE_BITS)]
    assert [source for source, level in high.items() if level] == ["vd11"]
    assert levels_of(trim.set_code(4095)) == {f"vd{bit}": True for bit in range(trim.CODE_BITS)}
    assert levels_of(trim.set_trim(trim.CENTRE)) == {f"vtrim{bit}": bit == 5 for bit in range(trim.BITS)}
    assert levels_of(trim.set_trim(45)) == {f"vtrim{bit}": bool(45 >> bit & 1) for bit in range(trim.BITS)}
    assert levels_of(trim.set_cal(True)) == {"vcal": True}
    assert levels_of(trim.set_cal(False)) == {"vcal": False}


# the written trim code

@pytest.mark.parametrize("text, code", [("trim_code 0", 0), ("trim_code 63", 63), ("trim_code 30\n", 30)])
def test_read_code(tmp_path, text, code):
    (tmp_path / trim.FILE).write_text(text)
    assert trim.read_code(tmp_path) == code


def test_missing_code_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="trim_code.txt is missing, so the trim search did not finish"):
        trim.read_code(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "reads ''"),
    ("trim_code", "where the trim search writes 'trim_code N'"),
    ("trim_code $trim_found", "where the trim search writes"),
    ("trim_code 3.0e+01", "where the trim search writes"),
    ("trim 30", "where the trim search writes"),
    ("trim_code 30\ntrim_code 31", "where the trim search writes"),
    ("trim_code 64", "the trim code 64 is outside 0 to 63"),
    ("trim_code -1", "the trim code -1 is outside 0 to 63"),
])
def test_garbled_or_out_of_range_code_fails(tmp_path, text, message):
    (tmp_path / trim.FILE).write_text(text)
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.read_code(tmp_path)


# synthetic power-up and trim waves

def wave_times(start=0.0, read_after=None):
    """The coarse grid from start, and a point read_after[index] (READ_AFTER_S, or none where None) after each end."""
    after = read_after or [READ_AFTER_S] * trim.BITS
    grid = [start + step * GRID_S for step in range(int((STOP_S - start) / GRID_S) + 1)]
    marks = [end + delay for end, delay in zip(trim.trial_ends(), after) if delay is not None]
    return sorted(grid + marks)


def reading_bit(time):
    """The bit whose trial ended within 2 us before time, or None."""
    for bit, end in zip(reversed(range(trim.BITS)), trim.trial_ends()):
        if end < time <= end + 2e-6:
            return bit
    return None


def wave_rows(code, times=None, x_errors=None, plant=None):
    """Rows of a search that kept code: CMP low at the ends of the kept trials, X 0.2 mV above VCM unless
    x_errors[bit] says otherwise at that trial's end, and every guarded net at VDD / 2 but plant (net, time, value)."""
    rows = []
    for time in times or wave_times():
        vdd = VDD * min(time / trim.RAMP_S, 1.0)
        vcm = vdd / 2
        bit = reading_bit(time)
        error = (x_errors or {}).get(bit, 0.2e-3)
        cmp = vdd if bit is None or not code >> bit & 1 else 0.0
        nets = {net: vdd / 2 for net in GUARDED}
        if plant and math.isclose(time, plant[1], abs_tol=1e-12):
            nets[plant[0]] = plant[2](vdd)
        rows.append([time, vdd, vcm, cmp, vcm + error, *(nets[net] for net in GUARDED)])
    return rows


def write_wave(folder, rows, header=HEADER):
    lines = [" " + " ".join(f"{name:<20}" for name in header)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    (Path(folder) / trim.WAVE_FILE).write_text("\n".join(lines) + "\n")
    return folder


def check(folder, code):
    return trim.check_wave(folder, GUARDED, code, integrator.X_LIMIT_V)


@pytest.mark.parametrize("code", [0, 45, 63, trim.CENTRE])
def test_clean_wave_passes(tmp_path, code):
    rows = wave_rows(code)
    assert len(check(write_wave(tmp_path, rows), code)) == len(rows)


def test_wave_columns_are_what_the_carry_bench_writes():
    text = (ROOT / "benches/carry.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"wrdata {trim.WAVE_FILE} "))
    assert tuple(line.split()[2:]) == trim.wave_columns(GUARDED)


@pytest.mark.parametrize("net", [GUARDED[0], "v(xdut.rf_4)", "v(xdut.xcsdn.sp15)", GUARDED[-1]])
@pytest.mark.parametrize("time", [9e-6, 600e-6])
@pytest.mark.parametrize("level, passes", [
    (lambda vdd: -0.49, True), (lambda vdd: -0.51, False),
    (lambda vdd: vdd + 0.49, True), (lambda vdd: vdd + 0.51, False),
])
def test_guarded_net_just_inside_or_past_the_supply(tmp_path, net, time, level, passes):
    code = 45
    write_wave(tmp_path, wave_rows(code, plant=(net, time, level)))
    if passes:
        check(tmp_path, code)
    else:
        with pytest.raises(trim.TrimError, match=re.escape(f"{net} reads")) as error:
            check(tmp_path, code)
        assert f"at {time:g} s" in str(error.value) and post.VOID in str(error.value)


@pytest.mark.parametrize("bit", [5, 0])
@pytest.mark.parametrize("error_mv, passes", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_x_at_a_trial_end_just_inside_or_past_the_limit(tmp_path, bit, error_mv, passes):
    code = 45
    write_wave(tmp_path, wave_rows(code, x_errors={bit: error_mv * 1e-3}))
    if passes:
        check(tmp_path, code)
    else:
        with pytest.raises(trim.TrimError, match=f"X - VCM reads {error_mv:.4g} mV at the end of the trial of "
                                                 f"bit {bit}, where 10 mV is the limit"):
            check(tmp_path, code)


@pytest.mark.parametrize("waved, written", [(45, 44), (44, 45), (0, 63), (63, 0), (32, 31)])
def test_cmp_disagreeing_with_the_written_code_fails(tmp_path, waved, written):
    write_wave(tmp_path, wave_rows(waved))
    with pytest.raises(trim.TrimError, match=f"gives the trim code {waved}, but the search wrote {written}"):
        check(tmp_path, written)


@pytest.mark.parametrize("index", range(trim.BITS))
def test_missing_time_point_after_a_trial_end_fails(tmp_path, index):
    after = [READ_AFTER_S] * trim.BITS
    after[index] = None
    code = 45
    write_wave(tmp_path, wave_rows(code, wave_times(read_after=after)))
    bit = trim.BITS - 1 - index
    with pytest.raises(trim.TrimError, match=f"has no time point within 1e-06 s after the trial of bit {bit} ends"):
        check(tmp_path, code)


@pytest.mark.parametrize("delay_s, passes", [(0.99e-6, True), (1.01e-6, False)])
@pytest.mark.parametrize("index", [0, trim.BITS - 1])
def test_point_after_a_trial_end_just_inside_or_past_one_step(tmp_path, delay_s, passes, index):
    after = [READ_AFTER_S] * trim.BITS
    after[index] = delay_s
    code = 45
    write_wave(tmp_path, wave_rows(code, wave_times(read_after=after)))
    if passes:
        check(tmp_path, code)
    else:
        with pytest.raises(trim.TrimError, match="has no time point within"):
            check(tmp_path, code)


@pytest.mark.parametrize("start_s, passes", [(0.0, True), (trim.STEP_S, True), (1.01e-6, False), (2e-6, False),
                                             (-1e-6, False)])
def test_wave_must_start_from_the_ramp(tmp_path, start_s, passes):
    code = 45
    write_wave(tmp_path, wave_rows(code, wave_times(start=start_s)))
    if passes:
        check(tmp_path, code)
    else:
        with pytest.raises(trim.TrimError, match="not from t = 0"):
            check(tmp_path, code)


def test_wave_ending_before_the_last_trial_fails(tmp_path):
    code = 45
    rows = [row for row in wave_rows(code) if row[0] < trim.trial_ends()[-1]]
    write_wave(tmp_path, rows)
    with pytest.raises(trim.TrimError, match="after the trial of bit 0 ends"):
        check(tmp_path, code)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="trim_search.txt is missing"):
        check(tmp_path, 45)


@pytest.mark.parametrize("how, message", [
    ("guarded net left out", "the header reads"),
    ("not finite", "a value is not finite"),
    ("short row", "columns where the header has"),
    ("time falls", "the time does not rise"),
    ("header only", "holds 0 rows of numbers"),
])
def test_garbled_wave_fails(tmp_path, how, message):
    code = 45
    rows, header = wave_rows(code), HEADER
    if how == "guarded net left out":
        header = HEADER[:-1]
        rows = [row[:-1] for row in rows]
    elif how == "not finite":
        rows[300][7] = math.nan
    elif how == "short row":
        rows[300] = rows[300][:-1]
    elif how == "time falls":
        rows[300][0], rows[301][0] = rows[301][0], rows[300][0]
    elif how == "header only":
        rows = []
    with pytest.raises(trim.TrimError, match=message):
        check(write_wave(tmp_path, rows, header), code)


# the supply guard

@pytest.mark.parametrize("value, vdd, passes", [
    (-0.5, 1.8, True), (-0.49, 1.8, True), (-0.51, 1.8, False), (2.3, 1.8, True), (2.29, 1.8, True),
    (2.31, 1.8, False), (0.0, 0.0, True), (0.51, 0.0, False), (2.11, 1.62, True), (2.13, 1.62, False),
    (math.nan, 1.8, False),
])
def test_outside_supply_at_the_margin(value, vdd, passes):
    reason = post.outside_supply("v(xdut.rf_4)", value, vdd, " at 1e-05 s")
    assert (reason is None) == passes
    if not passes:
        assert reason.startswith("v(xdut.rf_4) reads ") and "at 1e-05 s with VDD at" in reason
