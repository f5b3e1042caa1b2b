import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from islora import kit
from islora.measure import carry, integrator, solve, trim
from islora.measure import post as post_script
from islora.schematic import testbench, xschem
from tests.spice_run import logged, ngspice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/integrator_standin.spice"
BENCHES = (carry.CARRY, carry.HIGH)
VDD = 1.8
VCM = 0.9
TRIM_CODE = 20
# Newton iterations of the synthetic log, and the code whose operating point takes the most
TRANSIENT_ITERATIONS = 6685
ITERATIONS = 9
LONGEST = (1024, 41)


def bench_id(bench):
    return bench.name


# synthetic run folders

def write_gain(folder, code, gain, phase_deg=0.0, vin=1.0):
    vin = complex(vin)
    vout = gain * vin * cmath.exp(1j * math.radians(phase_deg))
    row = [carry.GAIN_HZ, vout.real, vout.imag, vin.real, vin.imag]
    text = " frequency v(vout) v(vout) v(vin) v(vin)\n " + " ".join(f"{value:.12e}" for value in row) + "\n"
    (Path(folder) / carry.gain_file(code)).write_text(text)


def write_operating_point(folder, code, vout, x_error=0.2e-3, nets=None):
    """VOUT, X - VCM and the other guarded nets (at VCM, or nets by name) of one operating point, with ngspice's
    scale."""
    values = {net: VCM for net in carry.GUARDED} | {"v(vout)": vout} | (nets or {})
    header = " vdd " + " ".join(carry.OPERATING_POINT_HEADER[1:])
    row = [VDD, VDD, VCM, VCM + x_error, *(values[net] for net in carry.GUARDED)]
    (Path(folder) / carry.operating_point_file(code)).write_text(
        header + "\n " + " ".join(f"{value:.12e}" for value in row) + "\n")
    (Path(folder) / carry.plot_file(code)).write_text(carry.AC_OPERATING_POINT + "\n")


def write_trim(folder, text=f"trim_code {TRIM_CODE}"):
    (Path(folder) / trim.FILE).write_text(text + "\n")


def write_wave(folder, trim_code=TRIM_CODE, untrimmed=0.0):
    """A trim search whose CMP at the trial ends keeps trim_code, on a 5 us grid with a point 0.5 us after each trial
    end, and VOUT at VCM but for untrimmed (VOUT - VCM in volts) at the end of the first trial."""
    ends = trim.trial_ends()
    grid = {step * 5e-6 for step in range(round(trim.SEARCH_END_S / 5e-6) + 1)}
    times = sorted(grid | {end + 0.5e-6 for end in ends})
    rows = []
    for time in times:
        vdd = VDD * min(time / trim.RAMP_S, 1.0)
        kept = any(0 < time - end <= trim.STEP_S and trim_code >> bit & 1
                   for bit, end in zip(reversed(range(trim.BITS)), ends))
        vout = vdd / 2 + (untrimmed if time == min(time for time in times if time > ends[0]) else 0.0)
        rows.append([time, vdd, vdd / 2, 0.0 if kept else vdd, vdd / 2, vout, *(vdd / 2 for _ in carry.GUARDED[1:])])
    header = ("time",) + trim.wave_columns(carry.GUARDED)
    lines = [" " + " ".join(header)] + [" ".join(f"{value: .12e}" for value in row) for row in rows]
    (Path(folder) / trim.WAVE_FILE).write_text("\n".join(lines) + "\n")


def solves_of(bench):
    """(name, kind, iterations) of every solve of a bench's deck, in its order."""
    iterations = dict([LONGEST])
    found = [("trim_search", "tran", TRANSIENT_ITERATIONS)]
    found += [(f"code{code}", "op", iterations.get(code, ITERATIONS)) for code in bench.codes]
    return found


def write_log(folder, solves, notes=()):
    """A run.log of one load, with a marker and the running total after each solve."""
    lines, total = [*notes, "Circuit: * carry bench of isl_integrator", ""], 0
    for name, kind, iterations in solves:
        total += iterations
        lines += ["No. of Data Rows : 1", f"{solve.MARKER} {name} {kind}", f"Total iterations = {total}"]
    (Path(folder) / solve.LOG).write_text("\n".join(lines) + "\n")


def write_all(folder, bench=carry.CARRY, changes=None, vout=VCM, phase_deg=0.0, offsets=None, untrimmed=None,
              trim_code=TRIM_CODE):
    """G(c) = c at every code, so one LSB is exactly 1, and VOUT at vout, except where changes and offsets (VOUT - VCM
    in volts by code) say otherwise. untrimmed is VOUT - VCM at the end of the search's first trial.
    """
    gains = {code: float(code) for code in bench.codes} | (changes or {})
    for code, value in gains.items():
        write_gain(folder, code, value, phase_deg)
    for code in bench.codes:
        write_operating_point(folder, code, VCM + offsets[code] if code in (offsets or {}) else vout)
    write_trim(folder, f"trim_code {trim_code}")
    write_wave(folder, trim_code, untrimmed or 0.0)
    write_log(folder, solves_of(bench))


def post(folder, capsys, bench=carry.CARRY):
    code = carry.main([str(folder)], bench=bench)
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return code, figures, out, err


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_even_steps_read_zero(tmp_path, capsys, bench):
    write_all(tmp_path, bench, phase_deg=-1.08)
    code, figures, _, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    for low, high in bench.pairs:
        assert figures[f"dnl_lsb_{low}_{high}"] == pytest.approx(0, abs=1e-9)
        assert figures[f"gain_code{low}"] == pytest.approx(low, rel=1e-9)
    assert figures[bench.figure] == pytest.approx(0, abs=1e-9)
    assert figures["vout_offset_mv"] == 0
    assert ("vout_offset_untrimmed_mv" in figures) == bench.untrimmed
    assert figures["trim_code"] == TRIM_CODE


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_counts_of_the_log_are_printed(tmp_path, capsys, bench):
    write_all(tmp_path, bench)
    code, figures, _, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    points = len(bench.codes)
    assert points == 13 and points <= carry.OPERATING_POINTS_MAX
    assert (figures["loads"], figures["resets"], figures["operating_points"]) == (1, 0, points)
    assert figures["newton_max"] == LONGEST[1]
    assert figures["transient_iterations"] == TRANSIENT_ITERATIONS


