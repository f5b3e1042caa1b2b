import math
import re
import statistics
import tomllib
from argparse import Namespace
from concurrent.futures import ThreadPoolExecutor

import pytest

from islora import kit
from islora.design import DesignError, load as load_design
from islora.devices.mismatch import header as trimmed_header
from islora.sizing import comparator
from islora.sizing.comparator import ComparatorError, Prediction, readings
from islora.sizing.ladder import ngspice

DESIGN = comparator.ROOT / "design/comparator.toml"
OPAMP = comparator.ROOT / "design/opamp.toml"
TABLES = comparator.ROOT / "build/tables"

SEEDS = range(1, 31)
# At most this many ngspice processes run at once
JOBS = 2
OVERDRIVE = 5e-3
CAL_LOW_MAX = 10e-9
SETTLE_MAX = 150e-6

# Each figure of the tables against ngspice. The 0.42 um wide NAND devices switch 30 to 45 mV above the
# 10 um devices that the tables scale, and the tables give the gain about 20 % low, so the threshold and
# the gain carry the widest bounds. The trip point is a difference of two voltages near 0.6 V over the
# gain, so it is compared in mV. A swapped sign would still miss by 0.3 mV or more at every corner.
RELATIVE = {"vbias_v": 0.03, "v_tail_v": 0.05, "v_balance_v": 0.08, "nand_threshold_v": 0.12, "gain": 0.35,
            "idd_cal_high_ua": 0.2}
TRIP_TOLERANCE_MV = 0.3
OFFSET_TOLERANCE = 0.35
LEAKAGE_TOLERANCE = 0.35


def design():
    return tomllib.loads(DESIGN.read_text())


def bench(corner, control, seed=None, options=(), cal="{vdd}", difference="0"):
    """isl_comparator with its tail mirrored from an nfet_01v8 4.35/2 um diode fed 2 uA, INN at VDD/2 and
    INP = INN + v(dif)."""
    found = load_design(DESIGN)
    lines = [f"* isl_comparator bench, {corner.name}" + ("" if seed is None else f", seed {seed}"),
             trimmed_header(kit.kit(), corner, seed is not None).rstrip()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [*options, comparator.subckt(found.devices.values()).rstrip(),
              "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vcal cal 0 {cal}", "vinn inn 0 {vdd/2}",
              f"vdif inp inn {difference}",
              "iibias 0 ibias 2u", "xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=2",
              "xdut vdd vss inp inn cal cmp ibias isl_comparator", "", ".control", "set numdgt=8",
              *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_search(vdd, span=3e-3):
    """A coarse and a fine dc sweep of INP - INN, and the point where CMP crosses VDD/2."""
    return [f"dc vdif {-span:g} {span:g} {span / 30:g}", f"meas dc coarse when v(cmp)={vdd / 2:g} cross=1",
            f"let low = coarse - {span / 30:g}", f"let high = coarse + {span / 30:g}",
            f"dc vdif $&low $&high {span / 600:g}", f"meas dc trip when v(cmp)={vdd / 2:g} cross=1",
            f"meas dc nand_threshold find v(xdut.out) when v(xdut.nd)={vdd / 2:g} cross=1",
            "meas dc idd_trip min i(vvdd)"]


def point(vdd, difference, names, cal=True):
    """An operating point at INP - INN = difference, with each figure printed under its own name."""
    lines = [f"alter vcal dc={vdd if cal else 0:g}", f"alter vdif dc={difference:g}", "op"]
    for name, expression in names.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    return lines


def nominal_control(corner):
    vdd = corner.vdd
    control = point(vdd, 0.0, {"vbias": "v(ibias)", "v_tail": "v(xdut.tail)", "v_balance": "v(xdut.out)"})
    control += point(vdd, 1e-4, {"out_up": "v(xdut.out)"}) + point(vdd, -1e-4, {"out_down": "v(xdut.out)"})
    for label, difference in (("above", OVERDRIVE), ("below", -OVERDRIVE), ("top", vdd / 2), ("bottom", -vdd / 2)):
        control += point(vdd, difference, {f"cmp_{label}": "v(cmp)", f"idd_{label}": "-i(vvdd)"})
    for label, difference in (("off", 0.0), ("off_above", OVERDRIVE), ("off_below", -OVERDRIVE)):
        control += point(vdd, difference, {f"cmp_{label}": "v(cmp)", f"idd_{label}": "-i(vvdd)"}, cal=False)
    control += [f"alter vcal dc={vdd:g}"] + trip_search(vdd)
    return control


NOMINAL = ("vbias", "v_tail", "v_balance", "out_up", "out_down", "trip", "nand_threshold", "idd_trip",
           *(f"{kind}_{label}" for kind in ("cmp", "idd")
             for label in ("above", "below", "top", "bottom", "off", "off_above", "off_below")))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")

    def one(name):
        corner = kit.CORNERS[name]
        output = ngspice(folder / name, "bench.spice", bench(corner, nominal_control(corner)))
        return name, readings(output, NOMINAL)

    for name in kit.CORNERS:
        (folder / name).mkdir()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(one, kit.CORNERS))


# Sizing step

def test_design_file_is_rebuilt_identically(tmp_path, capsys):
    out = tmp_path / "comparator.toml"
    assert comparator.main(Namespace(tables=str(TABLES), out=str(out))) == 0
    assert out.read_text() == DESIGN.read_text()
    assert DESIGN.read_text().splitlines()[0].startswith("# generated by islora size comparator")
    summary = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in summary[1:]] == list(comparator.TABLE_OF)


