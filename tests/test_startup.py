import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from islora import kit
from islora.measure import startup, trim
from islora.schematic import testbench, xschem
from tests.spice_run import ngspice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/integrator_standin.spice"
VCM = 0.9


# synthetic wrdata

def table(header, rows):
    lines = [" " + " ".join(f"{name:<19}" for name in header)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_ramp(folder, code, x_minus_y, stop=startup.STOP_S, points=801):
    """A ramp run whose X - Y settles to x_minus_y (volts) with VCM rising to VDD/2."""
    rows = []
    for index in range(points):
        time = stop * index / (points - 1)
        vcm = VCM * min(time / startup.RAMP_S, 1)
        rows.append([time, vcm + x_minus_y * min(time / startup.RAMP_S, 1), vcm])
    (Path(folder) / startup.ramp_file(code)).write_text(table(startup.RAMP_HEADER, rows))


def sweep_offsets(direction, swing=startup.SWING_V, step=startup.SWEEP_STEP_V):
    """VIN - VCM as ngspice steps it, by adding the step, so the middle point misses 0 by a rounding error."""
    start, step = (-swing, step) if direction == "up" else (swing, -step)
    offsets, value = [], start
    for _ in range(round(2 * swing / abs(step)) + 1):
        offsets.append(value)
        value += step
    return offsets


def write_sweep(folder, direction, low, middle, high, offsets=None):
    """A sweep whose X - Y (volts) runs straight from low at VCM - 0.6 V through middle at VCM to high at VCM + 0.6 V."""
    offsets = sweep_offsets(direction) if offsets is None else offsets
    rows = []
    for offset in offsets:
        share = offset / startup.SWING_V
        error = middle + share * (high - middle) if share >= 0 else middle - share * (low - middle)
        rows.append([offset, VCM + error, VCM])
    (Path(folder) / startup.sweep_file(direction)).write_text(table(startup.SWEEP_HEADER, rows))


# the worked example, in mV
EXAMPLE = {
    "ramp_code0": 1.5, "ramp_code4095": -3.0, "vcm_up": 2.0, "vcm_down": 2.5,
    "low_up": -4.0, "high_up": 5.5, "low_down": -6.0, "high_down": 5.0,
}


def write_all(folder, readings=None, trim_text="trim_code 20"):
    values = EXAMPLE | (readings or {})
    for code in startup.RAMP_CODES:
        write_ramp(folder, code, values[f"ramp_code{code}"] * 1e-3)
    for direction in startup.DIRECTIONS:
        write_sweep(folder, direction, *(values[f"{place}_{direction}"] * 1e-3 for place in ("low", "vcm", "high")))
    (Path(folder) / trim.FILE).write_text(trim_text + "\n")


def post(folder, capsys):
    code = startup.main([str(folder)])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return code, figures, out, err


def test_worked_example_reads_exactly(tmp_path, capsys):
    write_all(tmp_path)
    code, figures, out, err = post(tmp_path, capsys)
    assert code == 0, err
    for name, value in EXAMPLE.items():
        assert figures[f"x_minus_y_mv_{name}"] == pytest.approx(value, abs=1e-9)
    assert figures["x_error_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["x_error_peak_mv"] == pytest.approx(6.0, abs=1e-9)
    assert figures["trim_code"] == 20
    names = re.findall(r"(?m)^(\w+) = ", out)
    assert len(names) == len(set(names)) == len(EXAMPLE) + 3
    assert names[-3:] == ["trim_code", "x_error_mv", "x_error_peak_mv"]


@pytest.mark.parametrize("first, second", [("ramp_code0", "vcm_down"), ("ramp_code4095", "vcm_up")])
@pytest.mark.parametrize("larger", ["first", "second"])
def test_largest_error_in_either_order(tmp_path, capsys, first, second, larger):
    values = {first: 7.0, second: -8.5} if larger == "second" else {first: -8.5, second: 7.0}
    write_all(tmp_path, values)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["x_error_mv"] == pytest.approx(8.5, abs=1e-9)
    assert figures["x_error_peak_mv"] == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("low_up", "high_down"), ("high_up", "low_down")])
