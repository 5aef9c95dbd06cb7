"""Each Liberty entry type of the six spec cells against an independent simulation
(ilbend.signoff.cell_checks), each gate with its cases just past the limit on each side, and the
deliberate test bugs of tests/cell_faults.py, each caught by value on each cell: rise and fall
swapped, a unit off by 1000, a wrong timing sense, one transistor's length doubled, rise and fall pin
capacitance swapped, min for max."""
from __future__ import annotations

import concurrent.futures as cf
import math
import os
import re
from dataclasses import replace

import pytest

import cell_faults as faults
from conftest import TEST_CELLS, not_yet_met_rows
from ilbend import gates
from ilbend.cells import read_header
from ilbend.decks import Dut, Models
from ilbend.errors import GateError
from ilbend.jobs import JobPool
from ilbend.kit import open_kit
from ilbend.layout.extract import spice_number
from ilbend.pipeline import ngspice_cache
from ilbend.signoff import cell_checks as cc
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from ilbend.tables import TABLE_NAMES, CellModel, Library, Pin, TimingArc, arc_value

CELLS = TEST_CELLS



@pytest.fixture(scope="module")
def spec():
    return load_spec()


@pytest.fixture(scope="module")
def env(spec):
    kit = open_kit(spec["kit"])
    corner = spec_corner("tt", spec)
    return kit, corner, Models(kit, "legacy", corner.name)


@pytest.fixture(scope="module")
def pool(cache_dir, tmp_path_factory):
    with JobPool(ngspice_cache(cache_dir), tmp_path_factory.mktemp("cell-checks-run"), ) as p:
        yield p


def _each_cell(fn):
    """fn(cell) for every spec cell at once (their ngspice runs share the pool's workers)."""
    with cf.ThreadPoolExecutor(max_workers=len(CELLS)) as ex:
        return dict(zip(CELLS, ex.map(fn, CELLS)))


@pytest.fixture(scope="module")
def cells(cells_run, env):
    """{cell: (header, dut, model)}: the six spec cells as `ilbend cells` characterised them (the
    session's cells_run: extracted netlists, written to netlists/, and models/cells.json)."""
    kit = env[0]
    out = cells_run[1]
    lib = Library.from_json(out / "models" / "cells.json")
    return {c: (read_header(kit, c), Dut(c, (out / "netlists" / f"{c}.spice").read_text(), tuple(kit.cell_ports(c))),
                lib.cell(c)) for c in CELLS}


def _args(pool, env, spec, cells, cell, dut=None, model=None):
    kit, corner, models = env
    header, good_dut, good_model = cells[cell]
    return pool, models, corner, spec, dut or good_dut, header, model or good_model


@pytest.fixture(scope="module")
def measured(pool, env, spec, cells):
    """{cell: {"arcs", "pin_caps", "max_capacitance"}}: the independent measurements of each cell."""
    def one(cell):
        a = _args(pool, env, spec, cells, cell)
        return {"arcs": cc.measure_arcs(*a), "pin_caps": cc.measure_pin_caps(*a),
                "max_capacitance": cc.measure_max_capacitance(*a)}
    return _each_cell(one)


MAX_CAP_FAULTS = {"x1000": lambda m, spec: faults.max_cap_times(m, 1000),
                  "div1000": lambda m, spec: faults.max_cap_times(m, 1e-3),
                  "best_edge": lambda m, spec: faults.max_cap_min_for_max(m, spec, "best_edge"),
                  "fastest_slew": lambda m, spec: faults.max_cap_min_for_max(m, spec, "fastest_slew")}


@pytest.fixture(scope="module")
def fault_runs(pool, env, spec, cells):
    """{cell: {"length_doubled": (faulty DUT, device, reason, measure_arcs of it), <max_capacitance
    fault>: (planted model, measure_max_capacitance at its load)}}: the runs the deliberate test bugs
    need (tests/cell_faults.py), all submitted at once."""
    def one(cell):
        dut, model = cells[cell][1], cells[cell][2]
        faulty, device, reason = faults.double_length(dut)
        with cf.ThreadPoolExecutor(max_workers=1 + len(MAX_CAP_FAULTS)) as ex:
            arcs = ex.submit(cc.measure_arcs, *_args(pool, env, spec, cells, cell, dut=faulty))
            planted = {k: f(model, spec) for k, f in MAX_CAP_FAULTS.items()}
            caps = {k: ex.submit(cc.measure_max_capacitance, *_args(pool, env, spec, cells, cell, model=p))
                    for k, p in planted.items()}
            out = {"length_doubled": (faulty, device, reason, arcs.result())}
            out.update({k: (planted[k], f.result()) for k, f in caps.items()})
        return out
    return _each_cell(one)


