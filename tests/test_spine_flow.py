"""The spine macro end to end (one run of the main job, fresh ngspice): prediction, line, tables,
sign-off, each gate with its planted faults and its cases just past the limit."""
from __future__ import annotations

import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

import cell_faults as faults
from conftest import kit_changed_since
from ilbend import gates
from ilbend.decks import Dut, Models, arc_points_job, pin_cap_job
from ilbend.characterise import ArcSpec, _decode
from ilbend.describe import load_macro
from ilbend.errors import GateError
from ilbend.flow import held_out_verdict, resistor_gates
from ilbend.jobs import JobPool
from ilbend.line import LineMeasurements
from ilbend.predict import DeviceFigures, lumped_f3db_hz, predict
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec, spec_label
from ilbend.tables import Library, TABLE_NAMES, arc_value
from planted import planted_module

SPINE = Path(__file__).parent / "cases" / "macros" / "spine.yaml"


@pytest.fixture(scope="module")
def macro():
    return load_macro(SPINE)


@pytest.fixture(scope="module")
def spec():
    return load_spec()


@pytest.fixture(scope="module")
def parts(spine_run):
    report, out = spine_run
    fig = DeviceFigures(**report["resistor"]["figures"])
    line = LineMeasurements(**report["resistor"]["line"])
    lib = Library.from_json(out / "models" / "ilbend_spine.json")
    cells = Library.from_json(out / "models" / "cells.json")
    held = json.loads((out / "models" / "held_out.json").read_text())
    return report, out, fig, line, lib.cells[0], cells, held


# ---------------------------------------------------------------------------------------- outputs
def test_outputs_written_whole(spine_run):
    report, out = spine_run
    for key, path in report["files"].items():
        assert Path(path).is_file() and Path(path).stat().st_size > 0, key
    assert (out / "report.md").is_file() and (out / "report.json").is_file()
    assert not list(out.parent.glob(".out.ilbend-*")), "a work or aside folder was left behind"
    lib = Path(report["files"]["macro_liberty"]).read_text()
    assert "sky130.lib.spice section tt" in lib          # which model library produced the numbers


def test_settings_in_report_and_headers(spine_run):
    """The settings the run used are written into the report and every output's header."""
    report, out = spine_run
    want = ("corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, "
            "layout drawn, extracted and checked")
    assert report["settings"]["corner"] == "tt" and report["settings"]["defaults_used"] == {}
    assert json.loads((out / "report.json").read_text())["settings"] == report["settings"]
    for key in ("macro_liberty", "cells_liberty", "spef_ladder", "spef_pi", "sdf_flat", "sdf_hier"):
        assert want in Path(report["files"][key]).read_text(), key
    assert want in (out / "report.md").read_text()
    assert report["spec"] == spec_label() and not report["spec"].startswith("/")
    assert f"Timing spec: {report['spec']}" in (out / "report.md").read_text()
    run = json.loads((out / "run.json").read_text())      # (the session's cache may hold every run already)
    assert set(run) == {"ngspice_runs_started", "workers", "cache", "seconds"} and run["seconds"] > 0


def test_report_json_is_sorted_and_stable(spine_run):
    report, out = spine_run
    text = (out / "report.json").read_text()
    assert text == json.dumps(json.loads(text), indent=1, sort_keys=True) + "\n"
    assert "seconds" not in text and "ngspice_runs" not in text       # those differ run to run: run.json


def test_kit_unchanged(spine_run, kit_stamp):
    assert kit_changed_since(kit_stamp) == []


def test_extraction_length_used(spine_run):
    report, _ = spine_run
    assert report["layout"]["extracted_resistor_l_um"] == pytest.approx(15.78, abs=0.005)
    assert report["resistor"]["gates"]["length_source"] == "extraction"
    assert report["resistor"]["line"]["length_um"] == pytest.approx(15.78, abs=0.005)


