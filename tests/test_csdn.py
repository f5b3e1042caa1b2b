import math
import re
import statistics
import tomllib
from argparse import Namespace
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from islora import kit
from islora.design import load as load_design, spice_line
from islora.devices.lookup import TableError
from islora.devices.mismatch import LEGACY_FOLDERS, header as trimmed_header
from islora.devices.passives import high_po
from islora.sizing import csdn
from islora.sizing.ladder import ngspice
from islora.sizing.passives import as_ngspice

DESIGN = csdn.ROOT / "design/csdn.toml"
TABLES = csdn.ROOT / "build/tables"

SEEDS = range(1, 31)
# At most this many ngspice processes run at once
JOBS = 2
GAIN_FREQUENCY = 1e3
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
PFET_LVT = "msky130_fd_pr__pfet_01v8_lvt"
LOW_THRESHOLD = ("mea1", "mea2", "mf")

# Every figure against ngspice within a quarter, which a factor of 2 or a swapped sign misses by far. The rooms
# are differences of a few hundred mV, so they are compared in mV instead.
RELATIVE = 0.25
ROOM_TOLERANCE_V = 0.05
SUPPLY_RELATIVE = 0.1
# With the simulated figures of the low-threshold devices put in, the nodal model itself must land closer
MODEL_RELATIVE = 0.15
# A node further than this outside the rails marks a solution that no circuit can reach
RAIL_MARGIN_V = 0.5
MINIMUM_SAMPLES = 25

LVT_MISS = ("islora:miss:csdn_lvt_tables: the pair and the follower are pfet_01v8_lvt, for which `islora tables` "
            "has no tables, and the pfet_01v8 stand-in reads their gm 10 to 25 % high and their gds four to six "
            "times low, which puts the predicted pole at about 1.5 times the simulated one and the lag at "
            "f_int(4095) at about half, at every corner")

TRIODE_MISS = ("islora:miss:csdn_triode_margin: at VIN = VCM + 0.6 V at ss_hot_fastrc the N copy is in deep triode "
               "with about 45 mV across it, the difference of two node voltages near 0.5 V, and the prediction's "
               "errors of about 20 mV in vcasn and in the copy's source (the 3.5 uA mirror's two widths sit in "
               "different nfet_01v8 model bins) put its VDS less vdsat 65 mV off the simulated figure")


def design():
    return tomllib.loads(DESIGN.read_text())


# benches

def header(corner, mismatch=False):
    """The kit's model section of a corner with its own passives and without the legacy discrete models."""
    found = kit.kit()
    if corner.passives == "typ":
        return trimmed_header(found, corner, mismatch)
    lines = []
    folder = f"{found.models.parent}/"
    for line in found.header(corner, mismatch).splitlines():
        if line.startswith(".include ") and line.split()[1].removeprefix(folder).startswith(LEGACY_FOLDERS):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def core_lines(static=False):
    """The core as drawn, flat, with each unit's OUT switches on a net of their own so its current can be read.

    static leaves out the units' switch drivers and the switches that are off, and ties the OUT switches' gates to
    the cascode lines as their drivers do. That is the same circuit at DC, and it loads in a third of the time.
    """
    lines = []
    for device in load_design(DESIGN).devices.values():
        match = re.fullmatch(r"ms([np])o(\d+)", device.name)
        if match:
            pins = {**device.pins, "d": f"zo{match[2]}"}
            if static:
                pins["g"] = "vcasn" if match[1] == "n" else "vcasp"
            device = type(device)(device.name, device.kind, pins, device.w, device.l, device.nf, device.m)
        elif static and re.fullmatch(r"md[np][old]\d+_[np]|ms[np][ld]\d+", device.name):
            continue
        lines.append(spice_line(device))
    return lines


