import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from islora import kit
from islora.measure import carry, trim
from islora.measure import post as post_script
from islora.schematic import testbench, xschem
from tests.spice_run import ngspice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/integrator_standin.spice"


# synthetic wrdata

def write_gain(folder, code, gain, phase_deg=0.0, vin=1.0):
    vout = gain * vin * cmath.exp(1j * math.radians(phase_deg))
    row = [carry.GAIN_HZ, vout.real, vout.imag, vin, 0.0]
    text = " frequency v(vout) v(vout) v(vin) v(vin)\n " + " ".join(f"{value:.12e}" for value in row) + "\n"
    (Path(folder) / carry.gain_file(code)).write_text(text)


def write_operating_point(folder, code, vout, vcm=0.9, trimmed=True, sources=None):
    """VOUT and the guarded source nodes (1.2 V, or sources by net) of one operating point, with ngspice's scale."""
    nets = [vout] + [(sources or {}).get(net, 1.2) for net in carry.GUARDED[1:]]
    header = " vdd " + " ".join(carry.OPERATING_POINT_HEADER[1:])
    row = " ".join(f"{value:.12e}" for value in [1.8, 1.8, vcm, *nets])
    (Path(folder) / carry.operating_point_file(code, trimmed)).write_text(f"{header}\n {row}\n")
    if trimmed:
        (Path(folder) / carry.plot_file(code)).write_text(carry.AC_OPERATING_POINT + "\n")


def write_trim(folder, text="trim_code 20"):
    (Path(folder) / trim.FILE).write_text(text + "\n")


def write_all(folder, changes=None, vout=0.9, phase_deg=0.0, offsets=None, untrimmed=None):
    """G(c) = c at every code, so one LSB is exactly 1, and VOUT at vout, except where the dictionaries say otherwise.

    offsets and untrimmed give VOUT - VCM in volts by code, with and without the trim.
    """
    gains = {code: float(code) for code in carry.CODES} | (changes or {})
    for code, value in gains.items():
        write_gain(folder, code, value, phase_deg)
    for table, trimmed in ((offsets or {}, True), (untrimmed or {}, False)):
        for code in carry.CODES:
            write_operating_point(folder, code, 0.9 + table[code] if code in table else vout, trimmed=trimmed)
    write_trim(folder)


def post(folder, capsys):
    code = carry.main([str(folder)])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return code, figures, out, err


