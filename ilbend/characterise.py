"""Stage 5, measurement and fitting: transistor-level ngspice of cells and macros -> NLDM tables.

Per output, its max_capacitance (the load at which the output transition reaches the spec's
max_transition at the slowest input slew). Per arc: a pre-scan of 13 x 13 slews x loads (for the
spec's 7 x 7), a smooth surface through it, the 7 x 7 index points placed on that surface so that
bilinear interpolation misses it by the least over the whole table, judged in two dimensions
(place_index_2d), the table simulated at the placed points, and the arc's unseen points (points no
fit or index choice saw, unseen_points) simulated for the interpolation gate. Input pin
capacitances from the charge an ideal ramp source delivers. Times in ns, capacitances in pF (the
Liberty units of the spec).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import gates
from .cells import CellHeader, read_header, timing_arcs
from .decks import ArcSpec, Dut, Models, arc_points_job, pin_cap_job
from .describe import Macro
from .errors import RunError
from .jobs import JobPool
from .tables import CellModel, Corner, Pin, PgPin, TimingArc

MAX_CAP_PROBE_PF = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0)
# Settling a kit cell's edges, once its max_capacitance is known: CELL_SETTLE_S plus
# CELL_SETTLE_TRANSITIONS max_transitions at max_capacitance, in proportion to the load (about 7 output
# time constants at every load: a 20-80 % transition is 1.39 of them). Measured on inputiso0p_1 (A and
# SLEEP) and isobufsrc_8: 3 ns instead of the decks' 6 ns leaves every delay and transition to the
# printed digit; 2 ns moves them by up to 0.17 of the point tolerance. A macro keeps the decks' rule
# (its line settles by its own RC).
CELL_SETTLE_S = 3e-9
CELL_SETTLE_TRANSITIONS = 5.0
SETTLED_FRACTION = 0.02     # a settled output is within this fraction of VDD of its rail. A check of the
# run (the window is long enough, the output reaches a logic level) and of a timing_sense, where a wrong
# sense or an unsettled edge is off by most of VDD; not an accuracy limit, so not one of the spec's:
# the spec has none for it.


def cell_settle(spec: dict, max_cap_pf: float) -> tuple[float, float]:
    """(s, s per pF) given to each edge of a kit cell's table points (see CELL_SETTLE_S)."""
    return CELL_SETTLE_S, CELL_SETTLE_TRANSITIONS * spec["limits"]["max_transition"] * 1e-9 / max_cap_pf


def geometric(lo: float, hi: float, n: int) -> list[float]:
    """n points from lo to hi, evenly spaced on a log scale, rounded to 5 significant digits."""
    return [float(f"{v:.5g}") for v in np.geomspace(lo, hi, n)]


PRESCAN_PER_INTERVAL = 2   # pre-scan points per table interval of each axis: 2 (n - 1) + 1 (13 for a 7-point axis)
PLACEMENT_PER_PRESCAN = 4  # placement candidates per pre-scan interval of each axis (49 for a 13-point pre-scan)
PLACEMENT_ROUNDS = 20      # alternating passes of the 2-D placement (a count: it stops sooner when nothing moves)
PLACEMENT_MIN_GAP = 3      # least candidates an index interval spans (3/4 of a pre-scan interval: room for an unseen point)


def prescan_axis(lo: float, hi: float, n_points: int) -> list[float]:
    """The pre-scan points of one axis whose table has n_points from lo to hi: geometric,
    PRESCAN_PER_INTERVAL (n_points - 1) + 1 of them, both ends included (ns or pF)."""
    return geometric(lo, hi, PRESCAN_PER_INTERVAL * (n_points - 1) + 1)


def point_limits(values: np.ndarray, rel: float, abs_ns: float) -> np.ndarray:
    """The point limit max(rel |v|, abs_ns) of each value (ns)."""
    return np.maximum(rel * np.abs(values), abs_ns)


