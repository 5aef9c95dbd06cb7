"""Comparison with the kit's shipped Liberty: a reference to compare against, never a source.

Reads one cell's timing tables from a shipped Liberty file (the cell's block is cut out by brace
matching and parsed with the liberty-parser package) and returns the relative errors of our tables
against them two ways: at our index points (the kit's table interpolated there) and at the kit's own
index points (our table interpolated there, as STA reads it).
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

from liberty.parser import parse_liberty

from .tables import TABLE_NAMES, CellModel, lookup


def _cell_block(text: str, cell: str) -> str:
    m = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not m:
        raise KeyError(f"{cell} is not in the Liberty file")
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        i += 1


@functools.lru_cache(maxsize=None)
def _text(path: str) -> str:
    return Path(path).read_text()


def kit_tables(liberty_path: str | Path, cell: str) -> dict:
    """{(related_pin, pin, timing_sense, when): {table name: (index_1, index_2, values)}} of one cell of a
    shipped Liberty (timing_sense and when None where the timing group has none): a non-unate pin has
    a timing group per sense (or per `when`), each its own entry."""
    block = _cell_block(_text(str(liberty_path)), cell)
    lib = parse_liberty("library (kit) {\n" + block + "\n}")
    out = {}
    c = lib.get_groups("cell")[0]
    for pin in c.get_groups("pin"):
        pname = str(pin.args[0]).strip('"')
        for t in pin.get_groups("timing"):
            rel = str(t["related_pin"]).strip('"')
            sense, when = (str(t[k]).strip('"') if t[k] is not None else None for k in ("timing_sense", "when"))
            tabs = {}
            for name in TABLE_NAMES:
                g = t.get_groups(name)
                if not g:
                    continue
                g = g[0]
                i1 = [float(x) for x in g.get_array("index_1")[0]]
                i2 = [float(x) for x in g.get_array("index_2")[0]]
                vals = [[float(x) for x in row] for row in g.get_array("values")]
                tabs[name] = (i1, i2, vals)
            if tabs:
                if (rel, pname, sense, when) in out:
                    raise KeyError(f"{cell}: two timing groups {rel}->{pname} with timing_sense {sense} and when {when}")
                out[(rel, pname, sense, when)] = tabs
    return out


def kit_arc(kit: dict, arc) -> dict:
    """The kit's tables (kit_tables) of the timing group that stands for our `arc`: the one of the same
    related pin, pin, timing_sense and `when`; else, where the kit writes no `when`, the one of the same
    sense (a non-unate pin's when-split arcs against the kit's one group per sense); else a group that
    writes no timing_sense (Liberty lets the function tell it); {} when the kit has none."""
    for sense, when in ((arc.timing_sense, arc.when), (arc.timing_sense, None), (None, arc.when), (None, None)):
        ref = kit.get((arc.related_pin, arc.pin, sense, when))
        if ref is not None:
            return ref
    return {}


def _shared_tables(model: CellModel, liberty_path: str | Path, kit_cell: str | None):
    """("A->X cell_rise" (the arc's key: "A->X when !B cell_rise" for a when-split arc), our arc, table
    name, the kit's index_1, index_2, values) for every table that both our model and the kit's cell
    hold (kit_arc)."""
    kit = kit_tables(liberty_path, kit_cell or model.name)
    for arc in model.arcs:
        ref = kit_arc(kit, arc)
        for name in TABLE_NAMES:
            if name in ref:
                yield (f"{arc.key} {name}", arc, name, *ref[name])


def errors_against_kit(model: CellModel, liberty_path: str | Path, kit_cell: str | None = None) -> dict:
    """Relative errors (ours / kit - 1) of every table entry of `model` whose point lies inside the
    kit table's index range, the kit's table interpolated there: {"A->X cell_rise": [..], ...}."""
    return {key: [getattr(arc, name)[a][b] / lookup(i1, i2, vals, s, c) - 1
                  for a, s in enumerate(arc.index_1_ns) for b, c in enumerate(arc.index_2_pf)
                  if i1[0] <= s <= i1[-1] and i2[0] <= c <= i2[-1]]
            for key, arc, name, i1, i2, vals in _shared_tables(model, liberty_path, kit_cell)}


def errors_at_kit_points(model: CellModel, liberty_path: str | Path, kit_cell: str | None = None) -> dict:
    """Relative errors (ours / kit - 1) at the kit table's own index points that lie inside our
    arc's index range, our table interpolated bilinearly there (tables.arc_value): {"A->X cell_rise":
    [..], ...}. A kit point beyond our range (a load above our max_capacitance) is not compared."""
    from .tables import arc_value
    return {key: [arc_value(arc, name, s, c) / vals[a][b] - 1
                  for a, s in enumerate(i1) for b, c in enumerate(i2)
                  if arc.index_1_ns[0] <= s <= arc.index_1_ns[-1] and arc.index_2_pf[0] <= c <= arc.index_2_pf[-1]]
            for key, arc, name, i1, i2, vals in _shared_tables(model, liberty_path, kit_cell)}
