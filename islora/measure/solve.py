"""The solving rules of isl_integrator's benches, read back from an ngspice log.

Every solve of a bench deck is followed by a marker line and `rusage totiter`, whose total counts Newton iterations
since the circuit was loaded, so the difference between two markers is one solve's iterations. The log must show
one load and no reset, no gmin or source stepping note, and no nodeset on a net that does not exist, because
ngspice runs on with a partial nodeset, which is the start that converged onto a root of the resistor model. A log
that breaks a rule makes the run void.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from .post import VOID

LOG = "run.log"
MARKER = "islora_solve"
# the budget of one run, in counts
LOADS = 1
RESETS = 0
ITERATIONS_MAX = 100

LOADED = re.compile(r"(?m)^Circuit: ")
STEPPING = re.compile(r"(?im)^.*\b(gmin|source) stepping\b.*$")
MISSING_NODE = re.compile(r"(?im)^.*nodeset on non-existent node.*$")
SOLVE_LINE = re.compile(rf"(?m)^{MARKER} (\S+) (op|tran)\s*$")
TOTAL = re.compile(r"(?m)^Total iterations = (\d+)\s*$")


class SolveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Solve:
    name: str
    kind: str
    iterations: int


@dataclass(frozen=True)
class Counts:
    loads: int
    solves: tuple

    @property
    def resets(self):
        return self.loads - 1

    @property
    def operating_points(self):
        return sum(solve.kind == "op" for solve in self.solves)

    @property
    def iterations_max(self):
        return max((solve.iterations for solve in self.solves if solve.kind == "op"), default=0)

    def figures(self):
        transient = sum(solve.iterations for solve in self.solves if solve.kind == "tran")
        return [("loads", self.loads), ("resets", self.resets), ("operating_points", self.operating_points),
                ("newton_max", self.iterations_max), ("transient_iterations", transient)]

    def over_budget(self, operating_points_max):
        """What exceeds the budget of a run, or an empty list."""
        over = []
        if self.loads > LOADS:
            over.append(f"{self.loads} loads of the circuit, where {LOADS} is the budget ({self.resets} resets)")
        if self.operating_points > operating_points_max:
            over.append(f"{self.operating_points} operating points, where {operating_points_max} is the budget")
        if self.iterations_max > ITERATIONS_MAX:
            over.append(f"a solve of {self.iterations_max} Newton iterations, where {ITERATIONS_MAX} is the budget")
        return over


def marker(name, kind="op"):
    """Control lines after a solve: its name and the running total of Newton iterations."""
    if not re.fullmatch(r"\w+", name) or kind not in ("op", "tran"):
        raise ValueError(f"a solve is named by a word and is op or tran, not {name!r} {kind!r}")
    return [f"echo {MARKER} {name} {kind}", "rusage totiter"]


def read(folder):
    """The counts of a run from its log; SolveError when the log is missing or garbled or breaks a rule."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise SolveError(f"{path} is missing, so the solves of the run can't be checked")
    text = path.read_text(errors="replace")

    stepping = STEPPING.search(text)
    if stepping:
        raise SolveError(f"{path}: '{stepping[0].strip()}': a solve needed stepping, where every solve must start "
                         "from its nodeset or from the transient before it, so the run is void")
    missing = MISSING_NODE.search(text)
    if missing:
        raise SolveError(f"{path}: '{missing[0].strip()}': the nodeset names a net that the netlist does not have, "
                         "and a partial nodeset can converge onto a " + VOID + ", so the run is void")

    loads = len(LOADED.findall(text))
    if not loads:
        raise SolveError(f"{path} shows no load of the circuit")
    markers = list(SOLVE_LINE.finditer(text))
    if not markers:
        raise SolveError(f"{path} names no solve ({MARKER} lines)")
    solves, total, counted_at = [], 0, 0
    for index, found in enumerate(markers):
        end = markers[index + 1].start() if index + 1 < len(markers) else len(text)
        counted = TOTAL.search(text, found.end(), end)
        if not counted:
            raise SolveError(f"{path}: the solve {found[1]} has no 'Total iterations' line after it")
        # a reset reloads the circuit and starts the total again
        if LOADED.search(text, counted_at, found.start()):
            total = 0
        running = int(counted[1])
        if running < total:
            raise SolveError(f"{path}: the running total falls from {total} to {running} at the solve {found[1]} "
                             "with no load of the circuit between")
        solves.append(Solve(found[1], found[2], running - total))
        total, counted_at = running, counted.end()
    return Counts(loads, tuple(solves))


def check(folder):
    """The counts of a run whose log keeps the rules, for the post scripts' figures."""
    return read(folder).figures()
