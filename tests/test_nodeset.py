import math
import re
import tomllib
from pathlib import Path

import pytest

from islora.measure import integrator, nodeset, post, run, solve, trim
from tests.spice_run import logged

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
VCM = 0.9

# a solved state at tt, code 4095 and trim code 30, by net as wrdata names it
ANALOG = {
    "dump": 0.900012717, "ibias": 0.629937605, "lref": 0.900000016, "vcm": VCM, "vout": 0.836735601,
    "xdut.x": 0.899786, "xdut.vg": 0.90000782, "xdut.r_1": 0.899893,
    **{f"xdut.rf_{step}": 0.8367 + 0.0079 * step for step in range(1, 8)},
    "xdut.xcsdn.bp": 0.626516807, "xdut.xcsdn.eo": 0.66983212, "xdut.xcsdn.ez": 0.66983212,
    "xdut.xcsdn.gn": 1.03648713, "xdut.xcsdn.lad_m0": 0.900006807, "xdut.xcsdn.lad_n3": 0.900005,
    "xdut.xcsdn.lad_t": 0.900001, "xdut.xcsdn.ladin": 0.900081466, "xdut.xcsdn.pref": 0.277582376,
    "xdut.xcsdn.scn": 0.671615636, "xdut.xcsdn.scp": 1.32224957, "xdut.xcsdn.spref": 1.48054253,
    "xdut.xcsdn.sxn": 0.315186433, "xdut.xcsdn.sxp": 1.48471297, "xdut.xcsdn.xd": 0.899786346,
    **{f"xdut.xcsdn.sn{unit}": 0.315186441 for unit in range(16)},
    **{f"xdut.xcsdn.sp{unit}": 1.48471327 for unit in range(16)},
    "xdut.xcsdn.xrn0.t1": 0.000248950726, "xdut.xcsdn.xrn0.t2": 0.31493749, "xdut.xrf3.t2": 0.86,
    "xdut.xopamp.nc": 0.788277795, "xdut.xopamp.o1": 0.61,
    "cmp": 1.2e-8, "xdut.xcmp.out": 1.8, "xdut.xcmp.tail": 0.41,
}
CODED = {
    "xdut.xcsdn.gno0": 0.0, "xdut.xcsdn.gpl15": 1.8,
    "xdut.xcsdn.gnd3": 0.0, "xdut.xcsdn.gpd14": 1.8, "xdut.xcsdn.out0": 0.0, "xdut.xcsdn.outb14": 1.8,
    "xdut.xcsdn.lad1": 1.8, "xdut.xcsdn.ladb14": 0.0, "xdut.xcsdn.lad_d7b": 0.0, "xdut.xcsdn.dec_gb0": 0.0,
    "xdut.xcsdn.dec_out4_p1": 1.8, "xdut.xcsdn.dec_d9b": 0.0, "xdut.xcsdn.dn0": 0.9, "xdut.xcsdn.dp15": 0.9,
    "xdut.xcsdn.trimb5": 1.8, "xdut.xcsdn.dd5": 1.7,
}
DRIVEN = {
    "vdd": VDD, "vss": 0.0, "vin": VCM, "cal": 0.0, "cal_drive": 0.0, "cal_level": 0.0, "events": 0.0,
    "d0": 1.8, "d0_drive": 1.8, "d0_level": 1.0, "d11": 1.8, "d11_drive": 1.8, "d11_level": 1.0,
    "trim0": 0.0, "trim0_drive": 0.0, "trim5": 1.8, "trim5_level": 1.0, "vcm_source": VCM, "dump_source": VCM,
    "lref_source": VCM, "supply_now": VDD, "cmp_now": 0.0, "vdd_now": VDD, "trim_sum": 30.0,
}
BRANCHES = {"vdd#branch": -2.4e-4, "vin#branch": 1e-12, "vd11#branch": 0.0}
STATE = ANALOG | CODED | DRIVEN | BRANCHES


def vectors(names):
    return {f"v({name})" for name in names}


