import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from islora import design, kit
from islora.sizing import decoder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SLOW_COLD = kit.Corner("ss_cold", "ss", 1.62, -40)
CORNERS = {name: kit.CORNERS[name] for name in ("tt", "ss_hot", "ff_cold")} | {"ss_cold": SLOW_COLD}
CODES = range(16)
HIGH, LOW = 0.9, 0.1
LEAKAGE_PER_GATE = 1e-9


def rule_of(levels):
    return {net: levels[net] for net in decoder.OUTPUTS}


# gate builders

@pytest.mark.parametrize("kind, width", [("nand", 2), ("nand", 3), ("nor", 2), ("nor", 3)])
def test_gate_builders_switch_as_their_truth_table(kind, width):
    inputs = tuple(f"A{index}" for index in range(width))
    devices = (decoder.nand if kind == "nand" else decoder.nor)("gate", inputs, "Y")
    assert len(devices) == 2 * width
    assert decoder.check_structure(devices, inputs, ("Y",)) == []
    for code in range(2 ** width):
        bits = {net: code >> index & 1 for index, net in enumerate(inputs)}
        expected = 1 - all(bits.values()) if kind == "nand" else 1 - any(bits.values())
        assert decoder.evaluate(devices, bits)["Y"] == expected


def test_inverter_and_wrong_widths():
    devices = decoder.inverter("gate", "A", "Y")
    assert [decoder.evaluate(devices, {"A": bit})["Y"] for bit in (0, 1)] == [1, 0]
    with pytest.raises(decoder.StructureError):
        decoder.nand("gate", ("A",), "Y")
    with pytest.raises(decoder.StructureError):
        decoder.nor("gate", ("A", "B", "C", "D"), "Y")


# the cell's gate list

def test_cell_is_clean_static_cmos():
    devices = decoder.decoder_devices()
    assert decoder.check_structure(devices) == []
    names = [device.name.lower() for device in devices]
    assert len(set(names)) == len(names)
    nets = {net for device in devices for net in device.pins.values()}
    assert len({net.lower() for net in nets}) == len(nets)
    for device in devices:
        assert device.l == decoder.LENGTH and device.nf == 1 and device.m == 1
        assert device.w == (decoder.N_WIDTH if device.kind == "nfet" else decoder.P_WIDTH)


def test_gate_count_and_depth():
    gates = decoder.decoder_gates()
    depth = decoder.levels(gates)
    assert len(gates) == 114
    assert len(decoder.decoder_devices()) == 376
    assert max(depth[net] for net in decoder.OUTPUTS) == 6
    assert len({gate.output for gate in gates}) == len(gates)


def test_pointer_rule_is_one_hot():
    for code in CODES:
        levels = decoder.pointer_rule(code)
        for unit in range(decoder.UNITS):
            assert levels[f"OUT{unit}"] + levels[f"LAD{unit}"] + levels[f"DUMP{unit}"] == 1
        assert sum(levels[f"LAD{unit}"] for unit in range(decoder.UNITS)) == 1
        assert levels[f"LAD{code}"] == 1


def test_switch_model_agrees_with_pointer_rule_at_every_code():
    devices = decoder.decoder_devices()
    for code in CODES:
        values = decoder.evaluate(devices, decoder.code_inputs(code))
        assert {net: values[net] for net in decoder.OUTPUTS} == rule_of(decoder.pointer_rule(code)), code


# the reference paper's binary decoding (study cell isl_csdn_binary)

def test_binary_rule_by_hand():
    # D[11:8] = 0101: bits 8 and 10 set, so units 1 and 4 to 7 to OUT, 2, 3 and 8 to 15 to DUMP, 0 to the ladder
    levels = decoder.binary_rule(0b0101)
    assert [unit for unit in range(16) if levels[f"OUT{unit}"]] == [1, 4, 5, 6, 7]
    assert [unit for unit in range(16) if levels[f"DUMP{unit}"]] == [2, 3] + list(range(8, 16))
    assert [unit for unit in range(16) if levels[f"LAD{unit}"]] == [0]
    # the full scale is the pointer decoder's: 15 units on OUT and one on the ladder at every code 15
    assert sum(decoder.binary_rule(15)[f"OUT{unit}"] for unit in range(16)) == 15
    for code in CODES:
        levels = decoder.binary_rule(code)
        assert sum(levels[f"OUT{unit}"] for unit in range(16)) == code
        for unit in range(16):
            assert levels[f"OUT{unit}"] + levels[f"LAD{unit}"] + levels[f"DUMP{unit}"] == 1
            assert levels[f"OUTB{unit}"] == 1 - levels[f"OUT{unit}"]