def test_even_steps_read_zero(tmp_path, capsys):
    write_all(tmp_path, phase_deg=-1.08)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    for low, high in carry.LOCKED_PAIRS + carry.HIGH_PAIRS:
        assert figures[f"dnl_lsb_{low}_{high}"] == pytest.approx(0, abs=1e-9)
        assert figures[f"gain_code{low}"] == pytest.approx(low, rel=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_high_min_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["vout_offset_mv"] == 0
    assert figures["vout_offset_untrimmed_mv"] == 0
    assert figures["trim_code"] == 20


def test_planted_step_of_minus_two_lsb_is_exact(tmp_path, capsys):
    # G(127) two above its place leaves a step of -1 where 1 belongs
    write_all(tmp_path, {127: 129.0})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["dnl_lsb_127_128"] == -2.0
    assert figures["dnl_min_lsb"] == -2.0
    assert figures["dnl_lsb_63_64"] == 0.0
    assert figures["dnl_high_min_lsb"] == 0.0


def test_dnl_against_a_worked_example(tmp_path, capsys):
    # LSB = 2047.5 / 4095 = 0.5, and 255 to 256 steps by 0.2, so DNL = 0.2 / 0.5 - 1 = -0.6
    write_all(tmp_path, {code: code / 2 for code in carry.CODES} | {255: 127.0, 256: 127.2}, phase_deg=-30)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["dnl_lsb_255_256"] == pytest.approx(-0.6, abs=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.6, abs=1e-9)
    assert figures["dnl_lsb_63_64"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_code4095"] == pytest.approx(2047.5, rel=1e-9)


@pytest.mark.parametrize("gain_127, expected", [(128.001, -1.001), (127.999, -0.999)])
def test_dnl_near_minus_one_is_computed_on_its_own_side(tmp_path, capsys, gain_127, expected):
    write_all(tmp_path, {127: gain_127})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["dnl_min_lsb"] == pytest.approx(expected, abs=1e-9)
    assert (figures["dnl_min_lsb"] < -1) == (expected < -1)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_least_locked_dnl_in_either_order(tmp_path, capsys, order):
    write_all(tmp_path, {127: 127 + order[0], 2047: 2047 + order[1]})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["dnl_lsb_127_128"] == pytest.approx(-order[0], abs=1e-9)
    assert figures["dnl_lsb_2047_2048"] == pytest.approx(-order[1], abs=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.8, abs=1e-9)
    assert figures["dnl_high_min_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [(0.3, 2.0), (2.0, 0.3)])
def test_least_high_dnl_in_either_order(tmp_path, capsys, order):
    # raising G(3840) makes 3839/3840 wider and 3840/3841 narrower by the same amount
    write_all(tmp_path, {3840: 3840 + order[0], 4094: 4094 + order[1]})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["dnl_lsb_3839_3840"] == pytest.approx(order[0], abs=1e-9)
    assert figures["dnl_lsb_3840_3841"] == pytest.approx(-order[0], abs=1e-9)
    assert figures["dnl_lsb_4094_4095"] == pytest.approx(-order[1], abs=1e-9)
    assert figures["dnl_high_min_lsb"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("vout", [0.85, 0.95])
def test_offset_is_positive_on_either_side_of_vcm(tmp_path, capsys, vout):
    write_all(tmp_path, vout=vout)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["vout_offset_mv"] == pytest.approx(50, abs=1e-9)
    assert figures["vout_offset_untrimmed_mv"] == pytest.approx(50, abs=1e-9)
    assert figures["offset_mv_code127"] == pytest.approx((vout - 0.9) * 1e3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(63, 4095), (127, 3841)])
@pytest.mark.parametrize("larger", ["first", "second"])
def test_largest_offset_over_the_codes_in_either_order(tmp_path, capsys, first, second, larger):
    # 41 mV against -37 mV, with 5 mV at every other code
    values = {first: 0.041, second: -0.037} if larger == "first" else {first: 0.037, second: -0.041}
    offsets = {code: 0.005 for code in carry.CODES} | values
    write_all(tmp_path, offsets=offsets)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["vout_offset_mv"] == pytest.approx(41, abs=1e-9)
    assert figures["vout_offset_code"] == (first if larger == "first" else second)
    assert figures["vout_offset_untrimmed_mv"] == 0


@pytest.mark.parametrize("larger", [63, 2048])
def test_largest_untrimmed_offset_in_either_order(tmp_path, capsys, larger):
    smaller = 2048 if larger == 63 else 63
    write_all(tmp_path, offsets={4095: -0.012}, untrimmed={larger: -0.640, smaller: 0.410, 4095: 0.020})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["vout_offset_untrimmed_mv"] == pytest.approx(640, abs=1e-9)
    assert figures["vout_offset_mv"] == pytest.approx(12, abs=1e-9)
    assert figures["vout_offset_code"] == 4095


@pytest.mark.parametrize("written, read", [("trim_code 0", 0), ("trim_code 63", 63), ("trim_code 20", 20)])
def test_trim_code_is_printed(tmp_path, capsys, written, read):
    write_all(tmp_path)
    write_trim(tmp_path, written)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["trim_code"] == read


def test_judged_names_are_printed_once(tmp_path, capsys):
    write_all(tmp_path)
    code, _, out, err = post(tmp_path, capsys)
    assert code == 0, err
    names = re.findall(r"(?m)^(\w+) = ", out)
    assert len(names) == len(set(names)) == 2 * len(carry.CODES) + len(carry.LOCKED_PAIRS + carry.HIGH_PAIRS) + 6
    assert names[-6:] == ["trim_code", "dnl_min_lsb", "dnl_high_min_lsb", "vout_offset_code", "vout_offset_mv",
                          "vout_offset_untrimmed_mv"]


# inputs that must fail

def failed(tmp_path, capsys, *words):
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    for word in words:
        assert word in err
    return err


@pytest.mark.parametrize("missing, message", [
    (carry.gain_file(2048), "carry_code2048.txt is missing"),
    (trim.FILE, "trim_code.txt is missing, so the trim search did not finish"),
])
def test_missing_file_fails(tmp_path, capsys, missing, message):
    write_all(tmp_path)
    (tmp_path / missing).unlink()
    failed(tmp_path, capsys, message)


@pytest.mark.parametrize("trimmed, state", [(True, "with the trim"), (False, "at the centre trim code")])
@pytest.mark.parametrize("code", carry.CODES)
def test_missing_operating_point_of_any_code_fails(tmp_path, capsys, code, trimmed, state):
    write_all(tmp_path)
    (tmp_path / carry.operating_point_file(code, trimmed)).unlink()
    failed(tmp_path, capsys, carry.operating_point_file(code, trimmed),
           f"there is no operating point at code {code} {state}")


@pytest.mark.parametrize("code", [63, 3841, 4095])
def test_missing_plot_name_of_an_offset_fails(tmp_path, capsys, code):
    write_all(tmp_path)
    (tmp_path / carry.plot_file(code)).unlink()
    failed(tmp_path, capsys, carry.plot_file(code), "the plot that", "is not known")


@pytest.mark.parametrize("name", ["op7", "AC Analysis", "Operating Point", ""])
def test_offset_from_another_plot_fails(tmp_path, capsys, name):
    # setplot previous fell on some other plot, as it would if the AC run kept no operating point
    write_all(tmp_path)
    (tmp_path / carry.plot_file(1024)).write_text(name + "\n")
    failed(tmp_path, capsys, carry.operating_point_file(1024), f"was written from the plot '{name}'")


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
def test_garbled_gain_file_fails(tmp_path, capsys, how, message):
    write_all(tmp_path)
    garble(tmp_path / carry.gain_file(511), how)
    failed(tmp_path, capsys, carry.gain_file(511), message)


@pytest.mark.parametrize("how, message", [
    ("unparsable", "line 2: not a row of numbers"),
    ("header", "the header reads"),
    ("rows", "holds 2 rows of numbers"),
    ("not finite", "a value is not finite"),
])
@pytest.mark.parametrize("trimmed", [True, False])
def test_garbled_operating_point_fails(tmp_path, capsys, how, message, trimmed):
    write_all(tmp_path)
    garble(tmp_path / carry.operating_point_file(1024, trimmed), how)
    failed(tmp_path, capsys, carry.operating_point_file(1024, trimmed), message)


@pytest.mark.parametrize("net, value, passes", [
    ("v(vout)", 2.29, True), ("v(vout)", 2.31, False), ("v(vout)", -0.49, True), ("v(vout)", -0.51, False),
    ("v(xdut.xcsdn.sp7)", -28.6e3, False), ("v(xdut.xcsdn.sn15)", 2.31, False), ("v(xdut.xcsdn.spref)", 2.29, True),
])
@pytest.mark.parametrize("trimmed", [True, False])
def test_operating_point_just_inside_or_past_the_supply(tmp_path, capsys, net, value, passes, trimmed):
    write_all(tmp_path)
    vout = value if net == "v(vout)" else 0.9
    write_operating_point(tmp_path, 511, vout, trimmed=trimmed, sources={net: value})
    code, figures, out, err = post(tmp_path, capsys)
    if passes:
        assert code == 0, err
    else:
        assert code != 0 and not out
        assert f"{net} reads {value:g} V" in err and "at code 511" in err and post_script.VOID in err, err


def test_seed_ten_at_511_is_void(tmp_path, capsys):
    # tt_mm seed 10 of the carry study put VOUT at 2.6255 V at code 511 with and without the trim
    write_all(tmp_path)
    for trimmed in (True, False):
        write_operating_point(tmp_path, 511, 2.625532044218, trimmed=trimmed)
    failed(tmp_path, capsys, "v(vout) reads 2.62553 V with VDD at 1.8 V", "is void")


def test_zero_gain_fails(tmp_path, capsys):
    write_all(tmp_path, {1024: 0.0})
    failed(tmp_path, capsys, "gain at code 1024 is 0", "positive and finite")


def test_undriven_input_fails(tmp_path, capsys):
    write_all(tmp_path)
    write_gain(tmp_path, 64, 64.0, vin=0.0)
    failed(tmp_path, capsys, carry.gain_file(64), "v(vin) is 0")


@pytest.mark.parametrize("gains, message", [
    ({code: float(code) for code in carry.CODES if code != 64}, "gain at code 64 is missing"),
    ({code: float(code) for code in carry.CODES} | {3841: math.inf}, "gain at code 3841 is inf"),
    ({code: float(code) for code in carry.CODES} | {255: -3.0}, "gain at code 255 is -3"),
])
def test_bad_gains_fail(gains, message):
    offsets = {code: 0.0 for code in carry.CODES}
    with pytest.raises(carry.CarryError, match=message):
        carry.figures_of(gains, offsets, offsets, 20)


@pytest.mark.parametrize("trimmed, changes, message", [
    (True, {4094: None}, "offset with the trim at code 4094 is missing"),
    (False, {255: math.nan}, "offset at the centre trim code at code 255 is nan"),
])
def test_bad_offsets_fail(trimmed, changes, message):
    gains = {code: float(code) for code in carry.CODES}
    good = {code: 0.0 for code in carry.CODES}
    bad = {code: value for code, value in (good | changes).items() if value is not None}
    offsets, untrimmed = (bad, good) if trimmed else (good, bad)
    with pytest.raises(carry.CarryError, match=message):
        carry.figures_of(gains, offsets, untrimmed, 20)


def test_failure_as_signoff_runs_it(tmp_path):
    write_all(tmp_path)
    (tmp_path / carry.gain_file(63)).unlink()
    done = subprocess.run([sys.executable, "-m", "islora.measure.carry"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and not done.stdout
    assert "carry_code63.txt is missing" in done.stderr


# ngspice


@pytest.mark.parametrize("crossing, expected", [
    (-5, 0), (0.5, 0), (21.343, 21), (31.5, 31), (32.5, 32), (42.5, 42), (62.5, 62), (63.5, 63), (100, 63)])
def test_trim_search_keeps_the_largest_code_below_vcm(tmp_path, crossing, expected):
    # VOUT rises by 56 mV a trim step and crosses VCM at the given trim code; code 4095 must hold during the search
    lines = ["* trim search alone", ".param vdd=1.8", ".param code=0", f".param trim={trim.CENTRE}", ".param cal=0",
             testbench.CODE_BIT, "Vdd vdd 0 {vdd}", "Vcal cal 0 {vdd * code_bit(cal, 0)}",
             "Vd11 d11 0 {vdd * code_bit(code, 11)}",
             *(f"Vtrim{bit} trim{bit} 0 {{vdd * code_bit(trim, {bit})}}" for bit in range(trim.BITS)),
             "Bcode found 0 V = (" + " + ".join(f"{1 << bit} * v(trim{bit})" for bit in range(trim.BITS)) + ") / 1.8",
             f"Bout vout 0 V = 0.9 + 0.056 * (v(found) - ({crossing})) - (v(d11) < 0.9 ? 1 : 0)",
             "Bcmp cmp 0 V = v(cal) > v(vdd) / 2 && v(vout) > 0.9 ? v(vdd) : 0",
             ".control", *trim.search(), "op", "print v(found) v(cal) v(cmp)", ".endc", ".end", ""]
    log = ngspice(tmp_path, "\n".join(lines))
    assert trim.read_code(tmp_path) == expected
    values = dict(re.findall(r"(?m)^(v\(\w+\)) = (\S+)", log))
    assert float(values["v(found)"]) == pytest.approx(expected, abs=1e-9)
    assert float(values["v(cal)"]) == 0 and float(values["v(cmp)"]) == 0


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
    """A bench less its title, its own model and integrator includes and its .end, as sign-off reads it."""
    lines = Path(bench).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"(?i)\.(lib|include|end$)", line))


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """benches/carry.spice as islora schematic writes it, netlisted against the symbol just rendered."""
    out = tmp_path_factory.mktemp("generated")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(xschem, "LIBRARY", out / "xschem")
        return testbench.write_carry(out)


def post_as_signoff(folder):
    """The post script as sign-off runs it: from the project root, with SIGNOFF_DIR set."""
    done = subprocess.run([sys.executable, "-m", "islora.measure.carry"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# Each case gives the stand-in's changes, and the trim code and the largest VOUT - VCM with the trim and at the
# centre code, in mV, from a hand calculation. At code 4095 the copies weigh W = (sum of units 0 to 14) + unit15 *
# (ladder sum) / 256, and one trim step moves VOUT by RF W 3.5 nA.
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


@pytest.fixture(scope="module", params=list(PLANTED))
def planted_run(request, tmp_path_factory, generated):
    folder = tmp_path_factory.mktemp("carry")
    changes, *hand = PLANTED[request.param]
    parameters = stand_in(folder, **changes)
    header = kit.kit().header(kit.CORNERS["tt"])
    deck = ["* carry bench with the stand-in integrator", header, f".include {folder / STAND_IN.name}",
            bench_body(generated), ".end", ""]
    ngspice(folder, "\n".join(deck))
    return request.param, parameters, hand, post_as_signoff(folder), folder


def test_bench_end_to_end_recovers_the_planted_weights(planted_run):
    name, parameters, _, figures, _ = planted_run
    gains = {code: model_gain(parameters, code) for code in carry.CODES}
    for code in carry.CODES:
        assert figures[f"gain_code{code}"] == pytest.approx(gains[code], rel=1e-7)
    for low, high in carry.LOCKED_PAIRS + carry.HIGH_PAIRS:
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
    assert figures["vout_offset_untrimmed_mv"] == pytest.approx(untrimmed_mv, abs=0.01)
    offsets = {code: model_offset(parameters, code, trim_code) for code in carry.CODES}
    for code in carry.CODES:
        assert figures[f"offset_mv_code{code}"] == pytest.approx(offsets[code] * 1e3, abs=1e-6)
    assert figures["vout_offset_mv"] == pytest.approx(max(map(abs, offsets.values())) * 1e3, abs=1e-6)
    untrimmed = max(abs(model_offset(parameters, code, trim.CENTRE)) for code in carry.CODES)
    assert figures["vout_offset_untrimmed_mv"] == pytest.approx(untrimmed * 1e3, abs=1e-6)


def test_stand_in_is_a_non_inverting_integrator(planted_run):
    # RF sets the gain at 100 Hz, so the phase is -atan(w RF C) rather than near -90 degrees
    _, parameters, _, _, folder = planted_run
    _, *parts = carry.read(folder / carry.gain_file(4095), carry.AC_HEADER)
    phase = math.degrees(cmath.phase(complex(*parts[:2]) / complex(*parts[2:])))
    lag = math.degrees(math.atan(2 * math.pi * carry.GAIN_HZ * parameters["rf"] * parameters["c"]))
    assert phase == pytest.approx(-lag, abs=1e-4)


def test_mismatch_sample_holds_across_alterparam_and_reset(tmp_path):
    # two equal devices under the kit's mismatch models, with a code bit and the corner's vdd given after the default
    lines = ["* mismatch through reset", kit.kit().header(kit.CORNERS["tt"], mismatch=True), ".option seed=7",
             ".param vdd=1.8", ".param code=4095", testbench.CODE_BIT,
             "Vdd VDD 0 {vdd}", "Vgate gate 0 0.8", "Vd11 d11 0 {vdd * code_bit(code, 11)}",
             "Xone VDD gate one 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5", "Xtwo VDD gate two 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5",
             "Vone one 0 0", "Vtwo two 0 0", ".param vdd=1.62",
             ".control", "op", "print i(vone) i(vtwo) v(d11)",
             "alterparam code = 2047", "reset", "op", "print i(vone) i(vtwo) v(d11)", ".endc", ".end", ""]
    log = ngspice(tmp_path, "\n".join(lines))
    values = re.findall(r"(?m)^(i\(vone\)|i\(vtwo\)|v\(d11\)) = (\S+)", log)
    first, second = [dict((name, float(value)) for name, value in values[start:start + 3]) for start in (0, 3)]
    assert first["i(vone)"] == second["i(vone)"] and first["i(vtwo)"] == second["i(vtwo)"]
    assert abs(first["i(vone)"] / first["i(vtwo)"] - 1) > 1e-4
    assert (first["v(d11)"], second["v(d11)"]) == (1.62, 0)


# generated files

PORTS = ("VDD VSS VIN VOUT VCM DUMP LREF IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "TRIM5 CAL CMP").split()


def test_bench_suits_signoff(generated):
    text = generated.read_text()
    joined = re.sub(r"\s*\n\+\s*", " ", text)
    assert re.findall(r"(?im)^x\S* .* isl_integrator$", joined) == [
        "Xdut VDD VSS " + " ".join(port.lower() for port in PORTS[2:]) + " isl_integrator"]
    assert re.findall(r"(?im)^\.lib .*$", text) == [".lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt"]
    assert re.findall(r"(?im)^\.include .*$", text) == [f".include {testbench.INTEGRATOR_NETLIST}"]
    assert not re.search(r"(?im)^\s*(\.temp|setseed|mc_source)\b", text)
    assert re.findall(r"(?im)^\s*\.option.*$", text) == [".option keepopinfo"]
    assert not re.search(r"(?m)^[^*].*/(opt|home|tmp|work)/", text)
    assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b|\buic\b", text)
    # each trimmed code's offset is written from its AC run's own operating point
    assert len(re.findall(r"(?m)^setplot previous$", text)) == len(carry.CODES)
    assert [int(code) for code in re.findall(r"(?m)^alterparam code = (\d+)$", text)] == [
        trim.SEARCH_CODE, *carry.CODES, *carry.CODES]
    assert re.findall(r"(?m)^\s*alterparam trim = (\S+)$", text) == ["$trim_trial", "$trim_found", str(trim.CENTRE)]
    for name, value in (("code", carry.FULL_SCALE), ("trim", trim.CENTRE), ("cal", 0)):
        assert re.search(rf"(?m)^\.param {name}={value}$", text)


def test_symbol_pins_are_in_subcircuit_order():
    assert re.findall(r"(?m)^B 5 .*\{name=(\w+) ", testbench.render_integrator_symbol()) == PORTS


def test_committed_schematic_and_symbol_are_the_rendered_templates():
    assert (ROOT / "xschem/carry_tb.sch").read_text() == testbench.render_carry()
    assert (ROOT / "xschem/isl_integrator.sym").read_text() == testbench.render_integrator_symbol()


def test_committed_bench_is_the_netlisted_schematic(tmp_path):
    bench = testbench.write_carry(tmp_path)
    assert bench.read_text() == (ROOT / "benches/carry.spice").read_text()


def test_stale_symbol_is_refused(tmp_path, monkeypatch):
    library = tmp_path / "library"
    library.mkdir()
    (library / "isl_integrator.sym").write_text(testbench.render_integrator_symbol().replace("name=VIN", "name=VINN"))
    monkeypatch.setattr(xschem, "LIBRARY", library)
    with pytest.raises(xschem.NetlistError, match="not the symbol just rendered"):
        testbench.write_carry(tmp_path / "out")


def test_generated_files_say_so_in_their_first_line(generated):
    for path, template in (("xschem/carry_tb.sch", "carry_tb.sch.j2"), ("benches/carry.spice", "carry_tb.sch.j2"),
                           ("xschem/isl_integrator.sym", "integrator.sym.j2")):
        first = (generated.parents[1] / path).read_text().splitlines()[0]
        assert f"generated by islora schematic from islora/schematic/templates/{template}" in first
