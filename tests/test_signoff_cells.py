"""Consumers of our cell Liberty: OpenSTA and OpenROAD read it with no warning and
their report_lib_cell / get_property give our values; Yosys maps a small design with `abc -liberty`
given our library alone, and `stat -liberty` counts our areas.

The library is the spec's six cells as our writer writes them: pins, functions, arcs, pg_pins, roles
and areas from the kit's Verilog and LEF headers (ilbend.cells), tables and pin capacitances
synthetic (ilbend.signoff.sample's Thevenin model, invented numbers, no ngspice), so these tests take
seconds. The checks compare what each tool reports with the in-memory Library the file was written
from, so a fault in the file (a planted one here) is caught by value.
"""
from __future__ import annotations

import functools
import re

import pytest
from scipy.optimize import brentq

from ilbend.cells import read_header, timing_arcs
from ilbend.errors import GateError, RunError
from ilbend.kit import open_kit
from ilbend.liberty.writer import write_liberty
from ilbend.signoff import sample
from ilbend.signoff.sta import (CONSUMERS, PROPERTY_ABS, PROPERTY_REL, RANGE_TOL_FF, SENSE_EDGES, LibCellReport,
                                PG_TYPE_REPORTED, check_lib_cells, compare_lib_cell, parse_lib_cell)
from ilbend.signoff.yosys import (STAT_CHIP_ABS, STAT_ROW_REL, YosysResult, check_only_ours, map_only_ours)
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from ilbend.tables import CellModel, Library, Pin, TimingArc

INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISO1 = "sky130_fd_sc_hd__lpflow_inputiso1n_1"


@functools.lru_cache(maxsize=1)
def first_cell() -> CellModel:
    """inputiso0p_1 of sample.six_cell_library() (built once), for the comparator tests."""
    return sample.six_cell_library().cells[0]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    library = sample.six_cell_library()
    return library, write_liberty(library, tmp_path_factory.mktemp("cells") / "ilbend_cells_tt.lib")


def cell_block(text: str, cell: str) -> tuple[int, int]:
    """(start, end) of a cell's group in Liberty text."""
    i = text.index(f'cell ("{cell}")')
    j = text.find("\n  cell (", i + 1)
    return i, (j if j > 0 else len(text))


def planted(lib_path, tmp_path, cell: str | None, old: str, new: str, count: int = 1):
    """Deliberate test bug: a copy of our Liberty with `old` replaced by `new` (`count` times) inside
    `cell` (or anywhere); the file at `lib_path` stays as it was."""
    text = lib_path.read_text()
    i, j = cell_block(text, cell) if cell else (0, len(text))
    block = text[i:j]
    assert block.count(old) >= count, f"{old!r} not in {cell}"
    out = tmp_path / "planted.lib"
    out.write_text(text[:i] + block.replace(old, new, count) + text[j:])
    return out


# --- OpenSTA and OpenROAD: read silently, report our values ------------------------------------
@pytest.mark.parametrize("tool", CONSUMERS)
def test_tools_read_silently_and_report_our_values(lib, tool):
    library, path = lib
    reps = check_lib_cells(path, library, tool)
    assert set(reps) == set(load_spec()["cells"])
    inv = reps[INV]
    assert inv.pg_pins == {"KAPWR": "power", "VGND": "ground", "VNB": "bias", "VPB": "bias", "VPWR": "power"}
    assert inv.arcs == {("A", "Y"): {"roles": {"combinational"}, "edges": SENSE_EDGES["negative_unate"]}}
    assert reps[ISO1].pins["X"]["function"] in ("A+!SLEEP_B", "!SLEEP_B+A")
    # OpenSTA's get_property capacitance is the RISE capacitance (synthetic fall is 7 % below it)
    a = library.cell(ISO0).pin("A")
    assert reps[ISO0].pins["A"]["capacitance_ff"] == pytest.approx(a.rise_capacitance_pf * 1e3, abs=1e-6)
    assert reps[ISO0].pins["A"]["cap_ff"] == (round(a.fall_capacitance_pf * 1e3, 2), round(a.rise_capacitance_pf * 1e3, 2))


def _in_cell(text: str, cell: str | None, *pairs) -> str:
    """`text` with each (old, new) replaced once inside `cell`'s group (or anywhere); each must occur."""
    i, j = cell_block(text, cell) if cell else (0, len(text))
    block = text[i:j]
    for old, new in pairs:
        assert old in block, f"{old!r} not in {cell}"
        block = block.replace(old, new, 1)
    return text[:i] + block + text[j:]


def _caps(library, cell, pin):
    p = library.cell(cell).pin(pin)
    return f"rise_capacitance : {p.rise_capacitance_pf:.9g};", f"fall_capacitance : {p.fall_capacitance_pf:.9g};", p


def _area_plus_1e5(library, text):
    """Deliberate test bug: inputiso0p_1's area written 1e-5 um^2 larger."""
    return _in_cell(text, ISO0, ("area : 7.5072;", "area : 7.50721;"))