@pytest.mark.parametrize("bench, raised, pair", [(carry.CARRY, 127, (127, 128)), (carry.HIGH, 4094, (4094, 4095))],
                         ids=["carry", "carry_high"])
def test_planted_step_of_minus_two_lsb_is_exact(tmp_path, capsys, bench, raised, pair):
    # G(c) two above its place leaves a step of -1 where 1 belongs
    write_all(tmp_path, bench, {raised: raised + 2.0})
    code, figures, _, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    assert figures[f"dnl_lsb_{pair[0]}_{pair[1]}"] == -2.0
    assert figures[bench.figure] == -2.0
    assert [other for other in bench.pairs if figures[f"dnl_lsb_{other[0]}_{other[1]}"] != 0] == [pair]


@pytest.mark.parametrize("bench, pair", [(carry.CARRY, (255, 256)), (carry.HIGH, (256, 257))],
                         ids=["carry", "carry_high"])
def test_dnl_against_a_worked_example(tmp_path, capsys, bench, pair):
    # LSB = 2047.5 / 4095 = 0.5, and the pair steps by 0.2, so DNL = 0.2 / 0.5 - 1 = -0.6
    low, high = pair
    gains = {code: code / 2 for code in bench.codes} | {low: 127.0, high: 127.2}
    write_all(tmp_path, bench, gains, phase_deg=-30)
    code, figures, _, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    assert figures[f"dnl_lsb_{low}_{high}"] == pytest.approx(-0.6, abs=1e-9)
    assert figures[bench.figure] == pytest.approx(-0.6, abs=1e-9)
    assert figures["gain_code4095"] == pytest.approx(2047.5, rel=1e-9)


@pytest.mark.parametrize("bench, code", [(carry.CARRY, 127), (carry.HIGH, 3840)], ids=["carry", "carry_high"])
@pytest.mark.parametrize("excess, expected", [(0.001, -1.001), (-0.001, -0.999)])
def test_dnl_near_minus_one_is_computed_on_its_own_side(tmp_path, capsys, bench, code, excess, expected):
    # G(c) = c + 1 + excess closes the step from c to c + 1 and leaves a DNL of -1 - excess
    write_all(tmp_path, bench, {code: code + 1 + excess})
    result, figures, _, err = post(tmp_path, capsys, bench)
    assert result == 0, err
    assert figures[f"dnl_lsb_{code}_{code + 1}"] == pytest.approx(expected, abs=1e-9)
    assert figures[bench.figure] == pytest.approx(expected, abs=1e-9)
    assert (figures[bench.figure] < -1) == (expected < -1)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_least_locked_dnl_in_either_order(tmp_path, capsys, order):
    write_all(tmp_path, carry.CARRY, {127: 127 + order[0], 2047: 2047 + order[1]})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["dnl_lsb_127_128"] == pytest.approx(-order[0], abs=1e-9)
    assert figures["dnl_lsb_2047_2048"] == pytest.approx(-order[1], abs=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.8, abs=1e-9)


@pytest.mark.parametrize("order", [(0.3, 2.0), (2.0, 0.3)])
def test_least_high_dnl_in_either_order(tmp_path, capsys, order):
    # raising G(3840) makes 3839/3840 wider and 3840/3841 narrower by the same amount
    write_all(tmp_path, carry.HIGH, {3840: 3840 + order[0], 4094: 4094 + order[1]})
    code, figures, _, err = post(tmp_path, capsys, carry.HIGH)
    assert code == 0, err
    assert figures["dnl_lsb_3839_3840"] == pytest.approx(order[0], abs=1e-9)
    assert figures["dnl_lsb_3840_3841"] == pytest.approx(-order[0], abs=1e-9)
    assert figures["dnl_lsb_4094_4095"] == pytest.approx(-order[1], abs=1e-9)
    assert figures["dnl_high_min_lsb"] == pytest.approx(-2.0, abs=1e-9)
    assert "dnl_min_lsb" not in figures


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
@pytest.mark.parametrize("vout", [0.85, 0.95])
def test_offset_is_positive_on_either_side_of_vcm(tmp_path, capsys, bench, vout):
    write_all(tmp_path, bench, vout=vout, untrimmed=vout - VCM)
    code, figures, _, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    assert figures["vout_offset_mv"] == pytest.approx(50, abs=1e-9)
    if bench.untrimmed:
        assert figures["vout_offset_untrimmed_mv"] == pytest.approx(50, abs=1e-9)
    assert figures["offset_mv_code4095"] == pytest.approx((vout - VCM) * 1e3, abs=1e-9)


@pytest.mark.parametrize("bench, first, second", [
    (carry.CARRY, 63, 4095), (carry.CARRY, 127, 2048), (carry.HIGH, 257, 4095), (carry.HIGH, 3841, 256)],
    ids=["carry-63-4095", "carry-127-2048", "carry_high-257-4095", "carry_high-3841-256"])
@pytest.mark.parametrize("larger", ["first", "second"])
def test_largest_offset_over_the_codes_in_either_order(tmp_path, capsys, bench, first, second, larger):
    # 41 mV against -37 mV, with 5 mV at every other code
    values = {first: 0.041, second: -0.037} if larger == "first" else {first: 0.037, second: -0.041}
    offsets = {code: 0.005 for code in bench.codes} | values
    write_all(tmp_path, bench, offsets=offsets)
    code, figures, _, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    assert figures["vout_offset_mv"] == pytest.approx(41, abs=1e-9)
    assert figures["vout_offset_code"] == (first if larger == "first" else second)


