"""Stage "Layout", measurement gate: read the written GDS and measure the resistor as drawn.

The snake is found from its poly.res marker (66/13) and the poly (66/20) that touches it, flattened
into the top cell's coordinates. Cutting the marker into columns at every x of its vertical edges
gives leg and gap columns in turn (a gap column holds one U-turn, flush with the top or the bottom
of the two legs it joins; legs may be any width, shorter than the snake is wide, and an end leg
shorter than the others where the head sits inside it, as res_high_po_0p35 draws). A leg reads from
the inner edge of the turn at one end to the inner edge of the turn at the other, or, at an end
of the snake, to the edge of the poly.res marker where the head starts. The gap is the width of a
gap column; the head is how far the poly runs past the marker at each end.

``resistor_gate(gds, macro)`` raises GateError when a leg, a gap or the width differs from the
description by more than one step of the kit's manufacturing grid (GRID_UM).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..describe import Macro
from ..errors import GateError, RunError

POLY = (66, 20)
POLY_RES = (66, 13)
GRID_UM = 0.005         # sky130A's manufacturing grid (um): a drawn edge is exact to one step. A check of what
                        # was drawn against the description, not a timing limit: the spec has none for it


@dataclass(frozen=True)
class ResistorMeasure:
    """Measured, in um, in the order of the legs from the first (near) head."""
    legs_um: tuple[float, ...]
    gaps_um: tuple[float, ...]
    widths_um: tuple[float, ...]
    heads_um: tuple[float, ...]      # poly past the marker at the first and the last leg
    uturns: int
    vertical: bool

    def as_dict(self) -> dict:
        return {"legs_um": list(self.legs_um), "gaps_um": list(self.gaps_um),
                "widths_um": list(self.widths_um), "heads_um": list(self.heads_um), "uturns": self.uturns}


def _region(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    idx = layout.find_layer(layer[0], layer[1])
    if idx is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(idx)).merged()


def _intervals(region: kdb.Region) -> list[tuple[int, int]]:
    """y intervals covered by a region lying inside one column."""
    out = []
    for box in sorted((p.bbox() for p in region.each()), key=lambda b: b.bottom):
        if out and box.bottom <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], box.top))
        else:
            out.append((box.bottom, box.top))
    return out


def _snake_columns(res: kdb.Region):
    """Cut the marker into columns at every x of its vertical edges. A snake alternates leg columns
    (one interval each) and gap columns (one U-turn each, flush with the top or the bottom of both
    legs it joins); the legs' lengths differ where a head sits inside the leg (res_high_po_0p35).
    Returns (legs [(x1, x2, (y1, y2))], {left leg index: [(t1, t2)]}) or None if not such a snake."""
    bb = res.bbox()
    xs = sorted({e.p1.x for e in res.edges() if e.p1.x == e.p2.x})
    columns = []
    for x1, x2 in zip(xs, xs[1:]):
        piece = res & kdb.Region(kdb.Box(x1, bb.bottom - 1, x2, bb.top + 1))
        if piece.is_empty():
            return None
        columns.append((x1, x2, _intervals(piece)))
    if len(columns) % 2 == 0 or any(len(iv) != 1 for _, _, iv in columns):
        return None
    legs = [(x1, x2, iv[0]) for x1, x2, iv in columns[0::2]]
    gap_turns = {}
    for i, (x1, x2, iv) in enumerate(columns[1::2]):
        (t1, t2), (a1, a2), (b1, b2) = iv[0], legs[i][2], legs[i + 1][2]
        if not ((t2 == a2 == b2 and t1 > max(a1, b1)) or (t1 == a1 == b1 and t2 < min(a2, b2))):
            return None
        gap_turns[i] = [(t1, t2)]
    return legs, gap_turns


def measure_resistor(gds: str | Path, top: str | None = None) -> ResistorMeasure:
    """Measure the (single) serpentine resistor in `gds` under cell `top` (default: the top cell)."""
    gds = Path(gds)
    if not gds.is_file():
        raise RunError(f"no GDS at {gds}; run draw_macro first")
    layout = kdb.Layout()
    layout.read(str(gds))
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RunError(f"{gds} has no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RunError(f"{gds} has {len(tops)} top cells; name one")
        cell = tops[0]
    dbu = layout.dbu
    res = _region(layout, cell, POLY_RES)
    if res.is_empty():
        raise GateError(f"{gds}: no poly.res marker ({POLY_RES[0]}/{POLY_RES[1]}) under {cell.name}: no resistor drawn")
    if res.count() != 1:
        raise GateError(f"{gds}: the poly.res marker falls in {res.count()} pieces; expected one serpentine")
    poly = _region(layout, cell, POLY).interacting(res)
    found = None
    for mirror in (False, True):     # legs vertical as the generator draws them, else on its side
        r_, p_ = (res.transformed(kdb.Trans(kdb.Trans.M45)), poly.transformed(kdb.Trans(kdb.Trans.M45))) \
            if mirror else (res, poly)
        found = _snake_columns(r_)
        if found:
            res, poly, vertical = r_, p_, not mirror
            break
    if not found:
        raise GateError(f"{gds}: the poly.res marker is not a snake of legs joined by U-turns")
    legs, gap_turns = found
    bb = res.bbox()
    leg_lengths = []
    for i, (x1, x2, (y1, y2)) in enumerate(legs):
        bottom, top_ = y1, y2
        for side in (i - 1, i):                      # turns in the gaps left and right of this leg
            for t1, t2 in gap_turns.get(side, []):
                if t2 >= y2 - 1:       # a turn at the top: the leg ends at its lower (inner) edge
                    top_ = min(top_, t1)
                elif t1 <= y1 + 1:     # at the bottom: the leg starts at its upper (inner) edge
                    bottom = max(bottom, t2)
        leg_lengths.append((top_ - bottom) * dbu)
    gap_widths = [(legs[i + 1][0] - legs[i][1]) * dbu for i in range(len(legs) - 1)]
    widths = [(x2 - x1) * dbu for x1, x2, _ in legs]
    # heads: poly past the marker at the free end of the first and the last leg
    heads = []
    for i in (0, len(legs) - 1) if len(legs) > 1 else (0,):
        x1, x2, (y1, y2) = legs[i]
        turn_top = any(t2 >= y2 - 1 for side in (i - 1, i) for _, t2 in gap_turns.get(side, []))
        column = poly & kdb.Region(kdb.Box(x1, bb.bottom - 10**6, x2, bb.top + 10**6))
        cbb = column.bbox()
        heads.append(((y1 - cbb.bottom) if turn_top else (cbb.top - y2)) * dbu)
    # order from the near head: the first leg is the one whose head is at the bottom-left
    r = lambda v: round(v, 4)
    return ResistorMeasure(legs_um=tuple(map(r, leg_lengths)), gaps_um=tuple(map(r, gap_widths)),
                           widths_um=tuple(map(r, widths)), heads_um=tuple(map(r, heads)),
                           uturns=sum(len(v) for v in gap_turns.values()), vertical=vertical)


def compare_resistor(measure: ResistorMeasure, macro: Macro, tol_um: float = GRID_UM) -> list[str]:
    """Differences between the measured resistor and the description beyond `tol_um`."""
    r = macro.resistor
    eps = 1e-6
    problems = []
    if len(measure.legs_um) != len(r.legs_um):
        problems.append(f"resistor.legs: the GDS has {len(measure.legs_um)} legs, the description {len(r.legs_um)}")
    else:
        legs = list(measure.legs_um)
        # the snake reads the same from either end; compare in the description's order if that fits
        if any(abs(a - b) > tol_um + eps for a, b in zip(legs, r.legs_um)) and \
                all(abs(a - b) <= tol_um + eps for a, b in zip(legs[::-1], r.legs_um)):
            legs = legs[::-1]
        for i, (got, want) in enumerate(zip(legs, r.legs_um)):
            if abs(got - want) > tol_um + eps:
                problems.append(f"resistor.legs[{i}]: drawn {got:.3f} um, described {want:.3f} um "
                                f"(off by {got - want:+.3f}, tolerance {tol_um})")
    if measure.uturns != r.uturns:
        problems.append(f"resistor.uturns: the GDS has {measure.uturns} U-turns, the description {r.uturns}")
    for i, g in enumerate(measure.gaps_um):
        if abs(g - r.gap_um) > tol_um + eps:
            problems.append(f"resistor.gap: gap {i} drawn {g:.3f} um, described {r.gap_um:.3f} um")
    for i, w in enumerate(measure.widths_um):
        if abs(w - r.width_um) > tol_um + eps:
            problems.append(f"resistor.width: leg {i} drawn {w:.3f} um wide, described {r.width_um:.3f} um")
    return problems


def resistor_gate(gds: str | Path, macro: Macro, top: str | None = None,
                  tol_um: float = GRID_UM) -> ResistorMeasure:
    """Measure the resistor in `gds` and raise GateError if it is not the description's."""
    measure = measure_resistor(gds, top or macro.name)
    problems = compare_resistor(measure, macro, tol_um)
    if problems:
        raise GateError(f"layout: the resistor in {gds} is not the one described "
                        f"({len(problems)} difference(s)): " + "; ".join(problems))
    return measure


