"""Our own Laplace solver (ilbend/squares.py): validation of polygons, the gates (strip, corner,
U-turn, whole body) with cases just past and just inside each limit, the real solves, the U-turn
table regenerated, the CLI, the prediction's N_U, the spine's drawn body read from our GDS, and
the potential pictures. Runtime: about 60 s (each standard shape about 1.5 s; the spine drawn and
extracted once, shared with the extraction tests)."""
from __future__ import annotations

import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest
from cases.lvs import spine_run

from ilbend import gates
from ilbend import squares as sq
from ilbend.errors import GateError, GeometryError
from ilbend.spec import load_spec
from ilbend.predict import Prediction, uturn_squares
from planted import planted_module

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "squares"

BAD = {   # case file -> (field of the error, words of the message)
    "bad_not_closed.json": ("polygon", "does not close"),
    "bad_three_vertices.json": ("polygon", "3 distinct vertices"),
    "bad_diagonal.json": ("polygon[2]", "neither horizontal nor vertical"),
    "bad_self_intersecting.json": ("polygon", "intersects itself"),
    "bad_fold_back.json": ("polygon", "folds back"),
    "bad_terminal_not_edge.json": ("terminals[0]", "is not an edge of the polygon"),
    "bad_same_terminal.json": ("terminals", "both are edge"),
    "bad_zero_length.json": ("polygon[2]", "zero-length edge"),
    "bad_terminals_touch.json": ("terminals", "touch"),
    "bad_number.json": ("polygon[1]", "not a finite number"),
    "bad_syntax.json": (str(CASES / "bad_syntax.json"), "is not JSON"),
    "bad_key.json": (f"{CASES / 'bad_key.json'}: polygons", "is not a known key"),
}

# Two solves of one shape give the same bits on any machine and core count: every sum of the solver is
# numpy's pairwise sum in a fixed order, never a BLAS dot (whose threads and kernel change the last bits),
# so the table and the CLI regenerate exactly (test_squares_cases.py runs one polygon under one pinned
# core and under all).


