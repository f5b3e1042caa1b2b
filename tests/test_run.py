import json
import re
from pathlib import Path

import pytest

from islora.measure import run
from islora.measure.post import VOID
from islora.kit import kit

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/integrator_standin.spice"


def bench(tmp_path, text, name="carry"):
    (tmp_path / f"{name}.spice").write_text(text)
    return tmp_path


def nodesets(tmp_path, corners=("tt", "ss_hot_fastrc")):
    folder = tmp_path / "nodeset"
    folder.mkdir(exist_ok=True)
    for corner in corners:
        (folder / f"{corner}.spice").write_text(f"* nodeset of {corner}\n")
    return folder


DECK = """* carry bench
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/isl_integrator.spice
.option method=gear
.include ../build/nodeset/tt.spice
.param vdd=1.8
.param sweep=1
.end
"""


def test_corner_models_seed_and_netlist_replace_the_deck_lines(tmp_path):
    text = run.deck("carry", "ss_hot_fastrc", seed=7, benches=bench(tmp_path, DECK), nodesets=nodesets(tmp_path))
    lines = text.split("\n")
    assert lines[1] == ".option seed=7"
    assert not any(line.startswith(".lib ") and line.endswith(" tt") for line in lines)
    assert ".temp 85" in lines and ".param vdd=1.62" in lines
    assert ".param vdd=1.8" not in lines
    assert f".include {run.NETLIST}" in lines and ".option method=gear" in lines
    # the fast passives are written out from the ss section with the low res and cap files
    assert any("res_low" in line or "res_low__cap_low" in line for line in lines)


def test_nominal_run_has_no_seed_and_the_typical_section(tmp_path):
    text = run.deck("carry", "tt", benches=bench(tmp_path, DECK), nodesets=nodesets(tmp_path))
    assert ".option seed" not in text
    assert f".lib {kit().models} tt" in text.split("\n")


@pytest.mark.parametrize("corner", ["tt", "ss_hot_fastrc"])
def test_nodeset_include_names_the_corners_own_file(tmp_path, corner):
    folder = nodesets(tmp_path)
    lines = run.deck("carry", corner, benches=bench(tmp_path, DECK), nodesets=folder).split("\n")
    assert [line for line in lines if "nodeset" in line] == [f".include {folder / corner}.spice"]


def test_missing_nodeset_of_the_corner_fails(tmp_path):
    with pytest.raises(run.RunError, match=r"ss_hot\.spice is missing; run islora nodeset first"):
        run.deck("carry", "ss_hot", benches=bench(tmp_path, DECK), nodesets=nodesets(tmp_path))


def test_deck_without_a_nodeset_drops_the_include(tmp_path):
    lines = run.deck("carry", "ss_hot", benches=bench(tmp_path, DECK), nodesets=None).split("\n")
    assert not any("nodeset" in line for line in lines)
    assert f".include {run.NETLIST}" in lines


@pytest.mark.parametrize("seed, sweep", [(None, ".param sweep=1"), (4, ".param sweep=0")])
def test_mismatch_sample_ends_after_the_power_up(tmp_path, seed, sweep):
    lines = run.deck("startup", "tt", seed, benches=bench(tmp_path, DECK, "startup"),
                     nodesets=nodesets(tmp_path)).split("\n")
    assert [line for line in lines if line.startswith(".param sweep")] == [sweep]


@pytest.mark.parametrize("name", run.BENCHES)
def test_committed_benches_take_the_corner_and_the_netlist(tmp_path, name):
    folder = nodesets(tmp_path, ["ff_cold"])
    text = run.deck(name, "ff_cold", seed=2, nodesets=folder)
    includes = re.findall(r"(?m)^\.include (.*)$", text)
    assert str(run.NETLIST) in includes and not any("build/netlist" in line and line != str(run.NETLIST)
                                                   for line in includes)
    assert (f"{folder / 'ff_cold'}.spice" in includes) == name.startswith("carry")
    assert re.findall(r"(?m)^\.param vdd=.*$", text) == [".param vdd=1.98"]
    assert not re.search(r"(?m)^\.lib .* tt$", text)
    assert re.findall(r"(?m)^\.param sweep=.*$", text) == ([".param sweep=0"] if name == "startup" else [])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(run.RunError, match="missing"):
        run.deck("carry", "tt", benches=tmp_path)


def test_deck_without_models_line_fails(tmp_path):
    with pytest.raises(run.RunError, match=".lib"):
        run.deck("carry", "tt", benches=bench(tmp_path, DECK.replace(".lib", "*lib")), nodesets=nodesets(tmp_path))