# ------------------------------------------------------------------------------------ the checks
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("table", TABLE_NAMES)
def test_delays_and_transitions_at_held_out_points(cells_run, cells, measured, spec, cell, table):
    """The same figure as the characterisation's held-out gate, measured by another deck and method:
    within max(5 %, 2 ps) on every cell the run wrote; on a cell it left out, each table outside is
    its NOT_YET_MET.md row (held-out:extracted:<cell>:<arc>:<table>)."""
    model = cells[cell][2]
    entries = cc.arc_entries(model, measured[cell]["arcs"], spec, tables=(table,))
    assert {e["arc"] for e in entries} == {a.key for a in model.arcs}
    outside = {e["arc"] for e in entries if not e["within"]}
    if outside:
        assert not cells_run[0]["cells"][cell]["written"], f"{cell} misses {outside} {table} and was written"
        assert {f"held-out:extracted:{cell}:{arc}:{table}" for arc in outside} <= not_yet_met_rows()
    else:
        cc.arc_gate(model, measured[cell]["arcs"], spec, tables=(table,))


def _outside(model, arcs, spec) -> dict:
    """{(arc, table, point): entry} of the held-out entries outside their tolerance (cc.arc_entries)."""
    return {(e["arc"], e["table"], e["point"]): e for e in cc.arc_entries(model, arcs, spec) if not e["within"]}


def _simulated_fine(arcs: dict) -> None:
    """Every table of every arc has a finite measured value (ns) at each held-out point: each run
    finished and each output edge completed (measure_arcs raises MeasureError otherwise)."""
    for key, m in arcs.items():
        for n in TABLE_NAMES:
            assert len(m[n]) == len(m["points"]) and all(math.isfinite(v) for v in m[n]), (key, n, m[n])


def _caught_by_value(spec, good_model, good_arcs, bad_model, bad_arcs) -> dict:
    """The arc gate fails a deliberate test bug by value: entries outside the tolerance that the good
    model against the good netlist's runs did not have, each |Liberty - measurement| past its limit
    (ns), each named with its arc, table, point and figures in arc_gate's GateError. Returns them."""
    _simulated_fine(bad_arcs)
    before = _outside(good_model, good_arcs, spec)
    new = {k: e for k, e in _outside(bad_model, bad_arcs, spec).items() if k not in before}
    assert new, f"{bad_model.name}: no held-out entry newly outside its tolerance"
    with pytest.raises(GateError) as err:
        cc.arc_gate(bad_model, bad_arcs, spec)
    for (arc, table, point), e in new.items():
        assert abs(e["value_ns"] - e["reference_ns"]) > e["limit_ns"], e
        assert f"{arc} {table} at ({point[0]} ns, {point[1]} pF)" in e["message"] and "outside +-" in e["message"]
        assert e["message"] in str(err.value)
    return new


@pytest.mark.parametrize("cell", CELLS)
def test_timing_sense_from_simulation(cells, measured, env, cell):
    model = cells[cell][2]
    senses = cc.sense_gate(model, measured[cell]["arcs"], env[1].vdd_v)
    assert senses == {a.key: a.timing_sense for a in model.arcs}


@pytest.mark.parametrize("cell", CELLS)
def test_pin_capacitance_by_ac_and_by_edge(cells, measured, spec, cell):
    header, _, model = cells[cell]
    report = cc.pin_cap_gate(model, measured[cell]["pin_caps"], spec)
    assert set(report) == {f"{p} {e}" for p in header.inputs
                           for e in ("capacitance", "rise_capacitance", "fall_capacitance")}