def test_switch_model_agrees_with_binary_rule_at_every_code():
    devices = decoder.binary_decoder_devices()
    assert not decoder.check_structure(devices)
    for code in CODES:
        values = decoder.evaluate(devices, decoder.code_inputs(code))
        assert {net: values[net] for net in decoder.OUTPUTS} == rule_of(decoder.binary_rule(code)), code


def test_binary_decoding_differs_from_the_pointer_at_a_carry():
    # at 8 (D11 alone) the pointer sends units 0 to 7 to OUT, the binary decoding units 8 to 15
    pointer, binary = decoder.pointer_rule(8), decoder.binary_rule(8)
    assert [unit for unit in range(16) if pointer[f"OUT{unit}"]] == list(range(8))
    assert [unit for unit in range(16) if binary[f"OUT{unit}"]] == list(range(8, 16))


# garbled gate lists

def test_every_missing_device_is_caught():
    devices = decoder.decoder_devices()
    for index, device in enumerate(devices):
        assert decoder.check_structure(devices[:index] + devices[index + 1:]), device.name


def test_floating_gate_input_is_caught():
    devices = decoder.decoder_devices()
    index = next(index for index, device in enumerate(devices) if device.name == "p5_mn0")
    pins = devices[index].pins | {"g": "g0_open"}
    devices[index] = replace(devices[index], pins=pins)
    problems = decoder.check_structure(devices)
    assert "g0_open: gate input that nothing drives" in problems


def test_gate_output_left_open_is_caught():
    devices = [device for device in decoder.decoder_devices() if not device.name.startswith("gb2_")]
    problems = decoder.check_structure(devices)
    assert "gb2: gate input that nothing drives" in problems


def test_second_driver_on_a_net_is_caught():
    devices = decoder.decoder_devices() + decoder.inverter("extra", "D8", "OUT3")
    assert decoder.check_structure(devices)


def test_pass_device_and_wrong_body_are_caught():
    devices = decoder.decoder_devices()
    assert decoder.check_structure(devices + [decoder.nfet("pass", "OUT3", "D9", "OUT4")])
    devices[0] = replace(devices[0], pins=devices[0].pins | {"b": "VDD"})
    assert decoder.check_structure(devices)


def test_missing_pull_up_shows_as_floating_output():
    devices = [device for device in decoder.decoder_devices() if device.name != "out9_mp1"]
    values = decoder.evaluate(devices, decoder.code_inputs(10))
    assert values["OUT9"] is None


@pytest.mark.parametrize("case, problem", [
    ("decoder_missing_pfet.toml", "Y: B not on exactly one nfet and one pfet"),
    ("decoder_floating_input.toml", "b_open: gate input that nothing drives"),
])
def test_garbled_design_files_fail(case, problem):
    cell = design.load(CASES / case)
    problems = decoder.check_structure(list(cell.devices.values()), ("A", "B"), ("Z",))
    assert problem in problems


# design file

def test_design_file_round_trip(tmp_path):
    out = tmp_path / "decoder.toml"
    devices = decoder.write(out)
    assert out.read_text().startswith("# generated by islora size decoder")
    cell = design.load(out)
    assert cell.cell == "isl_decoder"
    assert cell.ports == decoder.PORTS
    assert list(cell.devices.values()) == devices


def test_checked_in_design_file_is_current():
    path = ROOT / "design/decoder.toml"
    assert path.is_file(), "design/decoder.toml is missing; run islora size decoder"
    assert path.read_text() == decoder.render(decoder.decoder_devices())


# ngspice at every code

def bench(corner):
    """One deck with an operating point per code, each appended to codes.txt."""
    header = kit.kit().header(corner)
    probes = " ".join(f"v({net})" for net in decoder.OUTPUTS) + " i(vdd)"
    lines = ["* isl_decoder at every code", header, decoder.subckt(),
             f"Vdd VDD 0 {corner.vdd}", "Vss VSS 0 0"]
    lines += [f"V{bit} {bit} 0 0" for bit in decoder.INPUTS]
    lines += ["X1 " + " ".join(decoder.PORTS) + f" {decoder.CELL}", ".control",
              "set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    for code in CODES:
        for bit, level in decoder.code_inputs(code).items():
            lines.append(f"alter V{bit} dc={corner.vdd * level}")
        lines += ["op", f"wrdata codes.txt {probes}"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(folder, corner):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(bench(corner))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?mi)^\s*(error|fatal)\b", log), log[-2000:]
    rows = [line.split() for line in (folder / "codes.txt").read_text().splitlines() if line.strip()]
    names, results = rows[0], []
    for header, row in zip(rows[0::2], rows[1::2]):
        assert header == names
        results.append(dict(zip(names, map(float, row))))
    assert len(results) == len(CODES), f"{corner.name}: {len(results)} operating points"
    return results


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("decoder")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(simulate, base / name, corner) for name, corner in CORNERS.items()}
        return {name: job.result() for name, job in jobs.items()}