def bench(corner, control, seed=None, static=False):
    """The CS/DN core alone: every unit switched to OUT and held at VCM by its own source, R from VIN to X with an
    ammeter at X, the trim at its centre code and IBIAS from an nfet_01v8 4.35/2 um diode fed 2 uA."""
    vdd = corner.vdd
    w, l, segments = csdn.read_passives().r
    lines = [f"* isl_csdn core, {corner.name}" + ("" if seed is None else f", seed {seed}"),
             header(corner, seed is not None).rstrip()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [".option reltol=1e-5", *core_lines(static), "vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vvcm VCM 0 {vdd/2}",
              "vdump DUMP 0 {vdd/2}", "vladin ladin 0 {vdd/2}", "iibias 0 IBIAS 2u",
              "xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=2",
              "vin vin 0 dc {vdd/2} ac 1", "vr rx X 0"]
    ends = ["vin", *(f"r{index}" for index in range(1, segments)), "rx"]
    lines += [f"xr{index} {ends[index + 1]} {ends[index]} VSS sky130_fd_pr__res_xhigh_po w={w:g} l={l:g}"
              for index in range(segments)]
    for index in range(csdn.UNITS):
        lines += [f"vz{index} zo{index} VCM 0", f"vout{index} out{index} 0 {vdd:g}", f"voutb{index} outb{index} 0 0",
                  f"vlad{index} lad{index} 0 0", f"vladb{index} ladb{index} 0 {vdd:g}",
                  f"vdmp{index} dump{index} 0 0", f"vdmpb{index} dumpb{index} 0 {vdd:g}"]
    lines += [f"vtrim{bit} TRIM{bit} 0 {vdd if bit == csdn.TRIM_BITS - 1 else 0:g}" for bit in range(csdn.TRIM_BITS)]
    lines += ["", ".control", "set numdgt=9", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(output, names):
    """The named figures of an ngspice run, from its 'name = value' lines, each printed exactly once."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\S+)\s*=\s*(\S+)", output):
        found.setdefault(match[1].lower(), []).append(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"the ngspice run printed no {', '.join(missing)}")
    result = {}
    for name in names:
        if len(found[name]) != 1:
            raise AssertionError(f"the ngspice run printed {name} {len(found[name])} times")
        try:
            result[name] = float(found[name][0])
        except ValueError:
            raise AssertionError(f"the ngspice run printed {name} = {found[name][0]!r}, not a number") from None
        if not math.isfinite(result[name]):
            raise AssertionError(f"the ngspice run printed {name} = {found[name][0]}")
    return result


def device_prints(names):
    """ngspice print lines and reading names of the operating figures of the named core devices."""
    kinds = {"nfet": NFET, "pfet": PFET, "pfet_lvt": PFET_LVT}
    devices = load_design(DESIGN).devices
    lines, keys = [], {}
    for name in names:
        for quantity in ("id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "vdsat"):
            key = f"{name}_{quantity}"
            lines += [f"let {key} = @m.x{name}.{kinds[devices[name].kind]}[{quantity}]", f"print {key}"]
            keys[key] = (name, quantity)
    return lines, keys


def simulated_figures(values, names):
    """csdn.Figures of the named devices from their ngspice operating figures, capacitances as magnitudes."""
    result = {}
    for name in names:
        get = {quantity: values[f"{name}_{quantity}"] for quantity in ("id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb",
                                                                         "vdsat")}
        result[name] = csdn.Figures(abs(get["id"]), get["gm"], get["gds"], get["gmbs"], abs(get["cgs"]),
                                    abs(get["cgd"]), abs(get["cgb"]), get["gm"] / abs(get["id"]), abs(get["vdsat"]))
    return result


# nominal runs

PEAK_POINTS = ("sn0", "dn0", "sp0", "dp0")


def peak_control(corner, vin):
    vcm = corner.vdd / 2
    label = "high" if vin > vcm else "low"
    lines = [f"alter vin dc={vin:g}", "op"]
    for node in PEAK_POINTS:
        lines += [f"let {node}_{label} = v({node})", f"print {node}_{label}"]
    for name, model in (("mn0", NFET), ("msno0", NFET), ("mp0", PFET), ("mspo0", PFET)):
        lines += [f"let {name}_vdsat_{label} = abs(@m.x{name}.{model}[vdsat])", f"print {name}_vdsat_{label}"]
    lines += [f"let n_copy_{label} = @m.xmn0.{NFET}[id]", f"print n_copy_{label}"]
    return lines


def fast_control(corner, fint):
    prints, keys = device_prints(LOW_THRESHOLD)
    vcm = corner.vdd / 2
    lines = ["op", *prints, "ac dec 40 10 1e9", "let gain = -i(vz0) / i(vr)", "let magnitude = abs(gain)",
             "let phase = 180 / pi * cphase(gain)", "meas ac low find magnitude at=100",
             "meas ac low_phase find phase at=100", "let limit = low / sqrt(2)",
             "meas ac pole when magnitude=limit fall=last", f"meas ac lag_phase find phase at={fint:g}",
             "let lag = low_phase - lag_phase", "print lag", "destroy all"]
    lines += peak_control(corner, vcm + csdn.INPUT_PEAK) + peak_control(corner, vcm - csdn.INPUT_PEAK)
    names = ["low", "pole", "lag", *keys]
    for label in ("high", "low"):
        names += [f"{node}_{label}" for node in PEAK_POINTS]
        names += [f"{name}_vdsat_{label}" for name in ("mn0", "msno0", "mp0", "mspo0")] + [f"n_copy_{label}"]
    return lines, names


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """ss_hot_fastrc: the current gain in AC and the input's peaks in DC; tt: the supply current."""
    folder = tmp_path_factory.mktemp("csdn")
    fast = kit.CORNERS["ss_hot_fastrc"]
    fint = csdn.read_passives().fint_4095["ss_hot_fastrc"]
    control, names = fast_control(fast, fint)
    runs = {"ss_hot_fastrc": (bench(fast, control), names),
            "tt": (bench(kit.CORNERS["tt"], ["op", "let idd = -i(vvdd)", "print idd"]), ["idd"])}

    def one(name):
        text, wanted = runs[name]
        return name, readings(ngspice(folder / name, "bench.spice", text), wanted)

    for name in runs:
        (folder / name).mkdir()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(one, runs))


def ngspice_prediction(name, **options):
    """The prediction with the resistors as ngspice simulates them from the kit's combined library."""
    tables, mismatch, inputs = csdn.load_inputs(TABLES)
    return csdn.predict(csdn.Sizes(), name, tables, mismatch, inputs, resistance=as_ngspice, **options)


@pytest.fixture(scope="module")
def fast_prediction():
    return ngspice_prediction("ss_hot_fastrc")


# mismatch samples

def sample_control():
    lines = ["op", "let x_offset = v(X) - v(VCM)", "print x_offset", "let into_x = i(vr)", "print into_x"]
    names = ["x_offset", "into_x"]
    for net in sorted(csdn.signal_nets(csdn.Sizes())):
        lines += [f"let node_{net} = v({net})", f"print node_{net}"]
        names.append(f"node_{net}".lower())
    for index in range(csdn.UNITS):
        lines += [f"let unit{index} = i(vz{index})", f"print unit{index}"]
        names.append(f"unit{index}")
    lines.append(f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}")
    for index in range(csdn.UNITS):
        lines += [f"let gain{index} = -real(i(vz{index}) / i(vr))", f"print gain{index}"]
        names.append(f"gain{index}")
    return lines, names


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    folder = tmp_path_factory.mktemp("csdn_samples")
    corner = kit.CORNERS["tt"]
    control, names = sample_control()

    def one(seed):
        place = folder / f"seed{seed}"
        place.mkdir()
        return readings(ngspice(place, "bench.spice", bench(corner, control, seed, static=True)), names)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, SEEDS))