@pytest.mark.parametrize("larger", ["first", "second"])
def test_largest_peak_error_in_either_order(tmp_path, capsys, first, second, larger):
    values = {first: 9.0, second: -11.0} if larger == "second" else {first: -11.0, second: 9.0}
    write_all(tmp_path, values)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["x_error_peak_mv"] == pytest.approx(11.0, abs=1e-9)
    assert figures["x_error_mv"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("reading, value", [("vcm_up", 10.001), ("vcm_up", 9.999), ("ramp_code0", -10.001),
                                            ("ramp_code0", -9.999)])
def test_error_near_ten_mv_is_read_on_its_own_side(tmp_path, capsys, reading, value):
    write_all(tmp_path, {reading: value})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["x_error_mv"] == pytest.approx(abs(value), abs=1e-9)
    assert (figures["x_error_mv"] > 10) == (abs(value) > 10)


@pytest.mark.parametrize("value", [6.001, 5.999, -6.001, -5.999])
def test_peak_error_near_six_mv_is_read_on_its_own_side(tmp_path, capsys, value):
    write_all(tmp_path, {"high_down": value, "low_down": 0.0})
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["x_error_peak_mv"] == pytest.approx(abs(value), abs=1e-9)
    assert (figures["x_error_peak_mv"] > 6) == (abs(value) > 6)


# inputs that must fail

def failed(tmp_path, capsys, *words):
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    for word in words:
        assert word in err, err
    return err


@pytest.mark.parametrize("missing", [startup.ramp_file(0), startup.ramp_file(4095), startup.sweep_file("up"),
                                     startup.sweep_file("down")])
def test_missing_file_fails(tmp_path, capsys, missing):
    write_all(tmp_path)
    (tmp_path / missing).unlink()
    failed(tmp_path, capsys, f"{missing} is missing")


def test_missing_trim_file_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / trim.FILE).unlink()
    failed(tmp_path, capsys, "trim_code.txt is missing, so the trim search did not finish")


@pytest.mark.parametrize("text, message", [("trim_code 64", "outside 0 to 63"), ("trim_code", "reads 'trim_code'")])
def test_bad_trim_file_fails(tmp_path, capsys, text, message):
    write_all(tmp_path, trim_text=text)
    failed(tmp_path, capsys, trim.FILE, message)


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "unparsable":
        lines[5] = lines[5].replace("e", "x", 2)
    elif how == "columns":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif how == "header":
        lines[0] = lines[0].replace("v(xdut.x)", "v(x)")
    elif how == "one row":
        lines = lines[:2]
    elif how == "not finite":
        lines[5] = " ".join(lines[5].split()[:-1] + ["nan"])
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")


GARBLED = [
    ("unparsable", "line 6: not a row of numbers"),
    ("columns", "line 6: 2 columns where the header has 3"),
    ("header", "the header reads"),
    ("one row", "holds 1 row of numbers"),
    ("not finite", "line 6: a value is not finite"),
    ("empty", "is empty"),
]


@pytest.mark.parametrize("how, message", GARBLED)
@pytest.mark.parametrize("file", [startup.ramp_file(4095), startup.sweep_file("down")])
def test_garbled_file_fails(tmp_path, capsys, file, how, message):
    write_all(tmp_path)
    garble(tmp_path / file, how)
    failed(tmp_path, capsys, file, message)


@pytest.mark.parametrize("stop", [30e-6, 41e-6])
def test_ramp_that_does_not_end_at_the_stop_time_fails(tmp_path, capsys, stop):
    write_all(tmp_path)
    write_ramp(tmp_path, 0, 1e-3, stop=stop)
    failed(tmp_path, capsys, startup.ramp_file(0), f"the run ends at {stop:g} s, not at 4e-05 s")