@pytest.mark.parametrize("untrimmed", [-0.640, 0.640])
def test_untrimmed_offset_is_vout_at_the_end_of_the_first_trial(tmp_path, capsys, untrimmed):
    write_all(tmp_path, offsets={4095: -0.012, 63: 0.010}, untrimmed=untrimmed)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["vout_offset_untrimmed_mv"] == pytest.approx(640, abs=1e-9)
    assert figures["vout_offset_mv"] == pytest.approx(12, abs=1e-9)
    assert figures["vout_offset_code"] == 4095


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
@pytest.mark.parametrize("trim_code", [0, 63, 20])
def test_trim_code_is_printed(tmp_path, capsys, bench, trim_code):
    write_all(tmp_path, bench, trim_code=trim_code)
    code, figures, _, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    assert figures["trim_code"] == trim_code


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_judged_names_are_printed_once(tmp_path, capsys, bench):
    write_all(tmp_path, bench)
    code, _, out, err = post(tmp_path, capsys, bench)
    assert code == 0, err
    judged = ["trim_code", bench.figure, "vout_offset_code", "vout_offset_mv"]
    judged += ["vout_offset_untrimmed_mv"] if bench.untrimmed else []
    counted = ["loads", "resets", "operating_points", "newton_max", "transient_iterations"]
    names = re.findall(r"(?m)^(\w+) = ", out)
    assert len(names) == len(set(names)) == 2 * len(bench.codes) + len(bench.pairs) + len(judged) + len(counted)
    assert names[-len(judged) - len(counted):] == judged + counted


# inputs that must fail

def failed(tmp_path, capsys, *words, bench=carry.CARRY):
    code, _, out, err = post(tmp_path, capsys, bench)
    assert code != 0 and not out
    for word in words:
        assert word in err, err
    return err


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
@pytest.mark.parametrize("missing, message", [
    (carry.gain_file(2048), "carry_code2048.txt is missing"),
    (trim.FILE, "trim_code.txt is missing, so the trim search did not finish"),
    (trim.WAVE_FILE, "trim_search.txt is missing"),
    (solve.LOG, "run.log is missing, so the solves of the run can't be checked"),
])
def test_missing_file_fails(tmp_path, capsys, bench, missing, message):
    write_all(tmp_path, bench)
    (tmp_path / missing).unlink()
    failed(tmp_path, capsys, message, bench=bench)


OPERATING_POINTS = [(bench, code) for bench in BENCHES for code in bench.codes]


@pytest.mark.parametrize("bench, code", OPERATING_POINTS,
                         ids=[f"{bench.name}-{code}" for bench, code in OPERATING_POINTS])
def test_missing_operating_point_of_any_code_fails(tmp_path, capsys, bench, code):
    write_all(tmp_path, bench)
    (tmp_path / carry.operating_point_file(code)).unlink()
    failed(tmp_path, capsys, carry.operating_point_file(code),
           f"there is no operating point at code {code} with the trim", bench=bench)


@pytest.mark.parametrize("bench, code", [(carry.CARRY, 63), (carry.CARRY, 4095), (carry.HIGH, 3841),
                                         (carry.HIGH, 4095)], ids=["carry-63", "carry-4095", "high-3841", "high-4095"])
def test_missing_plot_name_of_an_offset_fails(tmp_path, capsys, bench, code):
    write_all(tmp_path, bench)
    (tmp_path / carry.plot_file(code)).unlink()
    failed(tmp_path, capsys, carry.plot_file(code), "the plot that", "is not known", bench=bench)


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
@pytest.mark.parametrize("name", ["op7", "AC Analysis", "Operating Point", ""])
def test_offset_from_another_plot_fails(tmp_path, capsys, bench, name):
    # setplot previous fell on some other plot, as it would if the AC run kept no operating point
    write_all(tmp_path, bench)
    (tmp_path / carry.plot_file(1024)).write_text(name + "\n")
    failed(tmp_path, capsys, carry.operating_point_file(1024), f"was written from the plot '{name}'", bench=bench)


@pytest.mark.parametrize("text, message", [
    ("", "reads ''"),
    ("20", "reads '20', where the trim search writes 'trim_code N'"),
    ("trim_code", "reads 'trim_code'"),
    ("trim_code 2.0e+01", "reads 'trim_code 2.0e+01'"),
    ("trim_code 20\ntrim_code 21", "where the trim search writes"),
    ("trim_code $trim_found", "reads 'trim_code $trim_found'"),
    ("trim_code 64", "the trim code 64 is outside 0 to 63"),
    ("trim_code -1", "the trim code -1 is outside 0 to 63"),
])
def test_bad_trim_file_fails(tmp_path, capsys, text, message):
    write_all(tmp_path)
    write_trim(tmp_path, text)
    failed(tmp_path, capsys, trim.FILE, message)


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
@pytest.mark.parametrize("waved, written", [(20, 21), (63, 0)])
def test_trim_wave_that_keeps_another_code_fails(tmp_path, capsys, bench, waved, written):
    write_all(tmp_path, bench, trim_code=written)
    write_wave(tmp_path, waved)
    failed(tmp_path, capsys, trim.WAVE_FILE, f"gives the trim code {waved}, but the search wrote {written}",
           bench=bench)


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
@pytest.mark.parametrize("notes, message", [
    (["Note: Starting dynamic gmin stepping"], "needed stepping"),
    (["Warning : Nodeset on non-existent node - xdut.nosuchnet, ignored"], "the nodeset names a net that the netlist"),
])
def test_log_that_breaks_a_solving_rule_voids_the_run(tmp_path, capsys, bench, notes, message):
    write_all(tmp_path, bench)
    write_log(tmp_path, solves_of(bench), notes)
    failed(tmp_path, capsys, solve.LOG, message, "the run is void", bench=bench)


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "unparsable":
        lines[1] = lines[1].replace("e", "x", 2)
    elif how == "columns":
        lines[1] = " ".join(lines[1].split()[:-1])
    elif how == "header":
        lines[0] = lines[0].replace("v(vout)", "v(out)")
    elif how == "rows":
        lines.append(lines[1])
    elif how == "header only":
        lines = lines[:1]
    elif how == "not finite":
        lines[1] = " ".join(lines[1].split()[:-1] + ["nan"])
    elif how == "frequency":
        lines[1] = lines[1].replace("1.000000000000e+02", "1.000000000000e+03", 1)
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("bench, code", [(carry.CARRY, 511), (carry.HIGH, 513)], ids=["carry", "carry_high"])
@pytest.mark.parametrize("how, message", [
    ("unparsable", "line 2: not a row of numbers"),
    ("columns", "line 2: 4 columns where the header has 5"),
    ("header", "the header reads"),
    ("rows", "holds 2 rows of numbers"),
    ("header only", "holds 0 rows of numbers"),
    ("not finite", "a value is not finite"),
    ("frequency", "not 100 Hz"),
    ("empty", "is empty"),
])
def test_garbled_gain_file_fails(tmp_path, capsys, bench, code, how, message):
    write_all(tmp_path, bench)
    garble(tmp_path / carry.gain_file(code), how)
    failed(tmp_path, capsys, carry.gain_file(code), message, bench=bench)


