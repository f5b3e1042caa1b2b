import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from islora.measure import run, solve, startup, trim
from islora.measure import post as post_script
from islora.schematic import testbench, xschem
from tests.spice_run import logged

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/integrator_standin.spice"
VCM = 0.9
DIGITAL = [f"d{bit}" for bit in range(trim.CODE_BITS)] + [f"trim{bit}" for bit in range(trim.BITS)] + ["cal"]


# synthetic wrdata

VDD = 1.8
TRANSIENTS = {"ramp_code0": 1280, "ramp_code4095": 9650}


def table(header, rows):
    lines = [" " + " ".join(f"{name:<19}" for name in header)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def sweep_offset(time):
    """VIN - VCM that the sweep source holds at a time, by its PWL."""
    times = [point[0] for point in startup.SWEEP]
    values = [point[1] for point in startup.SWEEP]
    return float(np.interp(time, times, values))


def run_rows(code, readings, stop=None, swept=True, guard=None):
    """Rows of a run whose X - Y (volts) goes straight between the readings of that run, on a 0.5 us grid that holds
    every reading's time. The code-4095 run goes on with the sweep where swept is True. guard(time, vdd) gives the
    guarded nets, half VDD unless a test plants something else."""
    swept = swept and code == startup.SWEEP_CODE
    if stop is None:
        stop = startup.SWEEP_STOP_S if swept else startup.RAMP_STOP_S
    marks = [(startup.RAMP_STOP_S, readings[f"ramp_code{code}"])]
    if swept:
        marks += [(time, readings[name]) for name, time, _ in startup.READINGS]
    marks = [(0.0, 0.0), (startup.RAMP_S, marks[0][1])] + marks
    grid = np.linspace(0, stop, round(stop / 0.5e-6) + 1)
    times = sorted(set(np.round(np.concatenate([grid, [time for time, _ in marks if time <= stop]]), 15)))
    rows = []
    for time in times:
        share = min(time / startup.RAMP_S, 1)
        vdd, vcm = VDD * share, VDD / 2 * share
        error = float(np.interp(time, [mark[0] for mark in marks], [mark[1] for mark in marks]))
        nets = [guard(time, vdd) if guard else vdd / 2] * len(startup.GUARDED)
        rows.append([time, vcm + error, vcm, vcm + sweep_offset(time), vcm, vdd, *nets])
    return rows


def write_run(folder, code, readings, **options):
    path = Path(folder) / startup.run_file(code)
    path.write_text(table(startup.HEADER, run_rows(code, readings, **options)))
    return path


def write_log(folder, notes=()):
    """A run.log of one load with the marker and running total after each of the two transients."""
    lines, total = [*notes, "Circuit: * startup bench of isl_integrator", ""], 0
    for name, iterations in TRANSIENTS.items():
        total += iterations
        lines += ["No. of Data Rows : 1103", f"{solve.MARKER} {name} tran", f"Total iterations = {total}"]
    (Path(folder) / solve.LOG).write_text("\n".join(lines) + "\n")


# the worked example, in mV
EXAMPLE = {
    "ramp_code0": 1.5, "ramp_code4095": -3.0, "vcm_up": 2.0, "vcm_down": 2.5,
    "low_up": -4.0, "high_up": 5.5, "low_down": -6.0, "high_down": 5.0,
}


def write_all(folder, readings=None, trim_text="trim_code 20", swept=True):
    values = {name: value * 1e-3 for name, value in (EXAMPLE | (readings or {})).items()}
    for code in startup.RAMP_CODES:
        write_run(folder, code, values, swept=swept)
    if swept:
        (Path(folder) / trim.FILE).write_text(trim_text + "\n")
    write_log(folder)


def post(folder, capsys):
    code = startup.main([str(folder)])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return code, figures, out, err


COUNTED = ["loads", "resets", "operating_points", "newton_max", "transient_iterations"]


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
    assert len(names) == len(set(names)) == len(EXAMPLE) + 3 + len(COUNTED)
    assert names[-len(COUNTED):] == COUNTED


def test_counts_of_two_transients(tmp_path, capsys):
    # the bench solves no operating point but the trivial one at the start of each transient
    write_all(tmp_path)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert [figures[name] for name in COUNTED] == [1, 0, 0, 0, sum(TRANSIENTS.values())]


def test_sample_run_ends_after_the_power_up(tmp_path, capsys):
    # a mismatch sample has no trim search and no sweep, so it reads the two ramps alone
    write_all(tmp_path, swept=False)
    code, figures, out, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["x_minus_y_mv_ramp_code0"] == pytest.approx(1.5, abs=1e-9)
    assert figures["x_minus_y_mv_ramp_code4095"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["x_error_mv"] == pytest.approx(3.0, abs=1e-9)
    names = re.findall(r"(?m)^(\w+) = ", out)
    assert names == ["x_minus_y_mv_ramp_code0", "x_minus_y_mv_ramp_code4095", "x_error_mv", *COUNTED]


def test_sweep_is_down_up_down_with_holds():
    # 0.6 V in 25 us each way, with holds of 5 us at the peaks, once the search has ended and CAL is low again
    start = startup.SWEEP_START_S
    assert start >= trim.SEARCH_END_S + 20e-6
    offsets = [value for _, value in startup.SWEEP]
    assert offsets == [0, 0, -0.6, -0.6, 0, 0.6, 0.6, 0, -0.6, -0.6]
    times = [time for time, _ in startup.SWEEP]
    assert times[0] == 0 and times[-1] == startup.SWEEP_STOP_S
    assert [round((time - start) * 1e6, 9) for time in times[1:]] == [0, 25, 30, 55, 80, 85, 110, 135, 140]
    corners = [f"{start * 1e6 + step:g}u {value:g}" for step, value in zip(
        (0, 25, 30, 55, 80, 85, 110, 135, 140), offsets[1:])]
    assert startup.sweep_wave() == "pwl(0u 0 " + " ".join(corners) + ")"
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


@pytest.mark.parametrize("missing", [startup.run_file(0), startup.run_file(4095), solve.LOG])
def test_missing_file_fails(tmp_path, capsys, missing):
    write_all(tmp_path)
    (tmp_path / missing).unlink()
    failed(tmp_path, capsys, f"{missing} is missing")


def test_missing_trim_file_of_a_swept_run_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / trim.FILE).unlink()
    failed(tmp_path, capsys, "trim_code.txt is missing, so the trim search did not finish")


@pytest.mark.parametrize("text, message", [("trim_code 64", "outside 0 to 63"), ("trim_code", "reads 'trim_code'")])
def test_bad_trim_file_fails(tmp_path, capsys, text, message):
    write_all(tmp_path, trim_text=text)
    failed(tmp_path, capsys, trim.FILE, message)


def test_log_with_stepping_voids_the_run(tmp_path, capsys):
    write_all(tmp_path)
    write_log(tmp_path, notes=["Note: Starting dynamic gmin stepping"])
    failed(tmp_path, capsys, solve.LOG, "needed stepping", "the run is void")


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


BOTH_STOPS = f"{startup.RAMP_STOP_S:g} s or {startup.SWEEP_STOP_S:g} s"


@pytest.mark.parametrize("code, stop, swept, wanted", [
    (0, startup.RAMP_STOP_S - 1e-6, False, f"{startup.RAMP_STOP_S:g} s"),
    (0, startup.RAMP_STOP_S + 1e-6, False, f"{startup.RAMP_STOP_S:g} s"),
    (4095, startup.RAMP_STOP_S + 1e-6, False, BOTH_STOPS),
    (4095, startup.SWEEP_STOP_S - 1e-6, True, BOTH_STOPS),
    (4095, startup.SWEEP_STOP_S + 1e-6, True, BOTH_STOPS)])
def test_run_that_does_not_end_at_its_stop_time_fails(tmp_path, capsys, code, stop, swept, wanted):
    write_all(tmp_path)
    values = {name: value * 1e-3 for name, value in EXAMPLE.items()}
    write_run(tmp_path, code, values, stop=stop, swept=swept)
    failed(tmp_path, capsys, startup.run_file(code), f"the run ends at {stop:g} s, not at {wanted}")


def test_run_whose_time_does_not_rise_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / startup.run_file(4095)
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    failed(tmp_path, capsys, startup.run_file(4095), "the time does not rise")


# the reading at VCM on the way up, and its time as the synthetic runs write it
VCM_UP_S = dict((name, time) for name, time, _ in startup.READINGS)["vcm_up"]
VCM_UP_WORD = f"{VCM_UP_S: .12e}".strip()


def test_run_without_a_time_point_at_a_reading_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / startup.run_file(4095)
    lines = path.read_text().splitlines()
    kept = [line for line in lines if line.split()[0] != VCM_UP_WORD]
    assert len(kept) == len(lines) - 1
    path.write_text("\n".join(kept) + "\n")
    failed(tmp_path, capsys, f"no time point at {VCM_UP_S:g} s")


@pytest.mark.parametrize("shift, message", [
    (0.6, f"VIN - VCM reads 0.6 V at {VCM_UP_S:g} s, where the sweep holds 0 V"),
    (-1e-5, f"VIN - VCM reads -1e-05 V at {VCM_UP_S:g} s")])
def test_run_whose_sweep_is_not_the_decks_fails(tmp_path, capsys, shift, message):
    write_all(tmp_path)
    path = tmp_path / startup.run_file(4095)
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[1:], start=1):
        words = line.split()
        if words[0] == VCM_UP_WORD:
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
# tau = 0.2 us, so on a ramp of VIN at r = +/-24 V/ms it reads x - tau x' + tau^2 x'', with x' = (x_slope + 2 x_bow
# (VIN - VCM)) r and x'' = 2 x_bow r^2 = -23.04 V/ms^2 (tau^2 x'' = -0.92 uV), and after a hold of 5 us the
# difference at the corner is left times e^-25. The trim case is the carry tests' error current, code 20.
# The stand-in's own tau of 1 us is too close to the bench's largest step of 1 us: gear integration left the decay
# over a 5 us hold 12 uV away from e^-5.
STAND_IN_CHANGES = {"ierror": 37.3e-9, "offset": 0.025, "x_offset": 2e-3, "x_slope": 5e-3, "x_bow": -20e-3,
                    "x_tau": 0.2e-6}