def min_max_path(cost: np.ndarray, n_points: int) -> tuple[list[int], float]:
    """The n_points indices 0 = i_0 < i_1 < ... = m - 1 of the m points of an axis whose largest
    segment cost cost[i_k, i_k+1] is least (dynamic programming; ties go to the earliest index).
    Returns (indices, that largest cost)."""
    m = cost.shape[0]
    best = np.full((n_points, m), np.inf)
    back = np.zeros((n_points, m), int)
    best[0, 0] = 0.0
    for k in range(1, n_points):
        for j in range(1, m):
            cand = np.maximum(best[k - 1, :j], cost[:j, j])
            i = int(np.argmin(cand))
            best[k, j], back[k, j] = cand[i], i
    path, j = [m - 1], m - 1
    for k in range(n_points - 1, 0, -1):
        j = int(back[k, j])
        path.append(j)
    return list(reversed(path)), float(best[n_points - 1, m - 1])


def segment_costs(ends: np.ndarray, true: np.ndarray, x: np.ndarray, rel: float, abs_ns: float) -> np.ndarray:
    """cost[a, b]: the largest |error| / point limit, over the points a..b of an axis (x), of the
    straight line between ends[:, a] and ends[:, b] against true[:, a..b]; rows are curves along the
    axis. `ends` is `true` already interpolated along the other axis, so that the cost is the 2-D
    bilinear error (the rows a and b themselves carry the other axis' error alone)."""
    m = len(x)
    cost = np.full((m, m), np.inf)
    lim = point_limits(true, rel, abs_ns)
    for a in range(m):
        for b in range(a + 1, m):
            f = (x[a:b + 1] - x[a]) / (x[b] - x[a])
            line = ends[:, [a]] * (1 - f) + ends[:, [b]] * f
            cost[a, b] = float(np.max(np.abs(line - true[:, a:b + 1]) / lim[:, a:b + 1]))
    return cost


def interpolate_axis(values: np.ndarray, x: np.ndarray, nodes: list[int], axis: int) -> np.ndarray:
    """`values` along `axis` replaced by the straight lines between its `nodes` (indices into x)."""
    v = np.ascontiguousarray(np.moveaxis(values, axis, -1))
    flat = v.reshape(-1, v.shape[-1])
    out = np.array([np.interp(x, x[nodes], row[nodes]) for row in flat]).reshape(v.shape)
    return np.moveaxis(out, -1, axis)


def place_index_2d(values: np.ndarray, slews: list[float], loads: list[float], n_s: int, n_c: int,
                   rel: float, abs_ns: float, min_gap: int = 1) -> dict:
    """The n_s slews and n_c loads (both ends kept) of a pre-scanned arc whose bilinear table misses
    every pre-scanned value of every table by the least, judged in two dimensions, in units of the
    point limit max(rel |v|, abs_ns).

    `values`: (tables, slews, loads) in ns. Alternating exact placements: with the loads fixed, the
    slews minimise the largest 2-D error (min_max_path over segment_costs of the load-interpolated
    surface), then the loads with those slews fixed, until nothing moves (at most PLACEMENT_ROUNDS
    passes); each pass can only lower the largest error. Starts from the geometric placement. No
    interval spans fewer than `min_gap` candidates (a narrower one buys nothing the min-max can see
    and leaves no room for an unseen point).
    Returns {"slews", "loads" (indices into the pre-scan axes), "worst_of_limit" (on the pre-scan),
    "geometric_worst_of_limit", "rounds"}."""
    y = np.asarray(values, float)
    xs, xc = np.asarray(slews, float), np.asarray(loads, float)
    ms, mc = len(xs), len(xc)
    s_idx = [int(i) for i in np.round(np.linspace(0, ms - 1, n_s))]
    c_idx = [int(i) for i in np.round(np.linspace(0, mc - 1, n_c))]

    def worst(si, ci):
        table = interpolate_axis(interpolate_axis(y, xs, si, 1), xc, ci, 2)
        return float(np.max(np.abs(table - y) / point_limits(y, rel, abs_ns)))
    start = worst(s_idx, c_idx)

    def costs(ends, true, x):
        cost = segment_costs(ends, true, x, rel, abs_ns)
        a, b = np.indices(cost.shape)
        cost[b - a < min_gap] = np.inf
        return cost
    rounds = 0
    for rounds in range(1, PLACEMENT_ROUNDS + 1):
        along_c = interpolate_axis(y, xc, c_idx, 2)
        new_s, _ = min_max_path(costs(np.moveaxis(along_c, 1, -1).reshape(-1, ms),
                                      np.moveaxis(y, 1, -1).reshape(-1, ms), xs), n_s)
        along_s = interpolate_axis(y, xs, new_s, 1)
        new_c, _ = min_max_path(costs(along_s.reshape(-1, mc), y.reshape(-1, mc), xc), n_c)
        if (new_s, new_c) == (s_idx, c_idx):
            break
        s_idx, c_idx = new_s, new_c
    return {"slews": s_idx, "loads": c_idx, "worst_of_limit": worst(s_idx, c_idx),
            "geometric_worst_of_limit": start, "rounds": rounds}


