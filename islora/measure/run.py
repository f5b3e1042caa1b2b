"""Runs the integrator's benches on its schematic netlist outside signoff, at chosen corners and mismatch seeds.

Each run gets its own folder with the bench deck, the corner's model section from the kit's combined library (as
signoff writes it), `.option seed` for a mismatch sample, and the netlist of build/netlist and the corner's nodeset
of build/nodeset included by their full paths. A mismatch sample of the startup bench ends after the supply ramps.
ngspice runs the deck with one thread, then the bench's post script reads the folder, and the figures of every run
go to summary.json beside the runs. With --budget a run that exceeds the budget's counts fails.

A known weakness can be named with --listed-miss: a run whose post script voids it for a non-physical root of the
models then counts as that miss of signoff/pending, which must list it, and not as a failure. Any other failure,
an ngspice error among them, still fails.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import CORNERS, kit
from . import carry, solve
from .post import VOID

ROOT = Path(__file__).resolve().parents[2]

NETLIST = ROOT / "build/netlist/isl_integrator.spice"
NODESETS = ROOT / "build/nodeset"
BENCHES = ("carry", "carry_high", "startup")
# operating points a run may solve; the startup bench's transients start from the zero state and solve none
OPERATING_POINTS_MAX = {"carry": carry.OPERATING_POINTS_MAX, "carry_high": carry.OPERATING_POINTS_MAX, "startup": 0}
BINARY_NETLIST = ROOT / "build/netlist/isl_csdn_binary.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
PENDING = ROOT / "signoff/pending"


class RunError(RuntimeError):
    pass


def binary_netlist(integrator=NETLIST, binary=BINARY_NETLIST):
    """isl_integrator's netlist with the study cell isl_csdn_binary in the place of isl_csdn, for the decoder study."""
    for path in (integrator, binary):
        if not Path(path).is_file():
            raise RunError(f"{path} is missing; run islora schematic first")
    text, count = re.subn(r"(?m)^(xcsdn [^\n]*) isl_csdn$", r"\1 isl_csdn_binary", Path(integrator).read_text())
    if count != 1:
        raise RunError(f"{integrator} has no single xcsdn instance of isl_csdn to replace")
    cell = Path(binary).read_text()
    if not re.search(r"(?m)^\.subckt isl_csdn_binary ", cell):
        raise RunError(f"{binary} does not define isl_csdn_binary")
    return text.rstrip("\n") + "\n\n" + cell


def deck(bench, corner_name, seed=None, benches=ROOT / "benches", netlist=NETLIST, nodesets=NODESETS):
    """The bench deck with the corner's models, the seed, the netlist's full path and the corner's nodeset (none
    where nodesets is None)."""
    path = Path(benches) / f"{bench}.spice"
    if not path.is_file():
        raise RunError(f"{path} is missing; run islora schematic first")
    text = path.read_text()
    if not any(line.startswith(".lib ") for line in text.split("\n")):
        raise RunError(f"{path} has no .lib line for the corner's models to replace")
    corner = CORNERS[corner_name]
    header = kit().header(corner, mismatch=seed is not None)
    if seed is not None:
        header = f".option seed={seed}\n" + header
    lines = []
    for line in text.split("\n"):
        if line.startswith(".lib "):
            lines.append(header.rstrip())
        elif line.startswith(".include ") and "isl_integrator.spice" in line:
            lines.append(f".include {netlist}")
        elif line.startswith(".include ") and "/nodeset/" in line:
            if nodesets is None:
                continue
            path = Path(nodesets) / f"{corner_name}.spice"
            if not path.is_file():
                raise RunError(f"{path} is missing; run islora nodeset first")
            lines.append(f".include {path}")
        elif line.strip() == ".param sweep=1" and seed is not None:
            lines.append(".param sweep=0")
        elif re.fullmatch(r"\.param vdd=\S+", line.strip()):
            continue
        else:
            lines.append(line)
    return "\n".join(lines)


