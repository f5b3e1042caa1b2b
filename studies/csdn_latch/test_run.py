import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("csdn_latch_study", Path(__file__).with_name("run.py"))
latch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch)


def write_raw(path, names, rows):
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


# latched codes

def test_latched_code_just_past_the_limit():
    assert latch.latched_codes([1, 2, 3, 4], [0.05, 0.0501, -0.0501, -0.05]) == [2, 3]


def test_latched_codes_need_one_value_per_code():
    with pytest.raises(latch.LatchStudyError, match="3 codes against 2 values"):
        latch.latched_codes([1, 2, 3], [0.0, 0.0])
    with pytest.raises(latch.LatchStudyError, match="0 codes"):
        latch.latched_codes([], [])


# rails

def test_off_rails_just_past_each_rail():
    voltages = {"a": -0.5, "b": -0.5001, "c": 2.3, "d": 2.3001, "code": 63.0}
    assert latch.off_rails(voltages, vdd=1.8) == {"b": -0.5001, "d": 2.3001}


def test_node_group_merges_units():
    assert {latch.node_group(name) for name in ("sp0", "sp15", "xrp3.t2")} == {"sp", "xrp.t"}


# nearest good code

def test_nearest_good_picks_the_closer_side_in_both_orders():
    codes = range(0, 20)
    assert latch.nearest_good(10, codes, {9, 10, 11, 12}) == 8
    assert latch.nearest_good(10, codes, {8, 9, 10, 11}) == 12


def test_nearest_good_takes_the_lower_code_on_a_tie():
    assert latch.nearest_good(10, range(0, 20), {9, 10, 11}) == 8


def test_nearest_good_fails_when_every_code_is_latched():
    with pytest.raises(latch.LatchStudyError, match="every code"):
        latch.nearest_good(1, [0, 1, 2], {0, 1, 2})


# roots

def test_roots_interpolate_in_either_sweep_order():
    voltage = [0.0, 1.0, 2.0, 3.0]
    residual = [-2.0, -1.0, 1.0, 3.0]
    assert latch.roots(voltage, residual) == pytest.approx([1.5])
    assert latch.roots(voltage[::-1], residual[::-1]) == pytest.approx([1.5])


def test_a_pole_of_the_resistor_current_is_not_a_root():
    voltage = [0.0, 1.0, 2.0, 3.0, 4.0]
    residual = [-1.0, 1.0, 5.0, -5.0, -4.0]
    through = [-1.0, 1.0, 5.0, -5.0, -4.0]
    assert latch.roots(voltage, residual) == pytest.approx([0.5, 2.5])
    assert latch.roots(voltage, residual, through=[2.0, 2.0, 5.0, -5.0, -4.0]) == pytest.approx([0.5])
    assert latch.roots(voltage, residual, through=through) == []


def test_a_zero_on_a_sweep_point_is_a_root():
    assert latch.roots([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0]) == [1.0]


# hand figures of the resistor

def test_body_resistance_matches_the_kit_listing_at_zero_volts():
    # ngspice lists the body of the 1.41 by 57.996 um resistor as 85578.73 ohm before its voltage terms
    assert latch.body_resistance(1.41, 57.996, 0.0, temperature=25.0) == pytest.approx(85578.73, rel=1e-6)


def test_body_resistance_changes_sign_at_the_pole():
    pole = latch.pole_voltage(1.41, 57.996)
    assert 330 < pole < 350
    assert latch.body_resistance(1.41, 57.996, pole - 1) > 0
    assert latch.body_resistance(1.41, 57.996, pole + 1) < 0
    assert latch.body_resistance(1.41, 57.996, -(pole + 1)) < 0


def test_current_far_past_the_pole_flows_against_the_voltage():
    current = 1e5 / latch.body_resistance(1.41, 57.996, 1e5)
    assert -3.7e-3 < current < -3.4e-3


# raw files

def test_raw_file_is_read_with_nodes_only(tmp_path):
    path = tmp_path / "op.raw"
    write_raw(path, ["v(v-sweep)", "v(x)", "v(y)", "v(m.xm1.m#body)", "i(vdd)"], [[3, 0.78, 0.9, 0.0, -1e-5]])
    plot = latch.raw_plots(path, 1)[0]
    assert latch.node_voltages(plot, 0) == {"v-sweep": 3.0, "x": 0.78, "y": 0.9}


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(latch.LatchStudyError, match="missing"):
        latch.raw_plots(tmp_path / "none.raw", 1)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: test\nFlags: real\nNo. Variables: 2\n")
    with pytest.raises(latch.LatchStudyError, match="can't be read"):
        latch.raw_plots(path, 1)


def test_raw_file_with_the_wrong_number_of_plots_fails(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, ["v(x)", "v(y)"], [[0.9, 0.9]])
    with pytest.raises(latch.LatchStudyError, match="holds 1 plots where the deck writes 2"):
        latch.raw_plots(path, 2)


def test_plot_without_x_fails():
    with pytest.raises(latch.LatchStudyError, match="no v\\(x\\)"):
        latch.node_voltages({"v(y)": np.array([0.9])}, 0)


# ramp deck