@pytest.mark.parametrize("cell", CELLS)
def test_max_capacitance_by_a_direct_run(cells, measured, spec, cell):
    model = cells[cell][2]
    report = cc.max_cap_gate(model, measured[cell]["max_capacitance"], spec)
    assert set(report) == {p.name for p in model.pins if p.direction == "output"}


# ---------------------------------------------------- deliberate test bugs (tests/cell_faults.py)
@pytest.mark.parametrize("cell", CELLS)
def test_fault_rise_fall_swapped(cells, measured, spec, cell):
    """Rise and fall swapped on the arc whose measured rise and fall differ most at the held-out points
    (more than tolerances.planted_fault_margin point limits apart): entries of that arc, and only of it,
    fall outside the tolerance."""
    model, arcs = cells[cell][2], measured[cell]["arcs"]
    far = cc.differing_arcs(model, arcs, spec)
    arc = max(far, key=far.get)
    margin = gates.tolerance("planted_fault_margin", spec)
    assert far[arc] > margin, f"no arc of {cell} has rise and fall {margin:g} limits apart: {far}"
    new = _caught_by_value(spec, model, arcs, faults.swap_rise_fall(model, arc), arcs)
    assert {k[0] for k in new} == {arc}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("factor", [1000, 1e-3], ids=["x1000", "div1000"])
def test_fault_tables_unit_off_by_1000(cells, measured, spec, cell, factor):
    """Every table times 1000 or 1/1000: every arc has entries outside the tolerance."""
    model, arcs = cells[cell][2], measured[cell]["arcs"]
    new = _caught_by_value(spec, model, arcs, faults.tables_times(model, factor), arcs)
    assert {k[0] for k in new} == {a.key for a in model.arcs}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("factor", [1000, 1e-3], ids=["x1000", "div1000"])
def test_fault_pin_caps_unit_off_by_1000(cells, measured, spec, cell, factor):
    """Every input pin's capacitances times 1000 or 1/1000: the gate names each pin and entry with its
    relative error, each past pin_capacitance."""
    header, _, model = cells[cell]
    tol = gates.tolerance("pin_capacitance", spec)
    with pytest.raises(GateError, match="outside") as err:
        cc.pin_cap_gate(faults.pin_caps_times(model, factor), measured[cell]["pin_caps"], spec)
    for pin in header.inputs:
        for entry in ("capacitance", "rise_capacitance", "fall_capacitance"):
            m = re.search(rf"(?:^|; |: ){pin} {entry}: \S+ against \S+ is ([-+][0-9.]+) %, outside", str(err.value))
            assert m and abs(float(m.group(1))) > 100 * tol, (pin, entry, str(err.value))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("fault", ["x1000", "div1000"])
def test_fault_max_capacitance_unit_off_by_1000(fault_runs, spec, cell, fault):
    """Every output's max_capacitance times 1000 or 1/1000, run directly at that load: the gate names
    each output, its transition past max_capacitance_check (or an edge that does not finish)."""
    planted, m = fault_runs[cell][fault]
    with pytest.raises(GateError, match="max_capacitance") as err:
        cc.max_cap_gate(planted, m, spec)
    for pin in (p.name for p in planted.pins if p.direction == "output"):
        assert (f"{planted.name} {pin} worst transition" in str(err.value)
                or f"{pin}: at {m[pin]['load_pf']:.5g} pF" in str(err.value)), str(err.value)


@pytest.mark.parametrize("cell", CELLS)
def test_fault_wrong_timing_sense(cells, measured, env, cell):
    """Each arc's timing_sense written the other way, one arc at a time: the gate names that arc and a
    settled output level (V) farther than SETTLED_FRACTION of VDD from the rail the wrong sense needs."""
    model, arcs = cells[cell][2], measured[cell]["arcs"]
    vdd = env[1].vdd_v
    for arc in model.arcs:
        assert arcs[arc.key]["level_in_low"] and arcs[arc.key]["level_in_high"]      # the runs gave levels
        wrong = faults.SENSE_FLIPPED[arc.timing_sense]
        with pytest.raises(GateError, match="timing sense") as err:
            cc.sense_gate(faults.flip_sense(model, arc.key), arcs, vdd)
        text = str(err.value)
        assert f"{arc.key} is {wrong} in the Liberty" in text, text
        levels = re.findall(rf"{re.escape(arc.key)} is {wrong} in the Liberty, but with \S+ (?:low|high) the "
                            r"output settles at (\S+) V, not within (\S+) V of (\S+) V", text)
        assert levels and all(abs(float(v) - float(rail)) > float(lim) for v, lim, rail in levels), text
        assert {k for k in arcs if f"{k} is " in text} == {arc.key}, text