def margins(runs, name):
    """The largest distance of an asserted port below VDD and of a deasserted port above VSS, over all codes."""
    vdd = CORNERS[name].vdd
    below_vdd, above_vss = 0.0, 0.0
    for code, result in zip(CODES, runs[name]):
        for net, level in decoder.pointer_rule(code).items():
            value = result[f"v({net})"]
            if level:
                below_vdd = max(below_vdd, vdd - value)
            else:
                above_vss = max(above_vss, value)
    return below_vdd, above_vss


@pytest.mark.parametrize("name", CORNERS)
def test_every_code_in_ngspice(runs, name):
    vdd = CORNERS[name].vdd
    for code, result in zip(CODES, runs[name]):
        levels = decoder.pointer_rule(code)
        for unit in range(decoder.UNITS):
            selects = {select: result[f"v({select}{unit})"] / vdd for select in ("OUT", "LAD", "DUMP")}
            assert sum(value > HIGH for value in selects.values()) == 1, (name, code, unit, selects)
            assert sum(value < LOW for value in selects.values()) == 2, (name, code, unit, selects)
            for select, value in selects.items():
                complement = result[f"v({select}B{unit})"] / vdd
                assert (value > HIGH) == bool(levels[f"{select}{unit}"]), (name, code, unit, select)
                assert (complement > HIGH) == (value < LOW) and (complement < LOW) == (value > HIGH)
    below_vdd, above_vss = margins(runs, name)
    assert below_vdd < LOW * vdd and above_vss < LOW * vdd
    print(f"{name}: asserted ports at most {below_vdd * 1e6:.2f} uV below VDD, deasserted at most {above_vss * 1e6:.2f} uV above VSS")


def test_static_current_at_tt(runs):
    gates = len(decoder.decoder_gates())
    currents = [-result["i(vdd)"] for result in runs["tt"]]
    assert all(current > 0 for current in currents)
    assert max(currents) < LEAKAGE_PER_GATE * gates
    print(f"tt: static supply current {min(currents) * 1e9:.1f} to {max(currents) * 1e9:.1f} nA over {gates} gates")


# transfer curves at the slow cold edge

def test_gates_switch_cleanly_at_slow_cold(tmp_path):
    """Each builder with one input swept and the others at their enabling level, ss at 1.62 V and -40 C."""
    vdd = SLOW_COLD.vdd
    gates = {"inv": decoder.inverter("inv", "IN", "YINV"),
             "nand2": decoder.nand("nand2", ("IN", "VDD"), "YNAND2"),
             "nand3": decoder.nand("nand3", ("VDD", "VDD", "IN"), "YNAND3"),
             "nor2": decoder.nor("nor2", ("VSS", "IN"), "YNOR2"),
             "nor3": decoder.nor("nor3", ("IN", "VSS", "VSS"), "YNOR3")}
    devices = [device for group in gates.values() for device in group]
    header = kit.kit().header(SLOW_COLD)
    outputs = [f"Y{name.upper()}" for name in gates]
    lines = ["* decoder gates, transfer curves", header, *(design.spice_line(device) for device in devices),
             f"Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Vin IN 0 0", ".control", "set wr_vecnames", "set wr_singlescale",
             f"dc Vin 0 {vdd} 0.01", "wrdata curves.txt " + " ".join(f"v({net})" for net in outputs), ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "deck.spice").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    rows = [line.split() for line in (tmp_path / "curves.txt").read_text().splitlines() if line.strip()]
    names, data = rows[0], [list(map(float, row)) for row in rows[1:]]
    assert len(data) > 100
    for net in outputs:
        column = names.index(f"v({net})")
        curve = [(row[0], row[column]) for row in data]
        threshold = next(vin for vin, vout in curve if vout < vdd / 2)
        assert 0.3 * vdd < threshold < 0.7 * vdd, (net, threshold)
        assert all(vout > HIGH * vdd for vin, vout in curve if vin < LOW * vdd * 3)
        assert all(vout < LOW * vdd for vin, vout in curve if vin > (1 - LOW * 3) * vdd)
        print(f"{net}: switches at {threshold:.2f} V of {vdd} V")