# an operating point of each bench
OFFSET_FILES = [(carry.CARRY, 1024), (carry.CARRY, carry.FULL_SCALE), (carry.HIGH, 3841)]


@pytest.mark.parametrize("how, message", [
    ("unparsable", "line 2: not a row of numbers"),
    ("header", "the header reads"),
    ("rows", "holds 2 rows of numbers"),
    ("not finite", "a value is not finite"),
])
@pytest.mark.parametrize("bench, code", OFFSET_FILES, ids=["carry-1024", "carry-4095", "carry_high"])
def test_garbled_operating_point_fails(tmp_path, capsys, bench, code, how, message):
    write_all(tmp_path, bench)
    garble(tmp_path / carry.operating_point_file(code), how)
    failed(tmp_path, capsys, carry.operating_point_file(code), message, bench=bench)


@pytest.mark.parametrize("net, value, passes", [
    ("v(vout)", 2.29, True), ("v(vout)", 2.31, False), ("v(vout)", -0.49, True), ("v(vout)", -0.51, False),
    ("v(xdut.xcsdn.sp7)", -28.6e3, False), ("v(xdut.xcsdn.sn15)", 2.31, False), ("v(xdut.xcsdn.spref)", 2.29, True),
    ("v(xdut.r_1)", -0.51, False), ("v(xdut.rf_7)", 2.31, False), ("v(xdut.xopamp.nc)", -0.49, True),
])
@pytest.mark.parametrize("bench, code", OFFSET_FILES, ids=["carry-1024", "carry-4095", "carry_high"])
def test_operating_point_just_inside_or_past_the_supply(tmp_path, capsys, net, value, passes, bench, code):
    write_all(tmp_path, bench)
    vout = value if net == "v(vout)" else VCM
    write_operating_point(tmp_path, code, vout, nets={net: value})
    result, _, out, err = post(tmp_path, capsys, bench)
    if passes:
        assert result == 0, err
    else:
        assert result != 0 and not out
        assert f"{net} reads {value:g} V" in err and f"at code {code}" in err and post_script.VOID in err, err