def off_rails(sample, vdd):
    """Signal nets outside the rails by more than a forward junction allows, as name to voltage."""
    return {name.removeprefix("node_"): value for name, value in sample.items()
            if name.startswith("node_") and not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V}


@pytest.fixture(scope="module")
def physical(samples):
    """The samples whose solution is physical. Each one that is not fails the test below by name."""
    vdd = kit.CORNERS["tt"].vdd
    kept = [sample for sample in samples if not off_rails(sample, vdd)]
    if len(kept) < MINIMUM_SAMPLES:
        pytest.fail(f"only {len(kept)} of {len(samples)} samples settle on a physical solution")
    return kept


def measured_offsets(samples, rf):
    """Sigma of the untrimmed terms at VOUT from samples of the sixteen unit currents, X - Y and the current into X.

    Every unit copies the X stage and the current into X alike, so the spread inside one sample is the units' own,
    and the sum over the units less the copies of the current into X holds the common term and the units' own
    together, whose variances add.
    """
    if len(samples) < 3:
        raise ValueError(f"the offsets need at least 3 samples, not {len(samples)}")
    units = np.array([[sample[f"unit{index}"] for index in range(csdn.UNITS)] for sample in samples])
    into_x = np.array([sample["into_x"] for sample in samples])
    own = math.sqrt(np.mean(np.var(units, axis=1, ddof=1)))
    rest = np.var(units.sum(axis=1) + csdn.UNITS * into_x, ddof=1) - csdn.UNITS * own ** 2
    if rest <= 0:
        raise ValueError("the units' own spread explains the whole sum, so the common term can't be separated")
    x_offset = np.array([sample["x_offset"] for sample in samples])
    return {"offset_units_mv": 1e3 * rf * math.sqrt(csdn.UNITS) * own,
            "offset_common_mv": 1e3 * rf * math.sqrt(rest),
            "offset_x_to_y_mv": 1e3 * rf * csdn.UNITS * float(np.std(into_x, ddof=1)),
            "x_to_y_mv": 1e3 * float(np.std(x_offset, ddof=1))}


