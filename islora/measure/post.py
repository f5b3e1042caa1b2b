"""Running a bench's post script: read the run folder, print the figures, or fail with a message."""

import math
import os
import sys
from pathlib import Path

# A net more than this outside the supply is in no physical state of the block: the run fell on a non-physical
# root of the kit's resistor model (CS/DN study, "The resistor model's root in a transient"), and is void.
RAIL_MARGIN_V = 0.5
# the words of every such void run, which islora.measure.run looks for to count a listed miss
VOID = "non-physical root of the models"


def outside_supply(net, value, vdd, when=""):
    """Why net's value voids the run, or None while it is within RAIL_MARGIN_V of the supply."""
    if -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V:
        return None
    return (f"{net} reads {value:g} V{when} with VDD at {vdd:g} V, more than {RAIL_MARGIN_V:g} V outside the supply; "
            f"no physical state does that")


def wrdata_lines(path, error):
    """The non-empty lines of a wrdata file, split into words; error(message) when it is missing or empty."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing; the deck writes it with wrdata")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise error(f"{path} is empty")
    return lines


def table(path, header, error):
    """Rows of a transient's wrdata file, by column name, with time rising and every value a finite number."""
    path = Path(path)
    lines = wrdata_lines(path, error)
    names = [word.lower() for word in lines[0]]
    if names != list(header):
        raise error(f"{path}: the header reads {' '.join(lines[0])}, but the deck writes {' '.join(header)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise error(f"{path} line {number}: {len(words)} columns where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path} line {number}: not a row of numbers: {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise error(f"{path} line {number}: a value is not finite")
        rows.append(dict(zip(header, values)))
    if len(rows) < 2:
        shown = "1 row" if len(rows) == 1 else f"{len(rows)} rows"
        raise error(f"{path} holds {shown} of numbers, where the deck writes a whole run")
    times = [row["time"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise error(f"{path}: the time does not rise")
    return rows


def guarded_table(path, header, nets, first_step_s, error):
    """Rows of a transient that starts within first_step_s of t = 0, with every net of nets inside the supply at
    every time point."""
    rows = table(path, header, error)
    if not 0 <= rows[0]["time"] <= first_step_s:
        raise error(f"{path}: the transient starts at {rows[0]['time']:g} s, not from t = 0")
    for row in rows:
        for net in nets:
            reason = outside_supply(net, row[net], row["v(vdd)"], f" at {row['time']:g} s")
            if reason:
                raise error(f"{path}: {reason}, so the run fell on a {VOID} and is void")
    return rows


def main(bench, figures, error, argv=None):
    """figures(folder) gives (name, value) pairs; error is the exception class of a bad run folder."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(f"usage: python3 -m islora.measure.{bench} [FOLDER]  (default $SIGNOFF_DIR, else the current folder)",
              file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = figures(folder)
    except error as failure:
        print(f"{bench} bench: {failure}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.9g}")
    return 0
