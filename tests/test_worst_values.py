"""Each worst, least or greatest value that is judged, reported or written, on unequal inputs in both
orders, against the value only the right aggregate gives (no ngspice, Magic or OpenSTA: the runs are
stood in for). Figure, where it goes, and its test:

- flow.held_out_verdict, worst |error| per arc table (report.json macro_held_out_worst_ns):
  test_held_out_verdict_worst_error
- signoff.cell_checks.arc_gate, worst_ns / worst_rel / worst_of_limit per table (cells report):
  test_arc_gate_worst_point
- cell_library.check_summary, "passed, worst ..." of arcs, pin_caps, max_capacitance and any other
  check (cells report): test_check_summary_worst
- cell_library.kit_comparison, median_abs and median_signed (cells report, kit median gate):
  test_kit_comparison_medians
- signoff.cell_checks.measure_max_capacitance, worst transition over arcs and edges (max_cap_gate):
  test_measure_max_capacitance_worst_transition
- characterise.find_max_capacitance, the worst edge of the worst arc (Liberty max_capacitance):
  test_find_max_capacitance_worst_edge_of_worst_arc
- signoff.spec_check.check_max_capacitance_rule, worst written transition at (max slew, max cap):
  test_max_capacitance_rule_worst_written_transition
- signoff.playback.playback, limit_ns = max(rel |ref|, abs) per edge (report.json playback):
  test_playback_limit_is_the_larger_side
- predict.measure_device, fit_residual = the worse of the R and C fits (report.json resistor.figures):
  test_fit_residual_is_the_worse_fit
- squares._extrapolate, error = the larger of its two estimates (report.md error estimate):
  test_extrapolate_error_is_the_larger_estimate
- signoff.sta.compare_lib_cell, OpenSTA's (min-max) input capacitance range: test_compare_lib_cell_cap_range
- characterise.point_limits, max(rel |v|, abs) elementwise (index placement): test_point_limits_elementwise
- characterise.characterise, input pin rise/fall capacitance (Liberty input pins):
  test_input_pin_rise_and_fall_capacitance
- decks.step_limit, min(T / 1000, 5 ps) (every transient deck): test_step_limit_both_sides
- layout.extract.extract, resistor w = the narrower terminal when Magic gives no w (report.json layout):
  test_extract_width_is_the_narrower_terminal
- layout.cell_extract.compose_rc, a net's capacitors on its rnode of the largest capacitance
  (extracted cell netlists): test_compose_rc_caps_on_the_largest_rnode
- tables.lookup below the first index point on both axes (every interpolated value):
  test_lookup_below_the_first_points
- pipeline.report_markdown, "worst table median" (report.md): test_report_worst_table_median
"""
from __future__ import annotations

import copy
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ilbend.gates import point_tolerance
from ilbend.spec import load_spec
from ilbend.tables import CellModel, Pin, TimingArc

SPEC = load_spec()
REL, ABS_NS = point_tolerance(SPEC)          # 5 % and 2 ps: 0.5 ns is on the relative side, 0.02 ns on the absolute
BOTH = [(0, 1), (1, 0)]
FLAT = [[0.03] * 3 for _ in range(3)]


def _model():
    """One arc A->X whose tables are flat: cell_fall 0.5 ns, the others 0.03 ns."""
    arc = TimingArc("A", "X", "positive_unate", [0.1, 0.4, 0.8], [0.001, 0.004, 0.01], FLAT,
                    [[0.5] * 3 for _ in range(3)], FLAT, FLAT)
    return CellModel("ilb_ref_buf", 1.0, [], [], [arc])


def _held(refs: dict, order):
    """Held-out measurements of A->X at two points, in `order`."""
    pts = [(0.2, 0.002), (0.6, 0.006)]
    return {"A->X": {"points": [pts[i] for i in order], **{k: [v[i] for i in order] for k, v in refs.items()}}}


