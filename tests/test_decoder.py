import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from islora import design, kit
from islora.schematic import write
from islora.sizing import csdn, decoder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SLOW_COLD = kit.Corner("ss_cold", "ss", 1.62, -40)
CORNERS = {name: kit.CORNERS[name] for name in ("tt", "ss_hot", "ff_cold")} | {"ss_cold": SLOW_COLD}
CODES = range(16)
HIGH, LOW = 0.9, 0.1
LEAKAGE_PER_GATE = 1e-9


def rule_of(levels):
    return {net: levels[net] for net in decoder.UNIT_SELECTS}


# gate builders

TRUTH = {"nand": lambda bits: 1 - all(bits), "nor": lambda bits: 1 - any(bits),
         "oai": lambda bits: 1 - ((bits[0] or bits[1]) and bits[2])}


@pytest.mark.parametrize("kind, width", [("nand", 2), ("nand", 3), ("nor", 2), ("nor", 3), ("oai", 3)])
def test_gate_builders_switch_as_their_truth_table(kind, width):
    inputs = tuple(f"A{index}" for index in range(width))
    devices = {"nand": decoder.nand, "nor": decoder.nor, "oai": decoder.oai}[kind]("gate", inputs, "Y")
    assert len(devices) == 2 * width
    assert decoder.check_structure(devices, inputs, ("Y",)) == []
    for code in range(2 ** width):
        bits = [code >> index & 1 for index in range(width)]
        assert decoder.evaluate(devices, dict(zip(inputs, bits)))["Y"] == TRUTH[kind](bits), (kind, bits)


def test_inverter_and_wrong_widths():
    devices = decoder.inverter("gate", "A", "Y")
    assert [decoder.evaluate(devices, {"A": bit})["Y"] for bit in (0, 1)] == [1, 0]
    with pytest.raises(decoder.StructureError):
        decoder.nand("gate", ("A",), "Y")
    with pytest.raises(decoder.StructureError):
        decoder.nor("gate", ("A", "B", "C", "D"), "Y")
    with pytest.raises(decoder.StructureError):
        decoder.oai("gate", ("A", "B"), "Y")
    with pytest.raises(decoder.StructureError):
        decoder.oai("gate", ("A", "B", "C", "D"), "Y")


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
    assert len(gates) == 64
    assert len(decoder.decoder_devices()) == 200
    assert max(depth[net] for net in decoder.OUTPUTS) == 7
    assert len({gate.output for gate in gates}) == len(gates)


def test_ports_and_wiring():
    assert len(decoder.OUTPUTS) == 58 and len(set(decoder.OUTPUTS)) == 58
    assert decoder.PORTS[:2] == ("VDD", "VSS")
    wiring = decoder.WIRING
    assert set(wiring) == set(decoder.UNIT_SELECTS)
    # every output is behind some unit select, and only the constant selects are on a rail
    assert set(wiring.values()) == set(decoder.OUTPUTS) | {"VDD", "VSS"}
    assert {select for select, net in wiring.items() if net in ("VDD", "VSS")} == {"OUT15", "OUTB15", "DUMP0", "DUMPB0"}
    assert (wiring["OUT15"], wiring["OUTB15"], wiring["DUMP0"], wiring["DUMPB0"]) == ("VSS", "VDD", "VSS", "VDD")
    for unit in range(1, 16):
        assert (wiring[f"DUMP{unit}"], wiring[f"DUMPB{unit}"]) == (f"OUTB{unit - 1}", f"OUT{unit - 1}")
    assert (wiring["LAD0"], wiring["LADB0"], wiring["LAD15"], wiring["LADB15"]) == ("OUTB0", "OUT0", "OUT14", "OUTB14")


def test_fanout():
    loads = decoder.fanout(decoder.decoder_devices())
    assert max(loads.values()) == decoder.FANOUT == 6
    assert sorted(net for net, count in loads.items() if count == 6) == ["OUTB11", "OUTB3", "d11b"]
    # OUT0: its inverter, LADB1, and the drivers of OUT0, DUMP1 and LAD0
    assert loads["OUT0"] == 5


def test_pointer_rule_is_one_hot():
    for code in CODES:
        levels = decoder.pointer_rule(code)
        for unit in range(decoder.UNITS):
            assert levels[f"OUT{unit}"] + levels[f"LAD{unit}"] + levels[f"DUMP{unit}"] == 1
        assert sum(levels[f"LAD{unit}"] for unit in range(decoder.UNITS)) == 1
        assert levels[f"LAD{code}"] == 1


def test_switch_model_agrees_with_pointer_rule_at_every_code():
    devices = decoder.decoder_devices()
    assert decoder.check(devices) == []
    for code in CODES:
        values = decoder.evaluate(devices, decoder.code_inputs(code))
        assert decoder.unit_levels(values) == rule_of(decoder.pointer_rule(code)), code