@pytest.mark.parametrize("error_mv, passes", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
@pytest.mark.parametrize("bench, code", OFFSET_FILES, ids=["carry-1024", "carry-4095", "carry_high"])
def test_x_just_inside_or_past_its_limit(tmp_path, capsys, bench, code, error_mv, passes):
    write_all(tmp_path, bench)
    write_operating_point(tmp_path, code, VCM, x_error=error_mv * 1e-3)
    result, _, out, err = post(tmp_path, capsys, bench)
    if passes:
        assert result == 0, err
    else:
        assert result != 0 and not out
        assert f"X - VCM reads {error_mv:.4g} mV at code {code}, where 10 mV is the limit" in err, err


def test_seed_ten_at_511_is_void(tmp_path, capsys):
    # tt_mm seed 10 of the carry study put VOUT at 2.6255 V at code 511 with and without the trim
    write_all(tmp_path)
    write_operating_point(tmp_path, 511, 2.625532044218)
    failed(tmp_path, capsys, "v(vout) reads 2.62553 V at code 511 with VDD at 1.8 V", "is void")


def test_gain_divides_by_an_input_of_magnitude_one_half(tmp_path):
    # v(vin) = 0.3 + 0.4j (0.5) and v(vout) = 600 + 800j (1000), so G = 1000 / 0.5 = 2000 by hand
    row = [carry.GAIN_HZ, 600.0, 800.0, 0.3, 0.4]
    text = " frequency v(vout) v(vout) v(vin) v(vin)\n " + " ".join(f"{value:.12e}" for value in row) + "\n"
    (tmp_path / carry.gain_file(4095)).write_text(text)
    assert carry.gain(tmp_path, 4095) == pytest.approx(2000.0, rel=1e-12)


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_zero_gain_fails(tmp_path, capsys, bench):
    write_all(tmp_path, bench, {1024: 0.0})
    failed(tmp_path, capsys, "gain at code 1024 is 0", "positive and finite", bench=bench)


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_undriven_input_fails(tmp_path, capsys, bench):
    write_all(tmp_path, bench)
    write_gain(tmp_path, 4095, 4095.0, vin=0.0)
    failed(tmp_path, capsys, carry.gain_file(4095), "v(vin) is 0", bench=bench)


@pytest.mark.parametrize("bench, code", [(carry.CARRY, 64), (carry.HIGH, 3841)], ids=["carry", "carry_high"])
@pytest.mark.parametrize("change, message", [
    (None, "gain at code {} is missing"), (math.inf, "gain at code {} is inf"), (-3.0, "gain at code {} is -3")])
def test_bad_gains_fail(bench, code, change, message):
    gains = {other: float(other) for other in bench.codes if other != code or change is not None}
    if change is not None:
        gains[code] = change
    offsets = {other: 0.0 for other in bench.codes}
    with pytest.raises(carry.CarryError, match=message.format(code)):
        carry.figures_of(gains, offsets, 0.0 if bench.untrimmed else None, TRIM_CODE, bench)


@pytest.mark.parametrize("bench, untrimmed, changes, message", [
    (carry.CARRY, 0.0, {2047: None}, "offset with the trim at code 2047 is missing"),
    (carry.HIGH, None, {4094: None}, "offset with the trim at code 4094 is missing"),
    (carry.HIGH, None, {257: math.nan}, "offset with the trim at code 257 is nan"),
    (carry.CARRY, math.nan, {}, "offset at code 4095 at the centre trim code is nan"),
    (carry.CARRY, None, {}, "offset at code 4095 at the centre trim code is None"),
])
def test_bad_offsets_fail(bench, untrimmed, changes, message):
    gains = {code: float(code) for code in bench.codes}
    offsets = {code: value for code, value in ({code: 0.0 for code in bench.codes} | changes).items()
               if value is not None}
    with pytest.raises(carry.CarryError, match=message):
        carry.figures_of(gains, offsets, untrimmed, TRIM_CODE, bench)


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_failure_as_signoff_runs_it(tmp_path, bench):
    write_all(tmp_path, bench)
    (tmp_path / carry.gain_file(4095)).unlink()
    done = subprocess.run([sys.executable, "-m", f"islora.measure.{bench.name}"], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and not done.stdout
    assert "carry_code4095.txt is missing" in done.stderr


# ngspice

def level_sources(names):
    """A level source and the pin that follows VDD times its level, for each digital input, as the benches draw
    them less the edge."""
    lines = []
    for name in names:
        lines += [f"V{name} {name}_level 0 0", f"B{name} {name} 0 V = v(vdd) * v({name}_level)"]
    return lines


@pytest.mark.parametrize("crossing, expected", [
    (-5, 0), (0.5, 0), (21.343, 21), (31.5, 31), (32.5, 32), (42.5, 42), (62.5, 62), (63.5, 63), (100, 63)])
def test_trim_search_keeps_the_largest_code_below_vcm(tmp_path, crossing, expected):
    # VOUT rises by 56 mV a trim step and crosses VCM at the given trim code; code 4095 must hold during the search
    trim_pins = [f"trim{bit}" for bit in range(trim.BITS)]
    lines = ["* trim search alone", f"Vdd vdd 0 dc 1.8 pwl(0 0 {trim.microseconds(trim.RAMP_S)} 1.8)",
             *level_sources(["cal", *(f"d{bit}" for bit in range(trim.CODE_BITS)), *trim_pins]),
             "Bcode found 0 V = " + " + ".join(f"(v({pin}) > v(vdd) / 2 ? {1 << bit} : 0)"
                                               for bit, pin in enumerate(trim_pins)),
             f"Bout vout 0 V = v(vdd) / 2 + 0.056 * (v(found) - ({crossing})) - (v(d11) > v(vdd) / 2 ? 0 : 1)",
             "Bcmp cmp 0 V = v(cal) > v(vdd) / 2 && v(vout) > v(vdd) / 2 ? v(vdd) : 0",
             ".control", *trim.search(), "resume", "op", "print v(found) v(cal) v(cmp)", ".endc", ".end", ""]
    log = ngspice(tmp_path, "\n".join(lines))
    assert trim.read_code(tmp_path) == expected
    values = dict(re.findall(r"(?m)^(v\(\w+\)) = (\S+)", log))
    assert float(values["v(found)"]) == pytest.approx(expected, abs=1e-9)
    assert float(values["v(cal)"]) == 0 and float(values["v(cmp)"]) == 0


def test_mismatch_sample_holds_across_alter_and_repeated_operating_points(tmp_path):
    # two equal devices under the kit's mismatch models, whose gate follows a level source set high, low and high
    lines = ["* mismatch across alter", ".option seed=7", kit.kit().header(kit.CORNERS["tt"], mismatch=True).rstrip(),
             "Vdd VDD 0 1.8", "Vd11 d11_level 0 1", "Bgate gate 0 V = 0.6 + 0.2 * v(d11_level)",
             "Xone VDD gate one 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5",
             "Xtwo VDD gate two 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5", "Vone one 0 0", "Vtwo two 0 0",
             ".control", "op", "print i(vone) i(vtwo)", "alter vd11 dc = 0", "op", "print i(vone) i(vtwo)",
             "alter vd11 dc = 1", "op", "print i(vone) i(vtwo)", "op", "print i(vone) i(vtwo)", ".endc", ".end", ""]
    log = logged(tmp_path, "\n".join(lines))
    assert len(re.findall(r"(?m)^Circuit: ", log)) == 1 and not re.search(r"(?mi)^\s*(error|fatal)\b", log), log
    values = [float(value) for value in re.findall(r"(?m)^i\(v(?:one|two)\) = (\S+)", log)]
    first, low, high, again = (values[start:start + 2] for start in range(0, 8, 2))
    assert high == first and again == first
    assert low[0] < first[0] / 2 and low[1] < first[1] / 2
    for one, two in (first, low):
        assert abs(one / two - 1) > 1e-4


def stand_in(folder, **changes):
    """A copy of the stand-in with changed defaults, and its parameters."""
    text = STAND_IN.read_text()
    header = re.search(r"(?ms)^\.subckt isl_integrator .*?(?=^[^+])", text)[0]
    changed = header
    for name, value in changes.items():
        changed, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", changed)
        assert count == 1, name
    path = Path(folder) / STAND_IN.name
    path.write_text(text.replace(header, changed))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", changed)}


def model_weight(parameters, code):
    """The stand-in's share of the input current that reaches the output, from its pointer decoding and weights."""
    pointer, ladder = code >> 8, sum(parameters[f"ladder{bit}"] for bit in range(8) if code >> bit & 1)
    return sum(parameters[f"unit{unit}"] for unit in range(pointer)) + parameters[f"unit{pointer}"] * ladder / 256


def model_gain(parameters, code):
    """The stand-in's gain at GAIN_HZ."""
    feedback = parameters["rf"] / abs(1 + 2j * math.pi * carry.GAIN_HZ * parameters["rf"] * parameters["c"])
    return model_weight(parameters, code) * feedback / parameters["r"]


def model_offset(parameters, code, trim_code):
    """The stand-in's VOUT - VCM at VIN = VCM, in volts."""
    current = parameters["ierror"] + parameters["trim_lsb"] * (trim_code - trim.CENTRE)
    return parameters["rf"] * model_weight(parameters, code) * current + parameters["offset"]


def bench_body(bench):
    """A bench less its title, its own model, integrator and nodeset includes and its .end, as sign-off reads it."""
    lines = Path(bench).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"(?i)\.(lib|include|end$)", line))


