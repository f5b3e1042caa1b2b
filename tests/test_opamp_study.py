"""The op-amp output-stage study's bench (studies/opamp_ab/bench.py) fails on bad input rather than reading nothing."""

import importlib.util

import pytest

from islora.sizing import opamp

SPEC = importlib.util.spec_from_file_location("opamp_study_bench", opamp.ROOT / "studies/opamp_ab/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_no_arguments_print_the_usage():
    with pytest.raises(SystemExit, match="python studies/opamp_ab/bench.py"):
        bench.main([])


def test_a_deck_that_prints_nothing_fails(tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed"):
        bench.ngspice(tmp_path, "garbled.spice", ["* garbled", "Vdd vdd 0 1.8", "R1 vdd", ".control", "op", ".endc"])


def test_a_printed_figure_is_read(tmp_path):
    figures = bench.ngspice(tmp_path, "divider.spice", ["* divider", "V1 a 0 1.8", "R1 a b 1k", "R2 b 0 2k",
                                                       ".control", "op", "print v(b)", ".endc"])
    assert figures["v(b)"] == pytest.approx(1.2)