UNSEEN_FRACTIONS = (0.5, 0.4, 0.6, 0.3, 0.7)   # where in an index interval an unseen point may sit (linear)
CORNER_FRACTIONS = (0.15, 0.2, 0.1, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)   # a corner-watch point: this far from its corner (linear)
UNSEEN_CLEARANCE = 1 / 8   # its least distance from a pre-scan or index point, in pre-scan intervals (log)


def _unseen_on_axis(index: list[float], interval: int, fractions=UNSEEN_FRACTIONS) -> float:
    """A point inside index[interval]..index[interval + 1], off the pre-scan (prescan_axis over the
    index's ends) and off the index: the first of `fractions` of the way across the interval (on a
    linear scale, as the table interpolates, so that at 0.5 each of its four corners weighs about a
    quarter) that lies UNSEEN_CLEARANCE of a pre-scan interval or more from every pre-scan and index
    point."""
    lo, hi = index[interval], index[interval + 1]
    fine = prescan_axis(index[0], index[-1], len(index))
    step = math.log(fine[1] / fine[0])
    seen = [math.log(v) for v in (*fine, *index)]
    for f in fractions:
        v = float(f"{lo + f * (hi - lo):.5g}")
        if min(abs(math.log(v) - x) for x in seen) >= UNSEEN_CLEARANCE * step:
            return v
    raise RunError(f"no unseen point in the index interval {lo}..{hi}: every place is within "
                   f"{UNSEEN_CLEARANCE} of a pre-scan interval of a pre-scan or index point; the index "
                   f"{index} has an interval too narrow to test")


def _axis_cover(n_intervals: int, odd: bool) -> list[int]:
    """Intervals of an axis whose ends cover every index point: the first, the last, and every second
    interval in between (the odd ones, or the even ones)."""
    inner = range(1, n_intervals - 1, 2) if odd else range(2, n_intervals - 1, 2)
    return sorted({0, *inner, n_intervals - 1})


def unseen_cells(n_s: int, n_c: int) -> list[tuple[int, int]]:
    """The (slew interval, load interval) cells of an n_s x n_c table that hold its unseen points,
    by a fixed rule: columns at the slew intervals of the even cover, each with the load intervals
    of the even or the odd cover in turn (so every index point is a corner of a chosen cell, and
    every load interval is used), then one cell for each slew interval not yet used (at the load
    interval counted from the far end). Every corner cell, so the last interval of both axes, is in."""
    ms, mc = n_s - 1, n_c - 1
    cells = []
    for k, a in enumerate(_axis_cover(ms, odd=False)):
        cells += [(a, b) for b in _axis_cover(mc, odd=bool(k % 2))]
    used = {a for a, _ in cells}
    cells += [(a, mc - 1 - a % mc) for a in range(ms) if a not in used]
    return sorted(set(cells))


