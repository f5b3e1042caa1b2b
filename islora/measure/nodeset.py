"""Writes the nodeset of every net of isl_integrator for each corner, from a nominal solve of its netlist.

A fresh operating point of the integrator fails direct Newton because of the X regulation loop, and ends in gmin
stepping, which can land on a root of the resistor model. So we never solve it from nothing. The first run powers
the block up in the startup bench's deck, runs the trim search and settles at its code 4095 for five RF C with CAL
low, and the last values of every net become a draft nodeset. The second run solves the operating point at code 4095
from that draft, and it must keep the benches' rules itself (no stepping, X within 10 mV of VCM, every guarded net
inside the supply) before its solution is written as build/nodeset/CORNER.spice.

The draft holds every net but those that the bench's sources drive, because a draft of the analog nets alone
failed direct Newton at ss_hot_fastrc. The nodeset written for the benches leaves out every net whose level follows
the code or the trim bits (decoder, switch gates and selects, the ladder's gate lines, the units' drains and the trim
DAC's switches), since the benches solve every code from it: with those nets held at their code 4095 levels, codes
64, 128, 255, 256 and 2047 went to gmin stepping at tt. The comparator's nets stay, at their levels with CAL low as
in every operating point of the benches; without them the disabled comparator's inner nodes sent every code to gmin
stepping at ss_hot_fastrc, and with them codes 0, 63, 2048 and 4095 took 21 to 32 iterations there.
"""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import CORNERS
from . import carry, integrator, post, run, solve, trim

CODE = trim.SEARCH_CODE
OUT = run.ROOT / "build/nodeset"
SETTLE_FILE = "settle.txt"
SOLVE_FILE = "solve.txt"


class NodesetError(RuntimeError):
    pass


def with_control(text, control):
    start, end = text.index(".control"), text.index(".endc")
    return text[:start] + "\n".join([".control", *control]) + "\n" + text[end:]


# nets that the bench's sources drive, and the vectors that the trim search makes with let
DRIVEN = re.compile(r"vss|vdd|vin|cal|events|d\d+|trim\d+|\w+_source|\w+_drive|\w+_level|\w+_now|trim_sum|time")


# nets whose level follows the code or the trim bits
CODED = re.compile(r"v\(xdut\.xcsdn\.(g[np][old]\d+|outb?\d+|ladb?\d+|dec_.*|d[np]\d+|trimb\d+|dd\d+|lad_d\d+b)\)")


def settle_control():
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", *trim.search(trim.SETTLED_S), "resume",
            *solve.marker("settle", "tran"), f"wrdata {SETTLE_FILE} all"]


def solved_nets(path):
    """Every net of a wrdata file of all vectors, by name, with its last value."""
    lines = post.wrdata_lines(path, NodesetError)
    names, values = lines[0], lines[-1]
    if len(lines) < 2 or len(values) != len(names):
        raise NodesetError(f"{path} holds no whole row of values")
    try:
        row = {name.lower(): float(value) for name, value in zip(names, values)}
    except ValueError:
        raise NodesetError(f"{path}: the last row is not a row of numbers") from None
    if not all(map(math.isfinite, row.values())):
        raise NodesetError(f"{path}: a value is not finite")
    return {f"v({name})": value for name, value in row.items() if "#" not in name and not DRIVEN.fullmatch(name)}


def solve_control(trim_code):
    """The operating point at CODE with the found trim code, from the draft nodeset and no transient before it."""
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", *trim.set_code(CODE), *trim.set_trim(trim_code),
            *trim.set_cal(False), "op", *solve.marker(f"code{CODE}"),
            f"wrdata {SOLVE_FILE} all"]


def nodeset_text(values, title):
    lines = [f"* {title}"]
    lines += [f".nodeset {net}={value:.9g}" for net, value in values.items()]
    return "\n".join(lines) + "\n"


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    status, _ = run.ngspice(folder, deck)
    if status:
        raise NodesetError(f"ngspice ended with {status} in {folder}; see {folder / solve.LOG}")