def measured_gain_sigma(samples):
    gains = [sample[f"gain{index}"] for sample in samples for index in range(csdn.UNITS)]
    return 100 * statistics.stdev(gains) / statistics.fmean(gains)


# the design file

def test_design_file_is_rebuilt_identically(tmp_path, capsys):
    out = tmp_path / "csdn.toml"
    assert csdn.main(Namespace(tables=str(TABLES), out=str(out))) == 0
    assert out.read_text() == DESIGN.read_text()
    assert DESIGN.read_text().splitlines()[0].startswith("# generated by islora size csdn")
    summary = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in summary[1:]] == list(kit.CORNERS)


def test_design_file_holds_every_figure_at_every_corner():
    predicted = design()["predicted"]
    assert list(predicted) == list(kit.CORNERS)
    names = list(predicted["tt"])
    for name in ("pole_mhz", "lag_deg", "unit_gain_sigma_pct", "offset_common_mv", "offset_units_mv",
                 "offset_x_to_y_mv", "offset_opamp_mv", "offset_total_mv", "trim_range_sigma", "room_n_high_v",
                 "room_n_low_v", "room_p_high_v", "room_p_low_v", "unit_current_least_ua", "supply_ua"):
        assert name in names
    assert all(list(values) == names for values in predicted.values())


def test_derived_figures_by_hand():
    data = design()
    target = data["target"]
    inputs = csdn.read_passives()
    for name, values in data["predicted"].items():
        rf = csdn.chain(inputs.rf, kit.CORNERS[name], csdn.passives.xhigh_po)
        # the design file holds four decimals
        assert values["noise_gain"] == pytest.approx(1 + rf / (3 * inputs.r_lad[name]), abs=1e-4)
        assert values["offset_opamp_mv"] == pytest.approx(1.9 * values["noise_gain"], abs=2e-4)
        terms = [values[f"offset_{term}_mv"] for term in ("common", "units", "x_to_y", "opamp")]
        assert values["offset_total_mv"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)), abs=2e-4)
        trim_range = target["trim_range_lsb"] * target["trim_lsb_na"] * 1e-9 * csdn.UNITS * rf * 1e3
        assert values["trim_range_sigma"] == pytest.approx(trim_range / values["offset_common_mv"], rel=1e-3)
        # the X-to-Y term is the DC gain 16 RF / R of X - Y
        assert values["offset_x_to_y_mv"] == pytest.approx(64 * values["x_to_y_mv"], rel=0.01)
        peak = csdn.INPUT_PEAK / values["r_input_ohm"] * 1e6
        assert values["unit_current_most_ua"] - values["unit_current_least_ua"] == pytest.approx(2 * peak, abs=2e-4)


@pytest.mark.parametrize("name, value, figure", [("rd", 25e3, "damping_ohm"), ("rz", 80e3, "compensation_ohm"),
                                                 ("rxn", 0.3 / 3.5e-6, "degeneration_ohm")])
def test_resistors_with_a_figure_are_res_high_po_at_their_values(name, value, figure):
    data = design()
    device = data["device"][name]
    assert device["kind"] == "res_high_po" and device["w"] == csdn.Sizes().resistor_w
    assert high_po(device["w"], device["l"]) == pytest.approx(value, rel=1e-3)
    for corner_name, corner in kit.CORNERS.items():
        drawn = high_po(device["w"], device["l"], corner.passives, corner.temp, corner.process)
        assert data["predicted"][corner_name][figure] == pytest.approx(drawn, abs=1e-3)


