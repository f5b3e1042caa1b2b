"""The datasheet's trim search as a control-script fragment, and the reader of the code that it writes.

Every deck of isl_integrator runs the fragment first. It sets TRIM[5:0] by successive approximation at code 4095
with VIN at VCM and CAL high, from bit 5 down, keeping each bit while CMP reads low. The found code is held for the
rest of the deck, CAL goes low again, and the code is written to a file for the post script.
"""

import re
from pathlib import Path

BITS = 6
CENTRE = 1 << (BITS - 1)
LARGEST = (1 << BITS) - 1
SEARCH_CODE = 4095
FILE = "trim_code.txt"
LABEL = "trim_code"


class TrimError(RuntimeError):
    pass


def search():
    """Lines of the fragment, for a deck whose netlist takes the parameters code, trim and cal.

    The deck's nets must be named as the ports are, so CMP is v(cmp) and the supply v(vdd), and its DC sources must
    hold VIN at VCM. The state of the search lives in shell variables, because a vector made with let belongs to the
    plot of the last analysis and can't be read once the next operating point starts a new plot.
    """
    bits = " ".join(str(bit) for bit in reversed(range(BITS)))
    return [
        "* trim search",
        f"alterparam code = {SEARCH_CODE}",
        "alterparam cal = 1",
        "set trim_found = 0",
        f"foreach trim_bit {bits}",
        "  let trim_sum = $trim_found + 2^$trim_bit",
        "  set trim_trial = $&trim_sum",
        "  alterparam trim = $trim_trial",
        "  reset",
        "* one operating point stands for the settled state after the 150 us that the datasheet allows for each bit",
        "  op",
        "  if v(cmp) < v(vdd) / 2",
        "    set trim_found = $trim_trial",
        "  end",
        "end",
        "alterparam trim = $trim_found",
        "alterparam cal = 0",
        "reset",
        f"echo {LABEL} $trim_found > {FILE}",
    ]


def read_code(folder):
    """The trim code that the fragment wrote into the run folder."""
    path = Path(folder) / FILE
    if not path.is_file():
        raise TrimError(f"{path} is missing, so the trim search did not finish")
    text = path.read_text().strip()
    found = re.fullmatch(rf"{LABEL} (-?\d+)", text)
    if not found:
        raise TrimError(f"{path} reads {text!r}, where the trim search writes '{LABEL} N'")
    code = int(found[1])
    if not 0 <= code <= LARGEST:
        raise TrimError(f"{path}: the trim code {code} is outside 0 to {LARGEST}")
    return code
