import re
from pathlib import Path

import pytest

from islora.measure import solve
from tests.spice_run import logged

CASES = Path(__file__).resolve().parent / "cases"


# synthetic logs, as ngspice writes them

HEAD = """Note: vdd: dc value used for op instead of transient time=0 value.

Note: Compatibility modes selected: hs a


Circuit: * carry bench of isl_integrator

option SCALE: Scale is set to 1e-06 for instance and model parameters
"""
TAIL = "Note: Simulation executed from .control section \n"


def solve_lines(name, kind, total):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "Using SPARSE 1.3 as Direct Linear Solver",
             f"No. of Data Rows : {1 if kind == 'op' else 942}"]
    return lines + [f"{solve.MARKER} {name} {kind}", f"Total iterations = {total}"]


def log_text(solves, notes=()):
    """A log of one load whose solves are (name, kind, iterations), with notes at the top as ngspice puts stderr."""
    lines, total = [], 0
    for name, kind, iterations in solves:
        total += iterations
        lines += solve_lines(name, kind, total)
    return "\n".join([*notes, HEAD, *lines, TAIL])


def write_log(folder, text):
    (Path(folder) / solve.LOG).write_text(text)
    return folder


CARRY = [("trim_search", "tran", 6685), ("code63", "op", 12), ("code64", "op", 40), ("code4095", "op", 7)]


def test_clean_log_gives_its_counts(tmp_path):
    counts = solve.read(write_log(tmp_path, log_text(CARRY)))
    assert counts.loads == 1 and counts.resets == 0
    assert counts.solves == tuple(solve.Solve(*entry) for entry in CARRY)
    assert counts.operating_points == 3
    assert counts.iterations_max == 40
    assert counts.figures() == [("loads", 1), ("resets", 0), ("operating_points", 3), ("newton_max", 40),
                                ("transient_iterations", 6685)]
    assert solve.check(tmp_path) == counts.figures()
    assert counts.over_budget(28) == []


@pytest.mark.parametrize("order", [(30, 70), (70, 30)])
def test_largest_operating_point_in_either_order(tmp_path, order):
    solves = [("ramp", "tran", 500), ("low", "op", order[0]), ("high", "op", order[1])]
    counts = solve.read(write_log(tmp_path, log_text(solves)))
    assert [entry.iterations for entry in counts.solves] == [500, *order]
    assert counts.iterations_max == 70
    assert counts.figures()[-1] == ("transient_iterations", 500)


def test_transients_are_summed_and_kept_out_of_the_largest(tmp_path):
    solves = [("ramp", "tran", 300), ("code1", "op", 9), ("settle", "tran", 250)]
    counts = solve.read(write_log(tmp_path, log_text(solves)))
    assert counts.iterations_max == 9
    assert dict(counts.figures())["transient_iterations"] == 550
    assert counts.over_budget(28) == []


def test_log_without_operating_points_reads_zero(tmp_path):
    counts = solve.read(write_log(tmp_path, log_text([("ramp", "tran", 120)])))
    assert counts.operating_points == 0 and counts.iterations_max == 0
    assert counts.over_budget(0) == []


# solving rules

@pytest.mark.parametrize("note", [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: Starting source stepping",
    "Warning: source stepping failed",
])
def test_stepping_note_fails(tmp_path, note):
    write_log(tmp_path, log_text(CARRY, notes=[note]))
    with pytest.raises(solve.SolveError, match="needed stepping") as error:
        solve.read(tmp_path)
    assert note in str(error.value)


def test_stepping_note_among_the_solves_fails(tmp_path):
    text = log_text(CARRY).replace("Total iterations = 6697\n",
                                   "Total iterations = 6697\nNote: Starting dynamic gmin stepping\n")
    assert "Starting dynamic gmin stepping" in text
    with pytest.raises(solve.SolveError, match="gmin stepping"):
        solve.read(write_log(tmp_path, text))


def test_nodeset_on_a_missing_net_fails(tmp_path):
    notes = ["Warning : Nodeset on non-existent node - xdut.xcsdn.nosuchnet, ignored",
             "   Please check line .nodeset v(xdut.xcsdn.nosuchnet)=0.9"]
    write_log(tmp_path, log_text(CARRY, notes=notes))
    with pytest.raises(solve.SolveError, match="the nodeset names a net that the netlist does not have") as error:
        solve.read(tmp_path)
    assert "xdut.xcsdn.nosuchnet" in str(error.value) and solve.VOID in str(error.value)


# missing or garbled logs

def test_missing_log_fails(tmp_path):
    with pytest.raises(solve.SolveError, match="run.log is missing"):
        solve.read(tmp_path)


@pytest.mark.parametrize("how, message", [
    ("empty", "shows no load of the circuit"),
    ("no load", "shows no load of the circuit"),
    ("no marker", r"names no solve \(islora_solve lines\)"),
    ("no total", "the solve code64 has no 'Total iterations' line after it"),
    ("total after the next marker", "the solve code63 has no 'Total iterations' line after it"),
    ("last total cut off", "the solve code4095 has no 'Total iterations' line after it"),
    ("total not a number", "the solve code64 has no 'Total iterations' line after it"),
])
def test_garbled_log_fails(tmp_path, how, message):
    text = log_text(CARRY)
    if how == "empty":
        text = ""
    elif how == "no load":
        text = text.replace("Circuit: ", "")
    elif how == "no marker":
        text = re.sub(rf"(?m)^{solve.MARKER} .*\n", "", text)
    elif how == "no total":
        text = text.replace("Total iterations = 6737\n", "")
    elif how == "total after the next marker":
        # the marker of code64 comes before code63's total, as a lost line of output would leave it
        text = text.replace("islora_solve code63 op\nTotal iterations = 6697\n",
                            "islora_solve code63 op\n")
        text = text.replace("islora_solve code64 op\n", "islora_solve code64 op\nTotal iterations = 6697\n")
    elif how == "last total cut off":
        text = text[:text.index("Total iterations = 6744")]
    elif how == "total not a number":
        text = text.replace("Total iterations = 6737", "Total iterations = 6.737e3")
    with pytest.raises(solve.SolveError, match=message):
        solve.read(write_log(tmp_path, text))