def test_every_resistor_of_the_core_is_res_high_po_at_its_drop():
    # the source resistors drop 0.3 V at I_B, and the cascode lines' 0.68 and 0.5 V at the 2 uA of one IBIAS unit
    sizes = csdn.Sizes()
    drops = {"rref": 0.3 / 3.5e-6, "rxn": 0.3 / 3.5e-6, "rxp": 0.3 / 3.5e-6, "rcn": 0.68 / 2e-6, "rcp": 0.5 / 2e-6,
             **{f"r{side}{unit}": 0.3 / 3.5e-6 for side in "np" for unit in range(csdn.UNITS)}}
    resistors = {device.name: device for device in csdn.core_devices(sizes) if device.kind.startswith("res_")}
    assert set(resistors) == set(drops) | {"rd", "rz"}
    for name, value in drops.items():
        device = resistors[name]
        assert device.kind == "res_high_po" and device.w == sizes.resistor_w, name
        assert high_po(device.w, device.l) == pytest.approx(value, rel=1e-3), name


def test_resistor_mismatch_by_hand():
    # one 0.35 um res_high_po: body 0.0206 / sqrt(W L), head 0.063 / sqrt(W) on 345.8312 ohm um over its width
    device = next(device for device in csdn.core_devices() if device.name == "rxn")
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    head = 345.8312 / (weff + 0.1558)
    body = 325 * (device.l + 0.247) / weff * (1 - 3 * 0.514e-3 + 9 * 0.122e-5)
    expected = math.hypot(body * 0.0206 / math.sqrt(0.35 * device.l), head * 0.063 / math.sqrt(0.35)) / (body + head)
    assert csdn.resistor_sigma(device, kit.CORNERS["tt"]) == pytest.approx(expected, rel=1e-9)
    assert 0.0036 < expected < 0.0041


def test_current_sigma_by_hand():
    mismatch = csdn.Mismatch.load(TABLES, "tt")
    devices = {device.name: device for device in csdn.core_devices()}
    a_vt, a_beta = mismatch.a_vt_mv_um("pfet"), mismatch.a_beta_pct_um("pfet")
    lvt = devices["mea1"]
    expected = math.hypot(0.1 * 10 * a_vt * 10.89 / 5.856, a_beta) / math.sqrt(lvt.w * lvt.l)
    assert csdn.current_sigma(mismatch, lvt, 10.0) == pytest.approx(expected, rel=1e-9)

    # a small nfet takes the kit's size factor over that of the smallest sampled size, 10/1 um
    copy = devices["mn0"]
    factor = ((0.064 + 0.992) * (0.245 / 4 + 0.965) * (0.056 / 4 + 0.999)
              / ((0.064 + 0.992) * (0.245 / 10 + 0.965) * (0.056 / 10 + 0.999)))
    expected = math.hypot(0.1 * 15 * mismatch.a_vt_mv_um("nfet") * factor, mismatch.a_beta_pct_um("nfet")) / 2
    assert csdn.current_sigma(mismatch, copy, 15.0) == pytest.approx(expected, rel=1e-9)

    # ngspice draws one offset for an instance with m on it
    cells = devices["mdacn"]
    assert cells.m == 32
    apart, together = (csdn.current_sigma(mismatch, cells, 25.0, cells_apart) for cells_apart in (True, False))
    assert together == pytest.approx(apart * math.sqrt(32), rel=1e-9)


# checks

def passing():
    return {"tt": {"pole_mhz": 20.0, "unit_gain_sigma_pct": 0.7, "unit_current_least_ua": 1.0},
            "ss_hot_fastrc": {"pole_mhz": 14.0, "unit_gain_sigma_pct": 0.6, "unit_current_least_ua": 0.3}}


def test_check_passes_inside_the_aims():
    csdn.check(passing())
    edge = passing()
    edge["ss_hot_fastrc"].update(pole_mhz=13.0, unit_gain_sigma_pct=1.0, unit_current_least_ua=1e-4)
    csdn.check(edge)