def test_ramp_deck_ramps_every_source_and_scales_the_code_drivers(monkeypatch):
    sources = [f"{name.capitalize()} n{index} 0 {{value{index}}}" for index, name in enumerate(latch.RAMPED["loop"])]
    text = "\n".join(["* bench", *sources, "Bgx0 gx0 0 V = {vdd} * (1 - 1)", "Vsense xs x 0"]) + "\n"
    monkeypatch.setattr(latch, "netlist", lambda seed, code, mode, resistor: text)
    deck = latch.ramp_deck(13, 30, "loop", "kit")
    assert deck.count("PWL(0 0 2e-05 ") == len(latch.RAMPED["loop"])
    assert "V = v(VDD) * (1 - 1)" in deck
    assert "Vsense xs x 0" in deck


def test_ramp_deck_fails_on_a_missing_source(monkeypatch):
    monkeypatch.setattr(latch, "netlist", lambda seed, code, mode, resistor: "* bench\nVdd VDD 0 {vdd}\n")
    with pytest.raises(latch.LatchStudyError, match="no source .*ibias"):
        latch.ramp_deck(13, 30, "held", "kit")


# code and resistor of the deck

def fake_deck(monkeypatch, tmp_path, body):
    models = tmp_path / "models_resistors.spice"
    models.write_text(body)
    monkeypatch.setattr(latch, "loop_models", lambda seed: f".include {models}\n")
    deck = "* bench\nXR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=58\nVcode code 0 0\n.control\nop\n.endc\n"
    monkeypatch.setattr(latch.offset_bench, "deck", lambda point, models, mode, vdd, nodeset, code: deck)


KIT_BODY = """* kit
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
rbody t1 t2 resbody r = {rbody*(1+bq2*abs(v(t1,t2)))}
.ends sky130_fd_pr__res_xhigh_po
"""


def test_netlist_sets_the_code(monkeypatch, tmp_path):
    fake_deck(monkeypatch, tmp_path, KIT_BODY)
    text = latch.netlist(13, 30, "held", "kit")
    assert "Vcode code 0 30\n" in text
    assert ".control" not in text


def test_clamped_netlist_uses_the_renamed_copy(monkeypatch, tmp_path):
    fake_deck(monkeypatch, tmp_path, KIT_BODY)
    text = latch.netlist(13, 30, "held", "clamped")
    assert "XR1 a b 0 res_xhigh_po_clamped w=1.41" in text
    assert ".subckt  res_xhigh_po_clamped r0 r1 sub" in text
    assert "min(abs(v(t1,t2)),10)" in text
    assert ".ends res_xhigh_po_clamped" in text


def test_clamp_fails_when_the_kit_expression_changes(monkeypatch, tmp_path):
    fake_deck(monkeypatch, tmp_path, KIT_BODY.replace("abs(v(t1,t2))", "v(t1,t2)"))
    with pytest.raises(latch.LatchStudyError, match="no longer holds"):
        latch.netlist(13, 30, "held", "clamped")


def test_clamp_fails_without_the_kit_subcircuit(tmp_path):
    models = tmp_path / "models_resistors.spice"
    models.write_text("* nothing here\n")
    with pytest.raises(latch.LatchStudyError, match="has no subcircuit"):
        latch.clamped_resistor(f".include {models}\n")
    with pytest.raises(latch.LatchStudyError, match="includes no models_resistors"):
        latch.clamped_resistor(".include other.spice\n")


# trim and groups

def test_trim_applies_the_study_search():
    solutions = {code: {"cmp": 1.8 if code <= 40 else 0.0, "vout": 0.9 + 0.056 * (code - 40), "y": 0.9}
                 for code in range(64)}
    assert latch.trim(solutions) == {"code": 40, "vout_mv": pytest.approx(0.0)}


def test_group_counts_count_each_solution_once_per_group():
    solutions = [{"sp0": -9e4, "sp1": -9e4, "x": 0.8}, {"sxp0": -9e4, "x": 0.8}, {"x": 0.9}]
    assert latch.group_counts(solutions) == {"sp": 1, "sxp": 1}


# period of an oscillation

def test_period_of_a_sine_in_either_phase():
    time = np.linspace(0, 1e-6, 2001)
    assert latch.period(time, np.sin(2 * np.pi * 1e7 * time)) == pytest.approx(1e-7, rel=1e-3)
    assert latch.period(time, np.cos(2 * np.pi * 1e7 * time) + 5) == pytest.approx(1e-7, rel=1e-3)


def test_period_needs_three_crossings():
    time = np.linspace(0, 1e-6, 2001)
    assert latch.period(time, np.sin(2 * np.pi * 1.5e6 * time)) is None
    assert latch.period(time, np.full(len(time), 0.9)) is None


def test_period_needs_a_swing_past_the_limit():
    time = np.linspace(0, 1e-6, 2001)
    wave = np.sin(2 * np.pi * 1e7 * time)
    assert latch.period(time, 0.49e-3 * wave) is None
    assert latch.period(time, 0.51e-3 * wave) == pytest.approx(1e-7, rel=1e-3)


def test_period_fails_on_unequal_lengths():
    with pytest.raises(latch.LatchStudyError, match="3 times against 2 values"):
        latch.period([0, 1, 2], [0, 1])


def test_netlist_without_a_dac_keeps_the_deck(monkeypatch, tmp_path):
    fake_deck(monkeypatch, tmp_path, KIT_BODY)
    monkeypatch.setattr(latch.offset_bench, "deck", lambda point, models, mode, vdd, nodeset, code:
                        "* bench\nXR1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=58\n.control\n.endc\n")
    assert latch.netlist(None, 0, "held", "kit", latch.offset_bench.POINTS["x1"]).startswith("* bench\nXR1")
