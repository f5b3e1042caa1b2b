import tomllib
from types import SimpleNamespace

import pytest

from islora import kit
from islora.devices.lookup import TableError
from islora.devices.passives import high_po
from islora.sizing import opamp

TABLES = opamp.ROOT / "build/tables"


@pytest.fixture(scope="module")
def sized():
    if not all((TABLES / f"{corner}.npz").is_file() for corner in ("tt", "ss", "ff")):
        pytest.fail("build/tables is missing; run `make tables` first")
    tables = opamp.load_tables(TABLES)
    return tables, *opamp.size(tables)


def test_worst_margin_sits_in_the_target_band(sized):
    _, _, _, predictions, _ = sized
    worst = min(prediction.pm_deg for prediction in predictions)
    assert opamp.PM_TARGET[0] - 1 <= worst <= opamp.PM_TARGET[1] + 1


def test_ft_target_at_ss_hot_fastrc(sized):
    _, _, _, predictions, _ = sized
    fast = next(prediction for prediction in predictions if prediction.corner == "ss_hot_fastrc")
    assert fast.ft_hz >= opamp.FT_TARGET * opamp.FT_MARGIN


def test_cc_halved_falls_below_the_row(sized):
    _, _, _, _, halved = sized
    assert min(prediction.pm_deg for prediction in halved) < opamp.PM_FLOOR


def test_rc_is_res_high_po_with_its_value_at_every_corner(sized):
    _, _, passives, predictions, _ = sized
    data = tomllib.loads((opamp.ROOT / "design/opamp.toml").read_text())
    rc = data["device"]["rc"]
    assert rc["kind"] == "res_high_po"
    assert (rc["w"], rc["l"]) == (passives.rc_width, passives.rc_length) and rc["w"] == opamp.RC_WIDTH
    for prediction in predictions:
        corner = kit.CORNERS[prediction.corner]
        value = high_po(rc["w"], rc["l"], corner.passives, corner.temp, corner.process)
        assert prediction.rc_ohm == pytest.approx(value, rel=1e-12)
        assert data["predicted"][prediction.corner]["rc_ohm"] == pytest.approx(value, abs=0.5)


def test_every_current_is_a_multiple_of_ibias(sized):
    _, devices, _, predictions, _ = sized
    assert devices["mt"].m == opamp.TAIL_UNITS
    assert devices["m12"].m == opamp.LOAD_UNITS
    for name in ("m0", "mt", "mb2", "mb4", "mb8"):
        assert (devices[name].w, devices[name].l) == (devices["m0"].w, devices["m0"].l)
    for name in ("m12", "mb1", "mb5"):
        assert (devices[name].w, devices[name].l) == (devices["mb1"].w, devices["mb1"].l)
    for name in ("m3", "m4", "mb7"):
        assert (devices[name].w, devices[name].l) == (devices["mb7"].w, devices["mb7"].l)
    # VDD legs: two fold sources, the load, four bias legs, and IBIAS itself
    expected = opamp.IBIAS * (2 * opamp.FOLD_UNITS + opamp.LOAD_UNITS + 4 + 1) * 1e6
    assert all(prediction.idd_ua == pytest.approx(expected) for prediction in predictions)


def test_missing_tables_fail(tmp_path, capsys):
    with pytest.raises(TableError, match="missing"):
        opamp.load_tables(tmp_path)
    args = SimpleNamespace(tables=str(tmp_path), out=str(tmp_path / "opamp.toml"))
    assert opamp.main(args) == 1
    assert "islora size opamp" in capsys.readouterr().out
    assert not (tmp_path / "opamp.toml").exists()


def test_crossing_needs_a_unity_crossing():
    with pytest.raises(opamp.SizingError, match="never crosses"):
        opamp.crossing([1.0, 10.0, 100.0], [10.0, 5.0, 2.0])
    with pytest.raises(opamp.SizingError, match="never crosses"):
        opamp.crossing([1.0, 10.0, 100.0], [0.5, 0.2, 0.1])


def test_crossing_on_a_one_pole_response():
    frequencies = [10.0 ** (k / 20) for k in range(0, 181)]
    values = [1000 / complex(1, f / 1e3) for f in frequencies]
    at, _ = opamp.crossing(frequencies, values)
    assert at == pytest.approx(1e6, rel=0.01)