@pytest.mark.parametrize("figure, value, message", [
    ("pole_mhz", 12.99, "the pole is 12.99 MHz at ss_hot_fastrc"),
    ("unit_gain_sigma_pct", 1.001, "the unit gain sigma is 1.001 % at ss_hot_fastrc"),
    ("unit_current_least_ua", 0.0, "the least unit current is 0.000 uA at ss_hot_fastrc"),
])
def test_check_fails_just_past_each_aim(figure, value, message):
    predictions = passing()
    predictions["ss_hot_fastrc"][figure] = value
    with pytest.raises(csdn.CsdnError, match=re.escape(message)):
        csdn.check(predictions)


def test_check_holds_the_pole_at_ss_hot_fastrc_only():
    predictions = passing()
    predictions["tt"]["pole_mhz"] = 5.0
    csdn.check(predictions)
    del predictions["ss_hot_fastrc"]
    with pytest.raises(csdn.CsdnError, match="no prediction at ss_hot_fastrc"):
        csdn.check(predictions)


@pytest.mark.parametrize("figure, worse, better", [
    ("unit_gain_sigma_pct", 1.3, 1.2),
    ("unit_current_least_ua", -0.2, -0.1),
])
def test_check_names_the_worst_corner_in_either_order(figure, worse, better):
    for first, second in ((worse, better), (better, worse)):
        predictions = passing()
        predictions["tt"][figure], predictions["ss_hot_fastrc"][figure] = first, second
        corner = "tt" if first == worse else "ss_hot_fastrc"
        with pytest.raises(csdn.CsdnError, match=re.escape(f"at {corner}")):
            csdn.check(predictions)


def test_check_fails_without_predictions():
    with pytest.raises(csdn.CsdnError, match="no predictions"):
        csdn.check({})


# missing and garbled inputs

def table_folder(tmp_path, broken=None, garbled=False):
    """A copy of the tables with one file removed or garbled."""
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.glob("*.npz"):
        if path.name == broken:
            if garbled:
                (folder / path.name).write_bytes(b"not a table")
            continue
        (folder / path.name).symlink_to(path)
    return folder


@pytest.mark.parametrize("broken, garbled, message", [
    ("ss.npz", False, "there is no ss table"),
    ("tt.npz", True, "is not a readable table file"),
    ("mismatch_tt.npz", False, "there is no tt mismatch table"),
    ("mismatch_ss.npz", True, "is not a readable mismatch table"),
])
def test_missing_or_garbled_table_fails_clearly(tmp_path, capsys, broken, garbled, message):
    folder = table_folder(tmp_path, broken, garbled)
    with pytest.raises(TableError, match=re.escape(message)):
        csdn.load_inputs(folder)
    assert csdn.main(Namespace(tables=str(folder), out=str(tmp_path / "csdn.toml"))) == 1
    assert message in capsys.readouterr().out
    assert not (tmp_path / "csdn.toml").exists()


@pytest.mark.parametrize("case, message", [
    ("missing", "is missing; run `islora size passives` first"),
    ("not toml", "is not valid TOML"),
    ("no corner", "lacks the drawn R and RF or f_int(4095) at every corner"),
    ("no segments", "lacks the drawn R and RF"),
])
def test_bad_passives_file_fails_clearly(tmp_path, case, message):
    path = tmp_path / "passives.toml"
    text = csdn.PASSIVES.read_text()
    garbled = {"not toml": text.replace("[target]", "[target", 1),
               "no corner": text.replace("[predicted.ff_cold]", "[elsewhere.ff_cold]", 1),
               "no segments": text.replace("segments = 2", "", 1)}
    if case != "missing":
        assert garbled[case] != text
        path.write_text(garbled[case])
    with pytest.raises(csdn.CsdnError, match=re.escape(message)):
        csdn.read_passives(path, csdn.LADDER)


def test_bad_ladder_file_fails_clearly(tmp_path):
    with pytest.raises(csdn.CsdnError, match="is missing"):
        csdn.read_passives(csdn.PASSIVES, tmp_path / "ladder.toml")
    path = tmp_path / "ladder.toml"
    path.write_text(csdn.LADDER.read_text().replace("r_lad_ohm", "r_ohm"))
    with pytest.raises(csdn.CsdnError, match="lacks r_lad_ohm"):
        csdn.read_passives(csdn.PASSIVES, path)