def test_ladder_select_is_one_hot_for_any_pair_of_thermometer_levels():
    # OUT5 and OUT4 forced to every pair of levels at the ladder gates of unit 5: LAD5 is asserted exactly when
    # neither OUT5 nor DUMP5 (OUTB4) is, and two selects need T5 high with T4 low, which no code gives
    gates = [gate for gate in decoder.decoder_gates() if gate.output in ("LADB5", "LAD5")]
    devices = [device for gate in gates for device in decoder.expand(gate)]
    for out, below in ((0, 0), (0, 1), (1, 1), (1, 0)):
        values = decoder.evaluate(devices, {"OUT5": out, "OUTB5": 1 - out, "OUT4": below, "OUTB4": 1 - below})
        dump = 1 - below
        assert values["LAD5"] == int(not out and not dump) and values["LADB5"] == 1 - values["LAD5"]
        assert out + dump + values["LAD5"] == (2 if (out, below) == (1, 0) else 1)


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
    assert not decoder.check_structure(devices, outputs=decoder.UNIT_SELECTS)
    for code in CODES:
        values = decoder.evaluate(devices, decoder.code_inputs(code))
        assert decoder.unit_levels(values, decoder.BINARY_WIRING) == rule_of(decoder.binary_rule(code)), code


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
    index = next(index for index, device in enumerate(devices) if device.name == "out5_mn0")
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


def test_wrong_logic_or_wiring_is_caught():
    devices = decoder.decoder_devices()
    # the low term of OUT5 swapped for that of OUT6: T5 = G1 + G0 L2 differs from the pointer at code 6
    swapped = [replace(device, pins=device.pins | {"g": "lb2"}) if device.name in ("out5_mn1", "out5_mp1") else device
               for device in devices]
    assert decoder.check_structure(swapped) == []
    problems = decoder.check(swapped)
    assert problems and all(problem.startswith("code 6:") for problem in problems), problems
    assert "OUT5 = 0" in problems[0] and "DUMP6 = 1" in problems[0]
    # unit 5's ladder select on unit 6's
    wiring = decoder.WIRING | {"LAD5": "LAD6", "LADB5": "LADB6"}
    problems = decoder.check(devices, wiring)
    assert [problem.split(":")[0] for problem in problems] == ["code 5", "code 6"]
    wiring = decoder.WIRING | {"DUMP3": "OUTB2_open"}
    assert decoder.check(devices, wiring) == ["OUTB2_open: wired to a unit select but no net of the decoder"]
    wiring = {select: net for select, net in decoder.WIRING.items() if select != "LADB7"}
    assert decoder.check(devices, wiring) == ["LADB7: unit select wired to nothing"]


def test_fanout_just_past_the_limit_is_caught():
    devices = decoder.decoder_devices()
    assert decoder.check(devices) == []
    spare = devices + decoder.inverter("spare", "d11b", "spare")
    assert decoder.check(spare) == ["d11b: drives 7 gate inputs, more than 6"]
    # a seventh load from a switch driver, with unit 0's ladder selects moved onto OUTB3 and OUT3
    wiring = decoder.WIRING | {"LAD0": "OUTB3", "LADB0": "OUT3"}
    problems = decoder.check(devices, wiring)
    assert "OUTB3: drives 7 gate inputs, more than 6" in problems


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


# the decoder in isl_csdn

# devices of isl_csdn's decoder and switch drivers together, at most
DECODER_AND_DRIVERS = 384


def logic_of(cell):
    """The decoder and the switch drivers of a cell, with the cascode lines on the rails whose logic level they
    stand for: vcasn is the high level of an N switch gate, vcasp the low level of a P switch gate."""
    lines = {"vcasn": "VDD", "vcasp": "VSS"}
    return [replace(device, pins={pin: lines.get(net, net) for pin, net in device.pins.items()})
            for device in cell.devices.values() if device.name.startswith("dec_") or csdn.DRIVER.fullmatch(device.name)]


def switches_on(cell, devices, code):
    """Destinations of every unit whose N and P switches conduct at a code, at switch level through the drivers."""
    values = decoder.evaluate(devices, decoder.code_inputs(code))
    found = {}
    for unit in range(decoder.UNITS):
        for tag, select, _ in csdn.DESTINATIONS:
            n_gate, p_gate = (cell.devices[f"ms{side}{tag}{unit}"].pins["g"] for side in "np")
            found[f"{select}{unit}"] = (values[n_gate] == 1, values[p_gate] == 0)
    return found


def test_switch_gates_of_the_cell_follow_the_pointer_at_every_code():
    cell = write.csdn_design()
    devices = logic_of(cell)
    gates = {cell.devices[f"ms{side}{tag}{unit}"].pins["g"] for side in "np" for tag, _, _ in csdn.DESTINATIONS
             for unit in range(decoder.UNITS)}
    assert decoder.check_structure(devices, outputs=sorted(gates - {"VDD", "VSS"})) == []
    # the two constant destinations have their switch gates on the off rails and no drivers
    for tag, unit in (("o", 15), ("d", 0)):
        assert (cell.devices[f"msn{tag}{unit}"].pins["g"], cell.devices[f"msp{tag}{unit}"].pins["g"]) == ("VSS", "VDD")
    for code in CODES:
        expected = decoder.pointer_rule(code)
        for select, (n_on, p_on) in switches_on(cell, devices, code).items():
            assert n_on == p_on == bool(expected[select]), (code, select)


