"""Index placement and unseen points (ilbend.characterise): the min-max path against every choice, the
2-D placement against the geometric start and a search of every placement on a small case, and the
fixed rule of unseen points (every interval of each axis, the last of both, off the grid and off the
pre-scan, every index point a corner of a chosen cell, a point near each table corner)."""
from __future__ import annotations

import itertools
import math

import numpy as np
import pytest

from ilbend import characterise as ch
from ilbend.errors import RunError


def test_min_max_path_is_the_least_largest_segment():
    rng = np.random.default_rng(20261217)
    m, n = 9, 4
    cost = np.triu(rng.uniform(0, 1, (m, m)), 1)
    cost[np.tril_indices(m)] = np.inf
    path, worst = ch.min_max_path(cost, n)
    assert path[0] == 0 and path[-1] == m - 1 and len(path) == n and path == sorted(set(path))
    best = min(max(cost[a, b] for a, b in zip(p, p[1:]))
               for inner in itertools.combinations(range(1, m - 1), n - 2) for p in [(0, *inner, m - 1)])
    assert worst == pytest.approx(best) and max(cost[a, b] for a, b in zip(path, path[1:])) == pytest.approx(best)


def _bent(xs, xc):
    """A delay-like surface (ns) that bends in slew differently at each load: as isobufsrc_8's SLEEP->X."""
    s, c = np.meshgrid(xs, xc, indexing="ij")
    return np.array([0.02 + 3 * c + 0.1 * s - 0.15 * np.clip(s - 0.3 - 20 * c, 0, None)])


def _worst(values, xs, xc, si, ci, rel=0.05, abs_ns=0.002):
    table = ch.interpolate_axis(ch.interpolate_axis(values, xs, si, 1), xc, ci, 2)
    return float(np.max(np.abs(table - values) / ch.point_limits(values, rel, abs_ns)))


def test_2d_placement_beats_the_geometric_and_reports_its_own_worst():
    xs, xc = np.geomspace(0.01, 1.5, 13), np.geomspace(0.0005, 0.05, 13)
    y = _bent(xs, xc)
    p = ch.place_index_2d(y, list(xs), list(xc), 5, 5, 0.05, 0.002)
    assert p["worst_of_limit"] == pytest.approx(_worst(y, xs, xc, p["slews"], p["loads"]))
    geometric = [int(i) for i in np.round(np.linspace(0, 12, 5))]
    assert p["geometric_worst_of_limit"] == pytest.approx(_worst(y, xs, xc, geometric, geometric))
    assert p["worst_of_limit"] < p["geometric_worst_of_limit"]
    assert p["slews"][0] == 0 and p["slews"][-1] == 12 and p["loads"][0] == 0 and p["loads"][-1] == 12


def test_2d_placement_against_every_placement_of_a_small_case():
    """On 7 x 7 candidates with 4 x 4 points (100 placements) the alternating placement is within 10 %
    of the best of all of them (it is a local search: not always the best)."""
    xs, xc = np.geomspace(0.01, 1.5, 7), np.geomspace(0.0005, 0.05, 7)
    y = _bent(xs, xc)
    p = ch.place_index_2d(y, list(xs), list(xc), 4, 4, 0.05, 0.002)
    choices = [(0, *m, 6) for m in itertools.combinations(range(1, 6), 2)]
    best = min(_worst(y, xs, xc, list(a), list(b)) for a in choices for b in choices)
    assert best <= p["worst_of_limit"] <= 1.1 * best


@pytest.mark.parametrize("n_s, n_c", [(7, 7), (8, 7), (7, 9), (4, 4), (15, 15)])
def test_unseen_cells_cover_every_interval_and_index_point(n_s, n_c):
    cells = ch.unseen_cells(n_s, n_c)
    assert cells == ch.unseen_cells(n_s, n_c)            # a fixed rule
    assert {a for a, _ in cells} == set(range(n_s - 1)) and {b for _, b in cells} == set(range(n_c - 1))
    corners = {(a + i, b + j) for a, b in cells for i in (0, 1) for j in (0, 1)}
    assert corners == {(i, j) for i in range(n_s) for j in range(n_c)}
    assert {(0, 0), (0, n_c - 2), (n_s - 2, 0), (n_s - 2, n_c - 2)} <= set(cells)


SLEWS = [0.01, 0.0306, 0.0723, 0.1637, 0.3466, 0.7223, 1.5]
LOADS = [0.0005, 0.00135, 0.00318, 0.00704, 0.01316, 0.02551, 0.0447]


