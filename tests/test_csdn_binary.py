"""The study cell isl_csdn_binary: isl_csdn with the reference paper's binary decoding in place of the pointer."""

import re

import pytest

from islora import kit
from islora.measure import run
from islora.schematic import write
from islora.sizing import csdn, decoder
from tests.spice_run import ngspice

# D[11:8] = 0101 and a ladder code of 0: bits 8 and 10 set
CODE = 0b0101


def test_cell_is_the_csdn_with_the_binary_decoding():
    pointer, binary = write.csdn_design(), write.csdn_binary_design()
    assert binary.cell == "isl_csdn_binary" and binary.ports == pointer.ports
    core = {name for name in binary.devices if not name.startswith("dec_")}
    assert len([name for name in binary.devices if name.startswith("dec_")]) == len(decoder.binary_decoder_devices())

    # the pointer cell leaves out the drivers of its constant selects, unit 15's OUT and unit 0's DUMP, and ties
    # those switch gates off
    dropped = {f"md{side}{tag}{unit}_{kind}" for side in "np" for kind in "np" for tag, unit in (("o", 15), ("d", 0))}
    tied = {"gno15": "VSS", "gpo15": "VDD", "gnd0": "VSS", "gpd0": "VDD"}
    assert {name for name in pointer.devices if not name.startswith("dec_")} == core - dropped
    selects = {select.lower(): net if net in ("VDD", "VSS") else net.lower() for select, net in decoder.WIRING.items()}
    for name in core - dropped:
        ours, theirs = pointer.devices[name], binary.devices[name]
        assert (ours.kind, ours.w, ours.l, ours.nf, ours.m) == (theirs.kind, theirs.w, theirs.l, theirs.nf, theirs.m)
        expected = {pin: selects.get(net, tied.get(net, net)) for pin, net in theirs.pins.items()}
        assert ours.pins == expected, name


def test_committed_schematic_is_the_rendered_cell(tmp_path):
    binary = write.csdn_binary_design()
    rendered = write.write_cell(binary, tmp_path, write.box_symbol(binary.ports))
    assert (run.ROOT / "xschem/isl_csdn_binary.sch").read_text() == rendered.read_text()


@pytest.fixture(scope="module")
def selects(tmp_path_factory):
    """The switch gates of every unit from one operating point of the netlisted cell at tt."""
    if not run.BINARY_NETLIST.is_file():
        pytest.fail(f"{run.BINARY_NETLIST} is missing; run islora schematic first")
    folder = tmp_path_factory.mktemp("binary")
    ports = csdn.PORTS
    nets = {"VDD": "VDD", "VSS": "VSS", "X": "x", "VCM": "vcm", "OUT": "vcm", "DUMP": "vcm", "LREF": "vcm",
            "IBIAS": "ibias"}
    nets |= {f"D{bit}": f"d{bit}" for bit in range(12)} | {f"TRIM{bit}": f"t{bit}" for bit in range(6)}
    gates = [f"v(xdut.g{side}{tag}{unit})" for unit in range(16) for side in "np" for tag in "old"]
    deck = ["* isl_csdn_binary selects", kit.kit().header(kit.CORNERS["tt"]), f".include {run.BINARY_NETLIST}",
            f"Xdut {' '.join(nets[port] for port in ports)} isl_csdn_binary",
            # the op-amp's IBIAS diode, which the cell's bias lines mirror
            "Xdiode ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4.35 nf=1 m=1",
            "Ibias VDD ibias 2u", "Vss VSS 0 0", "Vdd VDD 0 {vdd}", "Vcm vcm VSS {vdd/2}", "Rin vcm x 170k",
            *(f"Vd{bit} d{bit} VSS {{vdd * {CODE >> (bit - 8) & 1 if bit >= 8 else 0}}}" for bit in range(12)),
            *(f"Vt{bit} t{bit} VSS {{vdd * {1 if bit == 5 else 0}}}" for bit in range(6)),
            ".control", "op", f"print v(vdd) v(xdut.vcasn) v(xdut.vcasp) {' '.join(gates)}", ".endc", ".end", ""]
    log = ngspice(folder, "\n".join(deck))
    values = {name: float(value) for name, value in re.findall(r"(?m)^(v\([\w.]+\)) = (\S+)", log)}
    assert len(values) == 3 + len(gates), log[-2000:]
    return values


def test_every_unit_switches_as_the_binary_rule_in_ngspice(selects):
    # a selected switch has its gate on the cascode line, an idle one on the far rail
    vdd, vcasn, vcasp = selects["v(vdd)"], selects["v(xdut.vcasn)"], selects["v(xdut.vcasp)"]
    levels = decoder.binary_rule(CODE)
    for unit in range(16):
        for tag, select in (("o", "OUT"), ("l", "LAD"), ("d", "DUMP")):
            on = levels[f"{select}{unit}"]
            n_gate, p_gate = selects[f"v(xdut.gn{tag}{unit})"], selects[f"v(xdut.gp{tag}{unit})"]
            assert n_gate == pytest.approx(vcasn if on else 0, abs=0.01), (unit, select)
            assert p_gate == pytest.approx(vcasp if on else vdd, abs=0.01), (unit, select)
    # units 1 and 4 to 7 on OUT, the rest but 0 on DUMP, unit 0 on the ladder
    assert [unit for unit in range(16) if selects[f"v(xdut.gno{unit})"] > vcasn / 2] == [1, 4, 5, 6, 7]
    assert [unit for unit in range(16) if selects[f"v(xdut.gnl{unit})"] > vcasn / 2] == [0]
