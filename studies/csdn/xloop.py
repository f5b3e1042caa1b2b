"""The CS/DN's X loop on its own: X tracking over the input range, the X error at f_int(4095) and a step response.

The bench holds the class-A core of isl_csdn (bias, X stage, error amplifier, follower, trim DAC and the sixteen
units' copies) with every unit output held at VCM by a source, and R from VIN to X as drawn. A DC sweep of VIN
reads X - Y at VCM - 0.6 V, VCM and VCM + 0.6 V, an AC run reads (X - Y) / VIN and the current gain of the sixteen units over the current in R, and a 0.3 V step of VIN in a
transient shows whether the loop settles or rings.
"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from islora.design import spice_subckt  # noqa: E402
from islora.kit import CORNERS, kit  # noqa: E402
from islora.sizing import csdn  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PORTS = ("VDD", "VSS", "X", "VCM", "DUMP", "IBIAS", "hold", *(f"TRIM{bit}" for bit in range(csdn.TRIM_BITS)))
F_INT = 516e3


def core():
    """The core without the switches and their drivers, each unit's copies ending on the held net."""
    devices = []
    for device in csdn.core_devices(csdn.Sizes()):
        if re.match(r"(msn|msp|mdn|mdp)[old]\d", device.name):
            continue
        pins = {pin: "hold" if re.fullmatch(r"d[np]\d+", net) else net for pin, net in device.pins.items()}
        devices.append(replace(device, pins=pins))
    return spice_subckt("xloop_core", PORTS, devices)


def deck(corner_name):
    return "\n".join([
        f"* X loop of the CS/DN at {corner_name}", kit().header(CORNERS[corner_name]).rstrip(), core().rstrip(),
        "Vdd VDD 0 {vdd}", "Ibias VDD ibias 2u", "Xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4.35",
        "Vvcm vcm 0 {vdd/2}", "Vdump dump 0 {vdd/2}", "Vhold hold 0 {vdd/2}",
        "Vin vin_mid 0 {vdd/2}", "Vsweep vin vin_mid 0 ac 1 pulse(0 0.3 2u 10n 10n 4u 20u)",
        "XR1 vin r1 0 sky130_fd_pr__res_xhigh_po W=1.41 L=85.05", "XR2 r1 xs 0 sky130_fd_pr__res_xhigh_po W=1.41 L=85.05",
        "Vsense xs x 0",
        "Xcore VDD 0 x vcm dump ibias hold t0 t0 t0 t0 t0 t5 xloop_core", "Vt0 t0 0 0", "Vt5 t5 0 {vdd}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "dc vsweep -0.6 0.6 0.6", "wrdata track.txt v(x) v(vcm)",
        "ac dec 20 10k 300meg", "let error = (v(x) - v(vcm)) / v(vin)", "let gain = -i(vhold) / i(vsense)",
        "wrdata ac.txt real(error) imag(error) real(gain) imag(gain)",
        "tran 2n 8u", "wrdata step.txt v(x) v(vcm)", "quit", ".endc", ".end"]) + "\n"


def table(path):
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return np.array(rows, dtype=float)


def measure(corner_name, out):
    folder = out / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck(corner_name))
    with (folder / "run.log").open("w") as log:
        subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    track = table(folder / "track.txt")
    ac = table(folder / "ac.txt")
    frequency, error = ac[:, 0], ac[:, 1] + 1j * ac[:, 2]
    at_fint = np.interp(F_INT, frequency, error.real) + 1j * np.interp(F_INT, frequency, error.imag)
    gain = ac[:, 3] + 1j * ac[:, 4]
    relative = abs(gain) / abs(gain[0])
    pole = frequency[np.argmax(relative < 2 ** -0.5)]
    lag = -np.degrees(np.angle(np.interp(F_INT, frequency, gain.real) + 1j * np.interp(F_INT, frequency, gain.imag)))
    step = table(folder / "step.txt")
    time, deviation = step[:, 0], (step[:, 1] - step[:, 2]) * 1e3
    settled = deviation[(time > 1.5e-6) & (time < 2e-6)]
    after = deviation[(time > 5e-6) & (time < 6e-6)]
    return {
        "corner": corner_name,
        "x_error_mv_low": 1e3 * (track[0, 1] - track[0, 2]),
        "x_error_mv_vcm": 1e3 * (track[1, 1] - track[1, 2]),
        "x_error_mv_high": 1e3 * (track[2, 1] - track[2, 2]),
        "x_error_pct_at_516khz": 100 * abs(at_fint),
        "x_error_angle_deg_at_516khz": float(np.degrees(np.angle(at_fint))),
        "copy_gain": float(abs(gain[0])),
        "copy_pole_mhz": float(pole) / 1e6,
        "copy_peaking_db": float(20 * np.log10(relative.max())),
        "copy_lag_deg_at_516khz": float(lag),
        "x_error_peak_pct": 100 * float(abs(error).max()),
        "x_error_peak_mhz": float(frequency[np.argmax(abs(error))]) / 1e6,
        "ripple_before_step_mv": float(np.ptp(settled)),
        "ripple_after_step_mv": float(np.ptp(after)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/studies/csdn/xloop")
    args = parser.parse_args()
    out = ROOT / args.out
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: measure(corner, out), args.corners))
    (out / "summary.json").write_text(json.dumps(results, indent=1))
    for result in results:
        print(json.dumps({name: round(value, 3) if isinstance(value, float) else value for name, value in result.items()}))


if __name__ == "__main__":
    main()
