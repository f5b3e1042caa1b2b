"""Study bench of an op-amp design file outside CI: signoff's loop bench on its netlisted schematic, its supply
and output devices' currents at VIN = VCM, and the virtual-ground error with 65 uA drawn from or pushed into OUT
at VCM +/- 0.6 V.

    python studies/opamp_ab/bench.py DESIGN.toml FOLDER CORNER [CORNER ...]
    python studies/opamp_ab/bench.py DESIGN.toml FOLDER --samples N

Writes FOLDER/CORNER/ and prints one line of figures a corner. With --samples, N op-amps in one deck at tt with
the kit's mismatch (seed 1) give the spread of the output devices' quiescent current, in FOLDER/samples/.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from islora import kit  # noqa: E402
from islora.schematic import write, xschem  # noqa: E402
from test_sizing import loop_bench_on_schematic  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LOAD = 65e-6
SWING = 0.6


def ngspice(folder, name, lines):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text("\n".join(lines + [".end", ""]))
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"(?m)^(\S.*?) = ([-+]?\d\.\d+e[-+]\d+)$", done.stdout))
    if done.returncode != 0 or not found:
        raise SystemExit(f"{folder / name}: ngspice failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {key: float(value) for key, value in found.items()}


def currents(folder, netlist, corner, design):
    probes = [f"print @m.x1.xm{name}.msky130_fd_pr__{kind}_01v8[id]" for name, kind in (("11", "nfet"), ("12", "pfet"))
              if design.get(f"m{name}", {}).get("kind") == kind]
    lines = ["* supply and output devices at VIN = VCM", kit.kit().header(kit.CORNERS[corner]), f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", "Ibias vdd ibias 2u", "X1 vcm vg out vdd 0 ibias isl_opamp",
             "Rfeedback out vg 1meg", "Rload out vcm 100k", ".control", "op", "print -i(vdd)"] + probes + [".endc"]
    return ngspice(folder, "supply.spice", lines)


def drive(folder, netlist, corner, sign):
    """OUT at VCM + sign * SWING through an inverting gain of -1, with LOAD leaving OUT when sourcing."""
    lines = ["* output current", kit.kit().header(kit.CORNERS[corner]), f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", f"Vset set 0 {{vdd/2 - {sign * SWING}}}", "Ibias vdd ibias 2u",
             "X1 vcm vg out vdd 0 ibias isl_opamp", "Rin set vg 100k", "Rfeedback out vg 100k",
             f"Iload out 0 {sign * LOAD}", ".control", "op", "print (v(vg) - v(vcm)) * 1e3", "print v(out) - v(vcm)",
             ".endc"]
    return ngspice(folder, f"drive_{'source' if sign > 0 else 'sink'}.spice", lines)


def samples(folder, netlist, count):
    """Output devices' current (m12) of count op-amps at tt, each with its own mismatch draw."""
    lines = ["* quiescent current over mismatch", kit.kit().header(kit.CORNERS["tt"], mismatch=True), ".option seed=1",
             f".include {netlist}", "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}"]
    for index in range(count):
        lines += [f"Ibias{index} vdd ibias{index} 2u", f"X{index} vcm vg{index} out{index} vdd 0 ibias{index} isl_opamp",
                  f"Rfeedback{index} out{index} vg{index} 1meg", f"Rload{index} out{index} vcm 100k"]
    lines += [".control", "op"] + [f"print @m.x{index}.xm12.msky130_fd_pr__pfet_01v8[id]" for index in range(count)]
    found = ngspice(folder, "samples.spice", lines + [".endc"])
    values = [abs(value) * 1e6 for value in found.values()]
    if len(values) != count or len(set(values)) != count:
        raise SystemExit(f"{folder}: expected {count} different samples, read {len(values)}")
    return values


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    design_path, out = Path(argv[0]).resolve(), Path(argv[1]).resolve()
    if argv[2] == "--samples":
        import statistics
        folder = out / "samples"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = xschem.netlist(write.write_cell(design_path, folder), folder / "isl_opamp.spice", subckt=True, lvs=True)
        values = samples(folder, netlist, int(argv[3]))
        print(f"tt, {len(values)} samples: m12 quiescent {statistics.mean(values):.1f} uA mean, "
              f"{statistics.stdev(values):.2f} uA sigma, {min(values):.1f} to {max(values):.1f} uA")
        return
    design = tomllib.loads(design_path.read_text())["device"]
    for corner in argv[2:]:
        folder = out / corner
        (folder / "loop").mkdir(parents=True, exist_ok=True)
        loop = loop_bench_on_schematic(folder / "loop", corner, design=design_path)
        netlist = xschem.netlist(write.write_cell(design_path, folder), folder / "isl_opamp.spice", subckt=True, lvs=True)
        supply = currents(folder, netlist, corner, design)
        ids = ", ".join(f"{key.split('.')[2]} {abs(value) * 1e6:.1f} uA" for key, value in supply.items() if key.startswith("@"))
        drives = []
        for sign, word in ((1, "sourcing"), (-1, "sinking")):
            figures = drive(folder, netlist, corner, sign)
            drives.append(f"{word} {figures['(v(vg) - v(vcm)) * 1e3']:.2f} mV at OUT - VCM = {figures['v(out) - v(vcm)']:+.3f} V")
        print(f"{corner}: dc_gain {loop['dc_gain_db']:.1f} dB, pm {loop['pm_deg']:.1f} deg, ugf {loop['ugf_hz'] / 1e6:.2f} MHz, "
              f"idd {supply['-i(vdd)'] * 1e6:.1f} uA, {ids}; virtual-ground error {', '.join(drives)}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
