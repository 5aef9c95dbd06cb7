"""The Laplace solver on polygons and macros beyond the shapes of tests/test_squares.py: the case
tests/fixtures/c-squares-self-check/ (a copy of the shared case of that name: asymmetric L, U and
serpentine polygons, and three two-leg serpentine macros), with the expected squares and kit-device
resistances its expected_*.json files give (each the sum of straight squares and standard shapes,
also solved by a second, independent Laplace solver; kit R by ngspice of the kit devices).

* every polygon through `python -m ilbend squares FILE`: exit 0 and the squares within the case's
  tolerance of the expected value;
* the solver's stopping rule: each mesh's solve conserves current (|I(1 V) - I(0 V)| within
  squares.CURRENT_MISMATCH of I) on every polygon; a deliberate test bug that restores a residual
  relative to |b| (scipy's rule) stops on a fine mesh with the currents apart and is caught; an
  iteration count too small to balance the currents fails (RunError), never a result;
* the same polygon gives the same bits whatever the cores: the solve under one pinned core and under
  every core of this process;
* the three macros through `ilbend family` (layout, DRC, the drawn body solved whole, extraction, LVS,
  the resistor gates): the drawn body's squares within tolerances.laplace_body_relative of the
  expected value, Magic's l as expected, the kit device's R at that l within 0.1 % of the case's
  ngspice figure and the prediction within tolerances.resistance_prediction of it (the run's own gate;
  checked again here);
* the longest res_xhigh_po macro through `ilbend run` (everything: exit 0, or 3 with every item left
  out listed on NOT_YET_MET.md).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import assert_left_out_listed

from ilbend import gates
from ilbend import squares as sq
from ilbend.errors import RunError
from planted import planted_module

REPO = Path(__file__).resolve().parent.parent
CASE = REPO / "tests" / "fixtures" / "c-squares-self-check"
POLYGONS = json.loads((CASE / "expected_polygons.json").read_text())
MACROS = json.loads((CASE / "expected_macros.json").read_text())["members"]
KIT_R_REL = 1e-3      # our ngspice of the kit device against the case's, same device, l and corner: the
                      # figures agree to their printed digits (a comparison of two runs, not a spec limit)


def squares_cli(*args, **kw):
    return subprocess.run([sys.executable, "-m", "ilbend", "squares", *args], cwd=REPO, capture_output=True,
                          text=True, **kw)


def test_the_case_has_its_files():
    assert sorted(p.name for p in (CASE / "polygons").glob("*.json")) == sorted(POLYGONS["cases"])
    assert sorted(p.name for p in (CASE / "macros").glob("*.yaml")) == sorted(MACROS)


@pytest.mark.parametrize("name", sorted(POLYGONS["cases"]))
def test_polygon_squares(name):
    p = squares_cli(str(CASE / "polygons" / name))
    assert p.returncode == 0, p.stderr
    got = json.loads(p.stdout)["squares"]
    want = POLYGONS["cases"][name]["squares"]
    assert abs(got - want) <= POLYGONS["tolerance_squares"], (name, got, want)


def _edge_current(field: sq.Field, edge, drop) -> float:
    """Current (A per V of sheet conductance) through one terminal edge of a solved mesh, recomputed
    here from the potential: each film cell beside the edge conducts (edge length) / (half a cell)
    times drop(v), its potential difference to the terminal."""
    (x1, y1), (x2, y2) = edge
    xc, yc = (field.xn[1:] + field.xn[:-1]) / 2, (field.yn[1:] + field.yn[:-1]) / 2
    dx, dy = np.diff(field.xn), np.diff(field.yn)
    total = 0.0
    if x1 == x2:
        k = int(np.searchsorted(field.xn, x1))
        for j in np.nonzero((yc > min(y1, y2)) & (yc < max(y1, y2)))[0]:
            for i in (k - 1, k):
                if 0 <= i < len(xc) and np.isfinite(field.v[i, j]):
                    total += dy[j] / (dx[i] / 2) * drop(field.v[i, j])
    else:
        k = int(np.searchsorted(field.yn, y1))
        for i in np.nonzero((xc > min(x1, x2)) & (xc < max(x1, x2)))[0]:
            for j in (k - 1, k):
                if 0 <= j < len(yc) and np.isfinite(field.v[i, j]):
                    total += dx[i] / (dy[j] / 2) * drop(field.v[i, j])
    return total


@pytest.mark.parametrize("name", sorted(POLYGONS["cases"]))
def test_every_mesh_conserves_current(name):
    """On every mesh of the ladder the two terminal currents agree to CURRENT_MISMATCH, recomputed here
    from the potential (the solver's own stopping rule, checked from outside), and N = 1/P agrees with
    1/I (P = I at the exact solution)."""
    polygon, terminals = sq.read_polygon_file(CASE / "polygons" / name)
    pts, (t1, t0) = sq.check_geometry(polygon, terminals)
    edge = lambda k: (pts[k], pts[(k + 1) % len(pts)])
    edges = [edge(k) for k in range(len(pts))]
    h0, guess = sq._base_cell(pts), None
    for level in range(sq.LEVELS):              # the ladder of solve_squares, one mesh at a time
        f = sq._solve_mesh(pts, edges, (edge(t1), edge(t0)), h0, level, guess)
        guess = f.v
        i_hot = _edge_current(f, edge(t1), lambda v: 1.0 - v)
        i_cold = _edge_current(f, edge(t0), lambda v: v)
        assert i_hot > 0 and abs(i_hot - i_cold) <= sq.CURRENT_MISMATCH * i_hot, (name, level, i_hot, i_cold)
        assert abs(f.squares * i_hot - 1) <= 10 * sq.CURRENT_MISMATCH, (name, level, f.squares, i_hot)


def test_a_residual_relative_to_b_is_caught():
    """Deliberate test bug (tests/cases/faults/squares_residual_relative_to_b.patch): conjugate
    gradients stop at a 2-norm residual of 1e-10 relative to |b| (scipy's rule) instead of on the
    current. The terminal cells' conductances grow as the mesh refines, so on the asymmetric L a fine
    mesh stops with its terminal currents apart: the solver's conservation check raises. The product
    solves the same polygon."""
    planted = planted_module("squares_residual_relative_to_b")
    polygon, terminals = sq.read_polygon_file(CASE / "polygons" / "l_arms_2_6.json")
    with pytest.raises(RunError, match="terminal currents disagree"):
        planted.solve_squares(polygon, terminals)
    assert abs(sq.solve_squares(polygon, terminals).squares - POLYGONS["cases"]["l_arms_2_6.json"]["squares"]) \
        <= POLYGONS["tolerance_squares"]


def test_too_few_iterations_fail(monkeypatch):
    """An iteration count that cannot balance the currents is a RunError naming the count, never a result."""
    monkeypatch.setattr(sq, "CG_MAX_ITER_PER_LINE", 1)
    polygon, terminals = sq.read_polygon_file(CASE / "polygons" / "u_legs_3_5.json")
    with pytest.raises(RunError, match="did not balance the film's currents in"):
        sq.solve_squares(polygon, terminals)


def test_same_bits_on_one_core_and_on_all():
    """The squares do not depend on how many cores the process may use (report.json carries them): the
    CLI's whole output under one pinned core and under this process's cores is the same text."""
    polygon = str(CASE / "polygons" / "snake_end_legs_5p91_4p91.json")
    cores = sorted(os.sched_getaffinity(0))
    one = squares_cli(polygon, preexec_fn=lambda: os.sched_setaffinity(0, {cores[0]}))
    every = squares_cli(polygon)
    assert one.returncode == 0 and every.returncode == 0, (one.stderr, every.stderr)
    assert one.stdout == every.stdout


# ------------------------------------------------------------------------------ the macros
@pytest.fixture(scope="module")
def case_family(cache_dir, tmp_path_factory, kit_stamp):
    from ilbend.family import run_family
    out = tmp_path_factory.mktemp("squares-case-family") / "out"
    return run_family([CASE / "macros"], out, cache=cache_dir)


@pytest.mark.parametrize("file", sorted(MACROS))
def test_macro_resistor_stages(case_family, file):
    from ilbend.describe import load_macro
    want = MACROS[file]
    m = case_family["members"][load_macro(CASE / "macros" / file).name]
    body = m["layout"]["body_squares"]
    assert abs(body["squares"] / want["body_squares"] - 1) <= gates.tolerance("laplace_body_relative"), body
    assert m["layout"]["extracted_l_um"] == pytest.approx(want["magic_l_um"], abs=0.005)
    r_kit = m["resistor"]["line"]["r_kit_ohm"]
    assert abs(r_kit / want["kit_device_R_ohm"] - 1) <= KIT_R_REL, (r_kit, want["kit_device_R_ohm"])
    r_pred = m["resistor"]["prediction"]["r_ohm"]
    assert abs(r_pred / want["kit_device_R_ohm"] - 1) <= gates.tolerance("resistance_prediction"), r_pred


@pytest.fixture(scope="module")
def case_run(cache_dir, tmp_path_factory, kit_stamp):
    from ilbend.pipeline import run
    out = tmp_path_factory.mktemp("squares-case-run") / "out"
    return run(CASE / "macros" / "xhigh_po_0p69_two_legs_16p51.yaml", out, cache=cache_dir), out


def test_macro_runs_whole(case_run):
    """`ilbend run` of the 34.2 um res_xhigh_po_0p69 macro ends (the command's exit 0 or 3): every item it
    leaves out is a row of NOT_YET_MET.md and no row of this macro stands for an item that passed; its
    drawn body is the expected squares."""
    report, out = case_run
    name = report["macro"]
    assert (out / "report.json").is_file() and (out / "report.md").is_file()
    written = {Path(f).name for f in report["files"].values()}
    assert_left_out_listed(report, written, tuple(f"{kind}:{name}" for kind in ("held-out", "path", "limit", "playback", "stage")))
    want = MACROS["xhigh_po_0p69_two_legs_16p51.yaml"]
    body = report["layout"]["body_squares"]
    assert abs(body["squares"] / want["body_squares"] - 1) <= gates.tolerance("laplace_body_relative")