@pytest.mark.parametrize("name, kind", [("code 63", "op"), ("code63", "ac"), ("", "op"), ("code-63", "tran")])
def test_marker_refuses_what_the_log_could_not_name(name, kind):
    with pytest.raises(ValueError):
        solve.marker(name, kind)


# the budget of a run

def counts_of(tmp_path, solves, loads=1):
    text = log_text(solves)
    for _ in range(loads - 1):
        text = text.replace(TAIL, "Reset re-loads circuit * carry bench of isl_integrator\n\nCircuit: * carry bench "
                                  "of isl_integrator\n" + TAIL)
    return solve.read(write_log(tmp_path, text))


@pytest.mark.parametrize("iterations, over", [(100, False), (101, True)])
@pytest.mark.parametrize("place", ["first", "last"])
def test_newton_iterations_at_the_budget(tmp_path, iterations, over, place):
    solves = [("code63", "op", 12), ("code64", "op", 12)]
    solves.insert(0 if place == "first" else 2, ("code4095", "op", iterations))
    counts = counts_of(tmp_path, [("trim_search", "tran", 6685), *solves])
    assert counts.iterations_max == iterations
    found = counts.over_budget(28)
    assert bool(found) == over
    if over:
        assert found == [f"a solve of 101 Newton iterations, where {solve.ITERATIONS_MAX} is the budget"]


def test_long_transient_is_not_held_to_the_newton_budget(tmp_path):
    counts = counts_of(tmp_path, [("trim_search", "tran", 6685), ("code63", "op", 100)])
    assert counts.over_budget(28) == []


@pytest.mark.parametrize("points, over", [(28, False), (29, True)])
def test_operating_points_at_the_budget(tmp_path, points, over):
    solves = [("trim_search", "tran", 6685)] + [(f"code{index}", "op", 20) for index in range(points)]
    counts = counts_of(tmp_path, solves)
    assert counts.operating_points == points
    found = counts.over_budget(28)
    assert found == (["29 operating points, where 28 is the budget"] if over else [])


def test_reset_is_over_the_budget(tmp_path):
    counts = counts_of(tmp_path, CARRY, loads=2)
    assert counts.loads == 2 and counts.resets == 1
    assert counts.over_budget(28) == [f"2 loads of the circuit, where {solve.LOADS} is the budget (1 resets)"]


def test_every_excess_is_listed(tmp_path):
    solves = [(f"code{index}", "op", 20) for index in range(29)] + [("code4095", "op", 140)]
    found = counts_of(tmp_path, solves, loads=2).over_budget(28)
    assert len(found) == 3
    assert "2 loads" in found[0] and "30 operating points" in found[1] and "140 Newton iterations" in found[2]


# logs of real ngspice runs

def case(name):
    return (CASES / f"{name}.spice").read_text()


def test_real_log_of_two_operating_points_and_a_transient(tmp_path):
    text = case("solve_two_ops")
    for name, kind in (("first", "op"), ("second", "op"), ("ramp", "tran")):
        assert "\n".join(solve.marker(name, kind)) in text
    log = logged(tmp_path, text)
    totals = [int(value) for value in re.findall(r"(?m)^Total iterations = (\d+)", log)]
    counts = solve.read(tmp_path)
    assert counts.loads == 1 and counts.operating_points == 2
    assert [entry.name for entry in counts.solves] == ["first", "second", "ramp"]
    assert [entry.kind for entry in counts.solves] == ["op", "op", "tran"]
    assert all(entry.iterations > 0 for entry in counts.solves)
    assert sum(entry.iterations for entry in counts.solves) == totals[-1]
    assert counts.iterations_max == max(counts.solves[0].iterations, counts.solves[1].iterations)
    assert counts.over_budget(2) == []


@pytest.mark.parametrize("deck, words", [("stepping_gmin", "gmin stepping"), ("stepping_source", "source stepping")])
def test_real_stepping_note_fails(tmp_path, deck, words):
    logged(tmp_path, case(deck))
    with pytest.raises(solve.SolveError, match=words):
        solve.read(tmp_path)


def test_real_warning_of_a_nodeset_on_a_missing_net_fails(tmp_path):
    log = logged(tmp_path, case("nodeset_missing_net"))
    assert "nosuchnet" in log
    with pytest.raises(solve.SolveError, match="nosuchnet"):
        solve.read(tmp_path)


def test_real_reset_counts_two_loads(tmp_path):
    logged(tmp_path, case("solve_reset"))
    counts = solve.read(tmp_path)
    assert counts.loads == 2 and counts.resets == 1
    assert counts.operating_points == 3
    assert "2 loads of the circuit" in counts.over_budget(28)[0]


def test_real_solve_after_a_reset_counts_its_own_iterations(tmp_path):
    # the same op from the same start takes the same iterations before and after the reset
    logged(tmp_path, case("solve_reset"))
    first, second, third = solve.read(tmp_path).solves
    assert second.iterations == first.iterations
    assert third.iterations == first.iterations
