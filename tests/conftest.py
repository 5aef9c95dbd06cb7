"""Shared fixtures: one run of the main job on the spine macro and one of the cell library per session
(fresh ngspice runs into a fresh cache), and the reading of NOT_YET_MET.md: every item a run leaves
out is a row of the list, and every row of a gate the run judges is an item it left out."""
from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from ilbend.spec import load_spec

REPO = Path(__file__).resolve().parent.parent
SPINE = REPO / "tests" / "cases" / "macros" / "spine.yaml"


TEST_CELLS = tuple(load_spec()["cells"])       # the spec's six: all of them are characterised in CI


def not_yet_met_rows() -> set[str]:
    """Row ids (first column, in backticks) of NOT_YET_MET.md; a missing or rowless list fails (it is
    never read as empty: the list holds a row for every item not yet built)."""
    path = REPO / "NOT_YET_MET.md"
    if not path.is_file():
        raise AssertionError(f"{path} is missing: the list of what is not yet met must be there")
    rows = re.findall(r"^\|\s*`([^`]+)`\s*\|", path.read_text(), flags=re.M)
    if not rows:
        raise AssertionError(f"{path} has no row in its table (| `id` | ...)")
    dup = sorted({r for r in rows if rows.count(r) > 1})
    if dup:
        raise AssertionError(f"{path}: rows listed twice: {dup}")
    return set(rows)


def not_yet_met_row(row_id: str) -> list[str]:
    """The cells of one NOT_YET_MET.md row (id, item, measured, limit, why); a missing row fails."""
    for line in (REPO / "NOT_YET_MET.md").read_text().splitlines():
        if line.startswith(f"| `{row_id}` |"):
            return [c.strip() for c in line.strip().strip("|").split(" | ")]
    raise AssertionError(f"NOT_YET_MET.md has no row {row_id}")


def assert_left_out_listed(report: dict, written_items: set[str], prefixes: tuple[str, ...]) -> None:
    """What a run wrote and left out against NOT_YET_MET.md: every miss the run reports names a row of
    the list, and its item is not among `written_items`; every row of the list whose id starts with one
    of `prefixes` (the gates this run judges, e.g. "held-out:extracted:<cell>:") is a miss of the run (a
    row whose item passes fails: it has to leave the list)."""
    rows = not_yet_met_rows()
    misses = report["left_out"]
    unlisted = sorted({m["row"] for m in misses} - rows)
    assert not unlisted, f"left out but not on NOT_YET_MET.md: {unlisted}"
    written = sorted({m["item"] for m in misses} & written_items)
    assert not written, f"missed a gate but written: {written}"
    stale = sorted(r for r in rows if r.startswith(prefixes) and r not in {m["row"] for m in misses})
    assert not stale, f"NOT_YET_MET.md rows whose item passed in this run (remove them): {stale}"


@pytest.fixture(scope="session", autouse=True)
def temporary_folders_in_pytest_tree(tmp_path_factory):
    """Work folders that the code makes with tempfile (OpenSTA and Yosys runs without a workdir, kept
    when a run fails) go below pytest's own temporary tree, which pytest prunes, not into /tmp."""
    import tempfile
    old = tempfile.tempdir
    tempfile.tempdir = str(tmp_path_factory.mktemp("tempfile"))
    yield
    tempfile.tempdir = old


@pytest.fixture(scope="session")
def kit_stamp(tmp_path_factory):
    stamp = tmp_path_factory.mktemp("stamp") / "stamp"
    stamp.touch()
    time.sleep(0.01)
    return stamp


@pytest.fixture(scope="session")
def cache_dir(tmp_path_factory):
    """A fresh ngspice cache for the session; $ILBEND_TEST_CACHE (a folder) reuses one across sessions
    while a change is worked on. CI never sets it: its runs are fresh."""
    kept = os.environ.get("ILBEND_TEST_CACHE")
    if kept:
        Path(kept).mkdir(parents=True, exist_ok=True)
        return Path(kept)
    return tmp_path_factory.mktemp("ngspice-cache")


@pytest.fixture(scope="session")
def spine_run(tmp_path_factory, cache_dir, kit_stamp):
    """(report, out folder) of `python -m ilbend run spine.yaml` with a fresh cache."""
    from ilbend.pipeline import run
    out = tmp_path_factory.mktemp("spine") / "out"
    report = run(SPINE, out, cache=cache_dir)
    return report, out


def kit_changed_since(stamp: Path) -> list[str]:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = subprocess.run(["find", root, "-newer", str(stamp), "-type", "f"], capture_output=True, text=True)
    if p.returncode != 0 or not Path(root, "sky130A").is_dir():     # an unreadable kit is never "unchanged"
        raise AssertionError(f"find over {root} failed (exit {p.returncode}): {p.stderr.strip()[:300]}")
    return p.stdout.split()[:20]


@pytest.fixture(scope="session")
def cells_run(tmp_path_factory, cache_dir):
    """(report, out folder) of `python -m ilbend cells` (the spec's six cells, extracted netlists),
    sharing the session's cache with the spine run."""
    from ilbend.cell_library import run_cells
    out = tmp_path_factory.mktemp("cells") / "out"
    report = run_cells(list(TEST_CELLS), out, cache=cache_dir)
    return report, out