@pytest.mark.parametrize("cell", CELLS)
def test_fault_one_transistor_length_doubled(cells, measured, fault_runs, spec, cell):
    """The good tables against the independent runs of the netlist with one transistor's L doubled
    (cell_faults.pick_transistor: the nfet with the fewest parallel partners): the runs finish, and
    held-out entries fall outside their tolerance that did not with the good netlist."""
    dut, model = cells[cell][1], cells[cell][2]
    faulty, device, reason, m = fault_runs[cell]["length_doubled"]
    line = next(x for x in faulty.text.splitlines() if x.split()[:1] == [device])
    good = next(x for x in dut.text.splitlines() if x.split()[:1] == [device])
    length = lambda card: float(re.search(r"\bl=([0-9.]+)(?:\s|$)", card).group(1))
    assert faulty.text != dut.text and length(line) == pytest.approx(2 * length(good)), line
    _caught_by_value(spec, model, measured[cell]["arcs"], model, m)


@pytest.mark.parametrize("cell", CELLS)
def test_fault_pin_caps_swapped_where_they_differ(cells, measured, spec, cell):
    """Swapping rise_capacitance and fall_capacitance fails on every pin whose two edges' charges differ
    by more than the planted-fault margin. Where no pin's do (a settled edge's charge is a state
    function), the swap moves nothing the gate can see, and NOT_YET_MET.md lists it
    (fault:pin-caps-swapped, with its run); the next test shows the gate where they differ."""
    model, caps = cells[cell][2], measured[cell]["pin_caps"]
    tol, margin = gates.tolerance("pin_capacitance", spec), gates.tolerance("planted_fault_margin", spec)
    visible = [pin for pin, m in caps.items()
               if abs(m["step_rise"] - m["step_fall"]) > margin * tol * min(m["step_rise"], m["step_fall"])]
    for pin in visible:
        with pytest.raises(GateError, match=rf"{pin} (rise|fall)_capacitance: .* outside"):
            cc.pin_cap_gate(faults.swap_pin_caps(model, pin), caps, spec)
    if not visible:
        assert "fault:pin-caps-swapped" in not_yet_met_rows()


def test_fault_pin_caps_swapped_caught_where_edges_differ(spec):
    """The gate catches the swap where the two edges' charges differ (here 20 %, a constructed case)."""
    model = _toy_model()
    caps = {"A": {"ac": 0.001, "step_rise": 0.0012, "step_fall": 0.001}}
    cc.pin_cap_gate(model, caps, spec)
    with pytest.raises(GateError, match="rise_capacitance"):
        cc.pin_cap_gate(faults.swap_pin_caps(model, "A"), caps, spec)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("how", ["best_edge", "fastest_slew"])
def test_fault_max_capacitance_min_for_max(spec, cells, measured, fault_runs, cell, how):
    """max_capacitance by "min for max": at the load where the edge with the LEAST transition (best_edge),
    or the worst edge at the FASTEST slew (fastest_slew), reaches max_transition. A direct run at the
    slowest slew fails it wherever the fault can show: where the output's edges at max_capacitance
    differ by more than the tolerance (best_edge), or where it moves max_capacitance by more than
    the planted-fault margin (fastest_slew). Elsewhere the run shows it too small to matter: within the
    tolerance of max_transition (a heavy load's transition hardly depends on slew: NOT_YET_MET.md's
    fault:max-capacitance-fastest-slew gives the figures and their run)."""
    tol, margin = gates.tolerance("max_capacitance_check", spec), gates.tolerance("planted_fault_margin", spec)
    model, good = cells[cell][2], measured[cell]["max_capacitance"]
    planted, m = fault_runs[cell][how]
    for pin, g in good.items():
        edges = list(g["edges"].values())
        move = planted.pin(pin).max_capacitance_pf / model.pin(pin).max_capacitance_pf - 1
        visible = (max(edges) - min(edges)) > tol * max(edges) if how == "best_edge" else abs(move) > margin * tol
        one = {pin: m[pin]}
        if visible:
            with pytest.raises(GateError, match="max_capacitance"):
                cc.max_cap_gate(planted, one, spec)
        else:
            cc.max_cap_gate(planted, one, spec)
            if how == "fastest_slew":
                assert "fault:max-capacitance-fastest-slew" in not_yet_met_rows()