def ngspice(folder, text):
    """Run a deck in folder with one thread, its output in the log; ngspice's exit status and CPU seconds."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(text)
    with (folder / solve.LOG).open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run(bench, corner_name, seed, out, netlist=NETLIST):
    """One run in its own folder, with its figures, its counts and the CPU seconds of ngspice."""
    label = corner_name if seed is None else f"{corner_name}_seed{seed:02d}"
    folder = out / bench / label
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    started = time.time()
    status, cpu_seconds = ngspice(folder, deck(bench, corner_name, seed, netlist=netlist))
    seconds = time.time() - started
    post = subprocess.run([sys.executable, "-m", f"islora.measure.{bench}", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(post.stdout)}
    result = {"bench": bench, "corner": corner_name, "seed": seed, "seconds": round(seconds, 1),
              "cpu_seconds": round(cpu_seconds, 1), "ngspice_exit": status,
              "post_exit": post.returncode, "figures": figures}
    if post.returncode:
        result["error"] = post.stderr.strip()
    try:
        result["over_budget"] = solve.read(folder).over_budget(OPERATING_POINTS_MAX[bench])
    except solve.SolveError as error:
        result["over_budget"] = [str(error)]
    return result


def listed(key, pending=PENDING):
    """Whether signoff/pending has a row for key."""
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError:
        return False
    return any(line.split()[:1] == [key] for line in lines)


def verdict(result, miss=None, budget=False):
    """'passed', 'failed', or 'miss' for a run that the listed miss covers; with budget, a run over the budget's
    counts fails."""
    if result["ngspice_exit"]:
        return "failed"
    if budget and result.get("over_budget", ["no counts"]):
        return "failed"
    if result["post_exit"]:
        return "miss" if miss and VOID in result.get("error", "") else "failed"
    return "passed"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=0, help="mismatch samples at each corner, seeds 1 to N (0: nominal)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default="build/studies/csdn")
    parser.add_argument("--csdn", choices=["pointer", "binary"], default="pointer",
                        help="binary: the study cell isl_csdn_binary in place of isl_csdn")
    parser.add_argument("--budget", action="store_true",
                        help="fail a run that loads more than once, resets, or exceeds the operating points or the "
                             "Newton iterations of a solve that the budget allows")
    parser.add_argument("--listed-miss", metavar="KEY",
                        help="count a run voided for a non-physical root as this row of signoff/pending")
    args = parser.parse_args(argv)
    if args.listed_miss and not listed(args.listed_miss):
        print(f"{args.listed_miss} is not a row of {PENDING}; a miss must be listed there", file=sys.stderr)
        return 2
    if not NETLIST.is_file():
        print(f"{NETLIST} is missing; run islora schematic first", file=sys.stderr)
        return 2
    try:
        for corner in args.corners:
            deck(args.bench, corner)
    except RunError as error:
        print(error, file=sys.stderr)
        return 2

    out = ROOT / args.out
    netlist = NETLIST
    if args.csdn == "binary":
        try:
            text = binary_netlist()
        except RunError as error:
            print(error, file=sys.stderr)
            return 2
        netlist = out / args.bench / "isl_integrator_binary.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(text)
    tasks = [(corner, seed) for corner in args.corners
             for seed in (range(1, args.seeds + 1) if args.seeds else [None])]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda task: run(args.bench, task[0], task[1], out, netlist), tasks))

    summary = out / args.bench / "summary.json"
    summary.write_text(json.dumps(results, indent=1))
    failed = 0
    for result in results:
        shown = {name: value for name, value in result["figures"].items()
                 if not re.search(r"_code\d+$|^dnl_lsb_|^x_minus_y", name)}
        outcome = verdict(result, args.listed_miss, args.budget)
        note = f" (listed miss {args.listed_miss})" if outcome == "miss" else ""
        over = "; over the budget: " + "; ".join(result["over_budget"]) if args.budget and result["over_budget"] else ""
        print(f"{args.bench} {result['corner']} seed {result['seed']} {result['seconds']:.0f} s, "
              f"{result['cpu_seconds']:.0f} CPU s{note}: " + (result.get("error") or json.dumps(shown)) + over)
        failed += outcome == "failed"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
