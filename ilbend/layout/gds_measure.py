"""Stage "Layout", measurement gate: read the written GDS and measure the resistor as drawn.

The snake is found from its poly.res marker (66/13) and the poly (66/20) that touches it, flattened
into the top cell's coordinates. Cutting the marker into columns at every x of its vertical edges
gives leg columns (tall) and gap columns (holding only a U-turn, one width tall). A leg reads from
the inner edge of the turn at one end to the inner edge of the turn at the other, or, at an end
of the snake, to the edge of the poly.res marker where the head starts. The gap is the width of a
gap column; the head is how far the poly runs past the marker at each end.

``resistor_gate(gds, macro)`` raises GateError when a leg, a gap or the width differs from the
description by more than one grid step (0.005 um).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..describe import Macro
from ..errors import GateError, RunError

POLY = (66, 20)
POLY_RES = (66, 13)
GRID_UM = 0.005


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
    bb = res.bbox()
    vertical = bb.height() >= bb.width()
    if not vertical:       # lay a horizontal snake on its side: mirror about the 45-degree line
        res = res.transformed(kdb.Trans(kdb.Trans.M45))
        poly = poly.transformed(kdb.Trans(kdb.Trans.M45))
        bb = res.bbox()
    xs = sorted({e.p1.x for e in res.edges() if e.p1.x == e.p2.x})
    columns = []
    for x1, x2 in zip(xs, xs[1:]):
        piece = res & kdb.Region(kdb.Box(x1, bb.bottom - 1, x2, bb.top + 1))
        if piece.is_empty():
            continue
        columns.append((x1, x2, _intervals(piece)))
    # the tallest column sets the scale: leg columns are tall, gap columns hold one turn
    tallest = max(iv[-1][1] - iv[0][0] for _, _, iv in columns)
    legs, gaps = [], []
    for x1, x2, iv in columns:
        height = iv[-1][1] - iv[0][0]
        if len(iv) == 1 and height > 0.5 * tallest and height > 2 * (x2 - x1):
            legs.append((x1, x2, iv[0]))
        else:
            gaps.append((x1, x2, iv))
    if not legs:
        raise GateError(f"{gds}: the poly.res marker has no legs")
    gap_turns = {}    # (left leg index) -> list of (y1, y2) turns in the gap to its right
    for x1, x2, iv in gaps:
        left = max((i for i, leg in enumerate(legs) if leg[1] <= x1), default=None)
        if left is None or left + 1 >= len(legs) or legs[left + 1][0] < x2:
            raise GateError(f"{gds}: a piece of the poly.res marker at x={x1 * dbu:.3f} is neither leg nor U-turn")
        gap_turns[left] = iv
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