def wrdata(path, state, scale="time", rows=2):
    """An all-vectors wrdata file: its scale first, then every net; earlier rows a tenth of the last."""
    names = list(state)
    lines = [" " + " ".join(f"{name:<20}" for name in [scale, *names])]
    for row in range(rows):
        share = 1.0 if row == rows - 1 else 0.1
        lines.append(" ".join(f"{value * share: .12e}" for value in [1e-6 * (row + 1), *state.values()]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# guarded nets

def passives(path, text):
    path.write_text(text)
    return path


def test_guarded_nets_follow_the_committed_passives():
    devices = tomllib.loads(integrator.PASSIVES.read_text())["device"]
    joints = [f"v(xdut.{name}_{step})" for name in ("r", "rf") for step in range(1, devices[name]["segments"])]
    nets = integrator.guarded()
    assert nets[0] == "v(vout)" and nets[-1] == "v(xdut.xopamp.nc)"
    assert list(nets[1:1 + len(joints)]) == joints
    assert "v(xdut.r_1)" in nets and "v(xdut.rf_7)" in nets and "v(xdut.rf_8)" not in nets
    sources = [net for net in nets if net.startswith("v(xdut.xcsdn.")]
    assert len(sources) == 7 + 2 * integrator.UNITS
    assert len(nets) == len(set(nets)) == 2 + len(joints) + len(sources)


@pytest.fixture(scope="module")
def netlist():
    if not run.NETLIST.is_file():
        pytest.fail(f"{run.NETLIST} is missing; run islora schematic first")
    return run.NETLIST


def subckt_nets(path):
    """The nets of every subcircuit of a netlist, by subcircuit name, lower case."""
    nets, name = {}, None
    for line in Path(path).read_text().lower().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            nets[name] = set(words[2:])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            # the last word before the parameters names the device's model or cell
            nets[name].update(word for word in words[1:] if "=" not in word)
            nets[name].discard(next(word for word in reversed(words) if "=" not in word))
    return nets


def test_guarded_vectors_name_nets_of_the_schematic_netlist(netlist):
    nets = subckt_nets(netlist)
    cells = {"xdut": "isl_integrator", "xdut.xcsdn": "isl_csdn", "xdut.xopamp": "isl_opamp"}
    assert integrator.guarded()[0] == "v(vout)" and "vout" in nets["isl_integrator"]
    for vector in integrator.guarded()[1:]:
        path, net = re.fullmatch(r"v\((.+)\.(\w+)\)", vector).groups()
        assert net in nets[cells[path]], vector


@pytest.mark.parametrize("text", [
    "",
    "[device.r\nsegments = 2\n",
    '[device.r]\nsegments = 2\n',
    '[device.r]\nsegments = 2\n[device.rf]\nkind = "res_xhigh_po"\n',
    '[device.r]\nsegments = 2\n[device.rf]\nsegments = "eight"\n',
    '[device.r]\nsegments = 2\n[device.rf]\nsegments = {count = 8}\n',
    '[devices.r]\nsegments = 2\n[devices.rf]\nsegments = 8\n',
    'device = "r"\n',
])
def test_garbled_passives_file_fails(tmp_path, text):
    path = passives(tmp_path / "passives.toml", text)
    with pytest.raises(integrator.NetError, match="does not give the segments of R and RF"):
        integrator.guarded(path)


def test_missing_passives_file_fails(tmp_path):
    with pytest.raises(integrator.NetError, match="run islora size passives"):
        integrator.guarded(tmp_path / "passives.toml")


def test_passives_file_of_other_segments_moves_the_joints(tmp_path):
    path = passives(tmp_path / "passives.toml", "[device.r]\nsegments = 3\n[device.rf]\nsegments = 2\n")
    assert integrator.chain_nets(path) == ["r_1", "r_2", "rf_1"]
    assert integrator.guarded(path)[:4] == ("v(vout)", "v(xdut.r_1)", "v(xdut.r_2)", "v(xdut.rf_1)")


@pytest.mark.parametrize("segments", ["0", "-2", "2.5", "true"])
def test_impossible_segment_count_fails(tmp_path, segments):
    path = passives(tmp_path / "passives.toml", f"[device.r]\nsegments = 2\n[device.rf]\nsegments = {segments}\n")
    with pytest.raises(integrator.NetError):
        integrator.guarded(path)


# solved nets

def test_solved_nets_drop_driven_vectors_and_branch_currents(tmp_path):
    nets = nodeset.solved_nets(wrdata(tmp_path / "all.txt", STATE))
    assert set(nets) == vectors(ANALOG) | vectors(CODED)
    assert nets["v(xdut.xcsdn.eo)"] == ANALOG["xdut.xcsdn.eo"]
    assert nets["v(vout)"] == ANALOG["vout"]
    assert not vectors(DRIVEN) & set(nets)


def test_solved_nets_of_an_operating_point_file(tmp_path):
    # an op plot's wrdata has its first vector as the scale, so vdd comes twice
    nets = nodeset.solved_nets(wrdata(tmp_path / "all.txt", STATE, scale="vdd", rows=1))
    assert set(nets) == vectors(ANALOG) | vectors(CODED)


def test_solved_nets_are_read_in_lower_case(tmp_path):
    state = {name.upper(): value for name, value in (ANALOG | DRIVEN).items()}
    nets = nodeset.solved_nets(wrdata(tmp_path / "all.txt", state))
    assert set(nets) == vectors(ANALOG)


@pytest.mark.parametrize("how, message", [
    ("missing", "is missing"),
    ("empty", "is empty"),
    ("header only", "holds no whole row of values"),
    ("short last row", "holds no whole row of values"),
    ("long last row", "holds no whole row of values"),
    ("nan", "a value is not finite"),
    ("-nan", "a value is not finite"),
    ("inf", "a value is not finite"),
    ("word", "the last row is not a row of numbers"),
])
def test_garbled_wrdata_fails(tmp_path, how, message):
    path = wrdata(tmp_path / "all.txt", STATE)
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("\n")
    elif how == "header only":
        path.write_text(lines[0] + "\n")
    elif how in ("short last row", "long last row"):
        words = lines[-1].split()
        lines[-1] = " ".join(words[:-1] if how == "short last row" else [*words, "0"])
        path.write_text("\n".join(lines) + "\n")
    else:
        words = lines[-1].split()
        words[5] = {"word": "xdut.x"}.get(how, how)
        lines[-1] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(nodeset.NodesetError, match=message):
        nodeset.solved_nets(path)


@pytest.mark.parametrize("net", sorted(ANALOG))
def test_coded_filter_keeps_analog_nets(net):
    assert not nodeset.CODED.fullmatch(f"v({net})")


@pytest.mark.parametrize("net", sorted(CODED))
def test_coded_filter_drops_switch_decoder_and_ladder_nets(net):
    assert nodeset.CODED.fullmatch(f"v({net})")


def test_coded_filter_splits_the_schematic_netlist(netlist):
    nets = subckt_nets(netlist)
    csdn = {f"v(xdut.xcsdn.{net})" for net in nets["isl_csdn"] if net not in ("vdd", "vss")}
    coded = {net for net in csdn if nodeset.CODED.fullmatch(net)}
    kept = csdn - coded
    assert {f"v(xdut.xcsdn.{net})" for net in ("x", "eo", "gn", "ez", "xd", "sxn", "sp15", "ladin", "lad_m7")} <= kept
    for prefix in ("gno", "gnl", "gnd", "gpo", "gpl", "gpd", "out", "outb", "lad", "ladb", "dn", "dp", "trimb", "dd"):
        assert not any(re.fullmatch(rf"v\(xdut\.xcsdn\.{prefix}\d+\)", net) for net in kept), prefix
    assert not any(".dec_" in net or "lad_d" in net for net in kept)
    assert not any(nodeset.CODED.fullmatch(f"v(xdut.xcmp.{net})") for net in nets["isl_comparator"])


def test_nodeset_text_has_a_title_and_one_line_a_net():
    text = nodeset.nodeset_text({"v(xdut.x)": 0.8997857051234, "v(vout)": -1.5e-7}, "draft at tt")
    assert text == "* draft at tt\n.nodeset v(xdut.x)=0.899785705\n.nodeset v(vout)=-1.5e-07\n"


# the checks of a solved state

def state_values(changes=None):
    return {f"v({name})": value for name, value in ANALOG.items()} | (changes or {})


def test_physical_state_passes_with_its_x_error():
    error = nodeset.check_state("run", state_values(), VDD, " in the nominal solve")
    assert error == pytest.approx(ANALOG["xdut.x"] - VCM, abs=1e-12)


@pytest.mark.parametrize("net", ["v(vout)", "v(xdut.rf_7)", "v(xdut.xcsdn.sp15)", "v(xdut.xopamp.nc)"])
@pytest.mark.parametrize("value, passes", [(-0.49, True), (-0.51, False), (VDD + 0.49, True), (VDD + 0.51, False)])
def test_guarded_net_just_inside_or_past_the_supply(net, value, passes):
    values = state_values({net: value})
    if passes:
        nodeset.check_state("run", values, VDD, " in the nominal solve")
    else:
        with pytest.raises(nodeset.NodesetError, match=re.escape(f"{net} reads {value:g} V in the nominal solve")) \
                as error:
            nodeset.check_state("run", values, VDD, " in the nominal solve")
        assert post.VOID in str(error.value)


@pytest.mark.parametrize("error_mv, passes", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_x_just_inside_or_past_the_limit(error_mv, passes):
    values = state_values({"v(xdut.x)": VCM + error_mv * 1e-3})
    if passes:
        assert nodeset.check_state("run", values, VDD, "") == pytest.approx(error_mv * 1e-3, abs=1e-12)
    else:
        with pytest.raises(nodeset.NodesetError, match="X - VCM reads"):
            nodeset.check_state("run", values, VDD, "")


@pytest.mark.parametrize("net", ["v(xdut.xcsdn.ez)", "v(xdut.rf_1)", "v(xdut.xopamp.nc)"])
def test_guarded_net_missing_from_the_state_fails(net):
    values = state_values()
    del values[net]
    with pytest.raises(nodeset.NodesetError, match=re.escape(f"{net} is not among the solved nets")):
        nodeset.check_state("run", values, VDD, "")


# the two runs, with ngspice replaced by its files

def log_text(solves, notes=()):
    lines, total = [*notes, "Circuit: * carry bench of isl_integrator", ""], 0
    for name, kind, iterations in solves:
        total += iterations
        lines += ["No. of Data Rows : 1", f"{solve.MARKER} {name} {kind}", f"Total iterations = {total}"]
    return "\n".join(lines) + "\n"


class Spice:
    """Writes what the settle run and the nominal solve leave in their folders."""

    def __init__(self, solution=STATE, settled=STATE, iterations=12, solves=None, notes=(), trim_code=30):
        self.solution, self.settled = solution, settled
        self.iterations, self.solves, self.notes, self.trim_code = iterations, solves, notes, trim_code
        self.decks = {}

    def __call__(self, folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        if f"wrdata {nodeset.SETTLE_FILE} all" in deck:
            self.decks["settle"] = deck
            wrdata(folder / nodeset.SETTLE_FILE, self.settled, rows=3)
            (folder / trim.FILE).write_text(f"{trim.LABEL} {self.trim_code}\n")
            (folder / solve.LOG).write_text(log_text([("settle", "tran", 6685)]))
        else:
            self.decks["solve"] = deck
            wrdata(folder / nodeset.SOLVE_FILE, self.solution, scale="vdd", rows=1)
            solves = self.solves or [(f"code{nodeset.CODE}", "op", self.iterations)]
            (folder / solve.LOG).write_text(log_text(solves, self.notes))


def draft():
    return {f"v({name})": value for name, value in (ANALOG | CODED).items()}


def nominal(tmp_path, monkeypatch, spice):
    monkeypatch.setattr(nodeset, "ngspice", spice)
    return nodeset.nominal_solve(tmp_path / "solve", "tt", draft(), 30)


def levels_of(lines):
    return {found[1]: found[2] != "0" for found in map(re.compile(r"alter (\w+) dc = (\S+)").fullmatch, lines) if found}


def test_nominal_solve_starts_from_the_draft_at_code_4095(tmp_path, monkeypatch):
    spice = Spice()
    solution, counts, error = nominal(tmp_path, monkeypatch, spice)
    assert set(solution) == vectors(ANALOG) | vectors(CODED)
    assert counts.iterations_max == 12 and error == pytest.approx(ANALOG["xdut.x"] - VCM, abs=1e-12)
    deck = spice.decks["solve"]
    assert f".include {tmp_path / 'solve/draft.spice'}" in deck
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert "op" in control and not any(line.startswith("tran") for line in control)
    high = levels_of(control)
    assert all(high[f"vd{bit}"] for bit in range(trim.CODE_BITS))
    assert [high[f"vtrim{bit}"] for bit in range(trim.BITS)] == [bool(30 >> bit & 1) for bit in range(trim.BITS)]
    assert not high["vcal"]
    written = (tmp_path / "solve/draft.spice").read_text().splitlines()
    assert written[0] == "* draft nodeset of tt from the power-up transient"
    assert len(written) == 1 + len(ANALOG) + len(CODED)


@pytest.mark.parametrize("iterations, passes", [(100, True), (101, False)])
def test_nominal_solve_at_the_newton_budget(tmp_path, monkeypatch, iterations, passes):
    spice = Spice(iterations=iterations)
    if passes:
        assert nominal(tmp_path, monkeypatch, spice)[1].iterations_max == 100
    else:
        with pytest.raises(nodeset.NodesetError, match="the largest of 101 Newton iterations"):
            nominal(tmp_path, monkeypatch, spice)


def test_nominal_solve_of_two_operating_points_fails(tmp_path, monkeypatch):
    spice = Spice(solves=[("code4095", "op", 12), ("again", "op", 3)])
    with pytest.raises(nodeset.NodesetError, match="2 operating points"):
        nominal(tmp_path, monkeypatch, spice)


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping",
                                  "Warning : Nodeset on non-existent node - xdut.xcsdn.eo, ignored"])
def test_nominal_solve_that_breaks_a_solving_rule_fails(tmp_path, monkeypatch, note):
    with pytest.raises(solve.SolveError):
        nominal(tmp_path, monkeypatch, Spice(notes=[note]))


def test_nominal_solve_lacking_a_net_of_the_draft_fails(tmp_path, monkeypatch):
    solution = {name: value for name, value in STATE.items() if name != "xdut.xcsdn.lad_t"}
    with pytest.raises(nodeset.NodesetError, match=re.escape("the solve lacks nets of the draft: v(xdut.xcsdn.lad_t)")):
        nominal(tmp_path, monkeypatch, Spice(solution=solution))


@pytest.mark.parametrize("name, value", [("xdut.xcsdn.sp3", -28.6e3), ("vout", 2.31), ("xdut.x", VCM + 0.0101)])
def test_nominal_solve_off_the_physical_state_fails(tmp_path, monkeypatch, name, value):
    with pytest.raises(nodeset.NodesetError, match="in the nominal solve"):
        nominal(tmp_path, monkeypatch, Spice(solution=STATE | {name: value}))


def test_written_nodeset_holds_the_analog_nets_alone(tmp_path, monkeypatch):
    spice = Spice(trim_code=29)
    monkeypatch.setattr(nodeset, "ngspice", spice)
    (tmp_path / "out").mkdir()
    result = nodeset.build("tt", tmp_path / "out", tmp_path / "work")
    assert result["trim_code"] == 29 and result["iterations"] == 12 and result["settle_iterations"] == 6685
    assert result["vout"] == ANALOG["vout"] and result["nets"] == len(ANALOG) + len(CODED)
    assert "\n".join(solve.marker("settle", "tran")) in spice.decks["settle"]
    lines = (tmp_path / "out/tt.spice").read_text().splitlines()
    assert lines[0].startswith("* generated by islora nodeset from a nominal solve")
    assert "at tt, code 4095, trim code 29; do not edit" in lines[0]
    written = {re.fullmatch(r"\.nodeset (v\([\w.]+\))=\S+", line)[1] for line in lines[1:]}
    assert written == vectors(ANALOG)


@pytest.mark.parametrize("name, value, message", [
    ("xdut.xcsdn.sn7", -0.51, "at the end of the power-up"),
    ("xdut.x", VCM - 0.0101, "X - VCM reads"),
])
def test_settle_off_the_physical_state_fails(tmp_path, monkeypatch, name, value, message):
    monkeypatch.setattr(nodeset, "ngspice", Spice(settled=STATE | {name: value}))
    with pytest.raises(nodeset.NodesetError, match=message):
        nodeset.settle(tmp_path / "settle", "tt")


# a planted wrong start: the partial nodeset of the X loop alone

PARTIAL_COLUMNS = ("v(vdd)", "v(vcm)", trim.PROBE, *integrator.guarded())


@pytest.fixture(scope="module")
def partial(netlist, tmp_path_factory):
    """One operating point of the schematic netlist at tt, code 2048, CAL low and TRIM = 32, from a nodeset on X, eo
    and gn alone, with its log, its guarded vectors and all its nets."""
    folder = tmp_path_factory.mktemp("partial")
    deck = run.deck("partial_nodeset", "tt", benches=CASES, nodesets=None)
    log = logged(folder, deck)
    lines = post.wrdata_lines(folder / "partial_op.txt", AssertionError)
    guarded = dict(zip(lines[0][1:], map(float, lines[-1][1:])))
    lines = post.wrdata_lines(folder / "partial_all.txt", AssertionError)
    every = {name: float(value) for name, value in zip(lines[0][1:], lines[-1][1:]) if "#" not in name}
    return folder, log, guarded, every


def test_partial_nodeset_case_names_nets_of_the_netlist(netlist):
    text = (CASES / "partial_nodeset.spice").read_text()
    nodesets = re.findall(r"v\(([\w.]+)\)=", re.search(r"(?m)^\.nodeset .*$", text)[0])
    assert nodesets == ["xdut.x", "xdut.xcsdn.eo", "xdut.xcsdn.gn"]
    nets = subckt_nets(netlist)
    assert "x" in nets["isl_integrator"] and {"eo", "gn"} <= nets["isl_csdn"]
    written = re.search(r"(?m)^wrdata partial_op\.txt (.*)$", text)[1].split()
    assert tuple(written) == PARTIAL_COLUMNS


def test_partial_nodeset_is_void(partial):
    folder, _, guarded, _ = partial
    reasons = []
    try:
        solve.read(folder)
    except solve.SolveError as error:
        reasons.append(str(error))
    for net in integrator.guarded():
        reasons.append(post.outside_supply(net, guarded[net], guarded["v(vdd)"]))
    if not abs(guarded[trim.PROBE] - guarded["v(vcm)"]) < integrator.X_LIMIT_V:
        reasons.append("X off VCM")
    assert any(reasons)


def test_partial_nodeset_needs_gmin_stepping(partial):
    # On the current netlist the partial start goes to gmin stepping, which reaches the physical state, so the
    # stepping rule voids it where the guards do not.
    folder, log, _, _ = partial
    assert re.search(r"(?m)^Note: Starting dynamic gmin stepping", log)
    with pytest.raises(solve.SolveError, match="gmin stepping"):
        solve.read(folder)


def test_partial_nodeset_is_over_the_newton_budget_too(partial, tmp_path):
    folder, log, _, _ = partial
    steps = re.sub(r"(?im)^.*\b(gmin|source) stepping\b.*\n", "", log)
    (tmp_path / solve.LOG).write_text(steps)
    counts = solve.read(tmp_path)
    assert counts.operating_points == 1 and counts.iterations_max > solve.ITERATIONS_MAX
    assert counts.over_budget(1) == [f"a solve of {counts.iterations_max} Newton iterations, where "
                                     f"{solve.ITERATIONS_MAX} is the budget"]


def test_partial_nodeset_lands_inside_the_guards(partial):
    _, _, guarded, every = partial
    assert guarded["v(vdd)"] == pytest.approx(VDD)
    assert all(post.outside_supply(net, guarded[net], VDD) is None for net in integrator.guarded())
    assert abs(guarded[trim.PROBE] - guarded["v(vcm)"]) < integrator.X_LIMIT_V
    assert all(-post.RAIL_MARGIN_V <= value <= VDD + post.RAIL_MARGIN_V for value in every.values())