# ------------------------------------------------------------------------------------- prediction
def test_resistance_gate_and_planted_faults(parts, macro, spec):
    """The unpatched prediction passes the R gate; each R fault's patch (tests/cases/faults/) fails it."""
    report, out, fig, line, *_ = parts
    pred = predict(fig, macro.resistor)
    tol = gates.tolerance("resistance_prediction", spec)
    gates.check_relative("R", pred.r_ohm, line.r_kit_ohm, tol)
    for fault in ("corner_full_square", "heads_dropped"):
        bad = planted_module(fault).predict(fig, macro.resistor)
        assert abs(bad.r_ohm / pred.r_ohm - 1) > gates.tolerance("planted_fault_margin", spec) * tol, fault
        with pytest.raises(GateError):
            gates.check_relative("R", bad.r_ohm, line.r_kit_ohm, tol)


@pytest.mark.parametrize("factor, fails", [(1.0201, True), (0.9799, True), (1.0199, False), (0.9801, False)])
def test_resistance_gate_just_past_limit(parts, factor, fails):
    line = parts[3]
    if fails:
        with pytest.raises(GateError):
            gates.check_relative("R", line.r_kit_ohm * factor, line.r_kit_ohm, gates.tolerance("resistance_prediction"))
    else:
        gates.check_relative("R", line.r_kit_ohm * factor, line.r_kit_ohm, gates.tolerance("resistance_prediction"))


def one_kit_instance_as_the_line(line: LineMeasurements) -> LineMeasurements:
    """Deliberate test bug: a lumped single kit instance measured in place of the distributed line
    (the line's ladder f3dB replaced by one kit instance's, in a copy)."""
    return replace(line, f3db_ladder_hz=line.f3db_kit_instance_hz)


def test_bandwidth_gate_and_lumped_fault(parts, macro, spec):
    report, out, fig, line, *_ = parts
    pred = predict(fig, macro.resistor)
    step = report["resistor"]["predicted_step_delay_s"]
    resistor_gates(fig, pred, line, macro, step, spec, "extraction")
    with pytest.raises(GateError, match="f3dB"):
        resistor_gates(fig, pred, one_kit_instance_as_the_line(line), macro, step, spec, "extraction")
    # tests/cases/faults/lumped_resistor.patch: the pi's 2/(2 pi R C) predicted instead of the line's 2.43
    lumped = planted_module("lumped_resistor").predict(fig, macro.resistor)
    assert lumped.f3db_hz == pytest.approx(lumped_f3db_hz(pred.r_ohm, pred.c_f), rel=1e-12)
    with pytest.raises(GateError, match="predicted f3dB"):
        resistor_gates(fig, lumped, line, macro, step, spec, "extraction")


def test_single_instance_is_low_on_bandwidth(parts, spec):
    """Chapter 25 Resistors, Worked example 25.2: a single kit instance is 20 % and 13 % low on bandwidth;
    ours is measured."""
    line = parts[3]
    err = line.f3db_kit_instance_hz / line.f3db_ladder_hz - 1
    assert -0.25 < err < -0.10
    assert line.f3db_lumped_pi_hz == pytest.approx(line.f3db_kit_instance_hz, rel=0.01)


@pytest.mark.parametrize("factor, fails", [(1.0501, True), (0.9499, True), (1.0499, False), (0.9501, False)])
def test_relative_point_gate_just_past_limit(spec, factor, fails):
    tol = gates.point_tolerance(spec)[0]
    if fails:
        with pytest.raises(GateError):
            gates.check_relative("f3dB", 1e9 * factor, 1e9, tol)
    else:
        gates.check_relative("f3dB", 1e9 * factor, 1e9, tol)


# -------------------------------------------------------------------------------- tables vs points
def test_macro_held_out_points(parts, spec):
    report, out, fig, line, model, cells, held = parts
    worst, misses = held_out_verdict(model, held["macro"], spec)
    assert set(worst) >= {f"A->X {t}" for t in TABLE_NAMES}
    assert misses == [] and report["left_out"] == [] and report["macro_written"]