def test_readings_fail_on_a_missing_repeated_or_garbled_figure():
    assert readings("pole = 1.5e7\nlag = 0.3\n", ["pole", "lag"]) == {"pole": 1.5e7, "lag": 0.3}
    for output, message in (("pole = 1.5e7\n", "printed no lag"), ("pole = 1\npole = 2\nlag = 0\n", "2 times"),
                            ("pole = nan\nlag = 0\n", "pole = nan"), ("pole = high\nlag = 0\n", "not a number")):
        with pytest.raises(AssertionError, match=re.escape(message)):
            readings(output, ["pole", "lag"])


def test_off_rails_just_past_the_margin_on_either_side():
    sample = {"node_a": -0.501, "node_b": 1.8 + 0.501, "node_c": -0.5, "node_d": 2.3, "x_offset": -5.0}
    assert off_rails(sample, 1.8) == {"a": -0.501, "b": 2.301}


def test_measured_offsets_by_hand():
    # two units' own currents of +-1 nA, a common 10 nA that flips sign, and no current into X
    samples = []
    for sign in (1, -1, 1, -1):
        sample = {"into_x": 0.0, "x_offset": 0.0}
        sample.update({f"unit{index}": sign * 10e-9 + (1e-9 if index % 2 else -1e-9) for index in range(csdn.UNITS)})
        samples.append(sample)
    terms = measured_offsets(samples, 1e6)
    own = math.sqrt(16 / 15) * 1e-9
    assert terms["offset_units_mv"] == pytest.approx(1e3 * 1e6 * 4 * own, rel=1e-9)
    common = math.sqrt(np.var([160e-9, -160e-9] * 2, ddof=1) - 16 * own ** 2)
    assert terms["offset_common_mv"] == pytest.approx(1e3 * 1e6 * common, rel=1e-9)
    with pytest.raises(ValueError, match="at least 3 samples"):
        measured_offsets(samples[:2], 1e6)


# predictions against ngspice

@pytest.mark.xfail(reason=LVT_MISS, strict=True)
def test_pole_at_ss_hot_fastrc_against_ngspice(nominal, fast_prediction):
    assert fast_prediction["pole_mhz"] == pytest.approx(nominal["ss_hot_fastrc"]["pole"] / 1e6, rel=RELATIVE)


@pytest.mark.xfail(reason=LVT_MISS, strict=True)
def test_lag_at_ss_hot_fastrc_against_ngspice(nominal, fast_prediction):
    assert fast_prediction["lag_deg"] == pytest.approx(nominal["ss_hot_fastrc"]["lag"], rel=RELATIVE)


def test_nodal_model_with_simulated_low_threshold_devices(nominal):
    # the same model as the prediction, with only the pfet_01v8_lvt devices' figures taken from ngspice
    values = nominal["ss_hot_fastrc"]
    corner = kit.CORNERS["ss_hot_fastrc"]
    tables, _, inputs = csdn.load_inputs(TABLES)
    sizes = csdn.Sizes()
    core = csdn.Core(sizes, corner, tables["ss_hot_fastrc"], csdn.resistor_values(sizes, corner),
                     csdn.chain(inputs.r, corner, as_ngspice), simulated_figures(values, LOW_THRESHOLD))
    pole, _ = core.pole()
    assert pole == pytest.approx(values["pole"], rel=MODEL_RELATIVE)
    assert core.lag(inputs.fint_4095["ss_hot_fastrc"]) == pytest.approx(values["lag"], rel=RELATIVE)


def test_room_and_least_current_at_ss_hot_fastrc_against_ngspice(nominal, fast_prediction):
    values = nominal["ss_hot_fastrc"]
    vcm = kit.CORNERS["ss_hot_fastrc"].vdd / 2
    for label in ("high", "low"):
        n = vcm - values[f"sn0_{label}"] - values[f"mn0_vdsat_{label}"] - values[f"msno0_vdsat_{label}"]
        p = values[f"sp0_{label}"] - vcm - values[f"mp0_vdsat_{label}"] - values[f"mspo0_vdsat_{label}"]
        assert fast_prediction[f"room_n_{label}_v"] == pytest.approx(n, abs=ROOM_TOLERANCE_V), label
        assert fast_prediction[f"room_p_{label}_v"] == pytest.approx(p, abs=ROOM_TOLERANCE_V), label
    assert fast_prediction["unit_current_least_ua"] == pytest.approx(values["n_copy_low"] * 1e6, rel=RELATIVE)