TAU, RATE, HOLD = 0.2e-6, 0.6 / 25e-6, 5e-6


def stand_in_hand():
    """The hand figures in mV, from the formulas above."""
    def shape(offset):
        return 2e-3 + 5e-3 * offset - 20e-3 * offset ** 2

    def moving(offset, rate):
        slope = (5e-3 - 2 * 20e-3 * offset) * rate
        return shape(offset) - TAU * slope + TAU ** 2 * (-2 * 20e-3 * rate ** 2)

    def held(offset, rate):
        return shape(offset) + (moving(offset, rate) - shape(offset)) * math.exp(-HOLD / TAU)

    volts = {"ramp_code0": 2e-3, "ramp_code4095": 2e-3, "vcm_up": moving(0, RATE), "vcm_down": moving(0, -RATE),
             "low_up": held(-0.6, -RATE), "high_up": moving(0.6, RATE), "high_down": held(0.6, RATE),
             "low_down": held(-0.6, -RATE)}
    return {name: value * 1e3 for name, value in volts.items()}


def test_hand_figures_are_the_plain_numbers():
    hand = stand_in_hand()
    assert hand["vcm_up"] == pytest.approx(2 - 0.024 - 0.0009216, abs=1e-9)
    assert hand["vcm_down"] == pytest.approx(2 + 0.024 - 0.0009216, abs=1e-9)
    assert hand["high_up"] == pytest.approx(-2.2 + 0.0912 - 0.0009216, abs=1e-9)
    assert hand["low_up"] == pytest.approx(-8.2 + (0.1392 - 0.0009216) * math.exp(-25), abs=1e-9)