def _swap_pin_caps(library, text):
    """Deliberate test bug: inputiso0p_1 A's rise_capacitance and fall_capacitance swapped."""
    r, f, p = _caps(library, ISO0, "A")
    return _in_cell(text, ISO0, (r, f"rise_capacitance : {p.fall_capacitance_pf:.9g};"),
                    (f, f"fall_capacitance : {p.rise_capacitance_pf:.9g};"))


def _fall_only(library, text):
    """Deliberate test bug: +0.02 fF on inputiso1n_1 A's fall_capacitance (only report_lib_cell's range
    sees it)."""
    _, f, p = _caps(library, ISO1, "A")
    return _in_cell(text, ISO1, (f, f"fall_capacitance : {p.fall_capacitance_pf + 2e-5:.9g};"))


def _cap_unit_x1000(library, text):
    """Deliberate test bug: the library's capacitive_load_unit written as fF, every capacitance 1000x
    too small."""
    return _in_cell(text, None, ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"))


def _wrong_function(library, text):
    """Deliberate test bug: inputiso0p_1's X function with SLEEP's polarity inverted."""
    return _in_cell(text, ISO0, ('function : "(A&!SLEEP)";', 'function : "(A&SLEEP)";'))


def _wrong_sense(library, text):
    """Deliberate test bug: clkinvkapwr_2's A->Y timing_sense written positive_unate."""
    return _in_cell(text, INV, ('"negative_unate"', '"positive_unate"'))


def _wrong_pg_type(library, text):
    """Deliberate test bug: clkinvkapwr_2's KAPWR pg_type written primary_ground."""
    return _in_cell(text, INV, ('pg_type : "backup_power";', 'pg_type : "primary_ground";'))


FAULTS = {   # name: (Liberty text -> planted text, what the message names)
    "area_plus_1e-5": (_area_plus_1e5, "area"),
    "rise_fall_cap_swapped": (_swap_pin_caps, "rise capacitance"),
    "fall_cap_plus_0.02fF": (_fall_only, "capacitance ("),
    "cap_unit_x1000": (_cap_unit_x1000, "capacitance"),
    "function": (_wrong_function, "function"),
    "timing_sense": (_wrong_sense, "arcs"),
    "pg_type": (_wrong_pg_type, "pg pins"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_fails_by_value_sta(lib, tmp_path, fault):
    library, path = lib
    change, what = FAULTS[fault]
    bad = tmp_path / "planted.lib"
    bad.write_text(change(library, path.read_text()))
    with pytest.raises(GateError, match=re.escape(what)):
        check_lib_cells(bad, library, "sta")


def test_planted_fault_fails_by_value_openroad(lib, tmp_path):
    library, path = lib
    bad = planted(path, tmp_path, INV, '"negative_unate"', '"positive_unate"')
    with pytest.raises(GateError, match="arcs"):
        check_lib_cells(bad, library, "openroad")


@pytest.mark.parametrize("tool", CONSUMERS)
def test_a_warning_fails(lib, tmp_path, tool):
    library, path = lib
    bad = planted(path, tmp_path, None, 'lu_table_template ("del_1_7_7")', 'lu_table_template ("del_x")')
    with pytest.raises(RunError, match="(?i)warning"):
        check_lib_cells(bad, library, tool)


# --- the comparator at its limits (no tool) ------------------------------------------------------
def report_of(cell: CellModel, unit_ff: float = 1000.0) -> LibCellReport:
    """The LibCellReport a tool would print for `cell`, exactly."""
    rep = LibCellReport(cell.name, cell.area_um2, {g.name: PG_TYPE_REPORTED[g.pg_type] for g in cell.pg_pins})
    for p in cell.pins:
        d = {"direction": p.direction, "cap_ff": None, "function": p.function, "capacitance_ff": None}
        if p.direction == "input":
            d["cap_ff"] = tuple(sorted((p.rise_capacitance_pf * unit_ff, p.fall_capacitance_pf * unit_ff)))
            d["capacitance_ff"] = p.rise_capacitance_pf * unit_ff
        rep.pins[p.name] = d
    for a in cell.arcs:
        rep.arcs.setdefault((a.related_pin, a.pin), {"roles": set(), "edges": set()})
        rep.arcs[(a.related_pin, a.pin)]["roles"].add(a.timing_type)
        rep.arcs[(a.related_pin, a.pin)]["edges"] |= SENSE_EDGES[a.timing_sense]
    return rep


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("factor,ok", [(0.98, True), (1.02, False)])
@pytest.mark.parametrize("field", ["area", "cap_lo", "cap_hi", "rise_cap"])
def test_compare_lib_cell_limits(field, factor, ok, side):
    cell = first_cell()
    rep = report_of(cell)
    a = rep.pins["A"]
    if field == "area":
        rep.area += side * factor * (PROPERTY_ABS + PROPERTY_REL * cell.area_um2)
    elif field == "cap_lo":
        a["cap_ff"] = (a["cap_ff"][0] + side * factor * RANGE_TOL_FF, a["cap_ff"][1])
    elif field == "cap_hi":
        a["cap_ff"] = (a["cap_ff"][0], a["cap_ff"][1] + side * factor * RANGE_TOL_FF)
    else:
        a["capacitance_ff"] += side * factor * (PROPERTY_ABS + PROPERTY_REL * a["capacitance_ff"])
    diffs = compare_lib_cell(rep, cell)
    assert (diffs == []) == ok, diffs


def test_compare_lib_cell_names_each_kind():
    cell = first_cell()                                     # inputiso0p_1
    assert compare_lib_cell(report_of(cell), cell) == []
    for change, what in [(lambda r: r.pins["X"].update(function="SLEEP*A"), "function"),
                         (lambda r: r.pins["X"].update(function="A*!SLEEP"), None),      # same truth table
                         (lambda r: r.pins["A"].update(direction="output"), "direction"),
                         (lambda r: r.pg_pins.update(VPB="power"), "pg pins"),
                         (lambda r: r.pins.pop("SLEEP"), "pins"),
                         (lambda r: r.arcs[("A", "X")]["edges"].add(("rise", "fall")), "arcs")]:
        rep = report_of(cell)
        change(rep)
        diffs = compare_lib_cell(rep, cell)
        assert (what is None and diffs == []) or (what and any(what in d for d in diffs)), (what, diffs)


def test_parse_lib_cell_text():
    text = """Cell c1
Library l
File ../x/error_warning.lib
 KAPWR power
 VGND ground
 VNB bias
 A input 1.57-1.71
 B input 2.00
 X output function=!B*A

Timing arcs
 A -> X
  combinational
  ^ -> ^
  v -> v
area 7.507200
pin A input 1.710000
pin B input 2.000000
pin X output 0.000000
"""
    r = parse_lib_cell(text)
    assert r.area == 7.5072 and r.pg_pins == {"KAPWR": "power", "VGND": "ground", "VNB": "bias"}
    assert r.pins["A"]["cap_ff"] == (1.57, 1.71) and r.pins["B"]["cap_ff"] == (2.0, 2.0)
    assert r.pins["A"]["capacitance_ff"] == 1.71 and r.pins["X"]["function"] == "!B*A"
    assert r.arcs == {("A", "X"): {"roles": {"combinational"}, "edges": {("rise", "rise"), ("fall", "fall")}}}


# --- Yosys: map with our library alone ---------------------------------------------------------
def test_yosys_maps_with_our_library_alone(lib):
    library, path = lib
    areas = {c.name: c.area_um2 for c in library.cells}
    r = map_only_ours(path)
    total = check_only_ours(r, areas)
    assert set(r.cells) <= set(areas) and r.cells
    assert INV in r.cells                                   # the design needs an inverter: ours
    assert r.chip_area == pytest.approx(total, abs=STAT_CHIP_ABS)
    assert "sky130_fd_sc_hd__tt" not in r.log               # no kit Liberty anywhere in the run


def test_yosys_planted_area_fails_by_value(lib, tmp_path):
    library, path = lib
    areas = {c.name: c.area_um2 for c in library.cells}
    bad = planted(path, tmp_path, INV, "area : 5.0048;", "area : 5.00481;")   # +1e-5 um^2
    with pytest.raises(GateError, match="chip area"):
        check_only_ours(map_only_ours(bad), areas)


def _result(cells: dict, chip: float, extra: str = "") -> YosysResult:
    return YosysResult("", extra, dict(cells), chip)


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("factor,ok", [(0.8, True), (1.2, False)])
def test_check_only_ours_chip_area_limits(side, factor, ok):
    areas = {INV: 5.0048, ISO1: 7.5072}
    total = 3 * 5.0048 + 2 * 7.5072
    r = _result({INV: (3, 15.014), ISO1: (2, 15.014)}, total + side * factor * STAT_CHIP_ABS)
    if ok:
        assert check_only_ours(r, areas) == pytest.approx(total)
    else:
        with pytest.raises(GateError, match="chip area"):
            check_only_ours(r, areas)


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("factor,ok", [(0.9, True), (1.1, False)])
def test_check_only_ours_row_limits(side, factor, ok):
    areas = {INV: 5.0048}
    r = _result({INV: (3, 15.0144 * (1 + side * factor * STAT_ROW_REL))}, 15.0144)
    if ok:
        check_only_ours(r, areas)
    else:
        with pytest.raises(GateError, match="stat area"):
            check_only_ours(r, areas)


def test_check_only_ours_rejects_other_cells():
    areas = {INV: 5.0048}
    with pytest.raises(GateError, match="not a cell of ours"):
        check_only_ours(_result({INV: (1, 5.0048), "sky130_fd_sc_hd__inv_1": (1, 3.7536)}, 8.7584), areas)
    with pytest.raises(GateError, match="unmapped"):
        check_only_ours(_result({INV: (1, 5.0048)}, 5.0048, "        1        -   $_AND_\n"), areas)
    with pytest.raises(GateError, match="no cell"):
        check_only_ours(_result({}, 0.0), areas)