# ------------------------------------------------------------------ the drawn body, solved whole
@dataclass(frozen=True)
class ResistorBody:
    """The resistor's film as drawn: the poly under the poly.res marker as one rectilinear polygon
    (um, top cell's coordinates) and its two terminal edges, where the marker meets the heads."""
    polygon: list
    terminals: list


def _top_cell(gds: str | Path, top: str | None):
    gds = Path(gds)
    if not gds.is_file():
        raise RunError(f"no GDS at {gds}; run draw_macro first")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top) if top else None
    if top and cell is None:
        raise RunError(f"{gds} has no cell {top}")
    if not top:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RunError(f"{gds} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def resistor_body(gds: str | Path, top: str | None = None) -> ResistorBody:
    """Read the body of the (single) serpentine in `gds`: poly (66/20) AND poly.res (66/13), which
    must be one polygon without holes; its terminals are its edges that the poly crosses (the heads
    continue beyond the marker there), which must be exactly two whole edges."""
    layout, cell = _top_cell(gds, top)
    res = _region(layout, cell, POLY_RES)
    if res.is_empty():
        raise GateError(f"{gds}: no poly.res marker ({POLY_RES[0]}/{POLY_RES[1]}) under {cell.name}: no resistor drawn")
    poly = _region(layout, cell, POLY).interacting(res)
    body = (poly & res).merged()
    if body.count() != 1:
        raise GateError(f"{gds}: the poly under the poly.res marker falls in {body.count()} pieces; expected one body")
    shape = next(iter(body.each()))
    if shape.holes():
        raise GateError(f"{gds}: the resistor body has {shape.holes()} hole(s); the solver takes a simple polygon")
    dbu = layout.dbu
    um = lambda p: [round(p.x * dbu, 6), round(p.y * dbu, 6)]
    polygon = [um(p) for p in shape.each_point_hull()]
    cuts = list((body.edges() - poly.edges()).merged().each())
    if len(cuts) != 2:
        raise GateError(f"{gds}: the poly crosses the poly.res marker at {len(cuts)} edges; expected the two heads")
    return ResistorBody(polygon=polygon, terminals=[[um(e.p1), um(e.p2)] for e in cuts])


@dataclass(frozen=True)
class BodySquares:
    """Squares of the drawn body solved whole, against legs/W + n_U N_U from the measured legs,
    gap and width (N_U from the solver's table at the measured gap/W)."""
    squares: float
    error: float
    by_parts: float
    legs_squares: float
    uturn_squares: float
    uturns: int
    gap_over_width: float
    relative_difference: float       # squares / by_parts - 1
    meshes: tuple

    def as_dict(self) -> dict:
        from dataclasses import asdict
        return asdict(self)


def body_squares(gds: str | Path, top: str | None = None) -> BodySquares:
    """Solve the drawn body of the serpentine in `gds` (ilbend.squares) and compare it with the sum of
    its parts; `check_body` (ilbend.squares) is the gate on `relative_difference`
    (tolerances.laplace_body_relative)."""
    from ..squares import solve_squares, uturn_squares_at
    body = resistor_body(gds, top)
    solved = solve_squares(body.polygon, body.terminals)
    m = measure_resistor(gds, top)
    width = sum(m.widths_um) / len(m.widths_um)
    gap_w = (sum(m.gaps_um) / len(m.gaps_um)) / width if m.gaps_um else 0.0
    legs = sum(m.legs_um) / width
    n_u = uturn_squares_at(gap_w) if m.uturns else 0.0
    by_parts = legs + m.uturns * n_u
    return BodySquares(squares=solved.squares, error=solved.error, by_parts=by_parts, legs_squares=legs,
                       uturn_squares=n_u, uturns=m.uturns, gap_over_width=gap_w,
                       relative_difference=solved.squares / by_parts - 1, meshes=solved.meshes)
