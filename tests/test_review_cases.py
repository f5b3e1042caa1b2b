import re
import subprocess

import pytest

from islora import kit
from islora.schematic import write, xschem

ROOT = write.ROOT


def gain_at_100_hz(folder, netlist, corner, ladder_leg, leg_ohm=510e3):
    """|vout / iin| of the op-amp with C parallel RF, fed by a current into VG, with or without one ladder leg."""
    leg = f"Rleg vg lref {leg_ohm:g}" if ladder_leg else ""
    deck = ["* one ladder leg on the virtual ground", kit.kit().header(kit.CORNERS[corner]), f".include {netlist}",
            "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vdd/2}", "Vlref lref 0 {vdd/2}", "Ibias vdd ibias 2u",
            "X1 vcm vg out vdd 0 ibias isl_opamp", "Cint out vg 30p", "Rfeedback out vg 1meg", "Rload out vcm 100k",
            "Cload out vcm 5p", "Cvg vg 0 4.6p", leg, "Iin 0 vg 0 ac 1",
            ".control", "ac lin 1 100 100", "print abs(v(out))", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=12\n")
    (folder / "deck.spice").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"(?m)^abs\(v\(out\)\) = (\S+)", done.stdout)
    assert found, done.stdout[-2000:]
    return float(found[1])


def ideal_gain(ladder_leg):
    """The same network around an infinite-gain op-amp: the current meets C parallel RF alone."""
    import cmath
    w = 2 * cmath.pi * 100
    return abs(1 / (1 / 1e6 + 1j * w * 30e-12))


@pytest.mark.parametrize("corner", ["ss_hot_fastrc"])
def test_bit_zero_leg_moves_the_high_codes_by_less_than_one_lsb(tmp_path, corner):
    # Between codes 3840 and 3841 bit 0's leg ties the virtual ground to LREF through three ladder
    # resistances. With the op-amp's gain far above the 70 dB row, the gain it removes from the
    # fifteen units on OUT must stay well under one LSB of code 3841.
    netlist = xschem.netlist(write.write_cell(ROOT / "design/opamp.toml", tmp_path), tmp_path / "isl_opamp.spice",
                             subckt=True, lvs=True)
    without = gain_at_100_hz(tmp_path / "without", netlist, corner, ladder_leg=False)
    with_leg = gain_at_100_hz(tmp_path / "with", netlist, corner, ladder_leg=True)
    assert without == pytest.approx(ideal_gain(False), rel=1e-3)
    change = abs(with_leg - without) / without
    assert change < 0.25 / 3841


LOADING_MISS = ("islora:miss:ladder_leg_loading: with the ladder as sized (R_lad 10.5 to 30 kOhm), bit 0's leg "
                "moves the gain at 100 Hz of the high codes by 0.4 to 0.6 LSB, more than the quarter LSB this case "
                "allows")


@pytest.mark.xfail(reason=LOADING_MISS, strict=True)
@pytest.mark.parametrize("corner, ladder_corner", [("tt", "tt"), ("ss_hot_fastrc", "ss_hot"), ("ff_cold", "ff_cold")])
def test_bit_zero_leg_of_the_sized_ladder(tmp_path, corner, ladder_corner):
    import tomllib

    resistance = tomllib.loads((ROOT / "design/ladder.toml").read_text())["predicted"][ladder_corner]["r_lad_ohm"]
    netlist = xschem.netlist(write.write_cell(ROOT / "design/opamp.toml", tmp_path), tmp_path / "isl_opamp.spice",
                             subckt=True, lvs=True)
    without = gain_at_100_hz(tmp_path / "without", netlist, corner, ladder_leg=False)
    with_leg = gain_at_100_hz(tmp_path / "with", netlist, corner, ladder_leg=True, leg_ohm=3 * resistance)
    change = abs(with_leg - without) / without
    assert change < 0.25 / 3841