def test_design_file_reads_as_the_cell():
    found, predicted = comparator.load(DESIGN)
    assert found.cell == "isl_comparator" and found.ports == ("VDD", "VSS", "INP", "INN", "CAL", "CMP", "IBIAS")
    assert set(predicted) == set(kit.CORNERS)
    text = comparator.subckt(found.devices.values())
    assert text.splitlines()[0] == ".subckt isl_comparator VDD VSS INP INN CAL CMP IBIAS"
    assert all(line.startswith("X") and "sky130_fd_pr__" in line for line in text.splitlines()[1:-1])


def test_tail_is_a_copy_of_the_opamp_bias_diode():
    diode = load_design(OPAMP).devices["m0"]
    assert (diode.kind, diode.pins["g"], diode.pins["d"], diode.pins["s"]) == ("nfet", "IBIAS", "IBIAS", "VSS")
    assert (diode.total_w, diode.l) == comparator.BIAS_DIODE
    tail = load_design(DESIGN).devices["mt"]
    assert (tail.kind, tail.pins["g"], tail.pins["s"]) == ("nfet", "IBIAS", "VSS")
    assert tail.l == diode.l and tail.total_w < diode.total_w


def test_predictions_meet_the_aims():
    for name, values in design()["predicted"].items():
        assert abs(values["trip_mv"]) <= comparator.TRIP_MAX_MV, name
        assert values["offset_sigma_mv"] <= comparator.OFFSET_SIGMA_MAX_MV, name
        assert values["offset_sigma_mv"] == pytest.approx(math.hypot(values["offset_pair_mv"],
                                                                     values["offset_load_mv"]), abs=1e-3)
        assert values["idd_cal_high_ua"] == pytest.approx(comparator.TAIL_CURRENT * 1e6, rel=0.02)
        # The trip point is the output's distance to the NAND's threshold over the gain, to first order
        linear = (values["nand_threshold_v"] - values["v_balance_v"]) / values["gain"] * 1e3
        assert values["trip_mv"] == pytest.approx(linear, rel=0.3), name


def test_pair_offset_by_hand():
    # At gm/ID near the weak-inversion limit the pair's term is the threshold term, sqrt(2) A_VT / sqrt(W L)
    mismatch = comparator.load_tables(TABLES)[1]["tt"]
    by_hand = math.sqrt(2) * mismatch.a_vt_mv_um("nfet") / math.sqrt(comparator.PAIR[0] * comparator.PAIR[1])
    assert design()["predicted"]["tt"]["offset_pair_mv"] == pytest.approx(by_hand, rel=0.05)


def garble(text, case):
    if case == "not toml":
        return text.replace("[predicted.tt]", "[predicted.tt", 1)
    if case == "other cell":
        return text.replace('cell = "isl_comparator"', 'cell = "isl_opamp"', 1)
    if case == "no corner":
        return text.replace("[predicted.ff_cold]", "[elsewhere.ff_cold]", 1)
    if case == "no device":
        return text.replace("[device.mu]", "[device.pull_up]", 1)
    return re.sub(r"(?m)^trip_mv = .*$", 'trip_mv = "small"', text, count=1)


@pytest.mark.parametrize("case, message", [
    ("missing", "is missing"),
    ("not toml", "not valid TOML"),
    ("other cell", "is not the isl_comparator design file"),
    ("no corner", "[predicted] at exactly"),
    ("no device", "must hold exactly the devices"),
    ("not a number", "[predicted.tt] has no number for trip_mv"),
])
def test_bad_design_file_fails_clearly(tmp_path, case, message):
    path = tmp_path / "comparator.toml"
    if case != "missing":
        text = garble(DESIGN.read_text(), case)
        assert text != DESIGN.read_text()
        path.write_text(text)
    with pytest.raises(DesignError, match=re.escape(message)):
        comparator.load(path)