# --------------------------------------------------------------------- gates just past their limits
def _toy_model(scale: float = 1.0) -> CellModel:
    """A one-arc cell A->X whose tables are scale * (20 ps + 0.1 slew + 2 kohm load), ns."""
    idx1, idx2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    tab = [[scale * (0.02 + 0.1 * s + 2.0 * c) for c in idx2] for s in idx1]
    arc = TimingArc("A", "X", "positive_unate", idx1, idx2, tab, tab, tab, tab)
    return CellModel("toy", 1.0, [Pin("A", "input", 0.001, 0.0012, 0.001),
                                  Pin("X", "output", max_capacitance_pf=0.1, max_transition_ns=1.5)], [], [arc])


def _toy_arcs(model, scale, delta=0.0):
    a = model.arcs[0]
    pts = [(0.05, 0.005), (0.02, 0.001)]
    m = {"points": pts, "level_in_low": [0.0], "level_in_high": [1.8]}
    for n in TABLE_NAMES:
        m[n] = [arc_value(a, n, s, c) / scale - delta for s, c in pts]
    return {a.key: m}


@pytest.mark.parametrize("scale, fails", [(1.0501, True), (0.9499, True), (1.0499, False), (0.9501, False)])
def test_arc_gate_relative_just_past_limit(spec, scale, fails):
    """Values >= 40 ps (the 5 % side): the Liberty at (1 +- 5.01 %) of the measurement fails."""
    model = _toy_model(2.0)                       # every value >= 40 ps
    meas = _toy_arcs(model, 1.0)
    for n in TABLE_NAMES:
        meas["A->X"][n] = [v / scale for v in meas["A->X"][n]]
    if fails:
        with pytest.raises(GateError):
            cc.arc_gate(model, meas, spec)
    else:
        cc.arc_gate(model, meas, spec)


@pytest.mark.parametrize("delta, fails", [(0.0021, True), (-0.0021, True), (0.0019, False), (-0.0019, False)])
def test_arc_gate_absolute_just_past_limit(spec, delta, fails):
    """Values of 20-40 ps (the 2 ps side): the Liberty 2.1 ps off fails, 1.9 ps passes."""
    model = _toy_model()
    meas = _toy_arcs(model, 1.0, delta)
    assert all(v < 0.04 for n in TABLE_NAMES for v in meas["A->X"][n])
    if fails:
        with pytest.raises(GateError):
            cc.arc_gate(model, meas, spec)
    else:
        cc.arc_gate(model, meas, spec)


@pytest.mark.parametrize("low, high, fails", [
    (0.0201, 1.0, True), (0.0199, 1.0, False),           # the low level just above / inside its rail's limit
    (0.0, 0.9799, True), (0.0, 0.9801, False)])          # the high level just below / inside
def test_sense_gate_just_past_limit(spec, low, high, fails):
    vdd = 1.8
    model = _toy_model()
    meas = _toy_arcs(model, 1.0)
    meas["A->X"]["level_in_low"], meas["A->X"]["level_in_high"] = [low * vdd], [high * vdd]
    if fails:
        with pytest.raises(GateError, match="timing sense"):
            cc.sense_gate(model, meas, vdd)
    else:
        cc.sense_gate(model, meas, vdd)