def corner_watch_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """One (slew ns, load pF) point near each of the table's four corners, inside its corner cell at
    the first of CORNER_FRACTIONS from the corner in both axes (off the index and the pre-scan, as
    _unseen_on_axis): there the corner value weighs about 0.7, so a corner value off by a factor of 2
    or 1/2 moves the interpolated value by about a third of itself."""
    far = tuple(1 - f for f in CORNER_FRACTIONS)
    ms, mc = len(slews) - 2, len(loads) - 2
    return [(_unseen_on_axis(slews, a, fs), _unseen_on_axis(loads, b, fc))
            for a, fs in ((0, CORNER_FRACTIONS), (ms, far)) for b, fc in ((0, CORNER_FRACTIONS), (mc, far))]


def unseen_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """The (slew ns, load pF) points of an arc that no fit or index choice saw: one in each cell of
    unseen_cells, off the index and off the pre-scan in both axes (_unseen_on_axis), then the four
    corner_watch_points."""
    return ([(_unseen_on_axis(slews, a), _unseen_on_axis(loads, b)) for a, b in unseen_cells(len(slews), len(loads))]
            + corner_watch_points(slews, loads))


@dataclass
class ArcResult:
    """Raw measurements of one arc at a list of points, in ns: keyed by (slew_ns, load_pf)."""
    arc: ArcSpec
    points: list
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)


def _decode(job_values: dict, arc: ArcSpec, points, vdd: float, name: str) -> ArcResult:
    out = ArcResult(arc=arc, points=list(points))
    pos = arc.timing_sense == "positive_unate"
    for k, pt in enumerate(points):
        d1, d2, t1, t2, v_settled = job_values[f"p{k}"]
        expect_level = vdd if pos else 0.0
        if abs(v_settled - expect_level) > SETTLED_FRACTION * vdd:
            raise RunError(f"{name}: output did not settle at point {pt} (v={v_settled:.3f} V); "
                           f"the deck's settle time is too short for this load")
        for v in (t1, t2):
            if not v > 0:
                raise RunError(f"{name}: a transition at point {pt} is not positive ({v})")
        d1, d2, t1, t2 = (x * 1e9 for x in (d1, d2, t1, t2))
        if pos:
            out.cell_rise.append(d1), out.cell_fall.append(d2)
            out.rise_transition.append(t1), out.fall_transition.append(t2)
        else:
            out.cell_fall.append(d1), out.cell_rise.append(d2)
            out.fall_transition.append(t1), out.rise_transition.append(t2)
    return out


POINTS_PER_DECK = 13    # table points one ngspice run loops over. Loading the models takes 1.1-1.2 s a run and a
                        # point about 0.08 s (inputiso0p_1, plain), and each point's transient is its own
                        # analysis: 24 points in runs of 1, 7 and 24 print the same figures to the digit
MAXCAP_POINTS_PER_DECK = 4  # the max_capacitance search's loads in one run (8 probes, then 3 around the estimate)


def submit_points(pool: JobPool, models: Models, corner: Corner, dut: Dut, arc: ArcSpec,
                  points: list[tuple[float, float]], chunk: int = POINTS_PER_DECK, tag: str = "", settle=None):
    """Submit the jobs for `arc` at `points` (split into jobs of `chunk`); returns a function that
    waits for them and gives the ArcResult (ns). `settle`: see decks.arc_points_job (default: its own)."""
    groups = [points[i:i + chunk] for i in range(0, len(points), chunk)]
    kw = {"settle": settle} if settle else {}
    jobs = [arc_points_job(models, corner, dut, arc, g, tag=f"{tag}#{i}", **kw) for i, g in enumerate(groups)]
    futures = [pool.submit(j) for j in jobs]

    def collect() -> ArcResult:
        total = ArcResult(arc=arc, points=[])
        for g, f, j in zip(groups, futures, jobs):
            r = _decode(f.result().values, arc, g, corner.vdd_v, j.name)
            total.points += r.points
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                getattr(total, key).extend(getattr(r, key))
        return total
    return collect


