"""The swing bench: its harmonic fit on hand-made waveforms, its failures on bad runs, and the bench in ngspice
with the linear stand-in op-amp, which must read no gain error and no distortion."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from islora import kit
from islora.measure import post, swing
from islora.schematic import testbench
from tests.spice_run import ngspice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/loop_opamp.spice"
SETTING = swing.Drive(339447.7, 38.4e-6)
C = 30e-12
VDD = 1.8


def uneven_time(periods=swing.PERIODS, per_period=200, start=swing.SETTLE, seed=1):
    """Sample times over whole periods with a random spread of steps, as a transient's timestep control gives."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, periods * per_period)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return start + time / time[-1] * periods / SETTING.frequency


def write_run(folder, time, value, transimpedance=1 / (2 * math.pi * 339447.7 * C), vdd=VDD, nc=None):
    """The two files the deck writes: the AC point with 1 uA, and the transient of OUT, VDD and the op-amp's nc."""
    out = f"v(out_{swing.CODE})"
    ac = complex(0, -transimpedance * swing.AC_DRIVE)
    (Path(folder) / swing.AC_FILE).write_text(f"frequency {out} {out}\n{SETTING.frequency:.12e} {ac.real:.12e} {ac.imag:.12e}\n")
    nc = value if nc is None else nc
    rows = "\n".join(f"{t:.15e} {v:.12e} {vdd:.12e} {n:.12e}" for t, v, n in zip(time, value, nc))
    (Path(folder) / swing.TRAN_FILE).write_text(f"time {out} v(vdd) v(xop_{swing.CODE}.nc)\n{rows}\n")


def figures(folder):
    return dict(swing.figures(folder, SETTING))


def test_fit_of_a_known_fundamental_and_third_harmonic():
    time = uneven_time()
    omega = 2 * math.pi * SETTING.frequency * time
    value = 0.9 + 0.5 * np.sin(omega + 0.3) + 0.01 * np.sin(3 * omega - 1.0)
    amplitudes, offset = swing.harmonics(time, value, SETTING.frequency)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-9)
    assert amplitudes[1] == pytest.approx(0.0, abs=1e-9)
    assert amplitudes[2] == pytest.approx(0.01, rel=1e-7)
    assert offset == pytest.approx(0.9, rel=1e-9)