@pytest.mark.parametrize("entry", ["ac", "step_rise", "step_fall"])
@pytest.mark.parametrize("scale, fails", [(1.0501, True), (0.9499, True), (1.0499, False), (0.9501, False)])
def test_pin_cap_gate_just_past_limit(spec, entry, scale, fails):
    model = _toy_model()
    caps = {"A": {"ac": 0.001, "step_rise": 0.0012, "step_fall": 0.001}}
    caps["A"][entry] = caps["A"][entry] / scale
    if fails:
        with pytest.raises(GateError):
            cc.pin_cap_gate(model, caps, spec)
    else:
        cc.pin_cap_gate(model, caps, spec)


@pytest.mark.parametrize("scale, fails", [(1.0201, True), (0.9799, True), (1.0199, False), (0.9801, False)])
def test_max_cap_gate_just_past_limit(spec, scale, fails):
    """tolerances.max_capacitance_check: 2 % of max_transition, on each side."""
    assert gates.tolerance("max_capacitance_check", spec) == 0.02
    model = _toy_model()
    meas = {"X": {"load_pf": 0.1, "slew_ns": 1.5, "worst_transition_ns": 1.5 * scale, "edges": {},
                  "incomplete": []}}
    if fails:
        with pytest.raises(GateError):
            cc.max_cap_gate(model, meas, spec)
    else:
        cc.max_cap_gate(model, meas, spec)


def test_max_cap_gate_fails_an_edge_that_does_not_finish(spec):
    model = _toy_model()
    meas = {"X": {"load_pf": 100.0, "slew_ns": 1.5, "worst_transition_ns": 0.0, "edges": {"A->X input rise": None},
                  "incomplete": [{"case": "A->X input rise", "v_end": 0.01, "t_end_ns": 14.5,
                                  "t_first_threshold_ns": None}]}}
    with pytest.raises(GateError, match="far longer than max_transition"):
        cc.max_cap_gate(model, meas, spec)


def test_crossing_interpolates_and_respects_direction():
    import numpy as np
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert cc.crossing(t, v, 0.5, "rise") == pytest.approx(0.5)
    assert cc.crossing(t, v, 0.5, "fall") == pytest.approx(1.5)
    assert cc.crossing(t, v, 0.5, "rise", after=1.0) == pytest.approx(2.5)
    assert cc.crossing(t, v, 2.0, "rise") is None


def test_double_length_writes_a_plain_number():
    text = (".subckt c A VGND VPWR X\nX0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 X A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X2 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
            "X3 X n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n")
    bad, device, reason = faults.double_length(Dut("c", text, ("A", "VGND", "VPWR", "X")))
    assert device == "X2" and "fewest parallel partners (0)" in reason
    assert "X2 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=0.3\n" in bad.text
    assert spice_number("150000u") == pytest.approx(0.15) and spice_number("1e+06u") == pytest.approx(1.0)


FAULT_FUNCTIONS = ("swapped_arc", "swap_rise_fall", "swap_rise_fall_everywhere", "tables_times", "flip_sense",
                   "pin_caps_times", "swap_pin_caps", "max_cap_times", "max_cap_min_for_max", "double_length")


@pytest.mark.parametrize("name", FAULT_FUNCTIONS)
def test_each_cell_fault_says_it_is_a_test_bug(name):
    doc = getattr(faults, name).__doc__
    assert doc and doc.startswith("Deliberate test bug:"), f"cell_faults.{name}: first line must say so"


def test_cell_faults_edit_copies(spec):
    """Each fault returns an edited copy and leaves the model it was given as it was."""
    def toy():                      # cell_fall twice cell_rise, so a swap changes something
        m = _toy_model()
        return replace(m, arcs=[replace(a, cell_fall=[[2 * v for v in row] for row in a.cell_fall]) for a in m.arcs])
    model, pristine = toy(), toy()
    edited = [faults.swap_rise_fall(model, "A->X"), faults.tables_times(model, 1000), faults.flip_sense(model, "A->X"),
              faults.pin_caps_times(model, 1000), faults.swap_pin_caps(model, "A"), faults.max_cap_times(model, 1000),
              faults.max_cap_min_for_max(model, spec, "fastest_slew"),
              faults.swap_rise_fall_everywhere(Library("lib", None, [model])).cells[0]]
    assert model == pristine
    assert all(e != pristine for e in edited)
