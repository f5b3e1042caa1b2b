import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from islora import kit
from islora.measure import startup, trim
from islora.measure import post as post_script
from islora.schematic import testbench, xschem
from tests.spice_run import ngspice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/integrator_standin.spice"
VCM = 0.9


# synthetic wrdata

VDD = 1.8


def table(header, rows):
    lines = [" " + " ".join(f"{name:<19}" for name in header)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def sweep_offset(time):
    """VIN - VCM that the sweep source holds at a time, by its PWL."""
    times = [point[0] for point in startup.SWEEP]
    values = [point[1] for point in startup.SWEEP]
    return float(np.interp(time, times, values))


def run_rows(code, readings, stop=None, points=None, guard=None):
    """Rows of a run whose X - Y (volts) goes straight between the readings of that run, on a time grid that holds
    every reading's time. guard(time, vdd) gives the guarded nets, half VDD unless a test plants something else."""
    stop = stop if stop is not None else (startup.SWEEP_STOP_S if code == startup.SWEEP_CODE else startup.RAMP_STOP_S)
    if code == startup.SWEEP_CODE:
        marks = [(time, readings[name]) for name, time, _ in startup.READINGS]
    else:
        marks = [(startup.RAMP_STOP_S, readings[f"ramp_code{code}"])]
    marks = [(0.0, 0.0), (startup.RAMP_S, marks[0][1])] + marks
    grid = np.linspace(0, stop, points or round(stop / 0.5e-6) + 1)
    times = sorted(set(np.round(np.concatenate([grid, [time for time, _ in marks if time <= stop]]), 15)))
    rows = []
    for time in times:
        share = min(time / startup.RAMP_S, 1)
        vdd, vcm = VDD * share, VDD / 2 * share
        error = float(np.interp(time, [mark[0] for mark in marks], [mark[1] for mark in marks]))
        offset = sweep_offset(time)
        nets = [guard(time, vdd) if guard else vdd / 2] * len(startup.GUARDED)
        rows.append([time, vcm + error, vcm, vcm + offset, vcm, vdd, *nets])
    return rows


def write_run(folder, code, readings, **options):
    path = Path(folder) / startup.run_file(code)
    path.write_text(table(startup.HEADER, run_rows(code, readings, **options)))
    return path


# the worked example, in mV
EXAMPLE = {
    "ramp_code0": 1.5, "ramp_code4095": -3.0, "vcm_up": 2.0, "vcm_down": 2.5,
    "low_up": -4.0, "high_up": 5.5, "low_down": -6.0, "high_down": 5.0,
}


def write_all(folder, readings=None, trim_text="trim_code 20"):
    values = {name: value * 1e-3 for name, value in (EXAMPLE | (readings or {})).items()}
    for code in startup.RAMP_CODES:
        write_run(folder, code, values)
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


def test_sweep_is_down_up_down_with_holds():
    offsets = [value for _, value in startup.SWEEP]
    assert offsets == [0, 0, -0.6, -0.6, 0, 0.6, 0.6, 0, -0.6, -0.6]
    times = [time for time, _ in startup.SWEEP]
    assert times[1] == startup.RAMP_STOP_S and times[-1] == startup.SWEEP_STOP_S
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert startup.sweep_wave() == ("pwl(0u 0 40u 0 65u -0.6 70u -0.6 95u 0 120u 0.6 125u 0.6 150u 0 "
                                    "175u -0.6 180u -0.6)")
    for name, time, offset in startup.READINGS:
        assert sweep_offset(time) == pytest.approx(offset, abs=1e-12), name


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


@pytest.mark.parametrize("level, passes", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_guarded_net_just_inside_or_past_the_supply(tmp_path, capsys, level, passes):
    # the net sits level above VDD (or below VSS) for the whole run
    write_all(tmp_path)
    values = {name: value * 1e-3 for name, value in EXAMPLE.items()}
    write_run(tmp_path, startup.SWEEP_CODE, values,
              guard=lambda time, vdd: vdd + level if level > 0 else level)
    code, figures, out, err = post(tmp_path, capsys)
    if passes:
        assert code == 0, err
        assert figures["x_error_mv"] == pytest.approx(3.0, abs=1e-9)
    else:
        assert code != 0 and not out
        assert "more than 0.5 V outside the supply" in err and post_script.VOID in err and "is void" in err, err


def test_a_resistor_node_at_kilovolts_voids_the_run(tmp_path, capsys):
    # the kind of root the CS/DN study found: a source node at -28.6 kV for a few time points, X - Y unharmed
    write_all(tmp_path)
    values = {name: value * 1e-3 for name, value in EXAMPLE.items()}
    write_run(tmp_path, 0, values, guard=lambda time, vdd: -28.6e3 if 30e-6 < time < 32e-6 else vdd / 2)
    failed(tmp_path, capsys, startup.run_file(0), "reads -28600 V")


# inputs that must fail

def failed(tmp_path, capsys, *words):
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    for word in words:
        assert word in err, err
    return err


@pytest.mark.parametrize("missing", [startup.run_file(0), startup.run_file(4095)])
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
    elif how == "truncated":
        lines = lines[:len(lines) // 2]
    path.write_text("\n".join(lines) + "\n")


GARBLED = [
    ("unparsable", "line 6: not a row of numbers"),
    ("columns", f"line 6: {len(startup.HEADER) - 1} columns where the header has {len(startup.HEADER)}"),
    ("header", "the header reads"),
    ("one row", "holds 1 row of numbers"),
    ("not finite", "line 6: a value is not finite"),
    ("empty", "is empty"),
    ("truncated", "the run ends at"),
]


@pytest.mark.parametrize("how, message", GARBLED)
@pytest.mark.parametrize("file", [startup.run_file(0), startup.run_file(4095)])
def test_garbled_file_fails(tmp_path, capsys, file, how, message):
    write_all(tmp_path)
    garble(tmp_path / file, how)
    failed(tmp_path, capsys, file, message)


@pytest.mark.parametrize("code, stop, wanted", [(0, 30e-6, "4e-05"), (0, 41e-6, "4e-05"), (4095, 179e-6, "0.00018")])
def test_run_that_does_not_end_at_its_stop_time_fails(tmp_path, capsys, code, stop, wanted):
    write_all(tmp_path)
    values = {name: value * 1e-3 for name, value in EXAMPLE.items()}
    write_run(tmp_path, code, values | {"ramp_code0": 1e-3}, stop=stop)
    failed(tmp_path, capsys, startup.run_file(code), f"the run ends at {stop:g} s, not at {wanted} s")


def test_run_whose_time_does_not_rise_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / startup.run_file(4095)
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, capsys, startup.run_file(4095), "the time does not rise from 0")


def test_run_without_a_time_point_at_a_reading_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / startup.run_file(4095)
    lines = path.read_text().splitlines()
    kept = [line for line in lines if line.split()[0] != "9.500000000000e-05"]
    assert len(kept) == len(lines) - 1
    path.write_text("\n".join(kept) + "\n")
    failed(tmp_path, capsys, "no time point at 9.5e-05 s")


@pytest.mark.parametrize("shift, message", [(0.6, "VIN - VCM reads 0.6 V at 9.5e-05 s, where the sweep holds 0 V"),
                                            (-1e-5, "VIN - VCM reads -1e-05 V at 9.5e-05 s")])
def test_run_whose_sweep_is_not_the_decks_fails(tmp_path, capsys, shift, message):
    write_all(tmp_path)
    path = tmp_path / startup.run_file(4095)
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[1:], start=1):
        words = line.split()
        if words[0] == "9.500000000000e-05":
            words[3] = f"{float(words[3]) + shift: .12e}"
            lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, capsys, startup.run_file(4095), message)


