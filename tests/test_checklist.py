"""The request's and the spec's items (tests/cases/checklist.yaml, a fixed list) against NOT_YET_MET.md:
each item names the tests that show it built, or stands on the list; a listed item found built fails
(its row has to leave the list); every row of the list belongs to an item of the checklist, or is a
miss of a gate that a run judges per cell, arc or net (those runs' tests hold such rows against what
they leave out); and no limit that the spec holds is repeated as a constant in the code."""
from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest
import yaml

from conftest import REPO, not_yet_met_rows
from ilbend.schema import BUILT_CORNERS

CHECKLIST = REPO / "tests" / "cases" / "checklist.yaml"
PACKAGE = REPO / "ilbend"
RUN_JUDGED = ("held-out:", "kit-median:", "check:", "playback:", "path:", "limit:", "watch:", "stage:")   # rows of per-item misses


def _items() -> list[dict]:
    items = yaml.safe_load(CHECKLIST.read_text())["items"]
    assert len(items) >= 30, "the checklist holds every item of the request and the spec"
    return items


def _tests_in(path: Path) -> set[str]:
    tree = ast.parse(path.read_text())
    return {n.name for n in tree.body if isinstance(n, ast.FunctionDef) and n.name.startswith("test_")}


def _source(exclude: tuple[str, ...] = ()) -> str:
    """The package's Python, Tcl and deck text, less the files named in `exclude`."""
    return "\n".join(p.read_text() for p in sorted(PACKAGE.rglob("*"))
                     if p.suffix in (".py", ".tcl", ".sp") and p.name not in exclude)


def _power_group_written() -> bool:
    """A leakage_power or internal_power group in the committed cell library sample or in the
    Liberty writer's groups."""
    sample = (REPO / "docs" / "samples" / "cells" / "ilbend_cells_tt.lib").read_text()
    writer = (PACKAGE / "liberty" / "writer.py").read_text()
    return bool(re.search(r"^\s*(leakage_power|internal_power)\s*\(", sample, flags=re.M)
                or re.search(r"open\(f?\"(leakage_power|internal_power)", writer))


def _hier_sdf_has_sleep() -> bool:
    sdf = REPO / "docs" / "samples" / "ilbend_spine_hier.sdf"
    return bool(re.search(r"IOPATH\s+SLEEP\b", sdf.read_text()))


# A listed item found built: each probe looks for the thing the row says is missing, in the code or
# in the committed samples that the code wrote.
BUILT = {
    "corner:ss": lambda: "ss" in BUILT_CORNERS,
    "corner:ff": lambda: "ff" in BUILT_CORNERS,
    "corner:hh": lambda: "hh" in BUILT_CORNERS,
    "corner:ll": lambda: "ll" in BUILT_CORNERS,
    "corner:rc-files": lambda: "rc_corner_files" in _source(exclude=("schema.py",)),
    "tc-vc:resistors": lambda: "temperature_range" in _source(exclude=("schema.py",)),
    "sta:multi-corner": lambda: "define_corners" in _source(),
    "power:cells": _power_group_written,
    "power:macro": _power_group_written,
    "lef:macro": lambda: "MACRO" in _source() and "PIN" in _source() and any(PACKAGE.rglob("*lef*")),
    "verilog-model:macro": lambda: "specify" in (PACKAGE / "netlist" / "verilog_writer.py").read_text(),
    "sdf:hier-sleep": _hier_sdf_has_sleep,
}
# Rows whose item a probe cannot see in the code; each is held by the test named.
HELD_ELSEWHERE = {
    "gates:past-limit-cases": "a table of every gate with its four kinds of case is not written yet",
    "fault:heads_dropped": "tests/test_family_layout.py::test_members_a_fault_cannot_reach_are_listed",
    "fault:corner_full_square": "tests/test_family_layout.py::test_members_a_fault_cannot_reach_are_listed",
    "fault:pin-caps-swapped": "tests/test_cell_checks.py::test_fault_pin_caps_swapped_where_they_differ",
    "fault:max-capacitance-fastest-slew": "tests/test_cell_checks.py::test_fault_max_capacitance_min_for_max",
    "decks:step-limit": "every deck's step limit is decks.step_limit, min(T/1000, 5 ps); no finer limit or deck is built",
    "independent:unchecked-figures": "each figure of the row has no second method in the code (a reading of it for the independent stage check)",
    "ci:two-core-time": "CI's own time is measured outside the tests; README.md gives each clean-clone run, one over 60 min",
}


# An item that no test can show from inside the tests (CI's own time) is met by a measurement that a
# file of the repository states with its run: the figure, the command's setting and the commit. CI's time
# is not held today (row ci:two-core-time); an item that names `measured:` is judged by this reader.
CI_TIME = re.compile(r"On two cores `\.ci/run` took (\d+) min (\d+) s \((\d+) passed, 0 failed; a clean clone of\s+"
                     r"([0-9a-f]{7,40}), empty HOME, CI=true, `taskset -c 0,1`, ILBEND_WORKERS=2")
CI_LIMIT_MIN = 60          # the request: CI "ends within 60 minutes", timed on two cores


def ci_time_minutes(text: str) -> float:
    """The measured CI time on two cores stated in `text` (minutes); AssertionError when it is not stated
    with its run."""
    m = CI_TIME.search(text)
    assert m, "no measured CI time on two cores with its run (clean clone, commit, taskset, workers)"
    return int(m.group(1)) + int(m.group(2)) / 60


