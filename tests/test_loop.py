import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from islora import kit
from islora.measure import loop
from islora.schematic import testbench, xschem
from tests.spice_run import ngspice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/loop_opamp.spice"
FREQUENCIES = [10 ** (-1 + step / 40) for step in range(401)]


# synthetic wrdata

def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def closed_form_margin(gain, first, second):
    """Crossover and phase margin of A0 / ((1 + s/p1)(1 + s/p2)), from |T|^2 = 1 as a quadratic in f^2."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def second_pole_for(margin, gain=1e4, first=1e3):
    """The second pole that gives a two-pole loop the phase margin asked for."""
    low, high = 1e3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if closed_form_margin(gain, first, middle)[1] < margin else (low, middle)
    return math.sqrt(low * high)


def probe_runs(gain):
    """Probe node voltage and probe current of both sweeps for a loop gain T, from a two-port at the probe.

    The port admittances are arbitrary, with reverse coupling, so Tian's cross terms are needed to get T back.
    """
    y11, y12, y22 = 1e-3, 2e-4, 1e-2
    y21 = gain * (y11 + y22) - y12
    total = y11 + y12 + y21 + y22
    return (y12 + y22) / total, (y12 * y21 - y11 * y22) / total, 1 / total, (y21 + y22) / total


def write_case(folder, code, gain, opamp=lambda f: 1e4, frequencies=FREQUENCIES):
    case = loop.Case(code)
    plots = {"signal": "ac1", "voltage": "ac2", "current": "ac3"}
    names = ["frequency"] + [f"{plots[run]}.{case.vector(kind, name)}" for run, kind, name in loop.QUANTITIES for _ in range(2)]
    rows = [" ".join(names)]
    for f in frequencies:
        v_voltage, i_voltage, v_current, i_current = probe_runs(gain(f))
        values = [1, 0, -1 / opamp(f), v_voltage, i_voltage, v_voltage - 1, v_current, i_current, v_current]
        rows.append(" ".join([f"{f:.12e}"] + [f"{part:.12e}" for value in values for part in (complex(value).real, complex(value).imag)]))
    (Path(folder) / case.file).write_text("\n".join(rows) + "\n")


def write_all(folder, gains, opamps=(lambda f: 1e4,) * 3):
    for code, gain, opamp in zip(loop.CODES, gains, opamps):
        write_case(folder, code, gain, opamp)


def post(folder, capsys):
    code = loop.main([str(folder)])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return code, figures, out, err


def test_tian_formula_recovers_the_loop_gain():
    for value in (1e4, 3 - 4j, -0.2 + 0.01j):
        assert abs(loop.tian(*probe_runs(value)) - value) < 1e-9 * abs(value)


def test_two_pole_margin_agrees_with_closed_form(tmp_path, capsys):
    second = 2.5e7
    write_all(tmp_path, [two_pole(1e4, 1e3, second)] * 3)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    crossover, margin = closed_form_margin(1e4, 1e3, second)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.01)

    # the tolerance must see a factor of 2 in p2
    assert abs(closed_form_margin(1e4, 1e3, second / 2)[1] - margin) > 3 * 0.5


@pytest.mark.parametrize("margin", [54.5, 55.5])
def test_margin_near_55_is_computed_on_its_own_side(tmp_path, capsys, margin):
    write_all(tmp_path, [two_pole(1e4, 1e3, second_pole_for(margin))] * 3)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert (figures["pm_deg"] < 55) == (margin < 55)


def test_unstable_loop_reads_a_negative_margin(tmp_path, capsys):
    # three poles take the phase past -180 before |T| reaches 1, where the principal phase reads about +160
    poles = (1e4, 2e5, 5e5)

    def three_pole(f):
        return 1e3 / math.prod(1 + 1j * f / pole for pole in poles)

    low, high = 1e4, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(three_pole(middle)) > 1 else (low, middle)
    expected = 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
    assert expected < 0

    write_all(tmp_path, [three_pole] * 3)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("order", [(60, 70, 50), (50, 70, 60)])
def test_least_margin_and_its_crossover_in_either_order(tmp_path, capsys, order):
    gains = [two_pole(1e4, 1e3, second_pole_for(margin)) for margin in order]
    write_all(tmp_path, gains)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(50, abs=0.1)
    worst = loop.CODES[order.index(50)]
    assert figures["ugf_hz"] == figures[f"ugf_hz_code{worst}"]
    assert figures["ugf_hz"] == pytest.approx(closed_form_margin(1e4, 1e3, second_pole_for(50))[0], rel=0.01)
    for each, margin in zip(loop.CODES, order):
        assert figures[f"pm_deg_code{each}"] == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("order", [(75, 80, 72), (72, 80, 75)])
def test_least_gain_in_either_order(tmp_path, capsys, order):
    opamps = [lambda f, db=db: 10 ** (db / 20) / (1 + 1j * f / 1e3) for db in order]
    write_all(tmp_path, [two_pole(1e4, 1e3, 2.5e7)] * 3, opamps)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    one_hertz = 20 * math.log10(abs(1 / (1 + 1j / 1e3)))
    assert figures["dc_gain_db"] == pytest.approx(72 + one_hertz, abs=1e-6)


@pytest.mark.parametrize("below, above, expected", [(80, 100, 94), (100, 80, 86)])
def test_gain_between_sweep_points(tmp_path, capsys, below, above, expected):
    # 1 Hz lies 0.7 of the way from 10^-0.0175 Hz to 10^0.0075 Hz, so the gain is below + 0.7 (above - below) in dB
    frequencies = [10 ** (-1 + (step + 0.3) / 40) for step in range(400)]
    assert frequencies[39] < 1 < frequencies[40]

    def opamp(f):
        return 10 ** ((below if f < 1 else above) / 20)

    for code in loop.CODES:
        write_case(tmp_path, code, two_pole(1e4, 1e3, 2.5e7), opamp, frequencies)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    for each in loop.CODES:
        assert figures[f"dc_gain_db_code{each}"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("slope", [-40, 40])
def test_least_margin_over_the_crossings_of_one_loop(tmp_path, capsys, slope):
    # |T| falls through 1, rises above it and falls again, and the phase drifts by slope degrees a decade
    def log_magnitude(decades):
        return 5 - decades + 1.5 * math.exp(-((decades - 6) / 0.3) ** 2)

    def phase(decades):
        near = -120 + slope * (decades - 5.7)
        return near if decades >= 4.5 else (decades + 1) / 5.5 * (-120 + slope * (4.5 - 5.7))

    def gain(f):
        return 10 ** log_magnitude(math.log10(f)) * cmath.exp(1j * math.radians(phase(math.log10(f))))

    edges = [decades / 100 for decades in range(-100, 901)]
    expected = []
    for low, high in zip(edges, edges[1:]):
        if (log_magnitude(low) > 0) != (log_magnitude(high) > 0):
            for _ in range(60):
                middle = (low + high) / 2
                low, high = (middle, high) if (log_magnitude(middle) > 0) == (log_magnitude(low) > 0) else (low, middle)
            expected.append((10 ** low, 180 + phase(low)))
    assert len(expected) == 3
    frequency, margin = min(expected, key=lambda crossing: crossing[1])

    write_all(tmp_path, [gain] * 3)
    code, figures, _, err = post(tmp_path, capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(frequency, rel=0.01)


# files that must fail

def test_missing_file_fails(tmp_path, capsys):
    write_case(tmp_path, 0, two_pole(1e4, 1e3, 2.5e7))
    write_case(tmp_path, 2048, two_pole(1e4, 1e3, 2.5e7))
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    assert "loop_code4095.txt is missing" in err


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "unparsable":
        lines[100] = lines[100].replace("e", "x", 3)
    elif how == "columns":
        lines[100] = " ".join(lines[100].split()[:-2])
    elif how == "frequency":
        lines[100], lines[101] = lines[101], lines[100]
    elif how == "header":
        lines[0] = lines[0].replace("v(vg_2048)", "v(vcm_2048)")
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, message", [
    ("unparsable", "line 101: not a row of numbers"),
    ("columns", "line 101: 17 columns where the header has 19"),
    ("frequency", "does not rise"),
    ("header", "the header reads"),
    ("empty", "is empty"),
])
def test_garbled_file_fails(tmp_path, capsys, how, message):
    write_all(tmp_path, [two_pole(1e4, 1e3, 2.5e7)] * 3)
    garble(tmp_path / "loop_code2048.txt", how)
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    assert "loop_code2048.txt" in err and message in err


@pytest.mark.parametrize("gain, message", [
    (two_pole(0.5, 1e3, 1e6), "never crosses 1"),
    (lambda f: 1e10 / (1 + 1j * f), "the end of the sweep"),
])
def test_loop_without_a_crossing_fails(tmp_path, capsys, gain, message):
    write_all(tmp_path, [two_pole(1e4, 1e3, 2.5e7), gain, two_pole(1e4, 1e3, 2.5e7)])
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    assert "loop_code2048.txt" in err and message in err


def test_positive_feedback_fails(tmp_path, capsys):
    write_all(tmp_path, [lambda f: -two_pole(1e4, 1e3, 2.5e7)(f)] * 3)
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    assert "not a negative-feedback loop" in err


def test_undriven_probe_fails(tmp_path, capsys):
    write_all(tmp_path, [two_pole(1e4, 1e3, 2.5e7)] * 3)
    path = tmp_path / "loop_code0.txt"
    lines = path.read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows:
        row[11:13] = row[7:9]  # v(out) of the voltage sweep equal to v(fb)
    path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    code, _, out, err = post(tmp_path, capsys)
    assert code != 0 and not out
    assert "the probe carries 0 V in the voltage sweep" in err


def shift_probe(path, run, share):
    """Set v(out) of one sweep so that the probe's drive is off by share of the tolerance at every row."""
    fb, out = (1 + 2 * loop.QUANTITIES.index((run, "v", name)) for name in ("fb", "out"))
    drive = 1 if run == "voltage" else 0
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        node = complex(float(row[fb]), float(row[fb + 1]))
        moved = node - drive - share * 1e-6 * max(1, abs(node), abs(node - drive))
        row[out:out + 2] = [f"{moved.real:.12e}", f"{moved.imag:.12e}"]
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