def loop_bench_on_schematic(folder, corner, design=opamp.ROOT / "design/opamp.toml"):
    """The committed loop bench on the netlisted schematic of a design, as sign-off runs it, and its figures."""
    import os
    import re
    import subprocess
    import sys

    from islora import kit
    from islora.schematic import write, xschem

    netlist = xschem.netlist(write.write_cell(design, folder), folder / "isl_opamp.spice", subckt=True, lvs=True)
    bench = (opamp.ROOT / "benches/loop.spice").read_text().splitlines()[1:]
    body = "\n".join(line for line in bench if not re.match(r"(?i)\.(lib|include|end$)", line))
    deck = ["* loop bench on the schematic", kit.kit().header(kit.CORNERS[corner]), f".include {netlist}", body, ".end", ""]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.spice").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    post = subprocess.run([sys.executable, "-m", "islora.measure.loop", str(folder)], cwd=opamp.ROOT,
                          capture_output=True, text=True, env=os.environ)
    assert post.returncode == 0, post.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout)}


def test_prediction_against_ngspice_at_tt(sized, tmp_path):
    tables, devices, passives, _, _ = sized
    predicted = opamp.predict(tables, devices, passives, "tt", drawn=False)
    measured = loop_bench_on_schematic(tmp_path, "tt")
    assert predicted.pm_deg == pytest.approx(measured["pm_deg"], abs=8)
    assert predicted.ugf_hz == pytest.approx(measured["ugf_hz"], rel=0.25)
    assert predicted.dc_gain_db == pytest.approx(measured["dc_gain_db"], abs=6)


def test_supply_prediction_against_ngspice(sized, tmp_path):
    import re
    import subprocess

    from islora import kit
    from islora.schematic import write, xschem

    _, _, _, predictions, _ = sized
    netlist = xschem.netlist(write.write_cell(opamp.ROOT / "design/opamp.toml", tmp_path), tmp_path / "isl_opamp.spice",
                             subckt=True, lvs=True)
    deck = ["* op-amp supply current", kit.kit().header(kit.CORNERS["tt"]), f".include {netlist}",
            "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", "Ibias vdd ibias 2u", "X1 vcm vg out vdd 0 ibias isl_opamp",
            "Rfeedback out vg 1meg", "Rload out vcm 100k", ".control", "op", "print -i(vdd)", ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "supply.spice").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "supply.spice"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"(?m)^-i\(vdd\) = (\S+)", done.stdout)
    assert found, done.stdout[-2000:]
    predicted = next(prediction for prediction in predictions if prediction.corner == "tt")
    # the IBIAS source hangs from VDD, so VDD's current is the row's sum
    assert predicted.idd_ua == pytest.approx(float(found[1]) * 1e6, rel=0.05)


OFFSET_MISS = ("islora:miss:opamp_offset: the op-amp's input offset is 1.9 mV sigma over 30 samples at tt, "
               "against the 1 mV of the plan's offset budget, mostly from the input pair")


def input_offsets(folder, netlist, count, seed=1):
    """V(OUT) - VCM of count op-amp followers at tt, in mV. The kit draws every device's mismatch on its own,
    so each instance of one deck is a sample of its own."""
    import re
    import subprocess

    from islora import kit

    lines = ["* op-amp offsets", kit.kit().header(kit.CORNERS["tt"], mismatch=True), f".option seed={seed}",
             f".include {netlist}", "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}"]
    for index in range(count):
        lines += [f"Ibias{index} vdd ibias{index} 2u", f"X{index} vcm out{index} out{index} vdd 0 ibias{index} isl_opamp",
                  f"Rload{index} out{index} vcm 100k"]
    lines += [".control", "op"] + [f"print (v(out{index}) - v(vcm)) * 1e3" for index in range(count)]
    lines += [".endc", ".end", ""]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "offsets.spice").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "offsets.spice"], cwd=folder, capture_output=True, text=True)
    found = [float(value) for value in re.findall(r"(?m)^\(v\(out\d+\) - v\(vcm\)\) \* 1e3 = (\S+)", done.stdout)]
    assert len(found) == count, done.stdout[-2000:]
    return found


@pytest.mark.xfail(reason=OFFSET_MISS, strict=True)
def test_input_offset_within_the_plan_budget(tmp_path):
    import statistics

    from islora.schematic import write, xschem

    netlist = xschem.netlist(write.write_cell(opamp.ROOT / "design/opamp.toml", tmp_path), tmp_path / "isl_opamp.spice",
                             subckt=True, lvs=True)
    offsets = input_offsets(tmp_path, netlist, 30)
    assert len(set(offsets)) == len(offsets), "the samples did not differ, so no mismatch was drawn"
    assert statistics.stdev(offsets) <= 1.0