def test_missing_tables_fail_clearly(tmp_path, capsys):
    assert comparator.main(Namespace(tables=str(tmp_path), out=str(tmp_path / "comparator.toml"))) == 1
    assert capsys.readouterr().out.startswith("islora size comparator: there is no tt table")
    assert not (tmp_path / "comparator.toml").exists()


def test_unknown_kit_fails_clearly():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit("nokit")


# Aims

def predicted(corner, trip_mv=0.0, sigma_mv=1.0):
    return Prediction(corner, 0.6, 1e-6, 0.3, 0.6, 150.0, 0.6, trip_mv * 1e-3, sigma_mv * 1e-3, 0.0, 1e-12)


@pytest.mark.parametrize("trip_mv", [1.001, -1.001])
def test_trip_just_past_its_aim_fails(trip_mv):
    with pytest.raises(ComparatorError, match=re.escape(f"trip point is {trip_mv:+.3f} mV at ss_hot")):
        comparator.check([predicted("tt", 0.999), predicted("ss_hot", trip_mv)])
    comparator.check([predicted("tt", 0.999), predicted("ss_hot", -0.999)])


def test_offset_just_past_its_aim_fails():
    with pytest.raises(ComparatorError, match="offset sigma is 3.001 mV at ff_cold"):
        comparator.check([predicted("ff_cold", sigma_mv=3.001), predicted("tt", sigma_mv=2.999)])
    comparator.check([predicted("ff_cold", sigma_mv=3.0), predicted("tt", sigma_mv=2.999)])


@pytest.mark.parametrize("order", [1, -1])
def test_check_names_the_worst_corner_in_either_order(order):
    trips = [predicted("tt", 1.2), predicted("ss_hot", -1.5)][::order]
    with pytest.raises(ComparatorError, match="-1.500 mV at ss_hot"):
        comparator.check(trips)
    sigmas = [predicted("tt", sigma_mv=3.2), predicted("ff_cold", sigma_mv=3.6)][::order]
    with pytest.raises(ComparatorError, match="3.600 mV at ff_cold"):
        comparator.check(sigmas)


def test_check_needs_predictions():
    with pytest.raises(ComparatorError, match="no predictions"):
        comparator.check([])


# Reading ngspice's output

def test_readings_of_print_and_meas_lines():
    output = "v(cmp) = 1.79e+00\ntrip                =  4.98e-04\nnoise\n"
    assert readings(output, ("v(cmp)", "trip")) == {"v(cmp)": 1.79, "trip": 4.98e-4}


@pytest.mark.parametrize("output, message", [
    ("v(cmp) = 1.79\n meas dc trip when v(cmp)=0.9 cross=1 failed!\n", "gave no trip"),
    ("v(cmp) = 1.79\ntrip = nan\n", "trip = 'nan', not a number"),
    ("v(cmp) = 1.79\ntrip = 4.98e-04x\n", "not a number"),
    ("v(cmp) = 1.79\ntrip = 1e-4\ntrip = 2e-4\n", "printed trip 2 times"),
    ("", "gave no v(cmp), trip"),
])
def test_readings_of_a_broken_run_fail_clearly(output, message):
    with pytest.raises(ComparatorError, match=re.escape(message)):
        readings(output, ("v(cmp)", "trip"))


# ngspice at the locked corners

@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_decision_at_five_millivolts(nominal, name):
    values, vdd = nominal[name], kit.CORNERS[name].vdd
    assert values["cmp_above"] > 0.9 * vdd
    assert values["cmp_below"] < 0.1 * vdd


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_decision_with_inp_on_either_rail(nominal, name):
    # Before the trim VOUT can sit on either rail, and the amplifier's output must not fold back there
    values, vdd = nominal[name], kit.CORNERS[name].vdd
    assert values["cmp_top"] > 0.9 * vdd
    assert values["cmp_bottom"] < 0.1 * vdd


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_cal_low_draws_nothing_and_holds_cmp_low(nominal, name):
    values, vdd = nominal[name], kit.CORNERS[name].vdd
    print(f"{name}: CAL low " + ", ".join(f"{values[f'idd_{label}'] * 1e12:.2f} pA" for label in
                                         ("off", "off_above", "off_below")))
    for label in ("off", "off_above", "off_below"):
        assert abs(values[f"idd_{label}"]) < CAL_LOW_MAX, label
        assert values[f"cmp_{label}"] < 0.1 * vdd, label


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_supply_current_with_cal_high(nominal, name):
    values = nominal[name]
    expected = design()["predicted"][name]["idd_cal_high_ua"] * 1e-6
    print(f"{name}: idd {values['idd_above'] * 1e6:.3f} uA with INP above, {values['idd_below'] * 1e6:.3f} uA "
          f"below, {-values['idd_trip'] * 1e6:.3f} uA at the trip point")
    for label in ("above", "below"):
        assert values[f"idd_{label}"] == pytest.approx(expected, rel=RELATIVE["idd_cal_high_ua"]), label


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_operating_point_against_the_tables(nominal, name):
    values, expected = nominal[name], design()["predicted"][name]
    measured = {"vbias_v": values["vbias"], "v_tail_v": values["v_tail"], "v_balance_v": values["v_balance"],
                "nand_threshold_v": values["nand_threshold"],
                "gain": (values["out_up"] - values["out_down"]) / 2e-4}
    print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in measured.items()))
    for key, value in measured.items():
        assert value == pytest.approx(expected[key], rel=RELATIVE[key]), key


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_trip_point_against_the_tables(nominal, name):
    trip_mv = nominal[name]["trip"] * 1e3
    print(f"{name}: trip {trip_mv:+.3f} mV")
    assert abs(trip_mv) <= comparator.TRIP_MAX_MV
    assert trip_mv == pytest.approx(design()["predicted"][name]["trip_mv"], abs=TRIP_TOLERANCE_MV)