def test_ramp_whose_time_does_not_rise_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / startup.ramp_file(4095)
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, capsys, startup.ramp_file(4095), "the time does not rise from 0")


@pytest.mark.parametrize("direction, offsets, message", [
    ("up", sweep_offsets("up", swing=0.59), "the first point is at VIN - VCM = -0.59 V, not -0.6 V"),
    ("up", sweep_offsets("up")[:-1], "the last point is at VIN - VCM = 0.59 V, not 0.6 V"),
    ("down", sweep_offsets("down")[1:], "the first point is at VIN - VCM = 0.59 V, not 0.6 V"),
    ("down", sweep_offsets("down")[:-2], "the last point is at VIN - VCM = -0.58 V, not -0.6 V"),
    ("up", sweep_offsets("up")[:91], "the last point is at VIN - VCM = 0.3 V, not 0.6 V"),
    ("up", [value + 0.005 for value in sweep_offsets("up")], "the first point is at VIN - VCM = -0.595 V"),
    ("up", sweep_offsets("down"), "VIN does not move up at every step"),
    ("down", sweep_offsets("up"), "VIN does not move down at every step"),
])
def test_sweep_that_misses_its_points_fails(tmp_path, capsys, direction, offsets, message):
    write_all(tmp_path)
    write_sweep(tmp_path, direction, 0.0, 0.0, 0.0, offsets)
    failed(tmp_path, capsys, startup.sweep_file(direction), message)


def test_sweep_without_a_point_at_vcm_fails(tmp_path, capsys):
    # 0.6 V in steps of 0.048 V reaches both ends but passes VCM between two points
    offsets = [-0.6 + 0.048 * index for index in range(26)]
    offsets[-1] = 0.6
    write_all(tmp_path)
    write_sweep(tmp_path, "up", 0.0, 0.0, 0.0, offsets)
    failed(tmp_path, capsys, startup.sweep_file("up"), "no point at VIN = VCM (the nearest is at VIN - VCM = -0.024 V)")