def measure_points(pool: JobPool, models: Models, corner: Corner, dut: Dut, arc: ArcSpec,
                   points: list[tuple[float, float]], chunk: int = POINTS_PER_DECK, tag: str = "",
                   settle=None) -> ArcResult:
    """Delays and transitions (ns) of `arc` at each (slew ns, load pF) point."""
    return submit_points(pool, models, corner, dut, arc, points, chunk, tag, settle)()


def find_max_capacitance(pool: JobPool, models: Models, corner: Corner, dut: Dut, arcs: list[ArcSpec],
                         spec: dict) -> float:
    """The load (pF) at which the worst output transition reaches max_transition at the slowest slew.

    Probed on a fixed list of loads, interpolated on log-log axes, then refined on three loads
    around the estimate (counts, not seconds, bound the search)."""
    max_tr = spec["limits"]["max_transition"]

    def worst_transition(loads):
        worst = np.zeros(len(loads))
        pending = [submit_points(pool, models, corner, dut, arc, [(max_tr, c) for c in loads],
                                 chunk=MAXCAP_POINTS_PER_DECK, tag=":maxcap") for arc in arcs]
        for collect in pending:
            r = collect()
            worst = np.maximum(worst, np.maximum(r.rise_transition, r.fall_transition))
        return worst

    probe = list(MAX_CAP_PROBE_PF)
    tr = worst_transition(probe)
    if not tr[0] < max_tr < tr[-1]:
        raise RunError(f"{dut.name}: the output transition at the slowest slew does not cross {max_tr} ns "
                       f"between {probe[0]} and {probe[-1]} pF (got {tr[0]:.3f} .. {tr[-1]:.3f} ns)")
    est = float(np.exp(np.interp(np.log(max_tr), np.log(tr), np.log(probe))))
    fine = [float(f"{est * f:.5g}") for f in (0.9, 1.0, 1.1)]
    tr2 = worst_transition(fine)
    if not tr2[0] < max_tr < tr2[-1]:
        raise RunError(f"{dut.name}: max_capacitance refinement did not bracket {max_tr} ns: {tr2}")
    return float(f"{np.interp(max_tr, tr2, fine):.5g}")


def surface(slews: list[float], loads: list[float], values: np.ndarray):
    """A smooth stand-in for one table between its pre-scan points: the interpolating bicubic spline
    (scipy's RectBivariateSpline, s = 0) of `values` (slews x loads, ns) on log slew and log load;
    returns f(slews, loads) -> values on that grid (ns). Used to place the index, never written."""
    from scipy.interpolate import RectBivariateSpline
    spline = RectBivariateSpline(np.log(slews), np.log(loads), np.asarray(values, float), kx=3, ky=3, s=0)
    return lambda s, c: spline(np.log(s), np.log(c))