@pytest.mark.parametrize("arc_key", ["A->X", "SLEEP->X"])
def test_macro_rise_fall_swapped_fails(parts, spec, arc_key):
    """Rise and fall swapped on one arc of the macro (cell_faults.swap_rise_fall): the held-out gate
    names that arc, and only it, at a point past its limit (its figure in point limits above 1)."""
    model, held = parts[4], parts[6]
    assert arc_key in {a.key for a in model.arcs}
    misses = held_out_verdict(faults.swap_rise_fall(model, arc_key), held["macro"], spec)[1]
    assert misses and {m.row.split(":")[2] for m in misses} == {arc_key}, [m.line() for m in misses]
    for m in misses:
        assert m.item == model.name and m.what.startswith(f"{arc_key} "), m.line()
        assert float(re.search(r"; ([0-9.]+) of the limit\)", m.measured).group(1)) > 1, m.line()


def _cell_rise_times_1000(model):
    """Deliberate test bug: every arc's cell_rise written 1000 times its value (ps read as ns)."""
    return replace(model, arcs=[replace(a, cell_rise=[[v * 1000 for v in row] for row in a.cell_rise])
                                for a in model.arcs])


def test_macro_unit_off_by_1000_fails(parts, spec):
    """cell_rise off by 1000 on every arc: the held-out gate names each arc's cell_rise, past its limit."""
    model, held = parts[4], parts[6]
    misses = held_out_verdict(_cell_rise_times_1000(model), held["macro"], spec)[1]
    assert {m.row for m in misses} == {f"held-out:{model.name}:{a.key}:cell_rise" for a in model.arcs}
    for m in misses:
        assert float(re.search(r"; ([0-9.]+) of the limit\)", m.measured).group(1)) > 1, m.line()


@pytest.mark.parametrize("delta_ns, fails", [(0.0021, True), (-0.0021, True), (0.0019, False), (-0.0019, False)])
def test_point_gate_absolute_just_past_limit(spec, delta_ns, fails):
    ref = 0.020                             # 5 % of 20 ps is 1 ps, so the 2 ps floor applies
    if fails:
        with pytest.raises(GateError):
            gates.check_point("d", ref + delta_ns, ref, spec)
    else:
        gates.check_point("d", ref + delta_ns, ref, spec)


@pytest.mark.parametrize("factor, fails", [(1.0505, True), (0.9495, True), (1.0495, False), (0.9505, False)])
def test_point_gate_relative_just_past_limit(spec, factor, fails):
    ref = 0.400
    if fails:
        with pytest.raises(GateError):
            gates.check_point("d", ref * factor, ref, spec)
    else:
        gates.check_point("d", ref * factor, ref, spec)


def _direct(cache_dir, macro, spec, dut, arc_spec, points):
    corner = spec_corner(macro.corner, spec)
    models = Models(macro.kit, macro.model_library, corner.name)
    with JobPool(cache_dir, workers=4) as pool:
        job = arc_points_job(models, corner, dut, arc_spec, points, tag=":test")
        return _decode(pool.run(job).values, arc_spec, points, corner.vdd_v, job.name)


def _macro_dut(out, macro):
    text = (out / "models" / f"{macro.name}_dut.spice").read_text()
    return Dut(macro.name, text, tuple(macro.inputs) + tuple(macro.outputs) + (macro.power, macro.ground))


def double_output_nfet_length(text: str, cell: str, out_pin: str) -> str:
    """The netlist with L doubled on `cell`'s output pull-down: the nfet whose drain or source is the
    output and whose gate is internal (not a port). A node of an extracted R network (X.t1, X.n2) counts as
    its net."""
    import re
    m = re.search(rf"^\.subckt {re.escape(cell)} (.*?)$(.*?)^\.ends", text, flags=re.M | re.S)
    ports = set(m.group(1).split())
    net = lambda node: re.sub(r"\.[tn]\d+$", "", node)
    for line in m.group(2).splitlines():
        tok = line.split()
        if len(tok) > 5 and tok[0][0] in "XxMm" and "nfet" in tok[5] and out_pin in (net(tok[1]), net(tok[3])) \
                and net(tok[2]) not in ports:
            lm = re.search(r"\bl=([0-9.e+-]+)(u?)\b", line)
            doubled = line.replace(lm.group(0), f"l={2 * float(lm.group(1)):.6g}{lm.group(2)}")
            return text.replace(line, doubled, 1)
    raise AssertionError(f"no output pull-down nfet found in {cell}")


