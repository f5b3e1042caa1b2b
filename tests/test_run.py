import pytest

from islora.measure import run
from islora.measure.post import VOID
from islora.kit import kit


def bench(tmp_path, text):
    (tmp_path / "carry.spice").write_text(text)
    return tmp_path


DECK = """* carry bench
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/isl_integrator.spice
.param vdd=1.8
.param code=4095
.end
"""


def test_corner_models_seed_and_netlist_replace_the_deck_lines(tmp_path):
    text = run.deck("carry", "ss_hot_fastrc", seed=7, benches=bench(tmp_path, DECK))
    lines = text.split("\n")
    assert lines[1] == ".option seed=7"
    assert not any(line.startswith(".lib ") and line.endswith(" tt") for line in lines)
    assert ".temp 85" in lines and ".param vdd=1.62" in lines
    assert ".param vdd=1.8" not in lines
    assert f".include {run.NETLIST}" in lines
    assert ".param code=4095" in lines
    # the fast passives are written out from the ss section with the low res and cap files
    assert any("res_low" in line or "res_low__cap_low" in line for line in lines)


def test_nominal_run_has_no_seed_and_the_typical_section(tmp_path):
    text = run.deck("carry", "tt", benches=bench(tmp_path, DECK))
    assert ".option seed" not in text
    assert f".lib {kit().models} tt" in text.split("\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(run.RunError, match="missing"):
        run.deck("carry", "tt", benches=tmp_path)


def test_deck_without_models_line_fails(tmp_path):
    with pytest.raises(run.RunError, match=".lib"):
        run.deck("carry", "tt", benches=bench(tmp_path, DECK.replace(".lib", "*lib")))


def test_unknown_bench_is_refused(capsys):
    with pytest.raises(SystemExit):
        run.main(["ac"])


PENDING = """# open items
islora:miss:example   a listed weakness
islora:other          something else
"""


def test_listed_key_is_a_whole_first_word(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    assert run.listed("islora:miss:example", pending)
    assert not run.listed("islora:miss:exam", pending)
    assert not run.listed("a", pending)
    assert not run.listed("islora:miss:example", tmp_path / "missing")


def result(ngspice=0, post=0, error=""):
    return {"ngspice_exit": ngspice, "post_exit": post, "error": error}


VOIDED = f"startup bench: x.txt: v(xdut.xopamp.nc) reads -71.27 V ..., so the run fell on a {VOID} and is void"


@pytest.mark.parametrize("outcome, miss, wanted", [
    (result(), None, "passed"),
    (result(), "islora:miss:example", "passed"),
    (result(post=1, error=VOIDED), None, "failed"),
    (result(post=1, error=VOIDED), "islora:miss:example", "miss"),
    (result(post=1, error="startup bench: x.txt is missing"), "islora:miss:example", "failed"),
    (result(ngspice=1, post=1, error=VOIDED), "islora:miss:example", "failed"),
])
def test_verdict(outcome, miss, wanted):
    assert run.verdict(outcome, miss) == wanted


def test_unlisted_miss_is_refused(tmp_path, monkeypatch, capsys):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    monkeypatch.setattr(run, "PENDING", pending)
    monkeypatch.setattr(run, "NETLIST", tmp_path)
    assert run.main(["startup", "--listed-miss", "islora:miss:nothing"]) == 2
    assert "is not a row of" in capsys.readouterr().err


INTEGRATOR = """** generated
.subckt isl_integrator VDD VSS X
xopamp VCM vg VOUT VDD VSS IBIAS isl_opamp
xcsdn VDD VSS x VCM vg DUMP isl_csdn
.ends
.subckt isl_csdn VDD VSS X
.ends
"""
BINARY = """** generated
.subckt isl_csdn_binary VDD VSS X
.ends
"""


def test_binary_netlist_puts_the_study_cell_in_xcsdn(tmp_path):
    (tmp_path / "i.spice").write_text(INTEGRATOR)
    (tmp_path / "b.spice").write_text(BINARY)
    text = run.binary_netlist(tmp_path / "i.spice", tmp_path / "b.spice")
    assert "xcsdn VDD VSS x VCM vg DUMP isl_csdn_binary\n" in text
    assert text.count(".subckt isl_csdn_binary ") == 1
    assert "xopamp VCM vg VOUT VDD VSS IBIAS isl_opamp" in text


@pytest.mark.parametrize("integrator, binary, message", [
    (INTEGRATOR.replace("xcsdn", "xother"), BINARY, "no single xcsdn instance"),
    (INTEGRATOR, BINARY.replace("isl_csdn_binary", "isl_other"), "does not define isl_csdn_binary"),
    (None, BINARY, "missing"),
])
def test_binary_netlist_refuses_what_it_cannot_replace(tmp_path, integrator, binary, message):
    if integrator is not None:
        (tmp_path / "i.spice").write_text(integrator)
    (tmp_path / "b.spice").write_text(binary)
    with pytest.raises(run.RunError, match=message):
        run.binary_netlist(tmp_path / "i.spice", tmp_path / "b.spice")


def test_deck_includes_the_given_netlist(tmp_path):
    text = run.deck("carry", "tt", benches=bench(tmp_path, DECK), netlist=tmp_path / "study.spice")
    assert f".include {tmp_path / 'study.spice'}" in text.split("\n")