def place_arc_index(scan: "ArcResult", fine_s: list[float], fine_c: list[float], n_s: int, n_c: int,
                    rel: float, abs_ns: float) -> dict:
    """The arc's index from its pre-scan: each of its four tables' surface at PLACEMENT_PER_PRESCAN
    candidates per pre-scan interval, the n_s x n_c points placed by place_index_2d over all four at
    once, no interval narrower than PLACEMENT_MIN_GAP candidates. Returns {"slews", "loads" (ns, pF), "predicted_worst_of_limit" (largest error of the placed
    table against the surfaces at every candidate, in point limits), "geometric_worst_of_limit", "rounds"}."""
    m_s, m_c = len(fine_s), len(fine_c)
    cand_s = geometric(fine_s[0], fine_s[-1], PLACEMENT_PER_PRESCAN * (m_s - 1) + 1)
    cand_c = geometric(fine_c[0], fine_c[-1], PLACEMENT_PER_PRESCAN * (m_c - 1) + 1)
    values = np.array([surface(fine_s, fine_c, np.reshape(getattr(scan, t), (m_s, m_c)))(cand_s, cand_c)
                       for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")])
    p = place_index_2d(values, cand_s, cand_c, n_s, n_c, rel, abs_ns, min_gap=PLACEMENT_MIN_GAP)
    return {"slews": [cand_s[i] for i in p["slews"]], "loads": [cand_c[i] for i in p["loads"]],
            "predicted_worst_of_limit": round(p["worst_of_limit"], 4),
            "geometric_worst_of_limit": round(p["geometric_worst_of_limit"], 4), "rounds": p["rounds"]}


def input_pin(header: CellHeader, name: str, rise_pf: float, fall_pf: float, spec: dict) -> Pin:
    """An input Pin from the header (supplies, isolation role) and its rise and fall capacitance (pF);
    `capacitance` is their mean."""
    return Pin(name=name, direction="input", capacitance_pf=float(f"{(rise_pf + fall_pf) / 2:.5g}"),
               rise_capacitance_pf=float(f"{rise_pf:.5g}"), fall_capacitance_pf=float(f"{fall_pf:.5g}"),
               max_transition_ns=spec["limits"]["max_transition"], related_power_pin=header.related_power_pin,
               related_ground_pin=header.related_ground_pin,
               isolation_cell_enable_pin=name in header.isolation_enable_pins,
               isolation_cell_data_pin=name in header.isolation_data_pins)


def output_pin(header: CellHeader, name: str, max_cap_pf: float, spec: dict) -> Pin:
    """An output Pin from the header (function, supplies, power_down_function) and its max_capacitance (pF)."""
    return Pin(name=name, direction="output", function=header.functions[name], max_capacitance_pf=max_cap_pf,
               max_transition_ns=spec["limits"]["max_transition"], related_power_pin=header.related_power_pin,
               related_ground_pin=header.related_ground_pin, power_down_function=header.power_down_function)


def cell_model(header: CellHeader, pins: list[Pin], arcs: list[TimingArc], provenance: dict,
               name: str | None = None, pg_pins=None) -> CellModel:
    """A CellModel with the header's area, pg pins and roles."""
    return CellModel(name=name or header.name, area_um2=header.area_um2, pins=pins,
                     pg_pins=list(pg_pins if pg_pins is not None else header.pg_pins), arcs=arcs,
                     provenance=provenance, cell_footprint=header.cell_footprint,
                     is_isolation_cell=header.is_isolation_cell, always_on=header.always_on)


def characterise(pool: JobPool, models: Models, corner: Corner, spec: dict, dut: Dut, header: CellHeader,
                 name: str | None = None, pg_pins=None, held_out: bool = True,
                 kit_cell: bool = False) -> tuple[CellModel, dict]:
    """Characterise every arc of a DUT whose pins and arcs `header` gives; returns the cell model
    (tables in ns and pF) and a dict of held-out measurements at the arcs' unseen_points for the
    interpolation gate. Per output: max_capacitance; per arc: a pre-scan of prescan_axis slews x loads,
    the index placed on it (place_arc_index), the table simulated at the placed points. A `kit_cell`
    settles its edges by cell_settle once its max_capacitance is known. The model's provenance
    "index_placement" records, per arc, the placement and the transients it took."""
    cell_name = name or header.name
    arcs = [ArcSpec(a.related_pin, a.pin, a.timing_sense, a.static, a.when) for a in timing_arcs(header)]
    lim = spec["limits"]
    n_s, n_c = lim["table_points"]
    rel, abs_ns = gates.point_tolerance(spec)
    pins: list[Pin] = []
    timing: list[TimingArc] = []
    held: dict = {}
    placement: dict = {}
    for out in header.outputs:
        out_arcs = [a for a in arcs if a.pin == out]
        max_cap = find_max_capacitance(pool, models, corner, dut, out_arcs, spec)
        settle = cell_settle(spec, max_cap) if kit_cell else None
        fine_s = prescan_axis(lim["min_input_slew"], lim["max_transition"], n_s)
        fine_c = prescan_axis(lim["min_load"], max_cap, n_c)
        scan = [(s, c) for s in fine_s for c in fine_c]
        scans = [submit_points(pool, models, corner, dut, a, scan, chunk=len(fine_c), tag=":prescan", settle=settle)
                 for a in out_arcs]
        pending = []
        for a, collect in zip(out_arcs, scans):
            placed = place_arc_index(collect(), fine_s, fine_c, n_s, n_c, rel, abs_ns)
            slews, loads = placed["slews"], placed["loads"]
            grid = [(s, c) for s in slews for c in loads]
            extra = unseen_points(slews, loads) if held_out else []
            placement[a.key] = {**placed, "transients": {"prescan": len(scan), "grid": len(grid),
                                                         "unseen_characterisation_deck": len(extra)}}
            pending.append((a, slews, loads,
                            submit_points(pool, models, corner, dut, a, grid, tag=":grid", settle=settle),
                            submit_points(pool, models, corner, dut, a, extra, tag=":held", settle=settle)
                            if extra else None))
        for a, slews, loads, g_collect, h_collect in pending:
            g, h = g_collect(), (h_collect() if h_collect else None)
            n1, n2 = len(slews), len(loads)

            def tab(vals):
                return [[float(f"{v:.5g}") for v in vals[i * n2:(i + 1) * n2]] for i in range(n1)]
            timing.append(TimingArc(related_pin=a.related_pin, pin=a.pin, timing_sense=a.timing_sense,
                                    index_1_ns=slews, index_2_pf=loads, cell_rise=tab(g.cell_rise),
                                    cell_fall=tab(g.cell_fall), rise_transition=tab(g.rise_transition),
                                    fall_transition=tab(g.fall_transition), when=a.when))
            if h is not None:
                held[a.key] = {
                    "points": h.points, "cell_rise": h.cell_rise, "cell_fall": h.cell_fall,
                    "rise_transition": h.rise_transition, "fall_transition": h.fall_transition}
        pins.append(output_pin(header, out, max_cap, spec))
    cap_jobs = {}
    for inp in header.inputs:
        a = next(a for a in arcs if a.related_pin == inp)
        cap_jobs[inp] = pool.submit(pin_cap_job(models, corner, dut, inp, a.pin, a.static))
    in_pins = []
    for inp, f in cap_jobs.items():
        v = f.result().values
        cr, cf = v["c_rise_f"] * 1e12, v["c_fall_f"] * 1e12
        if not (cr > 0 and cf > 0):
            raise RunError(f"{cell_name}: input capacitance of {inp} is not positive ({cr}, {cf} pF)")
        in_pins.append(input_pin(header, inp, cr, cf, spec))
    model = cell_model(header, in_pins + pins, timing,
                       {"model_library": models.shown, "corner": corner.name, "temperature_c": corner.temperature_c,
                        "vdd_v": corner.vdd_v, "dut": dut.name, "index_placement": placement},
                       name=cell_name, pg_pins=pg_pins)
    return model, held


# ------------------------------------------------------------------------------------------ macros
def macro_header(macro: Macro) -> CellHeader:
    """The macro's pins, function and arcs, composed from its driver's and receiver's headers."""
    drv = read_header(macro.kit, macro.driver.cell)
    rcv = read_header(macro.kit, macro.receiver.cell)
    d_in = {k: v for k, v in macro.driver.connect.items()}
    r_conn = dict(macro.receiver.connect)
    drv_out = drv.outputs[0]
    rcv_out = rcv.outputs[0]
    far_pin = next(p for p in rcv.inputs if p not in r_conn)
    # receiver function with its far-end pin replaced by the driver's function, in macro port names
    import re as _re

    def rename(fn, mapping):
        return _re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: mapping.get(m.group(1), m.group(1)), fn)
    drv_fn = rename(drv.functions[drv_out], d_in)
    fn = rename(rcv.functions[rcv_out], {**r_conn, far_pin: f"({drv_fn})"})
    out_port = r_conn[rcv_out]
    from .cells import evaluate
    arcs = []
    for port in macro.inputs:
        others = [p for p in macro.inputs if p != port]
        senses = set()
        for code in range(2 ** len(others)):
            vals = {p: (code >> k) & 1 for k, p in enumerate(others)}
            lo, hi = evaluate(fn, {**vals, port: 0}), evaluate(fn, {**vals, port: 1})
            if lo != hi:
                senses.add("positive_unate" if hi > lo else "negative_unate")
        if len(senses) == 1:
            arcs.append((port, out_port, senses.pop()))
        elif senses:
            arcs.append((port, out_port, "non_unate"))
    return CellHeader(name=macro.name, inputs=tuple(macro.inputs), outputs=(out_port,),
                      functions={out_port: simplify_function(fn, macro.inputs)}, arcs=tuple(arcs),
                      pg_pins=(PgPin(macro.ground, "primary_ground", macro.ground),
                               PgPin(macro.power, "primary_power", macro.power)),
                      related_power_pin=macro.power, related_ground_pin=macro.ground, area_um2=0.0)


LINE_NODES = ("rnear", "rfar")   # the macro DUT's nodes on the resistor line (ilbend.decks.macro_dut): driver side, far end


def line_node_senses(macro: Macro, related_pin: str, static: dict) -> dict[str, bool]:
    """The line's nodes (LINE_NODES) that switch when the macro input `related_pin` switches with the
    other inputs at `static` ({port: 0 | 1}): node -> True when it follows the input's edge (the
    driver's output is positive unate in that input), False when it goes the other way. Both nodes
    carry the driver's output (the line joins them); an input that does not reach the driver, or
    that the static values block, switches neither and none is returned."""
    from .cells import evaluate
    drv = read_header(macro.kit, macro.driver.cell)
    fn = drv.functions[drv.outputs[0]]
    pins = {pin: port for pin, port in macro.driver.connect.items()}
    if related_pin not in pins.values():
        return {}
    level = {}
    for v in (0, 1):
        values = {**static, related_pin: v}
        level[v] = evaluate(fn, {pin: values[port] for pin, port in pins.items()})
    if level[0] == level[1]:
        return {}
    return {node: level[1] > level[0] for node in LINE_NODES}


def simplify_function(fn: str, inputs) -> str:
    """A minimal sum-of-products form of a function of a few inputs (from its truth table)."""
    from .cells import evaluate
    inputs = list(inputs)
    terms = []
    for code in range(2 ** len(inputs)):
        vals = {p: (code >> k) & 1 for k, p in enumerate(inputs)}
        if evaluate(fn, vals):
            terms.append(vals)
    if not terms:
        return "0"
    if len(terms) == 2 ** len(inputs):
        return "1"
    # merge: keep literals that are constant across all true rows when the function is a single cube
    fixed = {p: terms[0][p] for p in inputs if all(t[p] == terms[0][p] for t in terms)}
    cube_rows = 2 ** (len(inputs) - len(fixed))
    if cube_rows == len(terms):
        return "(" + "&".join(p if v else f"!{p}" for p, v in fixed.items()) + ")"
    return "(" + " | ".join("(" + "&".join(p if t[p] else f"!{p}" for p in inputs) + ")" for t in terms) + ")"