def test_failure_as_signoff_runs_it(tmp_path):
    write_all(tmp_path)
    (tmp_path / startup.sweep_file("up")).unlink()
    done = subprocess.run([sys.executable, "-m", "islora.measure.startup"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and not done.stdout
    assert "startup_sweep_up.txt is missing" in done.stderr


# ngspice on the stand-in


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """benches/startup.spice as islora schematic writes it, netlisted against the symbol just rendered."""
    out = tmp_path_factory.mktemp("generated")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(xschem, "LIBRARY", out / "xschem")
        return testbench.write_startup(out)


# X - Y = x_offset + x_slope (VIN - VCM) + x_bow (VIN - VCM)^2 in the stand-in, which gives 2 mV at VCM,
# 2 - 3 - 7.2 = -8.2 mV at VCM - 0.6 V and 2 + 3 - 7.2 = -2.2 mV at VCM + 0.6 V. X follows through 1 us, so at the
# end of the ramp it lags by 45 mV e^-20, well under 1 nV. The trim case is the carry tests' error current, code 20.
STAND_IN_CHANGES = {"ierror": 37.3e-9, "offset": 0.025, "x_offset": 2e-3, "x_slope": 5e-3, "x_bow": -20e-3}
HAND = {"ramp_code0": 2.0, "ramp_code4095": 2.0, "vcm_up": 2.0, "vcm_down": 2.0,
        "low_up": -8.2, "high_up": -2.2, "low_down": -8.2, "high_down": -2.2}


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory, generated):
    folder = tmp_path_factory.mktemp("startup")
    text = STAND_IN.read_text()
    for name, value in STAND_IN_CHANGES.items():
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    (folder / STAND_IN.name).write_text(text)
    lines = generated.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not re.match(r"(?i)\.(lib|include|end$)", line))
    deck = ["* startup bench with the stand-in integrator", kit.kit().header(kit.CORNERS["tt"]),
            f".include {folder / STAND_IN.name}", body, ".end", ""]
    ngspice(folder, "\n".join(deck))
    done = subprocess.run([sys.executable, "-m", "islora.measure.startup"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return folder, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_stand_in_reads_the_hand_figures(stand_in_run):
    _, figures = stand_in_run
    for name, value in HAND.items():
        assert figures[f"x_minus_y_mv_{name}"] == pytest.approx(value, abs=1e-6)
    assert figures["x_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["x_error_peak_mv"] == pytest.approx(8.2, abs=1e-6)
    assert figures["trim_code"] == 20


def test_ramp_starts_from_zero_supply(stand_in_run):
    folder, _ = stand_in_run
    for code in startup.RAMP_CODES:
        rows = startup.read(folder / startup.ramp_file(code), startup.RAMP_HEADER)
        assert rows[0][2] == 0
        middle = min(rows, key=lambda row: abs(row[0] - startup.RAMP_S / 2))
        assert middle[2] == pytest.approx(VCM * middle[0] / startup.RAMP_S, rel=1e-6)
        assert rows[-1][2] == pytest.approx(VCM, abs=1e-12)


# generated files

def test_bench_suits_signoff(generated):
    text = generated.read_text()
    joined = re.sub(r"\s*\n\+\s*", " ", text)
    ports = ["vin", "vout", "vcm", "dump", "lref", "ibias", *(f"d{bit}" for bit in range(12)),
             *(f"trim{bit}" for bit in range(trim.BITS)), "cal", "cmp"]
    assert re.findall(r"(?im)^x\S* .* isl_integrator$", joined) == [f"Xdut VDD VSS {' '.join(ports)} isl_integrator"]
    assert re.findall(r"(?im)^\.include .*$", text) == [f".include {testbench.INTEGRATOR_NETLIST}"]
    assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b|\buic\b", text)
    assert not re.search(r"(?im)^\s*(\.temp|\.option|setseed|mc_source)\b", text)
    assert not re.search(r"(?m)^[^*].*/(opt|home|tmp|work)/", text)
    assert re.findall(r"(?m)^Vsweep (\S+) (\S+) 0$", text) == [("vin", "vin_source")]
    assert re.findall(r"(?m)^dc vsweep .*$", text) == ["dc vsweep -0.6 0.6 0.01", "dc vsweep 0.6 -0.6 -0.01"]
    assert re.findall(r"(?m)^tran .*$", text) == ["tran 50n 40u"] * 2
    assert re.findall(r"(?m)^alterparam code = (\d+)$", text) == ["4095", "0", "4095"]


def test_every_source_ramps_with_vdd(generated):
    sources = re.findall(r"(?m)^([VI]\w+) (\S+) (\S+) (.*)$", generated.read_text())
    ramped = {name for name, _, _, value in sources if re.fullmatch(r"dc (\{[^}]*\}|\S+) pwl\(0 0 20u \1\)", value)}
    assert {name for name, *_ in sources} - ramped == {"Vss", "Vsweep"}
    assert {"Vdd", "Ibias", "Vin", "Vvcm", "Vdump", "Vlref", "Vcal", "Vd0", "Vd11", "Vtrim5"} <= ramped


def test_committed_schematic_is_the_rendered_template():
    assert (ROOT / "xschem/startup_tb.sch").read_text() == testbench.render_startup()


def test_committed_bench_is_the_netlisted_schematic(tmp_path):
    bench = testbench.write_startup(tmp_path)
    assert bench.read_text() == (ROOT / "benches/startup.spice").read_text()


def test_generated_files_say_so_in_their_first_line(generated):
    for path in ("xschem/startup_tb.sch", "benches/startup.spice"):
        first = (generated.parents[1] / path).read_text().splitlines()[0]
        assert "generated by islora schematic from islora/schematic/templates/startup_tb.sch.j2" in first