def squares_cli(*args):
    return subprocess.run([sys.executable, "-m", "ilbend", "squares", *args], cwd=REPO,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def corner():
    return sq.solve_shape(sq.corner_shape())


@pytest.fixture(scope="module")
def uturn_eq():
    return sq.solve_shape(sq.uturn_shape(1.0))


@pytest.fixture(scope="module")
def table():
    return sq.read_uturn_table()


# ------------------------------------------------------------------------------ validation
def test_every_bad_case_has_a_file():
    assert sorted(p.name for p in CASES.glob("bad_*.json")) == sorted(BAD)


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_polygon_names_the_field(name):
    field, words = BAD[name]
    with pytest.raises(GeometryError) as err:
        sq.check_geometry(*sq.read_polygon_file(CASES / name))
    assert err.value.field == field and words in str(err.value) and "Fix:" in str(err.value)


@pytest.mark.parametrize("name", sorted(BAD))
def test_cli_bad_polygon_exits_2_with_one_line(name):
    p = squares_cli(str(CASES / name))
    assert p.returncode == 2 and p.stdout == ""
    assert p.stderr.count("\n") == 1 and "Traceback" not in p.stderr and BAD[name][1] in p.stderr


def test_missing_file_is_one_line():
    p = squares_cli(str(CASES / "no_such.json"))
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "cannot be read" in p.stderr


@pytest.mark.parametrize("args", [[], ["--corner", "--uturn", "--gap-over-width", "1"], ["--uturn"],
                                  ["--corner", "--gap-over-width", "1"], ["--uturn", "--gap-over-width", "-1"],
                                  ["--uturn", "--gap-over-width", "nan"]])
def test_cli_wrong_options_exit_2(args):
    p = squares_cli(*args)
    assert p.returncode == 2 and "Traceback" not in p.stderr and p.stdout == ""


def test_closed_outline_with_repeated_first_vertex_is_accepted():
    pts, terms = sq.check_geometry([[0, 0], [2, 0], [2, 1], [0, 1], [0, 0]], [[[0, 0], [0, 1]], [[2, 1], [2, 0]]])
    assert len(pts) == 4 and terms == (3, 1)


# ------------------------------------------------------------------------------ gates, synthetic
def test_strip_gate_limits():
    n, tol = 3.7 / 0.69, gates.tolerance("laplace_strip_relative")
    assert tol == 1e-4
    for rel in (1.0001 * tol, -1.0001 * tol):
        with pytest.raises(GateError):
            sq.check_strip(n * (1 + rel), n)
    for rel in (0.9999 * tol, -0.9999 * tol, 0.0):
        sq.check_strip(n * (1 + rel), n)
    looser = copy.deepcopy(load_spec())
    looser["tolerances"]["laplace_strip_relative"] = 2 * tol       # the gate reads the spec's value
    sq.check_strip(n * (1 + 1.5 * tol), n, looser)


@pytest.mark.parametrize("check,target", [(sq.check_corner, "corner_squares"),
                                          (sq.check_uturn, "uturn_squares_gap_eq_w")])
def test_corner_and_uturn_gate_limits(check, target):
    t = sq.laplace_tolerances()
    assert (t["corner_squares"], t["uturn_squares_gap_eq_w"], t["abs"]) == (0.558, 2.11, 0.005)
    centre, tol = t[target], t["abs"]
    for off in (1.0002 * tol, -1.0002 * tol):
        with pytest.raises(GateError):
            check(centre + off)
    for off in (0.9998 * tol, -0.9998 * tol):
        check(centre + off)


def test_body_gate_limits():
    parts, tol = 23.08, gates.tolerance("laplace_body_relative")
    assert tol == 1e-3
    for rel in (1.0001 * tol, -1.0001 * tol):
        with pytest.raises(GateError):
            sq.check_body(parts * (1 + rel), parts)
    for rel in (0.9999 * tol, -0.9999 * tol):
        sq.check_body(parts * (1 + rel), parts)
    looser = copy.deepcopy(load_spec())
    looser["tolerances"]["laplace_body_relative"] = 2 * tol
    sq.check_body(parts * (1 + 1.5 * tol), parts, spec=looser)


# ------------------------------------------------------------------------------ real solves
def test_strip_is_length_over_width():
    r = sq.solve_squares(*sq.read_polygon_file(CASES / "strip.json"))
    sq.check_strip(r.squares, 3.7 / 0.69)
    assert len(r.meshes) == sq.LEVELS
    for m in r.meshes:        # a linear potential is exact on every mesh
        sq.check_strip(m.squares, 3.7 / 0.69)


def test_corner_squares(corner):
    sq.check_corner(corner.squares)
    assert corner.error < 1e-4 and 1.8 < corner.order < 2.2
    # each level halves every cell: four times the cells, N falling towards the limit
    cells = [m.cells for m in corner.meshes]
    assert all(b == 4 * a for a, b in zip(cells, cells[1:]))
    n = [m.squares for m in corner.meshes]
    assert all(a > b for a, b in zip(n, n[1:])) and n[-1] > corner.squares


def test_uturn_squares_gap_equal_width(uturn_eq):
    sq.check_uturn(uturn_eq.squares)
    assert uturn_eq.error < 2e-4 and 1.8 < uturn_eq.order < 2.2


def test_error_estimate_covers_a_finer_ladder(corner):
    """One more level (four times the cells): the 5-mesh answer is within its error estimate."""
    finer = sq.solve_shape(sq.corner_shape(), levels=sq.LEVELS + 1)
    assert abs(corner.squares - finer.squares) <= corner.error
    assert finer.error < corner.error


def test_answer_does_not_depend_on_place_scale_turn_or_direction(corner):
    """The corner at W = 0.69 um, moved, mirrored, listed clockwise, with its first vertex repeated."""
    r = sq.solve_squares(*sq.read_polygon_file(CASES / "corner_um_turned.json"))
    assert r.squares - 8 == pytest.approx(corner.squares, abs=1e-7)


# ------------------------------------------------------------------------------ the U-turn table
def test_table_covers_the_family(table):
    s = [r["gap_over_width"] for r in table["uturn"]]
    assert s[0] <= 0.05 and s[-1] >= 3.0 and s == sorted(s)
    for gap_w in (0.48 / 5.73, 0.48 / 0.35, 0.48 / 0.69):
        sq.uturn_squares_at(gap_w)
    assert table["solver"]["levels"] == sq.LEVELS and table["solver"]["base_cells"] == sq.BASE_CELLS


@pytest.mark.parametrize("gap_w", [0.1, 0.7, 2.0])
def test_table_rows_regenerate(table, gap_w):
    row = next(r for r in table["uturn"] if r["gap_over_width"] == gap_w)
    again = sq.solve_shape(sq.uturn_shape(gap_w))
    assert (again.squares, again.error) == (row["squares"], row["error"])


def test_table_corner_regenerates(table, corner):
    assert (corner.squares, corner.error) == (table["corner"]["squares"], table["corner"]["error"])
    assert sq.table_corner_squares() == table["corner"]["squares"]


@pytest.mark.parametrize("gap_w", [0.48 / 5.73, 0.48 / 0.69, 0.48 / 0.35])
def test_interpolation_within_a_direct_solve_error(gap_w):
    """PCHIP between the rows against a direct solve at the family's own s/W."""
    direct = sq.solve_shape(sq.uturn_shape(gap_w))
    assert abs(sq.uturn_squares_at(gap_w) - direct.squares) <= direct.error


@pytest.mark.parametrize("gap_w", [0.049, 3.01, float("nan")])
def test_outside_the_table_is_an_error(gap_w):
    with pytest.raises(GeometryError, match="outside the U-turn table"):
        sq.uturn_squares_at(gap_w)


def test_uturn_tends_to_two_corners_plus_the_gap(table, corner):
    """Far apart, the two corners do not interact: N_U - s/W -> 2 x corner (from below)."""
    wide = table["uturn"][-1]
    assert wide["gap_over_width"] == 3.0
    assert 0 < 2 * corner.squares + 3.0 - wide["squares"] < 2e-3


# ------------------------------------------------------------------------------ CLI
def test_cli_corner_prints_its_own_squares(corner):
    p = squares_cli("--corner")
    assert p.returncode == 0, p.stderr
    out = json.loads(p.stdout)
    assert (out["squares"], out["error"]) == (corner.squares, corner.error)
    assert len(out["meshes"]) == sq.LEVELS and out["meshes"][-1]["cells"] == corner.meshes[-1].cells


def test_cli_uturn(uturn_eq):
    p = squares_cli("--uturn", "--gap-over-width", "1")
    assert p.returncode == 0, p.stderr
    assert json.loads(p.stdout)["squares"] == uturn_eq.squares


def test_cli_polygon_file():
    p = squares_cli(str(CASES / "strip.json"))
    assert p.returncode == 0, p.stderr
    out = json.loads(p.stdout)
    sq.check_strip(out["squares"], 3.7 / 0.69)
    assert [m["level"] for m in out["meshes"]] == list(range(sq.LEVELS))


def test_write_table_to_a_file(tmp_path):
    """write_uturn_table (what --write-table runs) writes the table it returns (a short one here)."""
    path = tmp_path / "t.json"
    data = sq.write_uturn_table(path, gaps=(0.5, 1.0), levels=3)
    assert json.loads(path.read_text()) == json.loads(json.dumps(data))
    assert [r["gap_over_width"] for r in data["uturn"]] == [0.5, 1.0]


# ------------------------------------------------------------------------------ prediction
def test_prediction_uses_the_table():
    assert uturn_squares(0.69, 0.48) == sq.uturn_squares_at(0.48 / 0.69)
    assert {"uturn_squares", "uturn_squares_source", "head_ohm_total"} <= set(Prediction.__dataclass_fields__)


def _figures(**kw):
    from ilbend.predict import DeviceFigures
    base = dict(device="sky130_fd_pr__res_high_po_0p69", width_um=0.69, sheet_ohm_sq=300.0, slope_ohm_um=400.0,
                width_bias_um=0.06, head_ohm=100.0, cap_f_per_um=1e-16, cap_heads_f=1e-15, fit_residual=0.0,
                library="synthetic")
    return DeviceFigures(**dict(base, **kw))


@pytest.mark.parametrize("legs,uturns", [((4.91, 3.62, 4.91), 2), ((5.0,), 0)])
def test_predicted_r_takes_n_u_from_the_table(legs, uturns):
    """Eq. 25.2 (Chapter 25 Resistors, 25.1) with synthetic device figures: N_U at the macro's gap/W from the table, stated."""
    from ilbend.describe import Resistor
    from ilbend.predict import predict
    r = Resistor(material="res_high_po", width_um=0.69, legs_um=legs, uturns=uturns, gap_um=0.48, head="kit")
    fig = _figures()
    pred = predict(fig, r)
    n_u = sq.uturn_squares_at(0.48 / 0.69) if uturns else 0.0
    assert pred.uturn_squares == n_u and pred.head_ohm_total == 200.0
    assert pred.r_ohm == pytest.approx(300.0 * (sum(legs) / 0.75 + uturns * n_u) + 200.0, rel=1e-12)
    assert ("PCHIP at gap/W = 0.69565" in pred.uturn_squares_source) == bool(uturns)


@pytest.mark.parametrize("legs,uturns", [((4.91, 3.62, 4.91), 2), ((5.0,), 0)])
def test_the_r_faults_move_r_by_their_own_terms(legs, uturns):
    """The patches of tests/cases/faults/ on synthetic device figures (R_sq 300 ohm/sq, R_h 100 ohm): a corner
    counted as a full square adds R_sq x 2 (1 - the solver's corner) a turn; the heads dropped take 2 R_h off."""
    from ilbend.describe import Resistor
    from ilbend.predict import predict
    r = Resistor(material="res_high_po", width_um=0.69, legs_um=legs, uturns=uturns, gap_um=0.48, head="kit")
    fig = _figures()
    pred = predict(fig, r)
    corner = planted_module("corner_full_square").predict(fig, r)
    assert corner.r_ohm - pred.r_ohm == pytest.approx(300.0 * uturns * 2 * (1 - sq.table_corner_squares()),
                                                      rel=1e-9, abs=1e-9)
    assert planted_module("heads_dropped").predict(fig, r).r_ohm == pytest.approx(pred.r_ohm - 200.0, rel=1e-12)


# ------------------------------------------------------------------------------ the spine's body
@pytest.fixture(scope="module")
def spine():
    return spine_run.spine()


@pytest.fixture(scope="module")
def spine_body(spine):
    from ilbend.layout.gds_measure import body_squares
    return body_squares(spine.layout.gds, spine.layout.top)


def test_spine_body_read_from_the_gds(spine):
    from ilbend.layout.gds_measure import resistor_body
    body = resistor_body(spine.layout.gds, spine.layout.top)
    pts, _ = sq.check_geometry(body.polygon, body.terminals)
    assert len(pts) == 12          # three legs, two turns
    for (a, b) in body.terminals:  # the heads: one width across
        assert abs(abs(a[0] - b[0]) + abs(a[1] - b[1]) - 0.69) < 1e-9


def test_spine_body_against_its_parts(spine_body):
    sq.check_body(spine_body.squares, spine_body.by_parts)
    assert spine_body.uturns == 2 and spine_body.legs_squares == pytest.approx(13.44 / 0.69, abs=1e-9)
    assert spine_body.error < 2e-3
    # Deliberate test bug: the turns by the old stand-in (two corners counted as full squares plus the gap)
    with pytest.raises(GateError):
        sq.check_body(spine_body.squares, spine_body.legs_squares + 2 * (2 * 1.0 + spine_body.gap_over_width))


def test_magic_counts_fewer_squares_than_the_solver(spine, spine_body):
    """Magic credits a turn (W + gap)/W squares; the solved turn holds more, so Magic's l/W is low."""
    magic = spine.extraction.resistor_l_um / spine.extraction.resistor_w_um
    assert magic < spine_body.squares - spine_body.error


# ------------------------------------------------------------------------------ pictures, report
def test_potential_pictures_are_small_pngs(spine, tmp_path):
    from ilbend.pictures import potential_samples
    for path in potential_samples(tmp_path, spine.layout.gds, spine.layout.top):
        data = path.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150 * 1024


def test_convergence_table_is_markdown(corner, spine, spine_body):
    magic = spine.extraction.resistor_l_um / spine.extraction.resistor_w_um
    text = sq.convergence_table(body=spine_body, magic_squares=magic)
    assert f"**{corner.squares:.5f}**" in text
    assert text.count("| extrapolated |") == 3
    assert "| 0.7 |" in text
    assert f"| {spine_body.squares:.5f} |" in text and f"| {magic:.5f} |" in text
