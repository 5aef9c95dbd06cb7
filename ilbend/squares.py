"""Squares of a resistor film: our own finite-volume Laplace solver (Chapter 25 Resistors, 25.1, Figure 25.2).

A film of unit sheet conductance fills a rectilinear polygon (axis-aligned edges, um). Two of its
edges, the terminals, are held at 1 V and 0 V; no current crosses the other edges. The potential
obeys Laplace's equation, and the number of squares is N = 1/I.

Method. Cell-centred finite volumes on a tensor-product grid whose lines include every vertex
coordinate, so each cell lies wholly inside or outside the film. Between consecutive vertex
coordinates the cells are graded towards both ends, x = a + (b - a) g(t) with
g(t) = t^q / (t^q + (1 - t)^q), q = 2 (cells shrink like t^2 towards every corner). The flux
between two cells is (face length) x (potential difference) / (distance of the centres); at a
terminal the distance is half a cell. The sparse system (scipy.sparse) is solved by conjugate
gradients with a diagonal preconditioner, each mesh starting from the coarser mesh's potential,
until every cell's current balances: the cells' net currents sum in magnitude to at most
CURRENT_MISMATCH (1e-7) of the terminal current, so the currents through the two terminals agree to
that too (the stopping rule is the current itself, whatever the polygon's symmetry or the mesh's
finest cell). N = 1/P with P the power dissipated at 1 V (the quadratic form of the system, equal to
I at the exact solution and in error only by the square of the solver's error). Every sum is numpy's
pairwise sum in a fixed order, never a BLAS dot, so a polygon gives the same bits on any machine and
core count.

Refinement ladder and extrapolation. A fixed count of meshes (LEVELS = 5): the base mesh has about
BASE_CELLS cells over the polygon's area (every interval between vertex coordinates at least one
cell), and each level halves every cell in both directions (nested meshes). On a uniform mesh a
re-entrant corner (potential ~ r^(2/3)) makes N converge only like h^(4/3), and the estimated order
drifts with h (measured: 1.39, 1.37, 1.35 on the corner). The grading (q = 2 > 3/2 = 1/(2/3))
resolves the corner singularity, and the cell-centred scheme is then second order: the order
estimated from three successive meshes climbs to 2 (measured on the corner: 1.78, 1.93, 1.97).
So N is extrapolated with the known order 2 from the two finest meshes (Richardson:
N = N_f + (N_f - N_c)/3). The error estimate is the larger of (a) the change of that extrapolation
from the previous pair of meshes and (b) its difference from the extrapolation with the order
estimated from the three finest meshes. A straight strip is exact on every mesh (linear potential).

Standard shapes (unit width W = 1): `corner_shape` (an equal-width right-angle L, arms counted from
the terminal to the corner square) and `uturn_shape` (two legs of width W, gap s, joined by a
W-high bar spanning 2W + s; legs counted from the terminal to the inner edge of the bar). Their own
squares are N minus the straight squares. The U-turn table (ilbend/data/uturn_squares.json, written
by `write_uturn_table`, `python -m ilbend squares --write-table`) gives N_U against s/W for the
prediction, interpolated by PCHIP; CORNER_SQUARES and the table come from that file.

Gates (GateError), every target and tolerance the spec's, named in the message: a straight strip
gives L/W within tolerances.laplace_strip_relative; the corner and the U-turn at s = W within
tolerances.laplace.abs of tolerances.laplace.corner_squares and .uturn_squares_gap_eq_w (the figures
of Chapter 25 Resistors, 25.1); a whole serpentine body within tolerances.laplace_body_relative of legs/W + n_U N_U.
CURRENT_MISMATCH is the solver's own numerical setting (how well it must conserve current), not a
limit of the spec: it sits orders of magnitude below the spec's tolerances so that no gate judges the
solver's residual.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import scipy.interpolate
import scipy.sparse

from . import gates
from .errors import GateError, GeometryError, RunError

LEVELS = 5                  # meshes in the refinement ladder; each halves every cell
BASE_CELLS = 150            # cells of the base mesh over the polygon's area (about)
GRADING = 2.0               # q of the grading towards the vertex coordinates
CG_MAX_ITER_PER_LINE = 50   # CG iteration limit: this many times (grid columns + rows)
CURRENT_MISMATCH = 1e-7     # CG stops when the cells' net currents sum in magnitude to this fraction of
                            # the terminal current (so the two terminal currents agree to it): a
                            # solver setting, not a spec limit

ARM_OVER_W = 4.0            # standard shapes: arms and legs 4 W long
TABLE_PATH = Path(__file__).resolve().parent / "data" / "uturn_squares.json"
TABLE_GAPS = (0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0,
              1.25, 1.5, 1.75, 2.0, 2.5, 3.0)       # s/W of the table's rows


# ------------------------------------------------------------------------------------ geometry
def _fail(field: str, problem: str, fix: str):
    raise GeometryError(field, problem, fix)


def _point(value, field: str) -> tuple[float, float]:
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        _fail(field, f"{value!r} is not a point", "give a point as [x, y] in um")
    out = []
    for v in value:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            _fail(field, f"{v!r} is not a finite number", "give coordinates as plain numbers in um")
        out.append(float(v))
    return out[0], out[1]


def _segments_touch(a, b) -> bool:
    """Two axis-aligned closed segments share at least one point."""
    (ax1, ay1), (ax2, ay2) = a
    (bx1, by1), (bx2, by2) = b
    return (max(min(ax1, ax2), min(bx1, bx2)) <= min(max(ax1, ax2), max(bx1, bx2)) and
            max(min(ay1, ay2), min(by1, by2)) <= min(max(ay1, ay2), max(by1, by2)))


def check_geometry(polygon, terminals) -> tuple[list[tuple[float, float]], tuple[int, int]]:
    """Validate a film polygon and its two terminal edges; returns the vertices (a repeated first
    vertex at the end dropped) and the indices of the terminal edges (edge k runs from vertex k to
    vertex k+1). Raises GeometryError naming the field and the fix."""
    if not isinstance(polygon, (list, tuple)):
        _fail("polygon", f"is {type(polygon).__name__}, not a list of vertices", "give [[x, y], ...] in um")
    pts = [_point(p, f"polygon[{k}]") for k, p in enumerate(polygon)]
    if len(pts) > 1 and pts[0] == pts[-1]:
        pts = pts[:-1]                     # an explicitly closed outline
    if len(pts) < 4:
        _fail("polygon", f"has {len(pts)} distinct vertices", "a rectilinear polygon needs at least 4")
    n = len(pts)
    edges = [(pts[k], pts[(k + 1) % n]) for k in range(n)]
    for k, (p, q) in enumerate(edges):
        where = "polygon" if k == n - 1 else f"polygon[{k}]"
        if p == q:
            _fail(f"polygon[{(k + 1) % n}]", f"repeats vertex {list(p)}: a zero-length edge",
                  "remove the repeated vertex")
        if p[0] != q[0] and p[1] != q[1]:
            if k == n - 1:
                _fail("polygon", f"does not close: the last vertex {list(p)} does not lead back to the first "
                      f"{list(q)} along an axis", "list the vertices of a closed rectilinear outline "
                      "(the last one on a horizontal or vertical line with the first)")
            _fail(where, f"edge {list(p)} -> {list(q)} is neither horizontal nor vertical",
                  "every edge of the film must be axis-aligned (add a vertex at the corner)")
    # self-intersection: non-adjacent edges must not touch; adjacent edges must not fold back
    for i in range(n):
        for j in range(i + 1, n):
            adjacent = j == i + 1 or (i == 0 and j == n - 1)
            if adjacent:
                a, b = (edges[i], edges[j]) if j == i + 1 else (edges[j], edges[i])
                d1 = (a[1][0] - a[0][0], a[1][1] - a[0][1])
                d2 = (b[1][0] - b[0][0], b[1][1] - b[0][1])
                if d1[0] * d2[0] + d1[1] * d2[1] < 0:
                    _fail("polygon", f"folds back on itself at vertex {list(a[1])}", "remove the spike")
            elif _segments_touch(edges[i], edges[j]):
                _fail("polygon", f"intersects itself: edge {i} ({list(edges[i][0])} -> {list(edges[i][1])}) "
                      f"touches edge {j} ({list(edges[j][0])} -> {list(edges[j][1])})",
                      "give a simple outline (no crossing or touching edges)")
    if not isinstance(terminals, (list, tuple)) or len(terminals) != 2:
        _fail("terminals", "is not a list of two edges", "give [[[x1, y1], [x2, y2]], [[x3, y3], [x4, y4]]]")
    found = []
    for t, term in enumerate(terminals):
        field = f"terminals[{t}]"
        if not isinstance(term, (list, tuple)) or len(term) != 2:
            _fail(field, f"{term!r} is not an edge", "give an edge as its two end points [[x1, y1], [x2, y2]]")
        a, b = _point(term[0], f"{field}[0]"), _point(term[1], f"{field}[1]")
        hit = [k for k, (p, q) in enumerate(edges) if {p, q} == {a, b}]
        if not hit:
            _fail(field, f"{list(a)} -> {list(b)} is not an edge of the polygon",
                  "give the two end vertices of one of the polygon's edges")
        found.append(hit[0])
    if found[0] == found[1]:
        _fail("terminals", f"both are edge {found[0]}", "the 1 V and the 0 V terminal must be different edges")
    if _segments_touch(edges[found[0]], edges[found[1]]):
        _fail("terminals", "the two terminal edges touch (their current would be infinite)",
              "choose two edges that share no vertex")
    return pts, (found[0], found[1])


def read_polygon_file(path: str | Path) -> tuple[list, list]:
    """Polygon and terminals from a JSON file {"polygon": [[x, y], ...], "terminals": [[p1, p2], [p3, p4]]}
    (um); a missing file, bad JSON or a wrong key is a GeometryError naming it."""
    p = Path(path)
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise GeometryError(str(p), f"cannot be read ({getattr(e, 'strerror', None) or e})",
                            "give a readable JSON file") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise GeometryError(str(p), f"is not JSON: {e.msg} at line {e.lineno}, column {e.colno}",
                            'write {"polygon": [[x, y], ...], "terminals": [[[x1, y1], [x2, y2]], [...]]}') from None
    if not isinstance(data, dict):
        raise GeometryError(str(p), f"holds a {type(data).__name__}, not an object",
                            'write {"polygon": [...], "terminals": [...]}')
    unknown = sorted(set(data) - {"polygon", "terminals"})
    if unknown:
        raise GeometryError(f"{p}: {unknown[0]}", "is not a known key", "use only polygon and terminals")
    for key in ("polygon", "terminals"):
        if key not in data:
            raise GeometryError(f"{p}: {key}", "is missing", f"add {key}")
    return data["polygon"], data["terminals"]


# ------------------------------------------------------------------------------------ the solver
def _dot(a: np.ndarray, b: np.ndarray) -> float:
    """Inner product by numpy's pairwise sum, not BLAS: BLAS's dot splits its sum over threads and
    picks a kernel by the processor, so its last bits depend on the machine; this sum's order is fixed,
    so the same polygon gives the same bits on any machine and core count."""
    return float(np.sum(a * b))


def _balanced_cg(a_mat, diag: np.ndarray, g_hot: np.ndarray, g_cold: np.ndarray, x0: np.ndarray,
                 maxiter: int, where: str) -> tuple[np.ndarray, int]:
    """Potentials v (V) of A v = g_hot by conjugate gradients with the diagonal preconditioner,
    iterated until the film conserves current: the residual r = g_hot - A v is each cell's net
    current (A), and the solve stops when the sum of |r| over the cells is at most CURRENT_MISMATCH
    times the current I into the 1 V terminal, on the residual recomputed from v (so
    |I(1 V) - I(0 V)| = |sum r| holds to that too). The stopping rule is on the current itself: a
    residual relative to |g_hot| (scipy's rule) grows with the terminal cells' conductances, which
    grow as the mesh refines, and lets a fine mesh stop with its terminal currents apart. Returns v
    and the iterations taken; not converged within `maxiter` (a count) is a RunError."""
    x = x0.copy()
    r = g_hot - a_mat @ x
    z = r / diag
    p = z.copy()
    rz = _dot(r, z)
    for k in range(maxiter + 1):
        current = _dot(g_hot, 1.0 - x)
        if current > 0 and float(np.sum(np.abs(r))) <= CURRENT_MISMATCH * current:
            r = g_hot - a_mat @ x                      # the recursive residual drifts: check the true one
            if float(np.sum(np.abs(r))) <= CURRENT_MISMATCH * current:
                i_cold = _dot(g_cold, x)
                if not (i_cold > 0 and abs(current - i_cold) <= CURRENT_MISMATCH * current):
                    raise RunError(f"squares: terminal currents disagree ({current:.9g} against {i_cold:.9g}, "
                                   f"{where}) with every cell balanced")
                return x, k
            z = r / diag                               # restart from the true residual
            p = z.copy()
            rz = _dot(r, z)
        if k == maxiter or rz == 0.0:
            break
        q = a_mat @ p
        alpha = rz / _dot(p, q)
        x += alpha * p
        r -= alpha * q
        z = r / diag
        rz_new = _dot(r, z)
        p = z + (rz_new / rz) * p
        rz = rz_new
    raise RunError(f"squares: conjugate gradients did not balance the film's currents in {maxiter} iterations "
                   f"({where}): the cells' net currents sum to {float(np.sum(np.abs(r))):.3g} A against "
                   f"I = {_dot(g_hot, 1.0 - x):.6g} A at 1 V (CURRENT_MISMATCH {CURRENT_MISMATCH:g})")


def _graded(n: int) -> np.ndarray:
    """n + 1 node positions in [0, 1], graded towards both ends (q = GRADING)."""
    t = np.arange(n + 1) / n
    return t ** GRADING / (t ** GRADING + (1 - t) ** GRADING)


def _nodes(coords: list[float], h0: float, level: int) -> np.ndarray:
    out = [coords[0]]
    for a, b in zip(coords, coords[1:]):
        n = max(1, round((b - a) / h0)) * 2 ** level
        out.extend(a + (b - a) * _graded(n)[1:])
    return np.array(out)


def _area(pts) -> float:
    return 0.5 * abs(sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(pts, pts[1:] + pts[:1])))


@dataclass(frozen=True)
class Field:
    """The potential (V) on one mesh: cell edges xn, yn (um), V[i, j] of cell (i, j), NaN outside."""
    xn: np.ndarray
    yn: np.ndarray
    v: np.ndarray
    squares: float
    cg_iterations: int


def _solve_mesh(pts, edges, terms, h0: float, level: int, guess: np.ndarray | None) -> Field:
    xs, ys = sorted({p[0] for p in pts}), sorted({p[1] for p in pts})
    xn, yn = _nodes(xs, h0, level), _nodes(ys, h0, level)
    xc, yc = (xn[1:] + xn[:-1]) / 2, (yn[1:] + yn[:-1]) / 2
    dx, dy = np.diff(xn), np.diff(yn)
    X, Y = np.meshgrid(xc, yc, indexing="ij")
    inside = np.zeros(X.shape, bool)
    for (x1, y1), (x2, y2) in edges:            # even-odd rule with the vertical edges
        if x1 == x2:
            inside ^= (X < x1) & (Y > min(y1, y2)) & (Y < max(y1, y2))
    n = int(inside.sum())
    idx = np.full(inside.shape, -1)
    idx[inside] = np.arange(n)
    diag = np.zeros(n)
    rows, cols, vals = [], [], []
    for axis in (0, 1):
        both = (inside[:-1, :] & inside[1:, :]) if axis == 0 else (inside[:, :-1] & inside[:, 1:])
        i, j = np.nonzero(both)
        if axis == 0:
            g, a, b = dy[j] / (xc[i + 1] - xc[i]), idx[i, j], idx[i + 1, j]
        else:
            g, a, b = dx[i] / (yc[j + 1] - yc[j]), idx[i, j], idx[i, j + 1]
        rows += [a, b]
        cols += [b, a]
        vals += [-g, -g]
        np.add.at(diag, a, g)
        np.add.at(diag, b, g)
    g_term = []
    for (x1, y1), (x2, y2) in terms:
        gt = np.zeros(n)
        if x1 == x2:       # vertical terminal: cells left and right of node x1 (one side is inside)
            k = int(np.searchsorted(xn, x1))
            rows_j = np.nonzero((yc > min(y1, y2)) & (yc < max(y1, y2)))[0]
            for i in (k - 1, k):
                if 0 <= i < len(xc):
                    sel = rows_j[inside[i, rows_j]]
                    np.add.at(gt, idx[i, sel], dy[sel] / (dx[i] / 2))
        else:
            k = int(np.searchsorted(yn, y1))
            cols_i = np.nonzero((xc > min(x1, x2)) & (xc < max(x1, x2)))[0]
            for j in (k - 1, k):
                if 0 <= j < len(yc):
                    sel = cols_i[inside[cols_i, j]]
                    np.add.at(gt, idx[sel, j], dx[sel] / (dy[j] / 2))
        g_term.append(gt)
        diag += gt
    if n == 0 or not g_term[0].any() or not g_term[1].any():
        raise RunError("squares: the mesh puts no film cell against a terminal (is the polygon inside out?)")
    a_mat = scipy.sparse.csr_matrix((np.concatenate(vals + [diag]),
                                     (np.concatenate(rows + [np.arange(n)]), np.concatenate(cols + [np.arange(n)]))),
                                    shape=(n, n))
    x0 = np.zeros(n)
    if guess is not None:          # nested meshes: fine cell (i, j) lies in coarse cell (i//2, j//2)
        x0 = np.nan_to_num(np.repeat(np.repeat(guess, 2, axis=0), 2, axis=1)[inside], nan=0.5)
    maxiter = CG_MAX_ITER_PER_LINE * (len(xc) + len(yc))
    v, iterations = _balanced_cg(a_mat, diag, g_term[0], g_term[1], x0, maxiter, f"{n} cells, level {level}")
    # the power at 1 V (= I) from the quadratic form: its error is the square of the solver's error
    power = _dot(v, a_mat @ v) - 2 * _dot(g_term[0], v) + float(np.sum(g_term[0]))
    full = np.full(inside.shape, np.nan)
    full[inside] = v
    return Field(xn=xn, yn=yn, v=full, squares=1.0 / power, cg_iterations=iterations)


@dataclass(frozen=True)
class Mesh:
    """One mesh of the ladder: its level, film cells, grid lines and squares."""
    level: int
    cells: int
    columns: int
    rows: int
    squares: float
    cg_iterations: int


@dataclass(frozen=True)
class SquaresResult:
    """N (extrapolated), its error estimate, the order estimated from the three finest meshes (None
    when the meshes agree to rounding) and N on every mesh. `offset` has been subtracted from every
    N (the straight squares of a standard shape; 0 for a polygon)."""
    squares: float
    error: float
    order: float | None
    meshes: tuple[Mesh, ...]
    offset: float = 0.0

    def as_dict(self) -> dict:
        return {"squares": self.squares, "error": self.error, "order": self.order, "offset": self.offset,
                "meshes": [asdict(m) for m in self.meshes]}


def _extrapolate(values: list[float]) -> tuple[float, float, float | None]:
    """Richardson with order 2 on the two finest values; the error estimate and the estimated order
    (see the module docstring)."""
    n = values
    scale = max(abs(n[-1]), 1.0)
    d_fine = n[-1] - n[-2]
    if abs(d_fine) <= 1e-9 * scale:          # exact on every mesh (a strip, to rounding): nothing to extrapolate
        return n[-1], abs(d_fine), None
    best = n[-1] + d_fine / 3
    previous = n[-2] + (n[-2] - n[-3]) / 3
    error = abs(best - previous)
    d_coarse = n[-2] - n[-3]
    order = None
    if d_coarse * d_fine > 0:
        order = math.log2(d_coarse / d_fine)
        if order > 0.1:
            error = max(error, abs(best - (n[-1] + d_fine / (2 ** order - 1))))
    return best, error, order


def solve_field(polygon, terminals, level: int = LEVELS - 1) -> Field:
    """The potential on mesh `level` of the ladder (for pictures)."""
    pts, (t1, t0) = check_geometry(polygon, terminals)
    edges = [(pts[k], pts[(k + 1) % len(pts)]) for k in range(len(pts))]
    h0 = _base_cell(pts)
    guess = None
    for lev in range(level + 1):
        field = _solve_mesh(pts, edges, (edges[t1], edges[t0]), h0, lev, guess)
        guess = field.v
    return field


def _base_cell(pts) -> float:
    return math.sqrt(_area(pts) / BASE_CELLS)


def solve_squares(polygon, terminals, levels: int = LEVELS, offset: float = 0.0) -> SquaresResult:
    """Squares N = 1/I of the film `polygon` (vertices in um, [[x, y], ...]) between the terminal
    edges `terminals` ([[p1, p2], [p3, p4]], each the two ends of one of its edges), on `levels`
    nested meshes (at least 3), extrapolated. `offset` is subtracted from every N (a standard
    shape's straight squares)."""
    if not (isinstance(levels, int) and 3 <= levels <= 7):
        raise GeometryError("levels", f"{levels!r} meshes", "give 3 to 7 (each halves the cells)")
    pts, (t1, t0) = check_geometry(polygon, terminals)
    edges = [(pts[k], pts[(k + 1) % len(pts)]) for k in range(len(pts))]
    h0 = _base_cell(pts)
    meshes, guess = [], None
    for lev in range(levels):
        f = _solve_mesh(pts, edges, (edges[t1], edges[t0]), h0, lev, guess)
        guess = f.v
        meshes.append(Mesh(level=lev, cells=int(np.isfinite(f.v).sum()), columns=len(f.xn) - 1,
                           rows=len(f.yn) - 1, squares=f.squares - offset, cg_iterations=f.cg_iterations))
    best, error, order = _extrapolate([m.squares for m in meshes])
    return SquaresResult(squares=best, error=error, order=order, meshes=tuple(meshes), offset=offset)


# ------------------------------------------------------------------------------------ standard shapes
@dataclass(frozen=True)
class Shape:
    """A standard film shape of width 1: vertices, terminals, and the straight squares to subtract."""
    name: str
    polygon: list
    terminals: list
    straight_squares: float


def _positive(value, field: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise GeometryError(field, f"{value!r} is not a positive number", "give a positive ratio, e.g. 1.0")
    return float(value)


def corner_shape(arm_over_w: float = ARM_OVER_W) -> Shape:
    """Equal-width right-angle L (W = 1): arms `arm_over_w` long from each terminal to the corner
    square; the straight squares are the two arms."""
    a = _positive(arm_over_w, "arm_over_w")
    poly = [[0, 0], [a + 1, 0], [a + 1, a + 1], [a, a + 1], [a, 1], [0, 1]]
    return Shape(name=f"corner, arms {a:g} W", polygon=poly, terminals=[[[0, 0], [0, 1]], [[a, a + 1], [a + 1, a + 1]]],
                 straight_squares=2 * a)


def uturn_shape(gap_over_w: float, leg_over_w: float = ARM_OVER_W) -> Shape:
    """U-turn (W = 1): two legs `leg_over_w` long from the terminals to the inner edge of the turn,
    gap `gap_over_w` between them, joined by a bar 1 high spanning 2 + gap; the straight squares are
    the two legs."""
    s, leg = _positive(gap_over_w, "gap_over_w"), _positive(leg_over_w, "leg_over_w")
    poly = [[0, 0], [1, 0], [1, leg], [1 + s, leg], [1 + s, 0], [2 + s, 0], [2 + s, leg + 1], [0, leg + 1]]
    return Shape(name=f"U-turn, s/W {s:g}, legs {leg:g} W", polygon=poly,
                 terminals=[[[0, 0], [1, 0]], [[1 + s, 0], [2 + s, 0]]], straight_squares=2 * leg)


def strip_shape(length_um: float, width_um: float) -> Shape:
    """A straight strip, terminals at its two short ends; no straight squares subtracted."""
    ln, w = _positive(length_um, "length_um"), _positive(width_um, "width_um")
    return Shape(name=f"strip {ln:g} x {w:g} um", polygon=[[0, 0], [ln, 0], [ln, w], [0, w]],
                 terminals=[[[0, 0], [0, w]], [[ln, w], [ln, 0]]], straight_squares=0.0)


def solve_shape(shape: Shape, levels: int = LEVELS) -> SquaresResult:
    """The shape's own squares (N minus its straight squares), extrapolated."""
    return solve_squares(shape.polygon, shape.terminals, levels=levels, offset=shape.straight_squares)


# ------------------------------------------------------------------------------------ gates
def laplace_tolerances(spec: dict | None = None) -> dict:
    """The spec's tolerances.laplace: corner_squares, uturn_squares_gap_eq_w and abs (squares)."""
    return {k: gates.spec_value(f"tolerances.laplace.{k}", spec)
            for k in ("corner_squares", "uturn_squares_gap_eq_w", "abs")}


def _check_abs(what: str, value: float, target: float, tol: float, target_field: str) -> float:
    diff = value - target
    if not abs(diff) <= tol:
        raise GateError(f"{what}: {value:.5f} squares against {target:.5g} ({target_field}) differs by "
                        f"{diff:+.5f}, outside +-{tol:g} (tolerances.laplace.abs)")
    return diff


def check_strip(squares: float, length_over_width: float, spec: dict | None = None) -> float:
    """Strip gate: |N / (L/W) - 1| <= tolerances.laplace_strip_relative. Returns the relative error."""
    tol = gates.tolerance("laplace_strip_relative", spec)
    err = squares / length_over_width - 1
    if not abs(err) <= tol:
        raise GateError(f"straight strip: {squares:.7g} squares against L/W = {length_over_width:.7g} is "
                        f"{err:+.2e} relative, outside +-{tol:g} (tolerances.laplace_strip_relative)")
    return err


def check_corner(squares: float, spec: dict | None = None) -> float:
    """Corner gate: the corner's own squares within tolerances.laplace.abs of corner_squares."""
    t = laplace_tolerances(spec)
    return _check_abs("right-angle corner", squares, t["corner_squares"], t["abs"], "tolerances.laplace.corner_squares")


def check_uturn(squares: float, spec: dict | None = None) -> float:
    """U-turn gate (gap = W): its own squares within tolerances.laplace.abs of uturn_squares_gap_eq_w."""
    t = laplace_tolerances(spec)
    return _check_abs("U-turn, gap = W", squares, t["uturn_squares_gap_eq_w"], t["abs"],
                      "tolerances.laplace.uturn_squares_gap_eq_w")


def check_body(squares: float, by_parts: float, what: str = "serpentine body", spec: dict | None = None) -> float:
    """Body gate: the whole polygon's squares within tolerances.laplace_body_relative of legs/W + n_U N_U."""
    tol = gates.tolerance("laplace_body_relative", spec)
    err = squares / by_parts - 1
    if not abs(err) <= tol:
        raise GateError(f"{what}: {squares:.5f} squares solved whole against {by_parts:.5f} by parts "
                        f"(legs/W + n_U N_U) is {100 * err:+.3f} %, outside +-{100 * tol:g} % "
                        f"(tolerances.laplace_body_relative)")
    return err


# ------------------------------------------------------------------------------------ U-turn table
def uturn_table(gaps=TABLE_GAPS, levels: int = LEVELS) -> dict:
    """Solve the corner and the U-turn at every s/W of `gaps`: the table's content."""
    corner = solve_shape(corner_shape(), levels)
    rows = []
    for s in gaps:
        r = solve_shape(uturn_shape(s), levels)
        rows.append({"gap_over_width": float(s), "squares": r.squares, "error": r.error,
                     "finest_mesh_squares": r.meshes[-1].squares})
    return {"about": "U-turn squares N_U against s/W (legs 4 W, counted from the terminal to the inner edge "
                     "of the turn) and the equal-width corner's squares, by ilbend.squares (finite volumes, "
                     "graded meshes, Richardson); regenerate with: python -m ilbend squares --write-table",
            "solver": {"levels": levels, "base_cells": BASE_CELLS, "grading": GRADING, "current_mismatch": CURRENT_MISMATCH,
                       "arm_over_width": ARM_OVER_W},
            "corner": {"squares": corner.squares, "error": corner.error},
            "uturn": rows}


def write_uturn_table(path: str | Path = TABLE_PATH, gaps=TABLE_GAPS, levels: int = LEVELS) -> dict:
    """Solve the table and write it as JSON to `path`."""
    data = uturn_table(gaps, levels)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return data


def read_uturn_table(path: str | Path = TABLE_PATH) -> dict:
    p = Path(path)
    if not p.is_file():
        raise RunError(f"no U-turn table at {p}; write it with: python -m ilbend squares --write-table")
    return json.loads(p.read_text())


def table_corner_squares(path: str | Path = TABLE_PATH) -> float:
    """The corner's squares as the solver wrote them into the table."""
    return float(read_uturn_table(path)["corner"]["squares"])


def uturn_squares_at(gap_over_width: float, path: str | Path = TABLE_PATH) -> float:
    """N_U at s/W from the table, by PCHIP in s/W; outside the table a GeometryError."""
    rows = read_uturn_table(path)["uturn"]
    s = np.array([r["gap_over_width"] for r in rows])
    n = np.array([r["squares"] for r in rows])
    if not (math.isfinite(gap_over_width) and s[0] <= gap_over_width <= s[-1]):
        raise GeometryError("gap/W", f"{gap_over_width:.4g} is outside the U-turn table ({s[0]:g} to {s[-1]:g})",
                            f"solve it directly: solve_shape(uturn_shape({gap_over_width:.4g})), or widen "
                            f"TABLE_GAPS and rewrite the table")
    return float(scipy.interpolate.PchipInterpolator(s, n)(gap_over_width))


# ------------------------------------------------------------------------------------ report
def _mesh_table(title: str, result: SquaresResult, reference: str) -> list[str]:
    out = [f"**{title}** (reference: {reference})", "",
           "| mesh | columns x rows | film cells | CG iterations | squares |", "|---|---|---|---|---|"]
    for m in result.meshes:
        out.append(f"| {m.level} | {m.columns} x {m.rows} | {m.cells} | {m.cg_iterations} | {m.squares:.5f} |")
    order = "exact on every mesh" if result.order is None else f"{result.order:.2f}"
    out += [f"| extrapolated | | | | **{result.squares:.5f}** +- {result.error:.1e} |", "",
            f"Order estimated from the three finest meshes: {order}.", ""]
    return out


def convergence_table(levels: int = LEVELS, table_path: str | Path = TABLE_PATH, body=None,
                      magic_squares: float | None = None) -> str:
    """Markdown: the solver's convergence for a strip, the corner and the U-turn (gap = W), and N_U
    against s/W from the table (five digits). With `body` (gds_measure.body_squares of a drawn
    serpentine) and `magic_squares` (Magic's extracted l/W of it), a row comparing the three."""
    strip = strip_shape(3.7, 0.69)
    lines = ["## Squares: our Laplace solver", "",
             f"Finite volumes, {levels} nested meshes graded towards the vertices (q = {GRADING:g}), "
             f"Richardson extrapolation with order 2. Shape squares are N minus the straight squares.", ""]
    lines += _mesh_table(f"Straight strip {3.7} x {0.69} um", solve_shape(strip, levels), f"L/W = {3.7 / 0.69:.5f}")
    t = laplace_tolerances()
    lines += _mesh_table("Right-angle corner, arms 4 W (N - 8)", solve_shape(corner_shape(), levels),
                         f"tolerances.laplace.corner_squares {t['corner_squares']:g} +- {t['abs']:g}, Chapter 25 Resistors, 25.1")
    lines += _mesh_table("U-turn, gap = W, legs 4 W (N - 8)", solve_shape(uturn_shape(1.0), levels),
                         f"tolerances.laplace.uturn_squares_gap_eq_w {t['uturn_squares_gap_eq_w']:g} +- {t['abs']:g}, "
                         f"Chapter 25 Resistors, 25.1")
    data = read_uturn_table(table_path)
    lines += ["**U-turn squares N_U against s/W** (ilbend/data/uturn_squares.json)", "",
              "| s/W | N_U | error estimate | N_U - s/W |", "|---|---|---|---|"]
    for r in data["uturn"]:
        lines.append(f"| {r['gap_over_width']:g} | {r['squares']:.5f} | {r['error']:.1e} | "
                     f"{r['squares'] - r['gap_over_width']:.5f} |")
    lines += ["", f"Corner: {data['corner']['squares']:.5f} squares (error {data['corner']['error']:.1e}).", ""]
    if body is not None:
        lines += ["**Drawn serpentine body** (poly under poly.res, read from our GDS)", "",
                  "| solved whole | error estimate | legs/W + n_U N_U | difference | Magic's l/W | Magic against ours |",
                  "|---|---|---|---|---|---|",
                  f"| {body.squares:.5f} | {body.error:.1e} | {body.legs_squares:.5f} + {body.uturns} x "
                  f"{body.uturn_squares:.5f} = {body.by_parts:.5f} | {100 * body.relative_difference:+.4f} % | "
                  + (f"{magic_squares:.5f} | {100 * (magic_squares / body.squares - 1):+.2f} % |"
                     if magic_squares is not None else "not given | |"), ""]
    return "\n".join(lines)