def test_decoder_and_driver_count():
    cell = write.csdn_design()
    decoder_count = sum(name.startswith("dec_") for name in cell.devices)
    driver_count = sum(bool(csdn.DRIVER.fullmatch(name)) for name in cell.devices)
    assert (decoder_count, driver_count) == (200, 184)
    assert decoder_count + driver_count <= DECODER_AND_DRIVERS
    print(f"isl_csdn: {len(cell.devices)} devices, {decoder_count} in the decoder, {driver_count} in the switch drivers")


def test_a_driver_on_a_rail_becomes_a_tie_to_the_level_it_passes():
    core = [device for device in design.load(ROOT / "design/csdn.toml").devices.values()
            if re.fullmatch(r"(md[np]|ms[np])l3(_[np])?", device.name)]
    assert len(core) == 6
    # unit 3's ladder select held on, then held off
    for lad, gates in (("VDD", ("vcasn", "vcasp")), ("VSS", ("VSS", "VDD"))):
        wiring = {"LAD3": lad, "LADB3": "VSS" if lad == "VDD" else "VDD"}
        devices = {device.name: device for device in csdn.wired(core, wiring)}
        assert set(devices) == {"msnl3", "mspl3"}
        assert (devices["msnl3"].pins["g"], devices["mspl3"].pins["g"]) == gates
    # on decoder nets the drivers stay, with their inputs renamed
    devices = {device.name: device for device in csdn.wired(core, {"LAD3": "OUT2", "LADB3": "OUTB2"})}
    assert len(devices) == 6
    assert devices["mdnl3_p"].pins["g"] == "outb2" and devices["mdpl3_n"].pins["g"] == "out2"


def test_stale_decoder_design_fails(tmp_path, monkeypatch):
    stale = tmp_path / "design"
    stale.mkdir()
    for name in ("csdn", "ladder"):
        (stale / f"{name}.toml").write_text((ROOT / f"design/{name}.toml").read_text())
    text = (ROOT / "design/decoder.toml").read_text()
    (stale / "decoder.toml").write_text(text.replace('"LADB14"]', '"LADB14", "OUT15"]'))
    monkeypatch.setattr(write, "ROOT", tmp_path)
    with pytest.raises(design.DesignError, match="run islora size decoder"):
        write.csdn_design()


def test_largest_fanout_in_the_cell():
    devices = logic_of(write.csdn_design())
    loads = decoder.fanout(devices, {})
    nets = {net for device in devices if device.name.startswith("dec_") for net in (device.pins["d"], device.pins["g"])}
    assert max(loads[net] for net in nets - {"VDD", "VSS"} if net in loads) == decoder.FANOUT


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


def unit_voltages(result, vdd):
    """The voltage at every unit select in one operating point, through the decoder's wiring."""
    rails = {"VDD": vdd, "VSS": 0.0}
    return {select: rails[net] if net in rails else result[f"v({net})"] for select, net in decoder.WIRING.items()}


def margins(runs, name):
    """The largest distance of an asserted select below VDD and of a deasserted select above VSS, over all codes."""
    vdd = CORNERS[name].vdd
    below_vdd, above_vss = 0.0, 0.0
    for code, result in zip(CODES, runs[name]):
        voltages = unit_voltages(result, vdd)
        for net, level in decoder.pointer_rule(code).items():
            value = voltages[net]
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
        voltages = unit_voltages(result, vdd)
        for unit in range(decoder.UNITS):
            selects = {select: voltages[f"{select}{unit}"] / vdd for select in ("OUT", "LAD", "DUMP")}
            assert sum(value > HIGH for value in selects.values()) == 1, (name, code, unit, selects)
            assert sum(value < LOW for value in selects.values()) == 2, (name, code, unit, selects)
            for select, value in selects.items():
                complement = voltages[f"{select}B{unit}"] / vdd
                assert (value > HIGH) == bool(levels[f"{select}{unit}"]), (name, code, unit, select)
                assert (complement > HIGH) == (value < LOW) and (complement < LOW) == (value > HIGH)
    below_vdd, above_vss = margins(runs, name)
    assert below_vdd < LOW * vdd and above_vss < LOW * vdd
    print(f"{name}: asserted selects at most {below_vdd * 1e6:.2f} uV below VDD, "
          f"deasserted at most {above_vss * 1e6:.2f} uV above VSS")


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
             "nor3": decoder.nor("nor3", ("IN", "VSS", "VSS"), "YNOR3"),
             "oai_first": decoder.oai("oai_first", ("IN", "VSS", "VDD"), "YOAI_FIRST"),
             "oai_last": decoder.oai("oai_last", ("VSS", "VDD", "IN"), "YOAI_LAST")}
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