@pytest.mark.parametrize("order", BOTH)
def test_held_out_verdict_worst_error(order):
    """flow.held_out_verdict: the largest |error| per arc table (report.json macro_held_out_worst_ns)."""
    from ilbend.flow import held_out_verdict
    # cell_rise 1 ps and 1.5 ps off (within 2 ps); cell_fall 4 ps and 10 ps off (within 5 % of 0.49 ns)
    refs = {"cell_rise": [0.031, 0.0315], "cell_fall": [0.504, 0.490], "rise_transition": [0.03, 0.03],
            "fall_transition": [0.03, 0.03]}
    worst, misses = held_out_verdict(_model(), _held(refs, order), SPEC)
    assert misses == []
    assert worst["A->X cell_rise"] == pytest.approx(0.0015, rel=1e-9)
    assert worst["A->X cell_fall"] == pytest.approx(0.010, rel=1e-9)
    assert worst["A->X rise_transition"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", BOTH)
def test_arc_gate_worst_point(order):
    """signoff.cell_checks.arc_gate: worst_ns, worst_rel, worst_of_limit of each table (cells report)."""
    from ilbend.signoff.cell_checks import arc_gate
    # cell_rise: -1 ps and -1.5 ps on the 2 ps side (0.5 and 0.75 of the limit);
    # cell_fall: -10 ps of 25.5 ps and +5 ps of 24.75 ps on the 5 % side (0.392 and 0.202)
    refs = {"cell_rise": [0.031, 0.0315], "cell_fall": [0.51, 0.495], "rise_transition": [0.03, 0.03],
            "fall_transition": [0.03, 0.03]}
    rep = arc_gate(_model(), _held(refs, order), SPEC)
    rise, fall = rep["A->X cell_rise"], rep["A->X cell_fall"]
    assert rise["worst_ns"] == pytest.approx(-0.0015, rel=1e-9)
    assert rise["worst_rel"] == pytest.approx(-0.0015 / 0.0315, rel=1e-9)
    assert rise["worst_of_limit"] == pytest.approx(0.0015 / ABS_NS, rel=1e-9)
    assert fall["worst_ns"] == pytest.approx(-0.01, rel=1e-9)
    assert fall["worst_rel"] == pytest.approx(-0.01 / 0.51, rel=1e-9)
    assert fall["worst_of_limit"] == pytest.approx(0.01 / (REL * 0.51), rel=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_check_summary_worst(flip):
    """cell_library.check_summary: the "passed, worst ..." line of each check (cells report)."""
    from ilbend.cell_library import check_summary

    def gate(report):
        items = list(report.items())
        return {"passed": True, "report": dict(reversed(items) if flip else items)}
    assert check_summary(gate({"a": {"worst_of_limit": 0.2}, "b": {"worst_of_limit": 0.7}}), "arcs") == \
        "passed, worst 0.70 of the limit"
    assert check_summary(gate({"A capacitance": -0.03, "A rise_capacitance": 0.01}), "pin_caps") == \
        "passed, worst -3.00 %"
    assert check_summary(gate({"X": 0.001, "Y": -0.004}), "max_capacitance") == "passed, worst -4.00 ps"
    assert check_summary(gate({"p": 0.5, "q": -2.0}), "sense") == "passed, worst -2"


@pytest.mark.parametrize("errs", [[0.01, -0.05, 0.02], [0.02, -0.05, 0.01]])
def test_kit_comparison_medians(monkeypatch, errs):
    """cell_library.kit_comparison: median |error| and median signed error per table (cells report)."""
    from ilbend import cell_library
    at_kit = [-e for e in errs]
    monkeypatch.setattr(cell_library, "errors_against_kit", lambda m, p: {"A->X cell_rise": list(errs)})
    monkeypatch.setattr(cell_library, "errors_at_kit_points", lambda m, p: {"A->X cell_rise": list(at_kit)})
    kit = SimpleNamespace(kit_liberty=lambda name: Path("kit.lib"))
    kc = cell_library.kit_comparison(_model(), kit, SimpleNamespace(name="tt"), SPEC)
    assert kc["median_abs"]["A->X cell_rise"] == pytest.approx(0.02)
    assert kc["median_signed"]["A->X cell_rise"] == pytest.approx(0.01)
    assert kc["at_kit_points"]["median_abs"]["A->X cell_rise"] == pytest.approx(0.02)
    assert kc["at_kit_points"]["median_signed"]["A->X cell_rise"] == pytest.approx(-0.01)


@pytest.mark.parametrize("trs", [[1.2, 1.6, 1.4, 1.0], [1.0, 1.4, 1.6, 1.2]])
def test_measure_max_capacitance_worst_transition(monkeypatch, trs):
    """signoff.cell_checks.measure_max_capacitance: worst transition over arcs and edges (max_cap_gate)."""
    from ilbend.signoff import cell_checks as cc
    base = _model().arcs[0]
    arcs = [replace(base, when="B"), replace(base, related_pin="B", when="A")]
    model = CellModel("c", 1.0, [Pin("X", "output", max_capacitance_pf=0.1, max_transition_ns=1.5)], [], arcs)

    def run(pool, models, corner, spec, dut, cases, note, complete=True, groups=None):
        assert len(cases) == len(trs)
        return {c.key: {"transition_ns": tr, "v_end": 0, "t_end_ns": 0, "t_first_threshold_ns": 0}
                for c, tr in zip(cases, trs)}
    monkeypatch.setattr(cc, "_run_edges", run)
    m = cc.measure_max_capacitance(None, None, None, SPEC, None, None, model)
    assert m["X"]["worst_transition_ns"] == 1.6
    assert sorted(m["X"]["edges"].values()) == sorted(trs)


@pytest.mark.parametrize("swap_arcs", [False, True])
@pytest.mark.parametrize("swap_edges", [False, True])
def test_find_max_capacitance_worst_edge_of_worst_arc(monkeypatch, swap_arcs, swap_edges):
    """characterise.find_max_capacitance: the load where the worst edge of the worst arc reaches
    max_transition (Liberty max_capacitance)."""
    from ilbend import characterise as ch
    k = {"a1": (10.0, 20.0), "a2": (15.0, 5.0)}               # transition = k * load (ns, pF), rise, fall

    def submit(pool, models, corner, dut, arc, points, chunk=7, tag="", settle=None):
        kr, kf = k[arc][::-1] if swap_edges else k[arc]
        cs = [c for _, c in points]
        return lambda: ch.ArcResult(arc=arc, points=points, rise_transition=[kr * c for c in cs],
                                    fall_transition=[kf * c for c in cs])
    monkeypatch.setattr(ch, "submit_points", submit)
    arcs = ["a2", "a1"] if swap_arcs else ["a1", "a2"]
    mt = SPEC["limits"]["max_transition"]
    dut = SimpleNamespace(name="c")
    assert ch.find_max_capacitance(None, None, None, dut, arcs, SPEC) == pytest.approx(mt / 20.0, rel=1e-4)


@pytest.mark.parametrize("order", BOTH)
@pytest.mark.parametrize("worst, other, passes", [(1.0, 0.9, True), (1.03, 1.0, False)])
def test_max_capacitance_rule_worst_written_transition(tmp_path, order, worst, other, passes):
    """signoff.spec_check.check_max_capacitance_rule: the worst written transition at (max slew, max
    capacitance) against max_transition (sign-off of the written Liberty)."""
    from ilbend.errors import GateError
    from ilbend.liberty.writer import write_liberty
    from ilbend.signoff import sample
    from ilbend.signoff.spec_check import check_max_capacitance_rule
    mt = SPEC["limits"]["max_transition"]
    lib = copy.deepcopy(sample.cells_library("tt", SPEC))
    vals = (worst * mt, other * mt)
    for cell in lib.cells:
        for a in cell.arcs:
            a.rise_transition[-1][-1], a.fall_transition[-1][-1] = (vals[order[0]], vals[order[1]])
    path = write_liberty(lib, tmp_path / "cells.lib", SPEC)
    if passes:
        check_max_capacitance_rule(path, spec=SPEC)
    else:
        with pytest.raises(GateError, match="transition at"):
            check_max_capacitance_rule(path, spec=SPEC)


@pytest.mark.parametrize("rise_ns, fall_ns", [(0.5, 0.02), (0.02, 0.5)])
def test_playback_limit_is_the_larger_side(monkeypatch, tmp_path, rise_ns, fall_ns):
    """signoff.playback.playback: each edge's limit_ns is max(rel |reference|, abs) (report.json playback)."""
    import ilbend.flow
    from ilbend.signoff import playback as pb
    monkeypatch.setattr(pb, "macro_dut", lambda *a, **k: "played")
    monkeypatch.setattr(pb, "macro_header", lambda macro: SimpleNamespace(arcs=[("A", "X", "positive_unate")]))
    monkeypatch.setattr(pb, "sensitising_values", lambda hdr, rel, pin: {})
    monkeypatch.setattr(pb, "line_node_senses", lambda macro, rel, static: {})
    monkeypatch.setattr(pb, "path_stages_job", lambda models, corner, dut, arc, slew, load, senses: dut)
    monkeypatch.setattr(ilbend.flow, "models_for", lambda macro, corner: None)
    ref = {"out_rise": [rise_ns * 1e-9], "out_fall": [fall_ns * 1e-9], "rfar_rise": [0.1e-9], "rfar_fall": [0.1e-9]}
    got = {**ref, "out_rise": [(rise_ns + 0.0005) * 1e-9], "out_fall": [(fall_ns - 0.0005) * 1e-9]}
    from ilbend.signoff import stage_check            # the played-back pi on the independent deck: as played back
    monkeypatch.setattr(stage_check, "measure", lambda *a, **k: {"A->X": {
        e: {"out": {"edge": e, "arrival_ns": got[f"out_{e}"][0] * 1e9}, "rfar": {"edge": e, "arrival_ns": 0.1}}
        for e in ("rise", "fall")}})
    pool = SimpleNamespace(map=lambda jobs: [SimpleNamespace(values=ref if j == "ladder" else got) for j in jobs])
    spice = tmp_path / "pi.spice"
    spice.write_text(".subckt ilbend_line near far gnd\n.ends\n")
    macro = SimpleNamespace(data_port="A", outputs=["X"])
    res = pb.playback(pool, macro, None, SPEC, "ladder", spice)
    side = {0.5: REL * 0.5, 0.02: ABS_NS}           # the larger of rel |ref| and abs at each reference
    assert REL * 0.02 < ABS_NS < REL * 0.5
    assert res.limit_ns == pytest.approx({"rise": side[rise_ns], "fall": side[fall_ns]}, rel=1e-9)


@pytest.mark.parametrize("r_bend, c_bend", [(0.01, 0.003), (0.003, 0.01)])
def test_fit_residual_is_the_worse_fit(monkeypatch, r_bend, c_bend):
    """predict.measure_device: fit_residual is the worse of the R and C line fits (report.json resistor.figures)."""
    from ilbend import predict
    lengths = list(predict.FIT_LENGTHS_UM)
    r = [100.0 + 10.0 * x for x in lengths]
    c = [1e-15 + 1e-16 * x for x in lengths]
    r[2] *= 1 + r_bend
    c[2] *= 1 + c_bend
    monkeypatch.setattr(predict, "resistor_dc_job", lambda m, dev, ls, w, t: ("r", w))
    monkeypatch.setattr(predict, "resistor_cap_job", lambda m, dev, ls, w, t: ("c", w))

    def values(kind, w):
        v = (c if kind == "c" else r) if w is None else [100.0 + 20.0 / w * x for x in lengths]
        return SimpleNamespace(values={f"{kind}_{k}": x for k, x in enumerate(v)})
    pool = SimpleNamespace(map=lambda jobs: [values(*j) for j in jobs])
    res = SimpleNamespace(flavour="f", material="m", width_um=1.0)
    fig = predict.measure_device(pool, SimpleNamespace(shown="x"), res, 25.0)

    def resid(y):                               # least squares by numpy's polyfit, not predict._line_fit
        a, b = np.polyfit(lengths, y, 1)
        return float(np.max(np.abs(a * np.asarray(lengths) + b - np.asarray(y)) / np.abs(y)))
    r_res, c_res = resid(r), resid(c)
    assert max(r_res, c_res) > 2 * min(r_res, c_res)
    assert fig.fit_residual == pytest.approx(max(r_res, c_res), rel=1e-9)


@pytest.mark.parametrize("p", [0.5, 3.0])
def test_extrapolate_error_is_the_larger_estimate(p):
    """squares._extrapolate: the error estimate is the larger of its two (report.md error estimate);
    order 0.5 makes the order-p one larger, order 3 the order-2 one."""
    from ilbend.squares import _extrapolate
    d = 1e-3
    n = [1.0, 1.0 + d * 2 ** p, 1.0 + d * 2 ** p + d]
    best, error, order = _extrapolate(n)
    e_order2 = d * abs(4 - 2 ** p) / 3                 # |best - (n1 + (n1 - n0) / 3)|
    e_order_p = d * abs(1 / 3 - 1 / (2 ** p - 1))       # |best - (n2 + d / (2^p - 1))|
    assert order == pytest.approx(p)
    assert max(e_order2, e_order_p) > 2 * min(e_order2, e_order_p)
    assert error == pytest.approx(max(e_order2, e_order_p), rel=1e-6)


@pytest.mark.parametrize("rise_ff, fall_ff", [(2.0, 2.2), (2.2, 2.0)])
def test_compare_lib_cell_cap_range(rise_ff, fall_ff):
    """signoff.sta.compare_lib_cell: OpenSTA's (min-max) input capacitance range, either edge the larger
    (sign-off of the cells' Liberty through OpenSTA)."""
    from ilbend.signoff.sta import LibCellReport, compare_lib_cell
    cell = CellModel("c", 1.0, [Pin("A", "input", capacitance_pf=2.1e-3, rise_capacitance_pf=rise_ff * 1e-3,
                                    fall_capacitance_pf=fall_ff * 1e-3)], [], [])

    def report(lo, hi):
        return LibCellReport("c", 1.0, {}, {"A": {"direction": "input", "cap_ff": (lo, hi), "function": None,
                                                  "capacitance_ff": rise_ff}}, {})
    assert compare_lib_cell(report(2.0, 2.2), cell) == []
    assert compare_lib_cell(report(2.2, 2.0), cell) != []


@pytest.mark.parametrize("reverse", [False, True])
def test_point_limits_elementwise(reverse):
    """characterise.point_limits: max(rel |v|, abs) of each value (index placement)."""
    from ilbend.characterise import point_limits
    values = [0.5, 0.01, -0.1, 0.02, -0.5]
    want = [REL * 0.5, ABS_NS, REL * 0.1, ABS_NS, REL * 0.5]
    if reverse:
        values, want = values[::-1], want[::-1]
    assert point_limits(np.array(values), REL, ABS_NS) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("a_ff, b_ff", [((2.0, 2.2), (2.2, 2.0)), ((2.2, 2.0), (2.0, 2.2))])
def test_input_pin_rise_and_fall_capacitance(monkeypatch, a_ff, b_ff):
    """characterise.characterise: each input's rise and fall capacitance from its pin_cap run, the larger
    on either edge (Liberty input pins)."""
    from ilbend import characterise as ch
    runs = {"A": a_ff, "B": b_ff}
    header = SimpleNamespace(name="c", inputs=["A", "B"], outputs=[], related_power_pin="VPWR",
                             related_ground_pin="VGND", isolation_enable_pins=(), isolation_data_pins=(),
                             area_um2=1.0, pg_pins=[], cell_footprint=None, is_isolation_cell=False,
                             always_on=False)
    monkeypatch.setattr(ch, "timing_arcs", lambda h: [
        SimpleNamespace(related_pin=p, pin="X", timing_sense="positive_unate", static={}, when=None) for p in h.inputs])
    monkeypatch.setattr(ch, "pin_cap_job", lambda models, corner, dut, inp, out, static: inp)

    def submit(inp):
        v = {"c_rise_f": runs[inp][0] * 1e-15, "c_fall_f": runs[inp][1] * 1e-15}
        return SimpleNamespace(result=lambda: SimpleNamespace(values=v))
    pool = SimpleNamespace(submit=submit)
    corner = SimpleNamespace(name="tt", temperature_c=25, vdd_v=1.8)
    model, _ = ch.characterise(pool, SimpleNamespace(shown="x"), corner, SPEC, SimpleNamespace(name="c"), header)
    for name, (rise, fall) in runs.items():
        pin = model.pin(name)
        assert (pin.rise_capacitance_pf, pin.fall_capacitance_pf) == pytest.approx((rise * 1e-3, fall * 1e-3))


def test_step_limit_both_sides():
    """decks.step_limit: min(T / 1000, 5 ps), both sides of the min (every transient deck)."""
    from ilbend.decks import step_limit
    assert step_limit(1e-9) == pytest.approx(1e-12, rel=1e-12)
    assert step_limit(1e-8) == pytest.approx(5e-12, rel=1e-12)


@pytest.mark.parametrize("near, far", [(35, 70), (70, 35)])
def test_extract_width_is_the_narrower_terminal(monkeypatch, tmp_path, near, far):
    """layout.extract.extract: without a w from Magic, the resistor's width is its narrower terminal
    (report.json layout extracted_resistor_w_um)."""
    from ilbend.layout import extract as ex
    model = "sky130_fd_pr__res_high_po_1p41"           # the name's own width (1.41) is not the answer

    def run_magic(script, cwd, kit, log):
        top = "m"
        (cwd / f"{top}_lvs.spice").write_text(f".subckt {top} rnear rfar\n.ends\n")
        (cwd / f"{top}_pex.spice").write_text(f".subckt {top} rnear rfar\nXR1 rnear rfar VSUBS {model} l=10\n"
                                              f"C0 rnear VSUBS 1f\n.ends\n")
        (cwd / f"{top}_pex_hier.spice").write_text(f".subckt {top} rnear rfar\nC0 rnear VSUBS 1f\n.ends\n")
        (cwd / f"{top}.ext").write_text(f'device rsubckt {model} 0 0 1 1 l=1000 "VSUBS" '
                                        f'"rnear" {near} 0 "rfar" {far} 0\n')
        return "ILBEND_PEXH_NETLIST\n"
    monkeypatch.setattr(ex, "run_magic", run_magic)
    (tmp_path / "mag").mkdir()
    kit = SimpleNamespace(root=tmp_path / "kit")
    got = ex.extract({"top": "m", "mag_dir": tmp_path / "mag"}, tmp_path / "out", kit)
    assert got.resistor_l_um == 10.0
    assert got.resistor_w_um == 0.35


@pytest.mark.parametrize("caps", [(100.0, 300.0), (300.0, 100.0)])
def test_compose_rc_caps_on_the_largest_rnode(caps):
    """layout.cell_extract.compose_rc: an internal net's capacitors go on its rnode of the largest
    capacitance (the extracted cell netlists of the decks)."""
    from ilbend.layout.cell_extract import compose_rc
    ports = ["A", "VGND"]
    c_text = (".subckt c A VGND\nX0 n# A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
              "C0 n# VGND 1f\n.ends\n")
    rc_text = (".subckt c A VGND\nX0 n.t0 A.t0 VGND.t0 VGND.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
               "R0 n.t0 n.n1 100\nR1 n.n1 n.n2 100\n.ends\n")
    res_ext = (f'rnode "n.t0" 0 {caps[0]} 0 0 0\nrnode "n.n1" 0 50 10 0 0\nrnode "n.n2" 0 {caps[1]} 20 0 0\n'
               'device msubckt sky130_fd_pr__nfet_01v8 5 5 "VGND.t1" "A.t0" 1 "n.t0" 1 "VGND.t0" 1\n')
    text = compose_rc("c", ports, c_text, rc_text, res_ext, {}, 0.005, stress=False)
    largest = "n.t0" if caps[0] > caps[1] else "n.n2"
    assert [ln for ln in text.splitlines() if ln.startswith("C")] == [f"C0 VGND {largest} 1f"]


@pytest.mark.parametrize("transpose", [False, True])
def test_lookup_below_the_first_points(transpose):
    """tables.lookup: below the first index point on both axes, extrapolated from the first interval
    (every interpolated table value)."""
    from ilbend.tables import lookup
    i1, i2 = [0.1, 0.4, 0.8], [0.001, 0.004, 0.01]
    t = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 11.0, 20.0]]
    x, y = 0.05, 0.0005                   # fx = fy = -1/6 on the first interval
    want = (49 * 1.0 - 7 * 3.0 - 7 * 2.0 + 1 * 5.0) / 36    # 49/36 t00 - 7/36 t10 - 7/36 t01 + 1/36 t11
    if transpose:
        i1, i2, t, x, y = i2, i1, [list(r) for r in zip(*t)], y, x
    assert lookup(i1, i2, t, x, y) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("medians", [{"cell_rise": 0.03, "cell_fall": 0.11}, {"cell_fall": 0.11, "cell_rise": 0.03}])
