import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from islora.measure import carry, integrator, post, run, solve, startup, trim

# seeds of the CS/DN offset study whose X loop settled 120 mV or more off Y
LATCHED_SEEDS = (13, 20, 24)
# the sample whose CS/DN core, solved from nothing, put sxp at -28.4 kV (tests/test_csdn.py)
ROOT_SEED = 25
JOBS = 2


def run_control(folder, bench, corner, seed, control):
    """A bench deck as islora.measure.run writes it, with its .control block replaced by control's lines, run in
    folder with its log in run.log."""
    text = run.deck(bench, corner, seed)
    start, end = text.index(".control"), text.index(".endc")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run.SPICEINIT)
    (folder / "deck.spice").write_text(text[:start] + "\n".join([".control", *control]) + "\n" + text[end:])
    with (folder / solve.LOG).open("w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, (folder / solve.LOG).read_text()[-2000:]


def operating_point(folder, corner, seed, code, trim_code):
    """One operating point of the carry deck from the corner's nodeset, with CAL low and VIN at VCM, by vector."""
    written = " ".join(carry.OPERATING_POINT_HEADER[1:])
    run_control(folder, "carry", corner, seed, [
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *trim.set_code(code), *trim.set_trim(trim_code),
        *trim.set_cal(False), "op", *solve.marker(f"code{code}"), f"wrdata point.txt {written}"])
    values = carry.read(folder / "point.txt", carry.OPERATING_POINT_HEADER)
    return dict(zip(carry.OPERATING_POINT_HEADER[1:], values[1:]))


def broken_rules(folder, values):
    """What in one solve breaks the benches' rules: the log's, the budget's, the supply guard and X."""
    try:
        reasons = solve.read(folder).over_budget(1)
    except solve.SolveError as error:
        reasons = [str(error)]
    reasons += [post.outside_supply(net, values[net], values["v(vdd)"]) for net in carry.GUARDED]
    error = values[trim.PROBE] - values["v(vcm)"]
    if not abs(error) < integrator.X_LIMIT_V:
        reasons.append(f"X - VCM reads {error * 1e3:.3g} mV")
    return [reason for reason in reasons if reason]


@pytest.fixture(scope="module")
def netlist():
    if not run.NETLIST.is_file():
        pytest.fail(f"{run.NETLIST} is missing; run islora schematic first")
    return run.NETLIST


# The untrimmed operating point of the carry bench (code 4095 at the centre trim code) for the samples that the
# offset study found latched and the one whose CS/DN core fell on a root, and code 3841 at nominal tt.
POINTS = {**{f"seed{seed}": ("tt", seed, carry.FULL_SCALE, trim.CENTRE) for seed in (*LATCHED_SEEDS, ROOT_SEED)},
          "nominal3841": ("tt", None, 3841, 31)}


@pytest.fixture(scope="module")
def points(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrator")

    def one(name):
        place = folder / name
        values = operating_point(place, *POINTS[name])
        return name, (place, values, broken_rules(place, values))

    with ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(one, POINTS))


@pytest.mark.parametrize("seed", [13, 20, 24])
def test_latched_seed_solves_from_the_nodeset_within_the_rules(points, seed):
    _, values, broken = points[f"seed{seed}"]
    assert not broken, broken
    assert abs(values[trim.PROBE] - values["v(vcm)"]) < integrator.X_LIMIT_V


def test_root_seed_solves_from_the_nodeset_on_a_physical_state(points):
    # solved from nothing, this sample's CS/DN core fell on a root of res_xhigh_po
    _, values, broken = points[f"seed{ROOT_SEED}"]
    assert not broken, broken


def test_operating_point_at_a_high_code_is_the_linear_one(points):
    # a fresh operating point put VOUT near a rail here, and from the nodeset it sits within 0.3 V of VCM
    _, values, broken = points["nominal3841"]
    assert not broken, broken
    assert abs(values["v(vout)"] - values["v(vcm)"]) < 0.3


def test_solve_from_the_nodeset_is_counted_in_its_log(points):
    folder, _, _ = points["nominal3841"]
    counts = solve.read(folder)
    assert (counts.loads, counts.operating_points) == (1, 1)
    assert [entry.name for entry in counts.solves] == ["code3841"]
    assert 0 < counts.iterations_max <= solve.ITERATIONS_MAX


def test_supply_ramp_stays_inside_the_supply(netlist, tmp_path):
    # the startup bench's power-up at code 0 alone, as its control block writes it
    columns = " ".join(startup.HEADER[1:])
    run_control(tmp_path, "startup", "tt", None, [
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *trim.power_up(startup.RAMP_STOP_S, 0, trim.CENTRE),
        *solve.marker("ramp_code0", "tran"), f"wrdata {startup.run_file(0)} {columns}"])
    rows = startup.read(tmp_path / startup.run_file(0))
    assert 0 < rows[0]["time"] <= startup.STEP_S and rows[0]["v(vdd)"] < 1e-3
    assert rows[-1]["time"] == pytest.approx(startup.RAMP_STOP_S)
    assert abs(rows[-1][trim.PROBE] - rows[-1]["v(vcm)"]) < integrator.X_LIMIT_V
    counts = solve.read(tmp_path)
    assert (counts.loads, counts.operating_points) == (1, 0) and counts.figures()[-1][1] > 0