def test_deck_includes_the_given_netlist(tmp_path):
    text = run.deck("carry", "tt", benches=bench(tmp_path, DECK), netlist=tmp_path / "study.spice",
                    nodesets=nodesets(tmp_path))
    assert f".include {tmp_path / 'study.spice'}" in text.split("\n")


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


def result(ngspice=0, post=0, error="", over=()):
    return {"bench": "startup", "corner": "tt", "seed": None, "seconds": 12.3, "cpu_seconds": 12.1,
            "ngspice_exit": ngspice, "post_exit": post, "figures": {"x_error_mv": 0.2}, "error": error,
            "over_budget": list(over)}


VOIDED = f"startup bench: x.txt: v(xdut.xopamp.nc) reads -71.27 V ..., so the run fell on a {VOID} and is void"
OVER = "2 loads of the circuit, where 1 is the budget (1 resets)"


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


@pytest.mark.parametrize("outcome, miss, budget, wanted", [
    (result(over=[OVER]), None, False, "passed"),
    (result(over=[OVER]), None, True, "failed"),
    (result(), None, True, "passed"),
    (result(post=1, error=VOIDED, over=[OVER]), "islora:miss:example", False, "miss"),
    (result(post=1, error=VOIDED, over=[OVER]), "islora:miss:example", True, "failed"),
    (result(post=1, error=VOIDED), "islora:miss:example", True, "miss"),
    ({key: value for key, value in result().items() if key != "over_budget"}, None, True, "failed"),
])
def test_budget_verdict(outcome, miss, budget, wanted):
    assert run.verdict(outcome, miss, budget) == wanted


@pytest.fixture
def canned(tmp_path, monkeypatch):
    """main with every run replaced by the given results, in order, and a netlist that exists."""
    netlist = tmp_path / "isl_integrator.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.setattr(run, "NETLIST", netlist)

    def use(*results):
        queue = list(results)

        def one(bench, corner, seed, out, netlist):
            (out / bench).mkdir(parents=True, exist_ok=True)
            return queue.pop(0)
        monkeypatch.setattr(run, "run", one)
    return use


@pytest.mark.parametrize("budget, status", [(False, 0), (True, 1)])
def test_main_fails_a_run_over_the_budget_only_with_budget(tmp_path, canned, capsys, budget, status):
    canned(result(over=[OVER]))
    options = ["--budget"] if budget else []
    assert run.main(["startup", "--out", str(tmp_path / "out"), *options]) == status
    out = capsys.readouterr().out
    assert "startup tt seed None 12 s, 12 CPU s: " in out
    assert ("over the budget: " + OVER in out) == budget
    summary = json.loads((tmp_path / "out/startup/summary.json").read_text())
    assert summary[0]["cpu_seconds"] == 12.1 and summary[0]["over_budget"] == [OVER]


def test_main_counts_a_void_run_as_the_listed_miss(tmp_path, canned, capsys):
    # the startup bench's own row of signoff/pending
    miss = "islora:miss:rf_transient_root"
    assert run.listed(miss)
    canned(result(post=1, error=VOIDED), result(post=1, error="startup bench: x.txt is missing"))
    arguments = ["startup", "--out", str(tmp_path / "out"), "--listed-miss", miss, "--budget", "--seeds", "1"]
    assert run.main(arguments) == 0
    assert f"(listed miss {miss})" in capsys.readouterr().out
    assert run.main(arguments) == 1


def test_unlisted_miss_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "NETLIST", tmp_path)
    assert not run.listed("islora:miss:nothing")
    assert run.main(["startup", "--listed-miss", "islora:miss:nothing"]) == 2
    assert "is not a row of" in capsys.readouterr().err


def test_run_of_the_stand_in_records_its_cpu_seconds_and_counts(tmp_path):
    # a mismatch sample of the startup bench on the behavioural stand-in, in one thread
    done = run.run("startup", "tt", 2, tmp_path, netlist=STAND_IN)
    folder = tmp_path / "startup/tt_seed02"
    assert (folder / "deck.spice").is_file() and (folder / "run.log").is_file()
    assert done["ngspice_exit"] == 0 and done["post_exit"] == 0, done.get("error")
    assert done["over_budget"] == []
    assert 0 < done["cpu_seconds"] <= done["seconds"] + 0.1
    assert [done["figures"][name] for name in ("loads", "resets", "operating_points", "newton_max")] == [1, 0, 0, 0]
    assert "trim_code" not in done["figures"]
    assert run.verdict(done, budget=True) == "passed"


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
