"""The macro's stage times and both SDF files against the independent deck (ilbend.signoff.stage_check).

On the session's spine run: every [arrival, transition] of path_stages_ns and every IOPATH and
INTERCONNECT of both SDF files (min, typ, max, both edges) within tolerances.transistor_point_worst of
the independent deck, and the independent figures against a separate transistor-level run of the
spine made separately (a 40-segment ladder of the kit device's R and C, 50 % crossings).

Deliberate test bugs, each applied to a copy, never to the product:

* tests/cases/faults/stage_nodes_off_50.patch: the stage run measures the line's nodes at
  their 20 % (rising) or 80 % (falling) crossing. Its stage times, and the SDF files the product's
  writer makes of them, miss the check: every line node's arrival on both arcs and the hierarchical
  driver IOPATH, INTERCONNECT and receiver IOPATH; the flat IOPATHs (the output, still at 50 %) pass.
* one figure moved just past its limit, on each side, for each term of the verdict (an arrival, a
  transition, an entry's typ, an entry's min), every other figure untouched: exactly that row misses;
  the same figure moved just inside passes;
* the hierarchical INTERCONNECT's edges exchanged; a node's edge written for the other;
* garbled, empty and missing SDF files, an entry on a pin that stands for no node, an arc that only
  one side has: errors, never a pass.

Without ngspice: stage_check.measure on printed waveforms (a node's edge from the way it moves, a node
that does not switch, an output that does not complete), and the hierarchical SDF of a macro whose
receiver inverts (its IOPATH pairs the far end's edge of the same input edge).
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from ilbend import pipeline
from ilbend.decks import Dut
from ilbend.describe import load_macro
from ilbend.errors import MeasureError, RunError
from ilbend.jobs import JobPool
from ilbend.pipeline import (macro_netlist, models_for, ngspice_cache, receiver_follows_far_end, stage_times,
                             write_sdfs)
from ilbend.signoff import stage_check
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from planted import planted_module

CASES = Path(__file__).parent / "cases" / "macros"
SPINE = CASES / "spine.yaml"
# a separate transistor-level run of the spine (the line as a 40-segment ladder of the kit
# device's R = 8151.1 ohm and C = 3.6823 fF at l = 15.78 um, the same cells and wiring, 0.1 ns input,
# 0.01 pF on X, 50 % crossings): arrivals (ns) on the output's edge of A -> X, rise then fall
SEPARATE_RUN_NS = {"rnear": (0.205408, 0.162464), "rfar": (0.307980, 0.255043), "out": (0.551512, 0.525377)}


@pytest.fixture(scope="module")
def spine(spine_run):
    report, out = spine_run
    macro = load_macro(SPINE)
    files = {k: Path(v) for k, v in report["files"].items()}
    return report, out, macro, load_spec(), files


def _independent(report):
    return report["stage_check"]["independent_ns"]


def _sdfs(files):
    return {"flat": files["sdf_flat"], "hier": files["sdf_hier"]}


def _rows(misses):
    return {m.row for m in misses}


# ------------------------------------------------------------------------------ the spine's own run
def test_spine_stage_times_pass(spine):
    report, _, macro, spec, files = spine
    ind = _independent(report)
    figures, misses = stage_check.check_stages(macro, spec, report["path_stages_ns"], ind)
    assert misses == []
    # two arcs, three nodes, two edges, arrival and transition
    assert len(figures) == 2 * 3 * 2 * 2 and all(f["within"] for f in figures)
    assert report["stage_check"]["path_stages"] == figures
    entries = report["signoff"]["sdf_entries"]
    # flat: two IOPATHs; hierarchical: driver, wire, receiver; two edges; min, typ, max
    assert len(entries) == (2 + 3) * 2 * 3 and all(f["within"] for f in entries)
    again, misses = stage_check.check_sdf_entries(macro, spec, macro_netlist(macro), _sdfs(files), ind)
    assert misses == [] and again == entries
    assert report["stage_check"]["segments"] == stage_check.STAGE_CHECK_SEGMENTS != pipeline.LADDER_SEGMENTS


def test_independent_deck_against_a_separate_run(spine):
    """Within 1 ps of the separate run at every node and edge (the deck is the same kind of
    circuit: a coarser check would not tell a 20 % threshold from a 50 % one on rnear's fall)."""
    report = spine[0]
    a = _independent(report)["A->X"]
    by_edge = {nodes["out"]["edge"]: nodes for nodes in a.values()}
    for node, (rise, fall) in SEPARATE_RUN_NS.items():
        for edge, want in (("rise", rise), ("fall", fall)):
            assert by_edge[edge][node]["edge"] == edge       # the driver and the receiver follow A
            assert by_edge[edge][node]["arrival_ns"] == pytest.approx(want, abs=1e-3), (node, edge)


def test_sleep_nodes_go_the_other_way(spine):
    """SLEEP rising takes the driver's output down: the independent deck reads the nodes' edges from
    their waveforms, and they agree with the stage run's (characterise.line_node_senses)."""
    report = spine[0]
    s = _independent(report)["SLEEP->X"]
    assert {n: f["edge"] for n, f in s["rise"].items()} == {"out": "fall", "rnear": "fall", "rfar": "fall"}
    assert {n: f["edge"] for n, f in s["fall"].items()} == {"out": "rise", "rnear": "rise", "rfar": "rise"}


# ------------------------------------------------------------------------------- the planted fault
def test_planted_stage_nodes_off_50_is_caught(spine, tmp_path, cache_dir, monkeypatch):
    """The issue's fault, in a copy of ilbend/decks: the stage run on the spine's own transistor-level
    netlist (models/<macro>_dut.spice of the run) and the product's SDF writer on what it gives."""
    report, out, macro, spec, files = spine
    spec_c = spec_corner(macro.corner, spec)
    text = (out / "models" / f"{macro.name}_dut.spice").read_text()
    dut = Dut(macro.name, text, tuple(macro.inputs) + tuple(macro.outputs) + (macro.power, macro.ground))
    with JobPool(ngspice_cache(cache_dir), tmp_path / "run", workers=2) as pool:
        # the netlist is the run's: the product's stage run on it gives the run's figures
        assert stage_times(pool, macro, spec_c, spec, dut, None) == report["path_stages_ns"]
        bad = planted_module("stage_nodes_off_50")
        bad.TEMPLATES = Path(pipeline.__file__).parent / "decks" / "templates"
        monkeypatch.setattr(pipeline, "path_stages_job", bad.path_stages_job)
        stages = stage_times(pool, macro, spec_c, spec, dut, None)
    ind = _independent(report)
    for arc in stages:       # the output is still at 50 %: every whole path is unchanged
        for e in ("rise", "fall"):
            assert stages[arc][f"out_{e}"] == report["path_stages_ns"][arc][f"out_{e}"]
    _, misses = stage_check.check_stages(macro, spec, stages, ind)
    assert _rows(misses) == {f"stage:{macro.name}:{arc}:{n}_{e}" for arc in ("A->X", "SLEEP->X")
                             for n in ("rnear", "rfar") for e in ("rise", "fall")}
    sdfs = write_sdfs(tmp_path, macro, macro_netlist(macro), stages, {})
    _, misses = stage_check.check_sdf_entries(macro, spec, macro_netlist(macro),
                                              {"flat": sdfs["sdf_flat"], "hier": sdfs["sdf_hier"]}, ind)
    assert _rows(misses) == {f"stage:{macro.name}:hier_sdf:{p}" for p in
                             ("u_drv/A->u_drv/X", "u_drv/X->u_rcv/A", "u_rcv/A->u_rcv/X")}
    wire = next(m for m in misses if m.row.endswith("u_drv/X->u_rcv/A"))
    assert "rise" in wire.what and "fall" in wire.what


# ------------------------------------------------------------------------- one figure past its limit
def _moved(value, ref, limit, side, past):
    """A value `past` (True) or just inside (False) its limit from `ref`, on `side` (+1 | -1)."""
    return ref + side * limit * (1.001 if past else 0.999)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("arc, key, k", [("A->X", "rfar_rise", 0), ("SLEEP->X", "rnear_fall", 1),
                                         ("A->X", "out_fall", 1)])
def test_one_stage_figure_past_its_limit(spine, arc, key, k, side, past):
    report, _, macro, spec, _ = spine
    stages = copy.deepcopy(report["path_stages_ns"])
    fig = next(f for f in report["stage_check"]["path_stages"]
               if f["what"] == f"{arc} {key} {('arrival', 'transition')[k]}")
    stages[arc][key][k] = _moved(stages[arc][key][k], fig["reference_ns"], fig["limit_ns"], side, past)
    _, misses = stage_check.check_stages(macro, spec, stages, _independent(report))
    assert _rows(misses) == ({f"stage:{macro.name}:{arc}:{key}"} if past else set())


def _sdf_with(text: str, entry: str, edge: str, which: str, value: float) -> str:
    """Deliberate test bug: the `which` (min | typ | max) value of `edge` of the SDF line `entry` set."""
    pat = re.compile(rf"^(\s*\({re.escape(entry)} )(\([^)]*\)) (\([^)]*\))\)$", flags=re.M)

    def put(t):
        v = t.strip("()").split(":")
        v[("min", "typ", "max").index(which)] = f"{value:.6f}"
        return "(" + ":".join(v) + ")"
    new, n = pat.subn(lambda m: f"{m.group(1)}{put(m.group(2)) if edge == 'rise' else m.group(2)} "
                                f"{put(m.group(3)) if edge == 'fall' else m.group(3)})", text)
    assert n == 1, (entry, n)
    return new


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("view, entry, pins, edge, which", [
    ("hier", "INTERCONNECT u_drv/X u_rcv/A", "u_drv/X->u_rcv/A", "rise", "typ"),
    ("hier", "IOPATH A X", None, "fall", "min"),
    ("flat", "IOPATH SLEEP X", "u_macro/SLEEP->u_macro/X", "fall", "max")])
def test_one_sdf_entry_past_its_limit(spine, tmp_path, view, entry, pins, edge, which, side, past):
    report, _, macro, spec, files = spine
    sdfs = _sdfs(files)
    text = sdfs[view].read_text()
    if pins is None:        # the hierarchical SDF has two IOPATH A X: the receiver's is the second cell's
        head, _, tail = text.rpartition("(CELLTYPE")
        pins, text_of = "u_rcv/A->u_rcv/X", lambda t: head + _sdf_with("(CELLTYPE" + tail, entry, edge, which, t)
    else:
        text_of = lambda t: _sdf_with(text, entry, edge, which, t)
    fig = next(f for f in report["signoff"]["sdf_entries"]
               if f["what"].startswith(f"{sdfs[view].name} ") and f" {pins.replace('->', ' -> ')} {edge} {which}"
               in f["what"])
    planted = tmp_path / sdfs[view].name
    planted.write_text(text_of(_moved(0, fig["reference_ns"], fig["limit_ns"], side, past)))
    _, misses = stage_check.check_sdf_entries(macro, spec, macro_netlist(macro), {**sdfs, view: planted},
                                              _independent(report))
    assert _rows(misses) == ({f"stage:{macro.name}:{view}_sdf:{pins}"} if past else set())


def test_interconnect_edges_exchanged(spine, tmp_path):
    report, _, macro, spec, files = spine
    text = files["sdf_hier"].read_text()
    pat = re.compile(r"^(\s*\(INTERCONNECT \S+ \S+ )(\([^)]*\)) (\([^)]*\))\)$", flags=re.M)
    planted = tmp_path / "exchanged.sdf"
    planted.write_text(pat.sub(lambda m: f"{m.group(1)}{m.group(3)} {m.group(2)})", text, count=1))
    _, misses = stage_check.check_sdf_entries(macro, spec, macro_netlist(macro),
                                              {**_sdfs(files), "hier": planted}, _independent(report))
    assert _rows(misses) == {f"stage:{macro.name}:hier_sdf:u_drv/X->u_rcv/A"}


def test_node_edge_written_for_the_other(spine):
    report, _, macro, spec, _ = spine
    stages = copy.deepcopy(report["path_stages_ns"])
    s = stages["SLEEP->X"]
    s["rnear_rise"], s["rnear_fall"] = s.pop("rnear_fall"), s.pop("rnear_rise")
    _, misses = stage_check.check_stages(macro, spec, stages, _independent(report))
    assert f"stage:{macro.name}:SLEEP->X:rnear_rise" in _rows(misses)
    # the node's edges themselves: the stage run saying rnear rises on SLEEP rising
    stages = copy.deepcopy(report["path_stages_ns"])
    stages["SLEEP->X"]["rnear_up"] = stages["SLEEP->X"].pop("rnear_rise")
    _, misses = stage_check.check_stages(macro, spec, stages, _independent(report))
    assert f"stage:{macro.name}:SLEEP->X:edges" in _rows(misses)


# ------------------------------------------------------------------------------ a check that can't run
@pytest.mark.parametrize("text", ["", "(DELAYFILE (SDFVERSION \"3.0\")", "not an sdf at all",
                                  "(DELAYFILE (SDFVERSION \"3.0\") (DESIGN \"x\"))"])
def test_garbled_or_empty_sdf_fails(spine, tmp_path, text):
    report, _, macro, spec, files = spine
    p = tmp_path / "bad.sdf"
    p.write_text(text)
    with pytest.raises(RunError):
        stage_check.check_sdf_entries(macro, spec, macro_netlist(macro), {**_sdfs(files), "hier": p},
                                      _independent(report))


def test_missing_sdf_fails(spine, tmp_path):
    report, _, macro, spec, files = spine
    with pytest.raises((RunError, OSError)):
        stage_check.check_sdf_entries(macro, spec, macro_netlist(macro),
                                      {**_sdfs(files), "flat": tmp_path / "gone.sdf"}, _independent(report))


@pytest.mark.parametrize("dest, message", [("u_rcv/B", "stands for no node"), ("u_rcv/SLEEP", "ends on an input")])
def test_entry_on_a_pin_of_no_node_fails(spine, tmp_path, dest, message):
    report, _, macro, spec, files = spine
    text = files["sdf_hier"].read_text().replace("INTERCONNECT u_drv/X u_rcv/A", f"INTERCONNECT u_drv/X {dest}")
    p = tmp_path / "moved.sdf"
    p.write_text(text)
    with pytest.raises(RunError, match=message):
        stage_check.check_sdf_entries(macro, spec, macro_netlist(macro), {**_sdfs(files), "hier": p},
                                      _independent(report))


def test_an_arc_on_one_side_only_fails(spine):
    report, _, macro, spec, _ = spine
    ind = dict(_independent(report))
    del ind["SLEEP->X"]
    with pytest.raises(RunError, match="only one of"):
        stage_check.check_stages(macro, spec, report["path_stages_ns"], ind)


# --------------------------------------------------------------------------- measure, without ngspice
class _Printed:
    """A stand-in job pool whose one run prints the given waveforms (RESULT rows)."""
    def __init__(self, values):
        self.values, self.jobs = values, []

    def run(self, job):
        self.jobs.append(job)
        return type("R", (), {"values": self.values})()


def _waveforms(spec, vdd, moves):
    """Printed waveforms of every case of the spine's measure: `moves` {(case key, node): (v0, v1)} of a
    linear move from 0.2 to 0.6 ns (a node not named stays at 0)."""
    import numpy as np
    t = np.linspace(0, 2e-9, 401)
    values = {"time": list(t)}
    for rel in ("A", "SLEEP"):
        for e in ("rise", "fall"):
            key = f"{rel}_X_{e}"
            for node in ("out", "rnear", "rfar"):
                v0, v1 = moves.get((key, node), (0.0, 0.0))
                values[key if node == "out" else f"{key}.{node}"] = list(
                    v0 + (v1 - v0) * np.clip((t - 0.2e-9) / 0.4e-9, 0, 1))
    return values


def test_measure_reads_edges_from_waveforms(spine):
    _, _, macro, spec, _ = spine
    c = spec_corner(macro.corner, spec)
    vdd = c.vdd_v
    moves = {}
    for key, up in (("A_X_rise", True), ("A_X_fall", False), ("SLEEP_X_rise", False), ("SLEEP_X_fall", True)):
        for node in ("out", "rnear", "rfar"):
            moves[(key, node)] = (0.0, vdd) if up else (vdd, 0.0)
    moves[("SLEEP_X_rise", "rfar")] = (vdd, 0.6 * vdd)        # moves less than half the supply: not switched
    pool = _Printed(_waveforms(spec, vdd, moves))
    got = stage_check.measure(pool, models_for(macro, c), c, spec, macro, Dut(macro.name, "", ()))
    assert got["A->X"]["fall"]["rnear"]["edge"] == "fall" and got["SLEEP->X"]["fall"]["rfar"]["edge"] == "rise"
    assert "rfar" not in got["SLEEP->X"]["rise"] and "rfar" in got["SLEEP->X"]["fall"]
    # 50 % at 0.4 ns, the input's 50 % at half its 0-100 % ramp (0.1 ns / 0.6)
    assert got["A->X"]["rise"]["out"]["arrival_ns"] == pytest.approx(0.4 - 0.5 * 0.1 / 0.6, abs=1e-6)
    assert got["A->X"]["rise"]["out"]["transition_ns"] == pytest.approx(0.6 * 0.4, abs=1e-6)


def test_measure_output_that_does_not_switch_is_a_measure_error(spine):
    _, _, macro, spec, _ = spine
    c = spec_corner(macro.corner, spec)
    vdd = c.vdd_v
    moves = {(k, n): (0.0, vdd) for k in ("A_X_rise", "A_X_fall", "SLEEP_X_rise", "SLEEP_X_fall")
             for n in ("out", "rnear", "rfar")}
    moves[("A_X_fall", "out")] = (0.0, 0.0)
    with pytest.raises(MeasureError):
        stage_check.measure(_Printed(_waveforms(spec, vdd, moves)), models_for(macro, c), c, spec, macro,
                            Dut(macro.name, "", ()))


def test_measure_short_waveform_fails(spine):
    _, _, macro, spec, _ = spine
    c = spec_corner(macro.corner, spec)
    values = _waveforms(spec, c.vdd_v, {})
    values["A_X_rise.rnear"] = values["A_X_rise.rnear"][:-1]
    with pytest.raises(RunError):
        stage_check.measure(_Printed(values), models_for(macro, c), c, spec, macro, Dut(macro.name, "", ()))


# ----------------------------------------------------------------------- an inverting receiver's IOPATH
def test_inverting_receiver_pairs_the_same_input_edge(tmp_path):
    """The receiver's IOPATH rise is the output's rise less the far end's arrival on the same input
    edge: where the receiver inverts, the far end's fall."""
    macro = load_macro(CASES / "inverting_receiver.yaml")
    assert not receiver_follows_far_end(macro)
    assert receiver_follows_far_end(load_macro(SPINE))
    # A rising: the line rises (rnear 0.2, rfar 0.3 ns), Y falls at 0.5 ns; A falling: 0.15, 0.25, Y rises at 0.45
    stages = {"A->Y": {"rnear_rise": [0.2, 0.1], "rfar_rise": [0.3, 0.2], "out_fall": [0.5, 0.1],
                       "rnear_fall": [0.15, 0.1], "rfar_fall": [0.25, 0.2], "out_rise": [0.45, 0.1]}}
    sdfs = write_sdfs(tmp_path, macro, macro_netlist(macro), stages, {})
    from ilbend.sdf.reader import read_sdf
    rcv = next(e for e in read_sdf(sdfs["sdf_hier"]) if e.instance == "u_rcv")
    assert rcv.rise[1] == pytest.approx(0.45 - 0.25) and rcv.fall[1] == pytest.approx(0.5 - 0.3)


# ---------------------------------------------------------------- the macro's Liberty at the SDC point
def _macro_model(out, macro):
    from ilbend.tables import Library
    return Library.from_json(out / "models" / f"{macro.name}.json").cells[0]


def test_liberty_tables_at_the_sdc_point_pass(spine):
    report, out, macro, spec, _ = spine
    figs = report["stage_check"]["liberty_at_sdc_point"]
    # two arcs, each with its cell_rise, cell_fall, rise_transition and fall_transition
    assert sorted(f["what"].split(" at ")[0] for f in figs) == sorted(
        f"{arc} {t}" for arc in ("A->X", "SLEEP->X") for t in ("cell_rise", "cell_fall", "rise_transition",
                                                                   "fall_transition"))
    assert all(f["within"] for f in figs)
    again, misses = stage_check.check_liberty_tables(macro, _macro_model(out, macro), spec, _independent(report))
    assert misses == [] and again == figs


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("arc_key, table", [("A->X", "cell_rise"), ("SLEEP->X", "fall_transition"),
                                            ("SLEEP->X", "cell_fall"), ("A->X", "rise_transition")])
def test_one_liberty_table_past_its_limit(spine, arc_key, table, side, past):
    """The whole table shifted so that its value at the SDC point lies just past (or inside) its limit
    on one side: only that arc's table misses."""
    report, out, macro, spec, _ = spine
    model = _macro_model(out, macro)
    fig = next(f for f in report["stage_check"]["liberty_at_sdc_point"] if f["what"].startswith(f"{arc_key} {table} "))
    arc = next(a for a in model.arcs if a.key == arc_key)
    shift = _moved(0, fig["reference_ns"], fig["limit_ns"], side, past) - fig["value_ns"]
    setattr(arc, table, [[v + shift for v in row] for row in getattr(arc, table)])
    _, misses = stage_check.check_liberty_tables(macro, model, spec, _independent(report))
    assert _rows(misses) == ({f"held-out:{macro.name}:{arc_key}:{table}"} if past else set())


def test_liberty_rise_and_fall_exchanged(spine):
    report, out, macro, spec, _ = spine
    model = _macro_model(out, macro)
    arc = next(a for a in model.arcs if a.key == "SLEEP->X")
    arc.cell_rise, arc.cell_fall = arc.cell_fall, arc.cell_rise
    _, misses = stage_check.check_liberty_tables(macro, model, spec, _independent(report))
    assert _rows(misses) == {f"held-out:{macro.name}:SLEEP->X:cell_rise", f"held-out:{macro.name}:SLEEP->X:cell_fall"}


def test_liberty_table_doubled(spine):
    report, out, macro, spec, _ = spine
    model = _macro_model(out, macro)
    arc = next(a for a in model.arcs if a.key == "A->X")
    arc.fall_transition = [[2 * v for v in row] for row in arc.fall_transition]
    _, misses = stage_check.check_liberty_tables(macro, model, spec, _independent(report))
    assert _rows(misses) == {f"held-out:{macro.name}:A->X:fall_transition"}


def test_liberty_timing_sense_flipped(spine):
    report, out, macro, spec, _ = spine
    model = _macro_model(out, macro)
    arc = next(a for a in model.arcs if a.key == "SLEEP->X")
    arc.timing_sense = "positive_unate"
    _, misses = stage_check.check_liberty_tables(macro, model, spec, _independent(report))
    assert _rows(misses) == {f"check:{macro.name}:timing_sense"}


def test_liberty_arc_not_measured_fails(spine):
    report, out, macro, spec, _ = spine
    ind = dict(_independent(report))
    del ind["A->X"]
    with pytest.raises(RunError, match="not measured"):
        stage_check.check_liberty_tables(macro, _macro_model(out, macro), spec, ind)


# --------------------------------------------------------------------------- the macro's max_capacitance
def test_macro_max_capacitance_passes(spine):
    report = spine[0]
    m = report["macro_max_capacitance"]
    assert m["passed"] and set(m["report"]) == {"X"}
    assert abs(m["report"]["X"]) <= 0.02 * 1.5


@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_macro_max_capacitance_moved_misses(spine, tmp_path, cache_dir, factor):
    """The written max_capacitance moved by a fifth (down) or a quarter (up): the direct run at that
    load gives a transition off max_transition by far more than 2 %."""
    report, out, macro, spec, _ = spine
    model = _macro_model(out, macro)
    pin = model.pin("X")
    pin.max_capacitance_pf *= factor
    text = (out / "models" / f"{macro.name}_dut.spice").read_text()
    dut = Dut(macro.name, text, tuple(macro.inputs) + tuple(macro.outputs) + (macro.power, macro.ground))
    with JobPool(ngspice_cache(cache_dir), tmp_path / "run", workers=2) as pool:
        got, misses = pipeline.macro_max_capacitance(pool, macro, spec_corner(macro.corner, spec), spec, dut, model)
    assert not got["passed"] and _rows(misses) == {f"check:{macro.name}:max_capacitance"}
