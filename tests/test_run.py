import pytest

from islora.measure import run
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