@pytest.mark.parametrize("run", ["voltage", "current"])
@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_probe_tolerance_at_its_edge(tmp_path, capsys, run, share, passes):
    write_all(tmp_path, [two_pole(1e4, 1e3, 2.5e7)] * 3)
    shift_probe(tmp_path / "loop_code2048.txt", run, share)
    code, _, out, err = post(tmp_path, capsys)
    if passes:
        assert code == 0, err
    else:
        assert code != 0 and not out
        assert "loop_code2048.txt" in err and f"in the {run} sweep" in err


# ngspice


def stand_in_parameters():
    line = next(line for line in STAND_IN.read_text().splitlines() if line.startswith(".subckt"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def post_as_signoff(folder):
    """The post script as sign-off runs it: from the project root, with SIGNOFF_DIR set."""
    done = subprocess.run([sys.executable, "-m", "islora.measure.loop"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_two_pole_loop_in_ngspice_agrees_with_closed_form(tmp_path):
    # the stand-in in unity feedback with only a capacitor at the probe node is an exact two-pole loop
    values = stand_in_parameters()
    load = 10e-12
    cases = [loop.Case(code) for code in loop.CODES]
    lines = ["* two-pole loop", f".include {STAND_IN}", "Vdd VDD 0 1.8", "Vss VSS 0 0"]
    for case in cases:
        net = case.net
        lines += [f"Vvcm_{case.code} {net('vcm')} VSS 0.9", f"Ibias_{case.code} VDD {net('ibias')} 2u",
                  f"X{case.code} {net('vcm')} {net('vg')} {net('out')} VDD VSS {net('ibias')} isl_opamp",
                  f"{case.probe} {net('fb')} {net('out')} 0 ac 0", f"{case.injector} VSS {net('fb')} 0 ac 0",
                  f"Vfeedback_{case.code} {net('fb')} {net('vg')} 0", f"Cload_{case.code} {net('fb')} VSS {load}",
                  f"{case.signal} VSS {net('vg')} 0 ac 1u"]
    ngspice(tmp_path, "\n".join(lines + [loop.control(cases), ".end", ""]))
    figures = post_as_signoff(tmp_path)

    gain = values["gm1"] * values["r1"] * values["a2"]
    first = 1 / (2 * math.pi * values["r1"] * values["c1"])
    second = 1 / (2 * math.pi * values["rout"] * load)
    crossover, margin = closed_form_margin(gain, first, second)
    assert 50 < margin < 70
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.01)
    assert abs(closed_form_margin(gain, first, second / 2)[1] - margin) > 3 * 0.5
    assert abs(closed_form_margin(gain, first, second * 2)[1] - margin) > 3 * 0.5


def bench_body():
    """The committed bench less its title, its own model and op-amp includes and its .end, as sign-off reads it."""
    lines = (ROOT / "benches/loop.spice").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"(?i)\.(lib|include|end$)", line))


def test_bench_end_to_end_with_the_stand_in(tmp_path):
    header = kit.kit().header(kit.CORNERS["tt"])
    ngspice(tmp_path, "\n".join(["* loop bench with the stand-in op-amp", header, f".include {STAND_IN}", bench_body(), ".end", ""]))
    figures = post_as_signoff(tmp_path)

    # at 1 Hz the op-amp drives RL in parallel with RF into the virtual ground, through its own rout
    values = stand_in_parameters()
    load = 1 / (1 / 100e3 + 1 / 1e6)
    loaded = 20 * math.log10(values["gm1"] * values["r1"] * values["a2"] * load / (load + values["rout"]))
    for code in loop.CODES:
        assert figures[f"dc_gain_db_code{code}"] == pytest.approx(loaded, abs=0.01)
        assert 45 < figures[f"pm_deg_code{code}"] < 80
        assert 5e6 < figures[f"ugf_hz_code{code}"] < 50e6
    assert figures["pm_deg"] == min(figures[f"pm_deg_code{code}"] for code in loop.CODES)
    assert figures["dc_gain_db"] == min(figures[f"dc_gain_db_code{code}"] for code in loop.CODES)


def test_kit_passives_at_tt(tmp_path):
    feedback_capacitor, feedback_resistor, segments = testbench.integrator_passives()
    lines = ["* passives", kit.kit().header(kit.CORNERS["tt"]), "Vdrive drive 0 dc 0.9 ac 1", "Vmid mid 0 0.9"]
    for name, attributes in (("cf", feedback_capacitor), ("cl", testbench.LOAD_CAPACITOR), ("rl", testbench.LOAD_RESISTOR)):
        size = dict(re.findall(r"(\w+)=(\S+)", attributes))
        if name.startswith("c"):
            lines.append(f"X{name} drive {name} {kit.CAP_MIM} W={size['W']} L={size['L']} m={size['MF']}")
        else:
            lines.append(f"X{name} drive {name} 0 {kit.RES_XHIGH} W={size['W']} L={size['L']} m={size['mult']}")
        lines.append(f"V{name} {name} mid 0")
    size = dict(re.findall(r"(\w+)=(\S+)", feedback_resistor))
    chain = ["drive"] + [f"rf{index}" for index in range(1, segments)] + ["rf"]
    lines += [f"Xrf{index} {upper} {lower} 0 {kit.RES_XHIGH} W={size['W']} L={size['L']}"
              for index, (upper, lower) in enumerate(zip(chain, chain[1:]))]
    lines.append("Vrf rf mid 0")
    lines += [".control", "ac lin 1 1 1",
              "let capacitance_cf = imag(i(vcf)) / (2 * pi)", "let capacitance_cl = imag(i(vcl)) / (2 * pi)",
              "let resistance_rf = 1 / real(i(vrf))", "let resistance_rl = 1 / real(i(vrl))",
              "print capacitance_cf capacitance_cl resistance_rf resistance_rl", ".endc", ".end", ""]
    log = ngspice(tmp_path, "\n".join(lines))
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", log)}
    assert values["capacitance_cf"] == pytest.approx(30e-12, rel=0.01)
    assert values["capacitance_cl"] == pytest.approx(5e-12, rel=0.01)
    assert values["resistance_rf"] == pytest.approx(1e6, rel=0.01)
    assert values["resistance_rl"] == pytest.approx(100e3, rel=0.01)


def test_missing_passives_design_fails(tmp_path):
    with pytest.raises(xschem.NetlistError, match="islora size passives"):
        testbench.integrator_passives(tmp_path / "passives.toml")


# generated files

def test_committed_schematic_is_the_rendered_template():
    assert (ROOT / "xschem/loop_tb.sch").read_text() == testbench.render_loop()


def test_committed_bench_is_the_netlisted_schematic(tmp_path):
    bench = testbench.write_loop(tmp_path)
    assert bench.read_text() == (ROOT / "benches/loop.spice").read_text()


def test_generated_files_say_so_in_their_first_line():
    for path in ("xschem/loop_tb.sch", "benches/loop.spice"):
        first = (ROOT / path).read_text().splitlines()[0]
        assert "generated by islora schematic from islora/schematic/templates/loop_tb.sch.j2" in first