def test_checklist_items_are_built_or_listed():
    rows = not_yet_met_rows()
    for it in _items():
        built, listed, measured = it.get("built_by") or [], it.get("rows") or [], it.get("measured")
        assert built or listed or measured, f"{it['item']}: names neither a test, a row nor a measurement"
        if measured:
            assert ci_time_minutes((REPO / measured).read_text()) < CI_LIMIT_MIN, f"{it['item']}: over the limit"
        for ref in built:
            file, name = ref.split("::")
            assert (REPO / file).is_file() and name in _tests_in(REPO / file), f"{it['item']}: no test {ref}"
        for row in listed:
            assert row in rows, f"{it['item']}: row {row} is not on NOT_YET_MET.md"
    tests, cases, fixtures = REPO / "tests", REPO / "tests" / "cases", REPO / "tests" / "fixtures"
    stray = [str(p.relative_to(tests)) for p in tests.rglob("*") if p.is_file() and p.suffix not in (".py", ".pyc")
             and not (p.is_relative_to(cases) or p.is_relative_to(fixtures))]
    assert cases.is_dir() and not stray, f"test inputs outside tests/cases and tests/fixtures: {stray}"


def test_every_row_belongs_to_an_item_or_a_judged_run():
    named = {r for it in _items() for r in it.get("rows") or []}
    orphans = sorted(r for r in not_yet_met_rows() if r not in named and not r.startswith(RUN_JUDGED))
    assert not orphans, f"NOT_YET_MET.md rows that no checklist item names: {orphans}"


def test_a_listed_item_is_not_built():
    rows = not_yet_met_rows()
    named = {r for it in _items() for r in it.get("rows") or []}
    unprobed = sorted(named - set(BUILT) - set(HELD_ELSEWHERE))
    assert not unprobed, f"rows with neither a probe nor the test that holds them: {unprobed}"
    built = sorted(r for r, probe in BUILT.items() if r in rows and probe())
    assert not built, f"listed on NOT_YET_MET.md but found built (remove the rows): {built}"


@pytest.mark.parametrize("text, minutes", [
    ("On two cores `.ci/run` took 59 min 59 s (9 passed, 0 failed; a clean clone of\nabc1234, empty HOME, "
     "CI=true, `taskset -c 0,1`, ILBEND_WORKERS=2", 59 + 59 / 60),
    ("On two cores `.ci/run` took 60 min 0 s (9 passed, 0 failed; a clean clone of abc1234, empty HOME, "
     "CI=true, `taskset -c 0,1`, ILBEND_WORKERS=2", 60.0)])
def test_ci_time_read_with_its_run(text, minutes):
    assert ci_time_minutes(text) == pytest.approx(minutes)
    assert (ci_time_minutes(text) < CI_LIMIT_MIN) == (minutes < 60)


@pytest.mark.parametrize("text", [
    "",                                                                     # no figure
    "On two cores `.ci/run` took 37 min 13 s",                              # no run named
    "On two cores `.ci/run` took 37 min 13 s (1049 passed, 2 failed; a clean clone of cd626de, empty HOME, "
    "CI=true, `taskset -c 0,1`, ILBEND_WORKERS=2",                          # a failed run
    "On two cores `.ci/run` took 37 min 13 s (1049 passed, 0 failed; a clean clone of cd626de, empty HOME, "
    "CI=true, `taskset -c 0-4`, ILBEND_WORKERS=5"])                         # not two cores
def test_ci_time_without_its_run_fails(text):
    with pytest.raises(AssertionError):
        ci_time_minutes(text)


def test_the_corners_refused_are_the_corners_listed():
    rows = not_yet_met_rows()
    for c in ("tt", "ss", "ff", "hh", "ll"):
        assert (f"corner:{c}" in rows) == (c not in BUILT_CORNERS), c


NUMERICAL = {   # tolerances of a method, not limits of the specification
    "CG_RTOL": "the conjugate-gradient solver's stopping residual (squares.py)",
    "RANGE_TOL_FF": "the resolution of report_lib_cell's printed capacitance, two decimals of fF (sta.py)",
    "_close": "a comparison helper whose callers pass the tolerance (sta.py)",
}


def test_no_limit_repeated_in_the_code():
    """No module-level constant of the package holds a tolerance (a name with TOL, TOLERANCE or MARGIN
    bound to a number), and no function defaults a tolerance argument to a number: every limit is read
    from the spec (ilbend.gates.tolerance, point_tolerance). NUMERICAL names the method tolerances."""
    found = []
    for p in sorted(PACKAGE.rglob("*.py")):
        tree = ast.parse(p.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Assign) and isinstance(node.value, ast.Constant):
                for t in node.targets:
                    if isinstance(t, ast.Name) and re.search(r"TOL|TOLERANCE|MARGIN", t.id) \
                            and isinstance(node.value.value, (int, float)) and t.id not in NUMERICAL:
                        found.append(f"{p.name}: {t.id} = {node.value.value}")
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                args = node.args.args[len(node.args.args) - len(node.args.defaults):]
                for a, d in zip(args, node.args.defaults):
                    if a.arg in ("tol", "rel", "rel_tol", "tolerance") and isinstance(d, ast.Constant) \
                            and isinstance(d.value, (int, float)) and node.name not in NUMERICAL:
                        found.append(f"{p.name}: {node.name}({a.arg}={d.value})")
    assert not found, f"limits repeated in the code instead of read from the spec: {found}"


def test_no_bound_is_widened():
    """The request allows a wider bound only with a measured reason (tolerances.widened_bound_max_factor):
    no gate of the package applies one, so no code reads that factor."""
    assert "widened_bound_max_factor" not in _source(exclude=("schema.py",))