def with_control(text, lines):
    start, end = text.index(".control"), text.index(".endc")
    return text[:start] + "\n".join([".control", *lines]) + "\n" + text[end:]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """benches/carry.spice and benches/carry_high.spice as islora schematic writes them, netlisted against the symbol
    just rendered, by bench name."""
    out = tmp_path_factory.mktemp("generated")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(xschem, "LIBRARY", out / "xschem")
        return {bench.name: testbench.write_carry(out, bench) for bench in BENCHES}


def stand_in_deck(folder, body):
    header = kit.kit().header(kit.CORNERS["tt"])
    return "\n".join(["* carry bench with the stand-in integrator", header, f".include {folder / STAND_IN.name}",
                      body, ".end", ""])


def post_as_signoff(folder, bench=carry.CARRY):
    """The post script as sign-off runs it: from the project root, with SIGNOFF_DIR set."""
    done = subprocess.run([sys.executable, "-m", f"islora.measure.{bench.name}"], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# Each case gives the stand-in's changes, and the trim code and the largest VOUT - VCM with the trim and at the
# centre code, in mV, from a hand calculation. At code 4095 the copies weigh W = (sum of units 0 to 14) + unit15 *
# (ladder sum) / 256, and one trim step moves VOUT by RF W 3.5 nA. The first trial runs from the start of the
# transient, and each trial's 150 us is five times RF C, which leaves under 0.4 mV of a 56 mV step, less than the
# least margin of a decision below (5.8 mV).
PLANTED = {
    # a light ladder MSB makes 128 fall short of 127, and only there; W = 15 + 253.5/256 = 15.990, a step is
    # 55.97 mV, and -40 mV + 55.97 mV (t - 32) stays below 0 up to t = 32, which leaves -40 mV at every code
    "ladder bit 7 light": ({"ladder7": 126.5, "offset": -0.04}, 32, 40.0, 40.0),
    # the pointer decoder keeps every carry's step positive whatever the units do; W = 14.98 + 1.01 * 255/256 =
    # 15.986, a step is 55.95 mV, and 25 mV + 55.95 mV (t - 32) stays below 0 up to t = 31, which leaves -30.95 mV
    "units off": ({"unit0": 1.02, "unit1": 0.97, "unit14": 0.99, "unit15": 1.01, "offset": 0.025}, 31, 30.95, 25.0),
    # 37.3 nA into X; W = 15.996, a step is 55.99 mV, and the untrimmed 596.65 + 25 = 621.65 mV crosses 0 at
    # t = 32 - 621.65 / 55.99 = 20.90, so the search keeps 20 and leaves 621.65 - 12 * 55.99 = -50.18 mV
    "error current": ({"ierror": 37.3e-9, "offset": 0.025}, 20, 50.18, 621.65),
}
# A light unit 15 narrows each step inside its ladder span: W(4095) = 15 + 0.5 * 255/256 = 15.498, one LSB of W is
# 15.498/4095 = 3.785e-3, and 3840/3841 and 4094/4095 step by 0.5/256, a DNL of 0.5160 - 1 = -0.4839 LSB, while
# the other pairs step by 1/256 (+0.0321 LSB). A trim step is 54.24 mV, so -40 mV + 54.24 mV (t - 32) keeps 32.
PLANTED_HIGH = ({"unit15": 0.5, "offset": -0.04}, 32, 40.0, -0.4839)


@pytest.fixture(scope="module", params=list(PLANTED))
def planted_run(request, tmp_path_factory, generated):
    folder = tmp_path_factory.mktemp("carry")
    changes, *hand = PLANTED[request.param]
    parameters = stand_in(folder, **changes)
    logged(folder, stand_in_deck(folder, bench_body(generated["carry"])))
    return request.param, parameters, hand, post_as_signoff(folder), folder


@pytest.fixture(scope="module")
def planted_high_run(tmp_path_factory, generated):
    folder = tmp_path_factory.mktemp("carry_high")
    parameters = stand_in(folder, **PLANTED_HIGH[0])
    logged(folder, stand_in_deck(folder, bench_body(generated["carry_high"])))
    return parameters, post_as_signoff(folder, carry.HIGH), folder


def test_bench_end_to_end_recovers_the_planted_weights(planted_run):
    name, parameters, _, figures, _ = planted_run
    gains = {code: model_gain(parameters, code) for code in carry.CODES}
    for code in carry.CODES:
        assert figures[f"gain_code{code}"] == pytest.approx(gains[code], rel=1e-7)
    for low, high in carry.LOCKED_PAIRS:
        expected = (gains[high] - gains[low]) / (gains[4095] / 4095) - 1
        assert figures[f"dnl_lsb_{low}_{high}"] == pytest.approx(expected, abs=1e-6)

    locked = {pair: figures[f"dnl_lsb_{pair[0]}_{pair[1]}"] for pair in carry.LOCKED_PAIRS}
    assert figures["dnl_min_lsb"] == min(locked.values())
    if name == "ladder bit 7 light":
        assert [pair for pair, value in locked.items() if value < -1] == [(127, 128)]
        assert figures["dnl_min_lsb"] == pytest.approx(-1.5, abs=0.01)
    else:
        assert figures["dnl_min_lsb"] > -1
        assert all(figures[f"dnl_lsb_{low}_{high}"] > -1 for low, high in carry.LOCKED_PAIRS[2:])


def test_trim_search_finds_the_code_worked_out_by_hand(planted_run):
    _, parameters, (trim_code, offset_mv, untrimmed_mv), figures, _ = planted_run
    assert figures["trim_code"] == trim_code
    assert figures["vout_offset_mv"] == pytest.approx(offset_mv, abs=0.01)
    offsets = {code: model_offset(parameters, code, trim_code) for code in carry.CODES}
    for code in carry.CODES:
        assert figures[f"offset_mv_code{code}"] == pytest.approx(offsets[code] * 1e3, abs=1e-6)
    assert figures["vout_offset_mv"] == pytest.approx(max(map(abs, offsets.values())) * 1e3, abs=1e-6)
    assert abs(model_offset(parameters, carry.FULL_SCALE, trim.CENTRE)) * 1e3 == pytest.approx(untrimmed_mv, abs=0.01)


def test_untrimmed_offset_is_the_first_trial_settled_by_hand(planted_run):
    # the first trial moves the stand-in from code 0 to code 4095 at POWERED_START_S, and VOUT settles with RF C
    # from there, so the reading at the trial's end still holds exp(-189 us / 30 us) of the step
    _, parameters, _, figures, _ = planted_run
    start, final = (model_offset(parameters, code, trim.CENTRE) * 1e3 for code in (0, carry.FULL_SCALE))
    held = (trim.trial_ends()[0] - trim.POWERED_START_S) / (parameters["rf"] * parameters["c"])
    settled = final + (start - final) * math.exp(-held)
    assert figures["vout_offset_untrimmed_mv"] == pytest.approx(abs(settled), abs=0.1)


def test_stand_in_is_a_non_inverting_integrator(planted_run):
    # RF sets the gain at 100 Hz, so the phase is -atan(w RF C) rather than near -90 degrees
    _, parameters, _, _, folder = planted_run
    _, *parts = carry.read(folder / carry.gain_file(4095), carry.AC_HEADER)
    phase = math.degrees(cmath.phase(complex(*parts[:2]) / complex(*parts[2:])))
    lag = math.degrees(math.atan(2 * math.pi * carry.GAIN_HZ * parameters["rf"] * parameters["c"]))
    assert phase == pytest.approx(-lag, abs=1e-4)


def test_stand_in_run_keeps_the_solving_rules(planted_run):
    # one load, the transient and then one operating point for each code
    *_, figures, folder = planted_run
    assert (figures["loads"], figures["resets"]) == (1, 0)
    assert figures["operating_points"] == len(carry.CODES) == 13
    assert 0 < figures["newton_max"] <= solve.ITERATIONS_MAX
    names = [entry.name for entry in solve.read(folder).solves]
    assert names == ["trim_search", *(f"code{code}" for code in carry.CODES)]


def test_stand_in_run_follows_the_search_in_its_wave(planted_run):
    _, _, (trim_code, *_), _, folder = planted_run
    rows = trim.check_wave(folder, carry.GUARDED, trim_code, integrator.X_LIMIT_V)
    assert rows[0]["time"] == 0
    assert [any(row["time"] == pytest.approx(end + trim.EVENT_GAP_S, abs=1e-12) for row in rows)
            for end in trim.trial_ends()] == [True] * trim.BITS


@pytest.mark.parametrize("planted_run", ["error current"], indirect=True)
def test_counts_match_a_second_run_of_plain_operating_points(planted_run, tmp_path):
    # the same deck with op in place of each AC run and no files written, read from ngspice's own running totals
    name, _, _, figures, folder = planted_run
    deck = (folder / "deck.spice").read_text()
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()[1:]
    lines = ["op" if line.startswith("ac ") else line for line in control
             if not line.startswith(("wrdata ", "setplot ", "echo $curplotname"))]
    assert lines.count("op") == figures["operating_points"]
    stand_in(tmp_path, **PLANTED[name][0])
    log = logged(tmp_path, with_control(deck.replace(str(folder / STAND_IN.name), str(tmp_path / STAND_IN.name)),
                                        lines))
    totals = [int(total) for total in re.findall(r"(?m)^Total iterations = (\d+)", log)]
    steps = [later - earlier for earlier, later in zip(totals, totals[1:])]
    assert figures["transient_iterations"] == totals[0]
    assert figures["operating_points"] == len(steps)
    assert figures["newton_max"] == max(steps)


def test_high_bench_end_to_end_recovers_the_planted_weights(planted_high_run):
    parameters, figures, folder = planted_high_run
    gains = {code: model_gain(parameters, code) for code in carry.HIGH.codes}
    for code in carry.HIGH.codes:
        assert figures[f"gain_code{code}"] == pytest.approx(gains[code], rel=1e-7)
    steps = {pair: figures[f"dnl_lsb_{pair[0]}_{pair[1]}"] for pair in carry.HIGH_PAIRS}
    narrow = {(3840, 3841), (4094, 4095)}
    for pair, value in steps.items():
        assert value == pytest.approx(PLANTED_HIGH[3] if pair in narrow else 0.0321, abs=1e-4), pair
    assert figures["dnl_high_min_lsb"] == min(steps.values())
    assert "dnl_min_lsb" not in figures and "vout_offset_untrimmed_mv" not in figures


def test_high_bench_trim_and_counts_worked_out_by_hand(planted_high_run):
    _, figures, folder = planted_high_run
    _, trim_code, offset_mv, _ = PLANTED_HIGH
    assert figures["trim_code"] == trim_code
    assert figures["vout_offset_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert (figures["loads"], figures["resets"], figures["operating_points"]) == (1, 0, len(carry.HIGH.codes))


# generated files

PORTS = ("VDD VSS VIN VOUT VCM DUMP LREF IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "TRIM5 CAL CMP").split()
DIGITAL = [f"d{bit}" for bit in range(trim.CODE_BITS)] + [f"trim{bit}" for bit in range(trim.BITS)] + ["cal"]


def codes_set(text, prefix, bits):
    """The values that the control block puts on a group of level sources where it sets the whole group at once."""
    group = r"\n".join(rf"\s*alter {prefix}{bit} dc = ([01])" for bit in range(bits))
    return [sum(int(level) << bit for bit, level in enumerate(found)) for found in re.findall(rf"(?m)^{group}$", text)]


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_bench_suits_signoff(generated, bench):
    text = generated[bench.name].read_text()
    joined = re.sub(r"\s*\n\+\s*", " ", text)
    assert re.findall(r"(?im)^x\S* .* isl_integrator$", joined) == [
        "Xdut VDD VSS " + " ".join(port.lower() for port in PORTS[2:]) + " isl_integrator"]
    assert re.findall(r"(?im)^\.lib .*$", text) == [".lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt"]
    assert re.findall(r"(?im)^\.include .*$", text) == [f".include {testbench.INTEGRATOR_NETLIST}",
                                                        f".include {testbench.NODESET}"]
    assert not re.search(r"(?im)^\s*(\.temp|setseed|mc_source)\b", text)
    assert re.findall(r"(?im)^\s*\.option.*$", text) == [testbench.TRANSIENT_OPTIONS, ".option keepopinfo"]
    assert not re.search(r"(?m)^[^*].*/(opt|home|tmp|work)/", text)
    assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b", text)


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_bench_loads_once_and_steps_its_codes_with_alter(generated, bench):
    text = generated[bench.name].read_text()
    assert not re.search(r"(?im)^\s*(alterparam|reset|source|remcirc|listing)\b", text)
    assert len(re.findall(r"(?m)^tran (\S+) (\S+)(?: uic)?$", text)) == 1
    searched = text[:text.index("\nif cmp_now ")]
    assert codes_set(searched, "vd", trim.CODE_BITS)[-1] == trim.SEARCH_CODE
    solved = text[text.index(f"echo {solve.MARKER} trim_search tran"):]
    assert codes_set(solved, "vd", trim.CODE_BITS) == list(bench.codes)
    assert codes_set(solved, "vtrim", trim.BITS) == []

    markers = re.findall(rf"(?m)^echo {solve.MARKER} (\w+) (\w+)\nrusage totiter$", text)
    wanted = [("trim_search", "tran"), *((f"code{code}", "op") for code in bench.codes)]
    assert markers == wanted
    assert len(re.findall(rf"(?m)^echo {solve.MARKER} ", text)) == len(wanted)
    assert len(re.findall(r"(?m)^ac lin 1 100 100$", text)) == len(bench.codes)
    assert not re.findall(r"(?m)^op$", text)
    assert len(re.findall(r"(?m)^setplot previous$", text)) == len(bench.codes)
    assert len(wanted) - 1 <= carry.OPERATING_POINTS_MAX


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_every_digital_input_follows_vdd_through_its_edge(generated, bench):
    text = generated[bench.name].read_text()
    for net in DIGITAL:
        assert re.search(rf"(?m)^V{net} {net}_level VSS 0$", text), net
        assert re.search(rf"(?m)^B{net} {net}_drive VSS V = v\(VDD\)\*v\({net}_level\) m=1$", text), net
        assert re.search(rf"(?m)^R{net}_edge {net}_drive {net} {testbench.EDGE_R:g} m=1$", text), net
        assert re.search(rf"(?m)^C{net}_edge {net} VSS {testbench.EDGE_TAU_S / testbench.EDGE_R:g} m=1$", text), net

    # the analog sources hold their values in the operating points, and ramp to them where the transient ramps
    sources = dict(re.findall(r"(?m)^([VI]\w+) \S+ \S+ (.*)$", text))
    held = {name for name, value in sources.items()
            if re.fullmatch(r"dc (\{[^}]*\}|\S+)( ac 1)?( pwl\(0 0 20u \1\))?", value)}
    assert held == {"Vdd", "Ibias", "Vin", "Vvcm", "Vdump", "Vlref"}


def test_symbol_pins_are_in_subcircuit_order():
    assert re.findall(r"(?m)^B 5 .*\{name=(\w+) ", testbench.render_integrator_symbol()) == PORTS


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_committed_schematic_and_symbol_are_the_rendered_templates(bench):
    assert (ROOT / f"xschem/{bench.name}_tb.sch").read_text() == testbench.render_carry(bench)
    assert (ROOT / "xschem/isl_integrator.sym").read_text() == testbench.render_integrator_symbol()


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_committed_bench_is_the_netlisted_schematic(tmp_path, bench):
    written = testbench.write_carry(tmp_path, bench)
    assert written.read_text() == (ROOT / f"benches/{bench.name}.spice").read_text()


def test_stale_symbol_is_refused(tmp_path, monkeypatch):
    library = tmp_path / "library"
    library.mkdir()
    (library / "isl_integrator.sym").write_text(testbench.render_integrator_symbol().replace("name=VIN", "name=VINN"))
    monkeypatch.setattr(xschem, "LIBRARY", library)
    with pytest.raises(xschem.NetlistError, match="not the symbol just rendered"):
        testbench.write_carry(tmp_path / "out")


@pytest.mark.parametrize("bench", BENCHES, ids=bench_id)
def test_generated_files_say_so_in_their_first_line(generated, bench):
    folder = generated[bench.name].parents[1]
    for path, template in ((f"xschem/{bench.name}_tb.sch", "carry_tb.sch.j2"),
                           (f"benches/{bench.name}.spice", "carry_tb.sch.j2"),
                           ("xschem/isl_integrator.sym", "integrator.sym.j2")):
        first = (folder / path).read_text().splitlines()[0]
        assert f"generated by islora schematic from islora/schematic/templates/{template}" in first