def test_failure_as_signoff_runs_it(tmp_path):
    write_all(tmp_path)
    (tmp_path / startup.run_file(4095)).unlink()
    done = subprocess.run([sys.executable, "-m", "islora.measure.startup"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and not done.stdout
    assert "startup_code4095.txt is missing" in done.stderr


# ngspice on the stand-in


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """benches/startup.spice as islora schematic writes it, netlisted against the symbol just rendered."""
    out = tmp_path_factory.mktemp("generated")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(xschem, "LIBRARY", out / "xschem")
        return testbench.write_startup(out)


# X - Y = x_offset + x_slope (VIN - VCM) + x_bow (VIN - VCM)^2 in the stand-in, which gives 2 mV at VCM,
# 2 - 3 - 7.2 = -8.2 mV at VCM - 0.6 V and 2 + 3 - 7.2 = -2.2 mV at VCM + 0.6 V. X follows that through an RC of
# tau = 1 us, so on a ramp of VIN at r = +/-24 V/ms it reads x - tau x' + tau^2 x'', with x' = (x_slope + 2 x_bow
# (VIN - VCM)) r and x'' = 2 x_bow r^2 = -23.04 V/ms^2 (tau^2 x'' = -0.02304 mV), and after a hold of 5 tau the
# difference at the corner is left times e^-5. At the end of the ramps it lags by 45 mV e^-20, well under 1 nV.
# The trim case is the carry tests' error current, code 20.
STAND_IN_CHANGES = {"ierror": 37.3e-9, "offset": 0.025, "x_offset": 2e-3, "x_slope": 5e-3, "x_bow": -20e-3}
TAU, RATE = 1e-6, 0.6 / 25e-6


def stand_in_hand():
    """The hand figures in mV, from the formulas above."""
    def shape(offset):
        return 2e-3 + 5e-3 * offset - 20e-3 * offset ** 2

    def moving(offset, rate):
        slope = (5e-3 - 2 * 20e-3 * offset) * rate
        return shape(offset) - TAU * slope + TAU ** 2 * (-2 * 20e-3 * rate ** 2)

    def held(offset, rate):
        return shape(offset) + (moving(offset, rate) - shape(offset)) * math.exp(-5)

    volts = {"ramp_code0": 2e-3, "ramp_code4095": 2e-3, "vcm_up": moving(0, RATE), "vcm_down": moving(0, -RATE),
             "low_up": held(-0.6, -RATE), "high_up": moving(0.6, RATE), "high_down": held(0.6, RATE),
             "low_down": held(-0.6, -RATE)}
    return {name: value * 1e3 for name, value in volts.items()}


def test_hand_figures_are_the_plain_numbers():
    hand = stand_in_hand()
    assert hand["vcm_up"] == pytest.approx(2 - 0.12 - 0.02304, abs=1e-9)
    assert hand["vcm_down"] == pytest.approx(2 + 0.12 - 0.02304, abs=1e-9)
    assert hand["high_up"] == pytest.approx(-2.2 + 0.456 - 0.02304, abs=1e-9)
    assert hand["low_up"] == pytest.approx(-8.2 + (0.696 - 0.02304) * math.exp(-5), abs=1e-9)


def stand_in_deck(folder, generated, changes):
    text = STAND_IN.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    (folder / STAND_IN.name).write_text(text)
    lines = generated.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not re.match(r"(?i)\.(lib|include|end$)", line))
    deck = ["* startup bench with the stand-in integrator", kit.kit().header(kit.CORNERS["tt"]),
            f".include {folder / STAND_IN.name}", body, ".end", ""]
    ngspice(folder, "\n".join(deck))
    return subprocess.run([sys.executable, "-m", "islora.measure.startup"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory, generated):
    folder = tmp_path_factory.mktemp("startup")
    done = stand_in_deck(folder, generated, STAND_IN_CHANGES)
    assert done.returncode == 0, done.stderr
    return folder, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_stand_in_reads_the_hand_figures(stand_in_run):
    _, figures = stand_in_run
    for name, value in stand_in_hand().items():
        assert figures[f"x_minus_y_mv_{name}"] == pytest.approx(value, abs=2e-3), name
    assert figures["x_error_mv"] == pytest.approx(stand_in_hand()["vcm_down"], abs=2e-3)
    assert figures["x_error_peak_mv"] == pytest.approx(-stand_in_hand()["low_down"], abs=2e-3)
    assert figures["trim_code"] == 20


def test_ramp_starts_from_zero_supply(stand_in_run):
    folder, _ = stand_in_run
    for code in startup.RAMP_CODES:
        rows = startup.read(folder / startup.run_file(code))
        assert rows[0]["v(vdd)"] == 0 and rows[0]["v(vcm)"] == 0
        middle = min(rows, key=lambda row: abs(row["time"] - startup.RAMP_S / 2))
        assert middle["v(vcm)"] == pytest.approx(VCM * middle["time"] / startup.RAMP_S, rel=1e-6)
        end = min(rows, key=lambda row: abs(row["time"] - startup.RAMP_STOP_S))
        assert end["v(vcm)"] == pytest.approx(VCM, abs=1e-12)


def test_stand_in_with_a_net_at_kilovolts_fails(tmp_path, generated):
    done = stand_in_deck(tmp_path, generated, STAND_IN_CHANGES | {"guard_level": -28.6e3})
    assert done.returncode != 0 and not done.stdout
    assert "v(xdut.xcsdn.xd) reads -28600 V at 0 s" in done.stderr, done.stderr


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
    assert re.findall(r"(?m)^Vsweep (\S+) (\S+) dc 0 (.*)$", text) == [("vin", "vin_source", startup.sweep_wave())]
    assert not re.search(r"(?m)^dc ", text)
    assert re.findall(r"(?m)^tran .*$", text) == ["tran 0.5u 40u", "tran 0.5u 180u"]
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