def test_transistor_length_doubled_fails(parts, macro, spec, cache_dir):
    """Planted: one transistor of the driver (its output pull-down nfet) with L doubled. A direct run of
    that netlist at the SDC point is outside the point tolerance of our tables; the true netlist is inside."""
    report, out, fig, line, model, cells, held = parts
    dut = _macro_dut(out, macro)
    a = model.arc("A", "X")
    spec_arc = ArcSpec("A", "X", a.timing_sense, {"SLEEP": 0})
    pt = [(spec["sdc"]["input_transition"], spec["sdc"]["output_load"])]
    good = _direct(cache_dir, macro, spec, dut, spec_arc, pt)
    for name in ("cell_rise", "cell_fall"):
        gates.check_point(name, arc_value(a, name, *pt[0]), getattr(good, name)[0], spec)
    faulty_text = double_output_nfet_length(dut.text, macro.driver.cell, "X")
    assert faulty_text != dut.text
    bad = _direct(cache_dir, macro, spec, Dut(dut.name, faulty_text, dut.ports), spec_arc, pt)
    with pytest.raises(GateError):
        for name in ("cell_rise", "cell_fall"):
            gates.check_point(name, arc_value(a, name, *pt[0]), getattr(bad, name)[0], spec)


def test_pin_capacitance_against_independent_run(parts, macro, spec, cache_dir):
    """Input capacitance of the macro's pins against a run at another slew and load (10 %: catches 2x)."""
    report, out, fig, line, model, *_ = parts
    dut = _macro_dut(out, macro)
    corner = spec_corner(macro.corner, spec)
    models = Models(macro.kit, macro.model_library, corner.name)
    with JobPool(cache_dir, workers=2) as pool:
        for pin, static in (("A", {"SLEEP": 0}), ("SLEEP", {"A": 1})):
            v = pool.run(pin_cap_job(models, corner, dut, pin, "X", static, slew_ns=0.3, load_pf=0.02)).values
            ref = (v["c_rise_f"] + v["c_fall_f"]) / 2 * 1e12
            gates.check_relative(f"{pin} capacitance", model.pin(pin).capacitance_pf, ref, 0.10)
            with pytest.raises(GateError):
                gates.check_relative(f"{pin} capacitance x2", 2 * model.pin(pin).capacitance_pf, ref, 0.10)


def test_max_capacitance_against_direct_run(parts, macro, spec, cache_dir):
    """At (max_transition, max_capacitance) a direct run's worst transition is max_transition (2 %)."""
    report, out, fig, line, model, *_ = parts
    dut = _macro_dut(out, macro)
    cmax = model.pin("X").max_capacitance_pf
    mt = spec["limits"]["max_transition"]
    worst = 0.0
    for a in model.arcs:
        r = _direct(cache_dir, macro, spec, dut, ArcSpec(a.related_pin, a.pin, a.timing_sense,
                                                         {"A": {"SLEEP": 0}, "SLEEP": {"A": 1}}[a.related_pin]),
                    [(mt, cmax)])
        worst = max(worst, r.rise_transition[0], r.fall_transition[0])
    gates.check_relative("transition at max_capacitance", worst, mt, 0.02)
    with pytest.raises(GateError):
        gates.check_relative("transition at 2 x max_capacitance", worst, mt / 2, 0.02)


# ---------------------------------------------------------------------------------------- sign-off
def test_signoff_paths_within_10_percent(spine_run):
    report, _ = spine_run
    s = report["signoff"]
    assert {arc: set(runs) for arc, runs in s["paths"].items()} == {
        "A->X": {"flat", "hier_ladder", "hier_pi", "flat_sdf", "hier_sdf"}, "SLEEP->X": {"flat", "flat_sdf"}}
    for arc, runs in s["paths"].items():
        for run, v in runs.items():
            assert abs(v["rise_error"]) <= 0.10 and abs(v["fall_error"]) <= 0.10, (arc, run)
    assert s["yosys_macro_liberty"] == "mapped" and s["yosys_cells_liberty"] == "mapped"