def test_report_worst_table_median(medians):
    """pipeline.report_markdown: a cell's "worst table median" is its largest table median (report.md)."""
    from ilbend.line import LineModelErrors
    from ilbend.pipeline import report_markdown
    line_models = {k: 1.0 for k in LineModelErrors.__dataclass_fields__}
    line_models.update(device="sky130_fd_pr__res_high_po_0p35", cload_f=2.0, ladder10_t50_s=1.01,
                       ladder10_f3db_hz=0.99)
    rec = {"macro": "m", "corner": {"name": "tt", "temperature_c": 25, "vdd_v": 1.8}, "model_library": "x",
           "resistor": {"prediction": {"r_ohm": 1.0, "c_f": 1e-15, "f3db_hz": 1e9, "uturn_squares": 2.0,
                                       "uturn_squares_source": "s"},
                        "line": {"r_kit_ohm": 1.0, "length_um": 1.0, "f3db_ladder_hz": 1e9, "segments": 20,
                                 "f3db_kit_instance_hz": 1e9, "step_delay_ladder_s": 1e-12},
                        "gates": {"limits": {"resistance": 0.01, "bandwidth": 0.01, "step_delay": 0.01},
                                  "length_source": "s", "resistance": 0.0, "bandwidth": 0.0,
                                  "kit_instance_bandwidth_error": 0.0, "step_delay": 0.0},
                        "cload_f": 1e-15, "predicted_step_delay_s": 1e-12,
                        "figures": {"sheet_ohm_sq": 1.0, "width_bias_um": 0.0, "head_ohm": 1.0,
                                    "cap_f_per_um": 1e-16, "cap_heads_f": 1e-15},
                        "line_models": line_models},
           "macro_held_out_worst_ns": {}, "cell_netlist": "extracted",
           "cells": {"sky130_fd_sc_hd__buf_1": {"kit_median_error": medians}},
           "settings": {"defaults_used": [], "corner": "tt", "model_library": "x", "cell_netlist": "extracted",
                        "supplies": {"power": "VPWR", "ground": "VGND"}, "head": "h", "layout": "l"},
           "macro_written": True, "files": {}, "left_out": []}
    text = report_markdown(rec)
    assert "- sky130_fd_sc_hd__buf_1: worst table median 11.0 %" in text