def test_p_copy_margin_at_ss_hot_fastrc_against_ngspice(nominal, fast_prediction):
    values = nominal["ss_hot_fastrc"]
    copy_p = values["sp0_low"] - values["dp0_low"] - values["mp0_vdsat_low"]
    assert fast_prediction["p_copy_margin_v"] == pytest.approx(copy_p, abs=ROOM_TOLERANCE_V)


@pytest.mark.xfail(reason=TRIODE_MISS, strict=True)
def test_n_copy_margin_at_the_high_peak_against_ngspice(nominal, fast_prediction):
    values = nominal["ss_hot_fastrc"]
    copy_n = values["dn0_high"] - values["sn0_high"] - values["mn0_vdsat_high"]
    assert copy_n < 0 and fast_prediction["n_copy_margin_high_v"] < 0
    assert fast_prediction["n_copy_margin_high_v"] == pytest.approx(copy_n, abs=ROOM_TOLERANCE_V)


def test_supply_current_at_tt_against_ngspice(nominal):
    assert design()["predicted"]["tt"]["supply_ua"] == pytest.approx(nominal["tt"]["idd"] * 1e6, rel=SUPPLY_RELATIVE)


def test_every_sample_settles_on_a_physical_solution(samples):
    vdd = kit.CORNERS["tt"].vdd
    stray = {seed: off_rails(sample, vdd) for seed, sample in zip(SEEDS, samples) if off_rails(sample, vdd)}
    assert not stray, f"samples off the rails: {stray}"


def test_unit_gain_sigma_against_ngspice(physical):
    assert design()["predicted"]["tt"]["unit_gain_sigma_pct"] == pytest.approx(measured_gain_sigma(physical),
                                                                                 rel=RELATIVE)


@pytest.fixture(scope="module")
def offsets_at_tt(physical):
    # ngspice draws one offset for each DAC instance with m on it, so the common term is predicted that way here
    predicted = ngspice_prediction("tt", cells_apart=False)
    return predicted, measured_offsets(physical, csdn.chain(csdn.read_passives().rf, kit.CORNERS["tt"], as_ngspice))


@pytest.mark.parametrize("term", ["offset_common_mv", "offset_units_mv", "offset_x_to_y_mv", "x_to_y_mv"])
def test_untrimmed_offset_terms_at_tt_against_ngspice(offsets_at_tt, term):
    predicted, measured = offsets_at_tt
    assert predicted[term] == pytest.approx(measured[term], rel=RELATIVE)


def test_samples_see_the_input_resistance(physical, offsets_at_tt):
    # X - Y over the current it drives out of X through R is R itself, which checks the ammeter's place and sign
    predicted, _ = offsets_at_tt
    for sample in physical:
        assert -sample["x_offset"] / sample["into_x"] == pytest.approx(predicted["r_input_ohm"], rel=0.01)


# DNL sigma at the MSB carries for both decodings

@pytest.mark.parametrize("carry, switched", [(255, 1), (511, 3), (1023, 7), (2047, 15)])
def test_binary_carry_sigma_by_hand(carry, switched):
    # 1 % per unit: 2.56 LSB per unit, over the units that switch and 255/256 of unit 0
    wanted = 2.56 * math.sqrt(switched + (255 / 256) ** 2)
    assert csdn.carry_dnl_sigma(0.01, carry, "binary") == pytest.approx(wanted, rel=1e-12)
    assert csdn.carry_dnl_sigma(0.01, carry, "pointer") == pytest.approx(0.01, rel=1e-12)


def test_binary_carry_sigma_at_2047_is_four_units_wide():
    # 8 units on, 7 off and unit 0 off the ladder: sigma 256 x 1 % x sqrt(15.99), near 10.2 LSB
    assert csdn.carry_dnl_sigma(0.01, 2047, "binary") == pytest.approx(10.237, abs=1e-3)


@pytest.mark.parametrize("carry, decoding, message", [(256, "binary", "not an MSB carry"),
                                                      (4095, "pointer", "not an MSB carry"),
                                                      (255, "thermometer", "no decoding")])
def test_carry_sigma_refuses_what_is_not_a_carry(carry, decoding, message):
    with pytest.raises(csdn.CsdnError, match=message):
        csdn.carry_dnl_sigma(0.01, carry, decoding)