def test_playback_of_the_written_pi(spine_run, macro, spec, cache_dir, tmp_path):
    """The run plays back the pi it wrote (spice/ilbend_spine_pi.spice: the SPEF pi less the gate load,
    which stays a device) within max(5 %, 2 ps), rise and fall; the pi with its capacitances doubled
    (the SPEF's C1 and C2, the gate load's share of C2 included) fails, against the run's own DUT."""
    import re
    from ilbend.layout.cell_extract import extracted_cell_dut
    from ilbend.signoff.playback import playback
    report, out = spine_run
    pb = report["playback"]
    assert pb["within"] and pb["spice_file"] == "ilbend_spine_pi.spice"
    for e in ("rise", "fall"):
        assert abs(pb["error_ns"][e]) <= pb["limit_ns"][e]
        assert pb["reference_ns"][e] == pytest.approx(report["path_stages_ns"]["A->X"][f"out_{e}"][0], rel=1e-9)
    text = Path(report["files"]["spice_pi"]).read_text()
    assert text.count("\nR") == 1 and ".subckt ilbend_line near far gnd" in text
    spef = Path(report["files"]["spef_pi"]).read_text().split("*CAP")[1].split("*RES")[0].split()
    c1_spef, c2_spef = float(spef[2]) * 1e-12, float(spef[5]) * 1e-12
    c1, c2 = (float(v) for v in re.findall(r"^C\d+ \S+ gnd (\S+)$", text, flags=re.M))
    gate = c2_spef - c2
    assert c1 == pytest.approx(c1_spef, rel=1e-6) and 4e-15 < gate < 8e-15       # the nfet W=1 L=1, ~6.3 fF
    doubled = text.replace(f"{c1:.9e}", f"{2 * c1:.9e}").replace(f"{c2:.9e}", f"{2 * c2_spef - gate:.9e}")
    assert doubled != text
    (tmp_path / "pi_c2.spice").write_text(doubled)
    dut = Dut("ilbend_spine", (out / "models" / "ilbend_spine_dut.spice").read_text(),
              ("A", "SLEEP", "X", "VPWR", "VGND"))
    texts = {c: extracted_cell_dut(macro.kit, c, tmp_path / "cells").text
             for c in (macro.driver.cell, macro.receiver.cell)}
    corner = spec_corner(macro.corner, spec)
    with JobPool(cache_dir, tmp_path / "run", workers=2) as pool:
        with pytest.raises(GateError, match="playback"):
            playback(pool, macro, corner, spec, dut, tmp_path / "pi_c2.spice", None, texts)


def test_line_models_in_the_report_and_no_fault(spine_run):
    report, out = spine_run
    rr = report["resistor"]
    e = rr["line_models"]["errors"]
    assert rr["gates"]["line_models"] == e
    assert 1.32 - 0.005 <= e["elmore_delay_ratio"] <= 1.443 + 0.005
    assert rr["line_models"]["ladder20_t50_s"] == pytest.approx(rr["line"]["step_delay_ladder_s"], rel=1e-9)
    assert "faults" not in rr                           # the run plants no fault: the tests do
    body = report["layout"]["body_squares"]
    assert abs(body["relative_difference"]) <= 1e-3
    assert report["layout"]["magic_squares"] < body["squares"]        # Magic is low on this snake (0.9 %)
    md = (out / "report.md").read_text()
    assert "Playback of the reduced net" in md and "Elmore T_D / t50" in md and "solved whole" in md


def _sta(report, out, tmp_path, **over):
    from ilbend.signoff.sta import run_sta
    f = report["files"]
    kw = dict(liberty=[f["cells_liberty"]], verilog=[f["macro_verilog"]], top="ilbend_spine", sdc=f["sdc"],
              spef=f["spef_ladder"], nets=["rfar"], workdir=tmp_path)
    kw.update(over)
    return run_sta(**kw)


def spef_resistances_times_1000(text: str) -> str:
    """Deliberate test bug: every resistance of a copy of a SPEF's *RES section written 1000 times its
    value (ohm read as kohm)."""
    head, res = text.split("*RES", 1)
    lines = []
    for line in res.splitlines():
        parts_ = line.split()
        if len(parts_) == 4 and parts_[0].isdigit():
            parts_[3] = f"{float(parts_[3]) * 1000:.9g}"
            line = " ".join(parts_)
        lines.append(line)
    return head + "*RES" + "\n".join(lines) + "\n"