def test_unseen_points_are_off_the_grid_and_the_prescan():
    pts = ch.unseen_points(SLEWS, LOADS)
    assert len(pts) == len(ch.unseen_cells(7, 7)) + 4 >= 6
    fine_s, fine_c = ch.prescan_axis(SLEWS[0], SLEWS[-1], 7), ch.prescan_axis(LOADS[0], LOADS[-1], 7)
    for (s, c) in pts:
        for v, index, fine in ((s, SLEWS, fine_s), (c, LOADS, fine_c)):
            assert index[0] < v < index[-1]
            step = math.log(fine[1] / fine[0])
            assert min(abs(math.log(v / x)) for x in (*index, *fine)) >= ch.UNSEEN_CLEARANCE * step - 1e-9
    # the last interval of both axes holds a point
    assert any(s > SLEWS[-2] and c > LOADS[-2] for s, c in pts)


def test_corner_watch_points_sit_near_each_corner():
    """Each of the table's four corners weighs at least 0.6 in the bilinear sum at its watch point."""
    pts = ch.corner_watch_points(SLEWS, LOADS)
    assert len(pts) == 4
    for (s, c), (i, j) in zip(pts, [(0, 0), (0, 6), (6, 0), (6, 6)]):
        a, b = (0 if i == 0 else 5), (0 if j == 0 else 5)
        fs = (s - SLEWS[a]) / (SLEWS[a + 1] - SLEWS[a])
        fc = (c - LOADS[b]) / (LOADS[b + 1] - LOADS[b])
        w = (1 - fs if i == 0 else fs) * (1 - fc if j == 0 else fc)
        assert w >= 0.6, (i, j, w)


def test_no_unseen_point_where_every_place_is_seen():
    """An interval so narrow that every fraction lies on a pre-scan point's clearance: a clear error."""
    index = [1.0, 1.0001, 2.0, 4.0]
    with pytest.raises(RunError, match="no unseen point"):
        ch._unseen_on_axis(index, 0)


@pytest.mark.parametrize("min_gap", [1, 3])
def test_no_interval_narrower_than_the_least_gap(min_gap):
    """A surface flat near its first load (where any placement costs nothing) and bent further on: with
    min_gap 1 the min-max may place a load next to the first; with 3 no two placed points are nearer."""
    xs, xc = np.geomspace(0.01, 1.5, 13), np.geomspace(0.0005, 0.05, 25)
    y = _bent(xs, xc)
    p = ch.place_index_2d(y, list(xs), list(xc), 5, 7, 0.05, 0.002, min_gap=min_gap)
    for idx in (p["slews"], p["loads"]):
        assert min(b - a for a, b in zip(idx, idx[1:])) >= min_gap


def test_every_placement_the_rule_allows_has_its_unseen_points():
    """Any 7 of the 49 candidates of a 13-point pre-scan, no two nearer than PLACEMENT_MIN_GAP
    candidates (place_arc_index's least gap), leave room for every unseen and corner-watch point: 2000 such
    placements of each axis (a fixed seed), none raises."""
    rng = np.random.default_rng(20261217)
    fine = ch.prescan_axis(0.0005, 0.4, 7)
    cand = ch.geometric(fine[0], fine[-1], ch.PLACEMENT_PER_PRESCAN * (len(fine) - 1) + 1)
    for _ in range(2000):
        gaps = rng.multinomial(48 - 6 * ch.PLACEMENT_MIN_GAP, [1 / 6] * 6) + ch.PLACEMENT_MIN_GAP
        idx = np.concatenate([[0], np.cumsum(gaps)])
        index = [cand[i] for i in idx]
        pts = ch.unseen_points(index, index)
        assert len(pts) == 22


G = ch.PLACEMENT_MIN_GAP


@pytest.mark.parametrize("k", [k for k in range(0, 49 - G) if (k == 0 or k >= G) and (k + G == 48 or k + G <= 48 - G)])
def test_the_narrowest_interval_at_every_offset_has_its_unseen_points(k):
    """An interval of exactly PLACEMENT_MIN_GAP candidates starting at candidate k (every offset from the
    pre-scan points), the rest of the 7 points spread at least as far apart: every unseen point found."""
    fine = ch.prescan_axis(0.01, 1.5, 7)
    cand = ch.geometric(fine[0], fine[-1], ch.PLACEMENT_PER_PRESCAN * (len(fine) - 1) + 1)
    gap = ch.PLACEMENT_MIN_GAP
    chosen = {0, 48, k, k + gap}
    for c in list(range(0, 49, 5)) + list(range(0, 49)):
        if len(chosen) == 7:
            break
        if all(abs(c - x) >= gap for x in chosen):
            chosen.add(c)
    idx = sorted(chosen)
    assert len(idx) == 7 and min(b - a for a, b in zip(idx, idx[1:])) >= gap
    index = [cand[i] for i in idx]
    assert len(ch.unseen_points(index, index)) == 22