def stand_in_deck(folder, generated, changes, seed=None):
    """The generated bench run on a copy of the stand-in, as islora.measure.run writes its deck, and its post
    script's result."""
    text = STAND_IN.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STAND_IN.name).write_text(text)
    deck = run.deck("startup", "tt", seed, benches=generated.parent, netlist=folder / STAND_IN.name)
    logged(folder, deck)
    return subprocess.run([sys.executable, "-m", "islora.measure.startup"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory, generated):
    folder = tmp_path_factory.mktemp("startup")
    return folder, figures_of(stand_in_deck(folder, generated, STAND_IN_CHANGES))


def test_stand_in_reads_the_hand_figures(stand_in_run):
    _, figures = stand_in_run
    for name, value in stand_in_hand().items():
        assert figures[f"x_minus_y_mv_{name}"] == pytest.approx(value, abs=2e-3), name
    assert figures["x_error_mv"] == pytest.approx(stand_in_hand()["vcm_down"], abs=2e-3)
    assert figures["x_error_peak_mv"] == pytest.approx(-stand_in_hand()["low_down"], abs=2e-3)
    assert figures["trim_code"] == 20


def test_stand_in_run_is_two_transients_of_one_load(stand_in_run):
    folder, figures = stand_in_run
    log = (folder / solve.LOG).read_text()
    totals = [int(total) for total in re.findall(r"(?m)^Total iterations = (\d+)", log)]
    assert [figures[name] for name in COUNTED[:4]] == [1, 0, 0, 0]
    assert len(totals) == 2 and figures["transient_iterations"] == totals[-1] > 0
    assert [entry.name for entry in solve.read(folder).solves] == ["ramp_code0", "ramp_code4095"]


def test_ramp_starts_from_zero_supply(stand_in_run):
    folder, _ = stand_in_run
    for code in startup.RAMP_CODES:
        rows = startup.read(folder / startup.run_file(code))
        # uic: the first point is the first step, with every source a few nV from 0
        assert 0 < rows[0]["time"] <= startup.STEP_S and rows[0]["v(vdd)"] < 1e-3 and rows[0]["v(vcm)"] < 1e-3
        middle = min(rows, key=lambda row: abs(row["time"] - startup.RAMP_S / 2))
        assert middle["v(vcm)"] == pytest.approx(VCM * middle["time"] / startup.RAMP_S, rel=1e-6)
        end = min(rows, key=lambda row: abs(row["time"] - startup.RAMP_STOP_S))
        assert end["v(vcm)"] == pytest.approx(VCM, abs=1e-12)
    assert rows[-1]["time"] == pytest.approx(startup.SWEEP_STOP_S, abs=1e-12)


def test_stand_in_sample_ends_after_the_power_up(tmp_path, generated):
    # the deck that islora.measure.run writes for a seed puts the sweep parameter at 0
    figures = figures_of(stand_in_deck(tmp_path, generated, STAND_IN_CHANGES, seed=3))
    assert ".param sweep=0" in (tmp_path / "deck.spice").read_text().splitlines()
    rows = startup.read(tmp_path / startup.run_file(startup.SWEEP_CODE))
    assert rows[-1]["time"] == pytest.approx(startup.RAMP_STOP_S, abs=1e-12)
    assert not (tmp_path / trim.FILE).exists()
    hand = stand_in_hand()
    assert figures["x_minus_y_mv_ramp_code0"] == pytest.approx(hand["ramp_code0"], abs=2e-3)
    assert figures["x_minus_y_mv_ramp_code4095"] == pytest.approx(hand["ramp_code4095"], abs=2e-3)
    assert figures["x_error_mv"] == pytest.approx(2.0, abs=2e-3)
    assert "trim_code" not in figures and "x_error_peak_mv" not in figures


def test_stand_in_with_a_net_at_kilovolts_fails(tmp_path, generated):
    done = stand_in_deck(tmp_path, generated, STAND_IN_CHANGES | {"guard_level": -28.6e3})
    assert done.returncode != 0 and not done.stdout
    assert "v(xdut.xcsdn.sxn) reads -28600 V at 4e-09 s" in done.stderr, done.stderr


# generated files

def codes_set(text, prefix, bits):
    """The values that the control block puts on a group of level sources where it sets the whole group at once."""
    group = r"\n".join(rf"\s*alter {prefix}{bit} dc = ([01])" for bit in range(bits))
    return [sum(int(level) << bit for bit, level in enumerate(found)) for found in re.findall(rf"(?m)^{group}$", text)]


def test_bench_suits_signoff(generated):
    text = generated.read_text()
    joined = re.sub(r"\s*\n\+\s*", " ", text)
    ports = ["vin", "vout", "vcm", "dump", "lref", "ibias", *(f"d{bit}" for bit in range(12)),
             *(f"trim{bit}" for bit in range(trim.BITS)), "cal", "cmp"]
    assert re.findall(r"(?im)^x\S* .* isl_integrator$", joined) == [f"Xdut VDD VSS {' '.join(ports)} isl_integrator"]
    assert re.findall(r"(?im)^\.include .*$", text) == [f".include {testbench.INTEGRATOR_NETLIST}"]
    assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b", text)
    assert re.findall(r"(?im)^\s*\.option.*$", text) == [testbench.TRANSIENT_OPTIONS]
    assert not re.search(r"(?im)^\s*(\.temp|setseed|mc_source)\b", text)
    assert not re.search(r"(?m)^[^*].*/(opt|home|tmp|work)/", text)
    assert re.findall(r"(?m)^Vsweep (\S+) (\S+) dc 0 (.*)$", text) == [("vin", "vin_source", startup.sweep_wave())]
    assert re.findall(r"(?m)^\.param sweep=1$", text) == [".param sweep=1"]


def test_bench_loads_once_and_runs_two_transients(generated):
    text = generated.read_text()
    assert not re.search(r"(?im)^\s*(alterparam|reset|source|remcirc|op|ac|dc)\b", text)
    ramp, sweep = (trim.microseconds(time) for time in (startup.RAMP_STOP_S, startup.SWEEP_STOP_S))
    step = trim.microseconds(trim.STEP_S)
    assert re.findall(r"(?m)^\s*tran (\S+) (\S+)(?: uic)?$", text) == [(step, ramp), (step, sweep), (step, ramp)]
    assert codes_set(text, "vd", trim.CODE_BITS) == [0, startup.SWEEP_CODE, startup.SWEEP_CODE]
    assert codes_set(text, "vtrim", trim.BITS) == [trim.CENTRE] * 3
    markers = re.findall(rf"(?m)^echo {solve.MARKER} (\w+) (\w+)\nrusage totiter$", text)
    assert markers == [("ramp_code0", "tran"), (f"ramp_code{startup.SWEEP_CODE}", "tran")]
    assert len(re.findall(rf"(?m)^\s*echo {solve.MARKER} ", text)) == 2


def test_every_source_ramps_with_vdd(generated):
    text = generated.read_text()
    sources = dict(re.findall(r"(?m)^([VI]\w+) \S+ \S+ (.*)$", text))
    ramped = {name for name, value in sources.items() if re.fullmatch(r"dc (\{[^}]*\}|\S+) pwl\(0 0 20u \1\)", value)}
    levels = {name for name, value in sources.items() if value == "0" and name != "Vss"}
    assert ramped == {"Vdd", "Ibias", "Vin", "Vvcm", "Vdump", "Vlref"}
    assert levels == {f"V{net}" for net in DIGITAL}
    for net in DIGITAL:
        assert re.search(rf"(?m)^B{net} {net}_drive VSS V = v\(VDD\)\*v\({net}_level\) m=1$", text), net
        assert re.search(rf"(?m)^R{net}_edge {net}_drive {net} ", text), net
        assert re.search(rf"(?m)^C{net}_edge {net} VSS ", text), net


def test_committed_schematic_is_the_rendered_template():
    assert (ROOT / "xschem/startup_tb.sch").read_text() == testbench.render_startup()


def test_committed_bench_is_the_netlisted_schematic(tmp_path):
    bench = testbench.write_startup(tmp_path)
    assert bench.read_text() == (ROOT / "benches/startup.spice").read_text()


def test_generated_files_say_so_in_their_first_line(generated):
    for path in ("xschem/startup_tb.sch", "benches/startup.spice"):
        first = (generated.parents[1] / path).read_text().splitlines()[0]
        assert "generated by islora schematic from islora/schematic/templates/startup_tb.sch.j2" in first