def test_spef_resistance_off_by_1000_fails(spine_run, tmp_path):
    from ilbend.signoff.sta import gate_sta
    report, out = spine_run
    bad = tmp_path / "bad.spef"
    bad.write_text(spef_resistances_times_1000(Path(report["files"]["spef_ladder"]).read_text()))
    ref = report["signoff"]["reference_ns"]["A->X"]
    r = _sta(report, out, tmp_path / "sta", spef=bad)
    with pytest.raises(GateError):
        gate_sta(r, ref["rise"], ref["fall"])


def _sense_flipped_on_a(model):
    """Deliberate test bug: the macro's arcs from A written with the other timing_sense."""
    for a in model.arcs:
        if a.related_pin == "A":
            model = faults.flip_sense(model, a.key)
    return model


def _rise_fall_swapped(model):
    """Deliberate test bug: rise and fall swapped on every arc of the macro."""
    return replace(model, arcs=[faults.swapped_arc(a) for a in model.arcs])


@pytest.mark.parametrize("fault", [_rise_fall_swapped, _sense_flipped_on_a],
                         ids=["rise_fall_swapped", "wrong_timing_sense"])
def test_planted_macro_liberty_fault_fails_sta(spine_run, parts, tmp_path, fault, spec):
    """Deliberate test bugs in the macro Liberty: rise and fall swapped on every arc at once, timed from
    the input of each arc whose path rise and fall differ by more than the path tolerance either way
    (at least one must; an arc whose edges differ by less is left to the held-out gate, which
    test_macro_rise_fall_swapped_fails shows catching each arc's swap on its own); or the arcs from A
    written with the other timing_sense. OpenSTA reads the file without a warning (run_sta raises on
    one); the flat path gate fails it by value: a path delay past the tolerance, or the end edge that
    the good arc's sense does not give."""
    from ilbend.liberty.writer import write_liberty
    from ilbend.signoff.sta import gate_sta, run_sta
    report, out = spine_run
    tol = spec["tolerances"]["transistor_path_worst"]["relative"]
    lib = Library.from_json(out / "models" / "ilbend_spine.json")
    planted = fault(lib.cells[0])
    path = write_liberty(replace(lib, cells=[planted]), tmp_path / "planted.lib")
    f = report["files"]
    arcs = []
    for a in lib.cells[0].arcs:
        st = report["path_stages_ns"][f"{a.related_pin}->{a.pin}"]
        out_rise, out_fall = st["out_rise"][0], st["out_fall"][0]
        # OpenSTA's rise/fall are the input's edges: a negative_unate arc's input rise gives the output fall
        rise, fall = (out_rise, out_fall) if a.timing_sense == "positive_unate" else (out_fall, out_rise)
        if fault is _sense_flipped_on_a and a.related_pin != "A":
            continue
        if fault is _rise_fall_swapped and min(abs(rise / fall - 1), abs(fall / rise - 1)) <= tol:
            continue            # rise and fall do not differ by more than the tolerance either way
        arcs.append((a, rise, fall))
    assert arcs
    for a, rise, fall in arcs:
        good = run_sta(liberty=[f["macro_liberty"]], verilog=[f["top_verilog"]], top="ilbend_spine_top",
                       sdc=f["sdc"], workdir=tmp_path / f"good_{a.related_pin}", from_port=a.related_pin)
        gate_sta(good, rise, fall, tol, unate=a.timing_sense)
        r = run_sta(liberty=[path], verilog=[f["top_verilog"]], top="ilbend_spine_top", sdc=f["sdc"],
                    workdir=tmp_path / f"sta_{a.related_pin}", from_port=a.related_pin)
        with pytest.raises(GateError) as err:
            gate_sta(r, rise, fall, tol, unate=a.timing_sense)
        text = str(err.value)
        if fault is _rise_fall_swapped:
            figures = re.findall(r"(rise|fall): STA \S+ ns vs reference \S+ ns, ([-+][0-9.]+) %", text)
            assert figures and all(abs(float(x)) > 100 * tol for _, x in figures), text
        else:
            assert f"a {a.timing_sense} path gives" in text, text