def check_state(folder, values, vdd, when):
    reason = integrator.broken(values, vdd, integrator.guarded(), when)
    if reason:
        raise NodesetError(f"{folder}: {reason}")
    return values[integrator.PROBE] - values["v(vcm)"]


def settle(folder, corner):
    """The draft nodeset and the trim code, from the power-up transient at corner."""
    text = run.deck("startup", corner, nodesets=None)
    ngspice(folder, with_control(text, settle_control()))
    counts = solve.read(folder)
    draft = solved_nets(folder / SETTLE_FILE)
    check_state(folder, draft, CORNERS[corner].vdd, " at the end of the power-up")
    return draft, trim.read_code(folder), counts


def nominal_solve(folder, corner, draft, trim_code):
    """The checked operating point at CODE, by net, its counts and X - VCM."""
    folder.mkdir(parents=True, exist_ok=True)
    draft_path = folder / "draft.spice"
    draft_path.write_text(nodeset_text(draft, f"draft nodeset of {corner} from the power-up transient"))
    text = run.deck("carry", corner, nodesets=None)
    text = text.replace(".control", f".include {draft_path}\n.control", 1)
    ngspice(folder, with_control(text, solve_control(trim_code)))
    counts = solve.read(folder)
    if counts.operating_points != 1 or counts.iterations_max > solve.ITERATIONS_MAX:
        raise NodesetError(f"{folder}: {counts.operating_points} operating points, the largest of "
                           f"{counts.iterations_max} Newton iterations, where one of at most {solve.ITERATIONS_MAX} "
                           "is the rule")
    solution = solved_nets(folder / SOLVE_FILE)
    missing = set(draft) - set(solution)
    if missing:
        raise NodesetError(f"{folder}: the solve lacks nets of the draft: {', '.join(sorted(missing)[:5])}")
    error = check_state(folder, solution, CORNERS[corner].vdd, " in the nominal solve")
    return solution, counts, error


def build(corner, out, work):
    folder = work / corner
    draft, trim_code, settled = settle(folder / "settle", corner)
    solution, counts, error = nominal_solve(folder / "solve", corner, draft, trim_code)
    title = (f"generated by islora nodeset from a nominal solve of build/netlist/isl_integrator.spice at {corner}, "
             f"code {CODE}, trim code {trim_code}; do not edit")
    path = Path(out) / f"{corner}.spice"
    path.write_text(nodeset_text({net: value for net, value in solution.items() if not CODED.fullmatch(net)}, title))
    return {"corner": corner, "trim_code": trim_code, "iterations": counts.iterations_max,
            "x_minus_vcm_mv": round(error * 1e3, 4), "settle_iterations": settled.figures()[-1][1],
            "vout": solution["v(vout)"], "nets": len(solution)}


def main(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = run.ROOT / "build/nodeset_runs"
    for corner in args.corners:
        if corner not in CORNERS:
            print(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}", file=sys.stderr)
            return 2

    def one(corner):
        try:
            return build(corner, out, work)
        except (NodesetError, run.RunError, solve.SolveError, trim.TrimError, carry.CarryError,
                integrator.NetError) as error:
            return {"corner": corner, "error": str(error)}

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, args.corners))
    (work / "summary.json").write_text(json.dumps(results, indent=1))
    failed = 0
    for result in results:
        print(f"nodeset {result['corner']}: " + (result.get("error") or json.dumps(result)))
        failed += "error" in result
    return 1 if failed else 0


def parser(commands):
    command = commands.add_parser("nodeset", help="nodesets of isl_integrator's analog nets from a nominal solve")
    command.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold", "ss_hot_fastrc"])
    command.add_argument("--out", default=str(OUT))
    command.add_argument("--jobs", type=int, default=2)
    return command


if __name__ == "__main__":
    top = argparse.ArgumentParser(prog="islora")
    parser(top.add_subparsers(dest="command", required=True))
    sys.exit(main(top.parse_args(["nodeset", *sys.argv[1:]])))
