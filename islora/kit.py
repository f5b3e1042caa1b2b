"""Kit paths, device names and the model sections of each corner.

Only sky130 is known. Every path is read from PDK_ROOT, so a machine without the kit
fails here with a plain message rather than deep inside ngspice or Magic.
"""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CAP_MIM = "sky130_fd_pr__cap_mim_m3_1"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po"
RES_HIGH = "sky130_fd_pr__res_high_po"

DEVICES = {"nfet": NFET, "pfet": PFET}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"


# The locked corners, plus the skewed processes for the tables.
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27),
    "ss_hot": Corner("ss_hot", "ss", 1.62, 85, "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -40, "low"),
    "ss_hot_fastrc": Corner("ss_hot_fastrc", "ss", 1.62, 85, "low"),
}

TABLE_CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27),
    "ss": Corner("ss", "ss", 1.62, 85),
    "ff": Corner("ff", "ff", 1.98, -40),
    "sf": Corner("sf", "sf", 1.80, 27),
    "fs": Corner("fs", "fs", 1.80, 27),
}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech/combined/sky130.lib.spice"

    @property
    def magicrc(self):
        return self.root / "libs.tech/magic/sky130A.magicrc"

    @property
    def xschemrc(self):
        return self.root / "libs.tech/xschem/xschemrc"

    def header(self, corner, mismatch=False):
        """Model cards, temperature and vdd of a corner for an ngspice deck.

        The kit pairs high and low passives with typical transistors only, so for a corner
        with both skewed the process section is written out with its res and cap files swapped.
        """
        process = corner.process + ("_mm" if mismatch else "")
        lines = [f".lib {self.models} {process}"]
        if corner.passives != "typ":
            text = self.models.read_text()
            start = text.index(f"\n.lib {process}\n")
            body = text[start:text.index(f"\n.endl {process}", start)].split("\n")[2:]
            folder = self.models.parent
            lines = []
            for line in body:
                line = line.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
                line = line.replace("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}")
                if line.startswith(".include "):
                    line = f".include {folder / line.split()[1]}"
                lines.append(line)
        lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
        return "\n".join(lines) + "\n"


def kit(name="sky130"):
    if name != "sky130":
        raise KitError(f"kit {name!r} is not known; Islora knows sky130 only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the sky130 kit can't be found")
    root = Path(pdk_root, os.environ.get("PDK", "sky130A"))
    found = Kit(name, root)
    if not found.models.is_file():
        raise KitError(f"the sky130 model library is missing: {found.models}")
    return found