def test_cal_low_leakage_against_the_tables(tmp_path):
    # ss_hot leaks most. ngspice's gmin of 1 pS across every junction would add about 10 pA, so it is
    # lowered here to leave the devices' own leakage.
    corner = kit.CORNERS["ss_hot"]
    control = point(corner.vdd, 0.0, {"idd_off": "-i(vvdd)"}, cal=False)
    output = ngspice(tmp_path, "leakage.spice", bench(corner, control, options=[".option gmin=1e-15"]))
    measured = readings(output, ("idd_off",))["idd_off"]
    print(f"ss_hot: CAL low {measured * 1e12:.3f} pA with gmin at 1 fS")
    expected = design()["predicted"]["ss_hot"]["idd_cal_low_pa"] * 1e-12
    assert measured == pytest.approx(expected, rel=LEAKAGE_TOLERANCE)


def test_decision_settles_within_a_search_step(tmp_path):
    # CAL rises at 1 us with INP 5 mV below INN, INP crosses to 5 mV above at 200 us and back at 400 us.
    # The amplifier's output starts from VDD, so CMP reads high for a moment after CAL rises.
    corner = kit.CORNERS["ss_hot"]
    half = corner.vdd / 2
    changes = {"cal_settle": 1.05e-6, "rise_delay": 200.05e-6, "fall_delay": 400.05e-6}
    control = ["tran 0.1u 600u 0 0.5u",
               f"meas tran cal_settle when v(cmp)={half:g} fall=1",
               f"meas tran rise_delay when v(cmp)={half:g} rise=last",
               f"meas tran fall_delay when v(cmp)={half:g} fall=last"]
    for label, at in (("before", 150e-6), ("above", 350e-6), ("after", 550e-6)):
        control.append(f"meas tran cmp_{label} find v(cmp) at={at:g}")
    text = bench(corner, control, cal=f"pwl(0 0 1u 0 1.1u {corner.vdd:g})",
                 difference="pwl(0 -5m 200u -5m 200.1u 5m 400u 5m 400.1u -5m)")
    values = readings(ngspice(tmp_path, "settle.spice", text), (*changes, "cmp_before", "cmp_above", "cmp_after"))
    print(", ".join(f"{label} {(values[label] - at) * 1e6:.3f} us" for label, at in changes.items()))
    for label, at in changes.items():
        assert 0 < values[label] - at < SETTLE_MAX, label
    assert values["cmp_before"] < 0.1 * corner.vdd and values["cmp_after"] < 0.1 * corner.vdd
    assert values["cmp_above"] > 0.9 * corner.vdd


# Offset over mismatch samples

@pytest.fixture(scope="module")
def monte_carlo(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator_mc")
    corner = kit.CORNERS["tt"]

    def one(seed):
        (folder / f"seed{seed}").mkdir()
        output = ngspice(folder / f"seed{seed}", "bench.spice", bench(corner, trip_search(corner.vdd, 6e-3), seed))
        return readings(output, ("trip",))["trip"]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, SEEDS))


def test_offset_sigma_against_monte_carlo(monte_carlo):
    assert len(monte_carlo) == len(SEEDS)
    assert len(set(monte_carlo)) == len(monte_carlo), "two seeds drew the same comparator"
    measured = statistics.stdev(monte_carlo) * 1e3
    print(f"tt, {len(monte_carlo)} seeds: trip mean {statistics.mean(monte_carlo) * 1e3:+.3f} mV, "
          f"sigma {measured:.3f} mV, from {min(monte_carlo) * 1e3:+.3f} to {max(monte_carlo) * 1e3:+.3f} mV")
    assert measured == pytest.approx(design()["predicted"]["tt"]["offset_sigma_mv"], rel=OFFSET_TOLERANCE)