def test_ideal_integrator_reads_no_error_and_no_distortion(tmp_path):
    time = uneven_time()
    amplitude = SETTING.amplitude / (2 * math.pi * SETTING.frequency * C)
    write_run(tmp_path, time, VDD / 2 - amplitude * np.cos(2 * math.pi * SETTING.frequency * time))
    found = figures(tmp_path)
    assert found["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["thd_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["fundamental_v"] == pytest.approx(0.6, rel=0.01)


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_gain_error_has_the_sign_of_the_swing(tmp_path, scale):
    time = uneven_time()
    amplitude = scale * SETTING.amplitude / (2 * math.pi * SETTING.frequency * C)
    write_run(tmp_path, time, VDD / 2 + amplitude * np.sin(2 * math.pi * SETTING.frequency * time))
    assert figures(tmp_path)["gain_err_pct"] == pytest.approx(100 * (scale - 1), abs=1e-6)


def test_thd_of_a_hand_made_waveform(tmp_path):
    time = uneven_time()
    omega = 2 * math.pi * SETTING.frequency * time
    fundamental = SETTING.amplitude / (2 * math.pi * SETTING.frequency * C)
    write_run(tmp_path, time, VDD / 2 + fundamental * np.sin(omega) + 0.006 * np.sin(2 * omega) + 0.008 * np.sin(5 * omega))
    assert figures(tmp_path)["thd_pct"] == pytest.approx(100 * 0.01 / fundamental, rel=1e-6)


def test_drive_against_a_hand_calculation():
    # R is two 1.41 by 85.05 um segments, 125.7 kOhm each at 27 C (signoff/pending, islora:resistor_temperature),
    # so 0.6 V times 16 units gives 9.6 V / 251.4 kOhm
    setting = swing.drive()
    assert setting.amplitude == pytest.approx(9.6 / 251.4e3, rel=0.01)
    assert setting.frequency == pytest.approx(339447.7, rel=1e-6)


def test_missing_passives_fail(tmp_path):
    with pytest.raises(swing.SwingError, match="islora size passives"):
        swing.drive(tmp_path / "passives.toml")


@pytest.mark.parametrize("name", [swing.AC_FILE, swing.TRAN_FILE])
def test_missing_file_fails(tmp_path, name):
    time = uneven_time()
    write_run(tmp_path, time, VDD / 2 + 0.6 * np.sin(2 * math.pi * SETTING.frequency * time))
    (tmp_path / name).unlink()
    with pytest.raises(swing.SwingError, match="missing"):
        figures(tmp_path)


def test_garbled_line_fails(tmp_path):
    time = uneven_time()
    write_run(tmp_path, time, VDD / 2 + 0.6 * np.sin(2 * math.pi * SETTING.frequency * time))
    path = tmp_path / swing.TRAN_FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(swing.SwingError, match="line 101"):
        figures(tmp_path)


def test_short_transient_fails(tmp_path):
    time = uneven_time(periods=swing.PERIODS - 1)
    write_run(tmp_path, time, VDD / 2 + 0.6 * np.sin(2 * math.pi * SETTING.frequency * time))
    with pytest.raises(swing.SwingError, match="fewer than 20"):
        figures(tmp_path)


def test_coarse_transient_fails(tmp_path):
    time = uneven_time(per_period=swing.SAMPLES_PER_PERIOD - 5)
    write_run(tmp_path, time, VDD / 2 + 0.6 * np.sin(2 * math.pi * SETTING.frequency * time))
    with pytest.raises(swing.SwingError, match="a period"):
        figures(tmp_path)


def window_rows(count, before=5):
    """Rows whose last PERIODS periods hold exactly count samples, evenly spaced, with a few samples before them."""
    span = swing.PERIODS / SETTING.frequency
    end, step = swing.SETTLE + 2 * span, span / count
    kept = [end - index * step for index in range(count)]
    earlier = [end - span - step / 2 - index * step for index in range(before)]
    return [(time, VDD / 2, VDD, VDD / 2) for time in sorted(kept + earlier)]


# 20 periods of 50 samples, the least that the harmonic fit takes
LEAST_SAMPLES = 1000


def test_window_with_exactly_the_least_samples_passes():
    assert len(swing.window(window_rows(LEAST_SAMPLES), SETTING.frequency)) == LEAST_SAMPLES


def test_window_with_one_sample_fewer_fails():
    with pytest.raises(swing.SwingError, match=f"{LEAST_SAMPLES - 1} samples in 20 periods"):
        swing.window(window_rows(LEAST_SAMPLES - 1), SETTING.frequency)


def test_window_keeps_only_the_last_periods():
    # five samples lie before the last 20 periods and must not reach the fit
    rows = window_rows(LEAST_SAMPLES, before=5)
    assert swing.window(rows, SETTING.frequency) == rows[5:]


@pytest.mark.parametrize("net", ["out", "nc"])
@pytest.mark.parametrize("level, voids", [(VDD + post.RAIL_MARGIN_V - 0.01, False), (VDD + post.RAIL_MARGIN_V + 0.01, True),
                                          (-post.RAIL_MARGIN_V + 0.01, False), (-post.RAIL_MARGIN_V - 0.01, True)])
def test_a_net_beyond_the_supply_voids_the_run(tmp_path, net, level, voids):
    time = uneven_time()
    value = VDD / 2 + 0.6 * np.sin(2 * math.pi * SETTING.frequency * time)
    planted = value.copy()
    planted[50] = level
    write_run(tmp_path, time, planted if net == "out" else value, nc=planted if net == "nc" else None)
    if voids:
        with pytest.raises(swing.SwingError, match=post.VOID):
            figures(tmp_path)
    else:
        figures(tmp_path)


def test_bench_with_the_linear_stand_in_reads_no_distortion(tmp_path):
    lines = (ROOT / "benches/swing.spice").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not re.match(r"(?i)\.(lib|include|end$)", line))
    header = kit.kit().header(kit.CORNERS["tt"])
    ngspice(tmp_path, "\n".join(["* swing bench with the stand-in op-amp", header, f".include {STAND_IN}", body, ".end", ""]))
    done = subprocess.run([sys.executable, "-m", "islora.measure.swing", str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert abs(found["gain_err_pct"]) < 0.01
    assert found["thd_pct"] < 0.01
    # the drive's amplitude over the integrator's C at f_int(4095), with C's own spread: about 0.6 V
    assert found["fundamental_v"] == pytest.approx(0.6, rel=0.05)


def test_committed_swing_bench_is_the_netlisted_schematic(tmp_path):
    assert (ROOT / "xschem/swing_tb.sch").read_text() == testbench.render_loop("swing")
    bench = testbench.write_loop(tmp_path, "swing")
    assert bench.read_text() == (ROOT / "benches/swing.spice").read_text()
    assert "generated by islora schematic" in (ROOT / "benches/swing.spice").read_text().splitlines()[0]
