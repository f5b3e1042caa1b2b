import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from islora.measure import run, startup

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# seeds of the CS/DN offset study whose X loop settled 120 mV or more off Y
LATCHED_SEEDS = (13, 20, 24)


def run_control(folder, bench, corner, seed, control):
    """A bench deck at a corner and seed with its .control block replaced by control's lines, run in folder."""
    text = run.deck(bench, corner, seed)
    start, end = text.index(".control"), text.index(".endc")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(text[:start] + "\n".join([".control", *control]) + "\n" + text[end:])
    return subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)


def operating_point(folder, corner, seed, code, trim):
    """X - Y and VOUT - VCM of isl_integrator from a fresh operating point, VIN at VCM."""
    done = run_control(folder, "carry", corner, seed, [f"alterparam code = {code}", f"alterparam trim = {trim}",
                                                        "reset", "op", "print v(xdut.x) v(vcm) v(vout)"])
    values = dict(re.findall(r"(?m)^(v\([\w.]+\)) = (\S+)", done.stdout))
    if done.returncode or len(values) != 3:
        raise AssertionError(f"ngspice gave no operating point in {folder} (exit {done.returncode})")
    x, vcm, vout = (float(values[name]) for name in ("v(xdut.x)", "v(vcm)", "v(vout)"))
    return x - vcm, vout - vcm


@pytest.fixture(scope="module")
def netlist():
    if not run.NETLIST.is_file():
        pytest.fail(f"{run.NETLIST} is missing; run islora schematic first")
    return run.NETLIST


def test_offset_study_latched_seeds_settle_on_y(netlist, tmp_path):
    with ThreadPoolExecutor(len(LATCHED_SEEDS)) as pool:
        errors = list(pool.map(lambda seed: operating_point(tmp_path / f"seed{seed}", "tt", seed, 4095, 32)[0],
                               LATCHED_SEEDS))
    for seed, error in zip(LATCHED_SEEDS, errors):
        assert abs(error) < 10e-3, f"seed {seed}: X - Y = {error * 1e3:.1f} mV"


@pytest.mark.xfail(reason="islora:miss:integrator_second_state: a fresh operating point at tt lands on a non-physical root of "
                          "the res_xhigh_po model at some codes (code 3841 reads VOUT near a rail)", strict=False)
def test_fresh_operating_point_at_a_high_code_is_the_linear_one(netlist, tmp_path):
    _, offset = operating_point(tmp_path, "tt", None, 3841, 31)
    assert abs(offset) < 0.3


@pytest.mark.xfail(reason="islora:miss:rc_false_root: in a transient the op-amp's Rc with Cc has a second root of "
                          "each step's equations past the zero of the res_xhigh_po model's body resistance, and the "
                          "supply ramp at tt with 0.25 us steps landed on it (nc near 387 V at 12.2 us) with the "
                          "earlier decoder. With the decoder of 64 gates this ramp passes, and the startup run at tt "
                          "still lands on a root (X at 3.17 V at 158 us, code 4095)", strict=False,
                   raises=startup.StartupError)
def test_supply_ramp_stays_inside_the_supply(netlist, tmp_path):
    # the startup deck's code-0 supply ramp alone, with the trim code and the steps of the run that showed the root
    columns = " ".join(startup.HEADER[1:])
    done = run_control(tmp_path, "startup", "tt", None, [
        "set wr_singlescale", "set wr_vecnames", "alterparam code = 0", "alterparam trim = 31", "reset",
        f"tran 0.25u {startup.RAMP_STOP_S * 1e6:g}u", f"wrdata {startup.run_file(0)} {columns}"])
    assert done.returncode == 0, done.stdout[-2000:]
    rows = startup.read(tmp_path / startup.run_file(0))
    assert rows[-1]["time"] == pytest.approx(startup.RAMP_STOP_S)