def test_written_sdc_and_liberty_match_spec(spine_run, spec):
    from ilbend.signoff.spec_check import check_liberty, check_sdc
    report, _ = spine_run
    f = report["files"]
    check_sdc(f["sdc"], ["A", "SLEEP"], ["X"], spec)
    for key in ("macro_liberty", "cells_liberty"):
        check_liberty(f[key], "tt", spec)


# ------------------------------------------------------------------ a macro that misses is left out
def _macro_with_doubled_cell_rise(real):
    """Deliberate test bug: the macro's cell_rise tables written twice their fitted values, in a copy of
    the characterisation's result (the test below runs this wrapper in place of characterise_macro).
    Nothing else changes."""
    def characterise_macro(*args, **kw):
        model, held, dut = real(*args, **kw)
        return replace(model, arcs=[replace(a, cell_rise=[[2 * v for v in row] for row in a.cell_rise])
                                    for a in model.arcs]), held, dut
    return characterise_macro


def _ladder_spef_resistance_quadrupled(real):
    """Deliberate test bug: every resistor of the ladder SPEF written four times its value, in a copy of
    the writers' output (the test below runs this wrapper in place of write_models), so OpenSTA's path
    through the cells and the ladder comes out late against the transistor-level path; the stage times,
    the SDF files, the macro's tables and the pi are untouched. Nothing else changes."""
    def write_models(*args, **kw):
        files = real(*args, **kw)
        if "spef_ladder" in files:
            p = Path(files["spef_ladder"])
            head, sep, rest = p.read_text().partition("*RES\n")
            body, end_sep, tail = rest.partition("*END")
            body = re.sub(r"^(\d+ \S+ \S+ )(\S+)$", lambda m: f"{m.group(1)}{4 * float(m.group(2)):.6f}", body,
                          flags=re.M)
            p.write_text(head + sep + body + end_sep + tail)
        return files
    return write_models


@pytest.mark.parametrize("bug, gates_missed", [
    (("characterise_macro", _macro_with_doubled_cell_rise), {"held-out points", "the Liberty's tables at the SDC point"}),
    (("write_models", _ladder_spef_resistance_quadrupled), {"timed path"})],
    ids=["held_out_misses", "timed_path_misses"])
def test_a_macro_that_misses_is_left_out_whole(spine_run, cache_dir, tmp_path, monkeypatch, capsys, bug,
                                               gates_missed):
    """With a deliberate test bug in a copy of the macro's tables (its held-out points, and its tables at
    the SDC point against the independent deck, miss) or of the ladder SPEF (a timed path misses),
    `ilbend run` on the spine writes the cells' Liberty and the report, no file of the macro (Liberty,
    SPEF, SDF, Verilog, SDC, its fitted tables), names each miss with its row on stderr, and exits 3. The
    ngspice runs are the session's spine run's (one cache)."""
    import ilbend.pipeline as pl
    from ilbend.__main__ import main
    name, patch = bug
    monkeypatch.setattr(pl, name, patch(getattr(pl, name)))
    out = tmp_path / "out"
    rc = main(["run", str(SPINE), "--out", str(out), "--cache", str(cache_dir)])
    err = capsys.readouterr().err
    assert rc == 3, err
    report = json.loads((out / "report.json").read_text())
    assert not report["macro_written"] and set(report["files"]) == {"cells_liberty"}
    assert {m["gate"] for m in report["left_out"]} == gates_missed
    assert {m["item"] for m in report["left_out"]} == {"ilbend_spine"}
    models = sorted(str(p.relative_to(out)) for d in ("liberty", "spef", "sdf", "verilog", "sdc", "spice")
                    for p in (out / d).rglob("*") if p.is_file())
    assert models == ["liberty/ilbend_cells_tt.lib"], models
    assert not (out / "models" / "ilbend_spine.json").exists()
    for m in report["left_out"]:
        assert f"NOT_YET_MET.md {m['row']})" in err
