"""The full flow, cells included, on two res_xhigh_po members of the family: `ilbend run
tests/cases/macros/family/xhigh_po_0p69.yaml`, where every item passes and is written, and
`ilbend run .../xhigh_po_2p85.yaml`, a line heavier than its load whose reduced model (the pi) misses its
playback: the run leaves the pi SPEF and its SPICE subckt out, the ladder SPEF stands, and it exits 3.

Its cells are the spine's, so the session's cache holds them when the spine has run; what is new is the
macro at transistor level with a 32 kohm line, whose far-end transition (0.7 ns) is five times the
spine's. Every gate of the run must pass (a failed gate raises); the tests check what it reports
against the spec's limits and the pieces that the spine's tests check by planted faults.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from conftest import kit_changed_since
from ilbend.describe import load_macro
from ilbend.errors import GateError
from ilbend.flow import resistor_gates
from ilbend.line import LineMeasurements
from ilbend.predict import DeviceFigures
from ilbend.spec import load_spec
from planted import planted_module

MEMBER = Path(__file__).parent / "cases" / "macros" / "family" / "xhigh_po_0p69.yaml"


@pytest.fixture(scope="session")
def xhigh_run(tmp_path_factory, cache_dir, kit_stamp):
    from ilbend.pipeline import run
    out = tmp_path_factory.mktemp("xhigh") / "out"
    return run(MEMBER, out, cache=cache_dir), out


def test_every_output_written(xhigh_run):
    report, out = xhigh_run
    for key in ("macro_liberty", "cells_liberty", "spef_ladder", "spef_pi", "spice_pi", "sdf_flat", "sdf_hier",
                "macro_verilog", "top_verilog", "sdc"):
        assert Path(report["files"][key]).is_file(), key
    assert json.loads((out / "report.json").read_text())["macro"] == load_macro(MEMBER).name


def test_member_pin_caps_against_its_flat_extraction(xhigh_run):
    """A family member's written input pin capacitances (each with its net's top-level wiring) against
    each edge's charge on its own flat extraction: every entry of A and SLEEP within the spec's 5 %."""
    report, _ = xhigh_run
    pc = report["macro_pin_caps"]
    name = load_macro(MEMBER).name
    assert pc["passed"] and pc["against"] == f"the flat extraction {name}_pex.spice"
    assert set(pc["errors"]) == {f"{p} {e}" for p in ("A", "SLEEP")
                                 for e in ("capacitance", "rise_capacitance", "fall_capacitance")}
    assert all(abs(v) <= 0.05 for v in pc["errors"].values())


def test_resistor_gates_and_faults(xhigh_run):
    report, _ = xhigh_run
    rr = report["resistor"]
    assert rr["line"]["r_kit_ohm"] > 25e3 and rr["prediction"]["uturn_squares"] > 0
    assert abs(rr["gates"]["resistance"]) <= 0.02
    assert "faults" not in rr                               # the run plants no fault: the tests do
    macro = load_macro(MEMBER)
    fig, line = DeviceFigures(**rr["figures"]), LineMeasurements(**rr["line"])
    for fault, gate in (("corner_full_square", "predicted R"), ("lumped_resistor", "predicted f3dB")):
        bad = planted_module(fault).predict(fig, macro.resistor)
        with pytest.raises(GateError, match=gate):
            resistor_gates(fig, bad, line, macro, rr["predicted_step_delay_s"], load_spec(), "extraction")
    assert abs(report["layout"]["body_squares"]["relative_difference"]) <= 1e-3


def test_signoff_within_10_percent(xhigh_run):
    report, _ = xhigh_run
    s = report["signoff"]
    tol = load_spec()["tolerances"]["transistor_path_worst"]["relative"]
    assert {arc: set(runs) for arc, runs in s["paths"].items()} == {
        "A->X": {"flat", "hier_ladder", "hier_pi", "flat_sdf", "hier_sdf"}, "SLEEP->X": {"flat", "flat_sdf"}}
    for arc, runs in s["paths"].items():
        for run, v in runs.items():
            assert abs(v["rise_error"]) <= tol and abs(v["fall_error"]) <= tol, (arc, run)
    assert set(s["sdf_read_back"]) == {"flat_sdf", "hier_sdf"}
    assert s["yosys_macro_liberty"] == "mapped" and s["yosys_cells_liberty"] == "mapped"


def test_far_end_transition_inside_max_transition(xhigh_run):
    """The receiver's input, driven through the line, stays inside the cells' characterised slews."""
    report, _ = xhigh_run
    limit = load_spec()["limits"]["max_transition"]
    a = report["path_stages_ns"]["A->X"]
    assert 0.3 < a["rfar_rise"][1] < limit and 0.3 < a["rfar_fall"][1] < limit


def test_held_out_and_playback(xhigh_run):
    report, _ = xhigh_run
    rel, abs_ns = (load_spec()["tolerances"]["transistor_point_worst"][k] for k in ("relative", "absolute_ns"))
    # the run's held-out gate raises on any point outside max(5 %, 2 ps); here: every table was held out
    assert set(report["macro_held_out_worst_ns"]) == {f"{arc} {t}" for arc in ("A->X", "SLEEP->X") for t in
                                                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    pb = report["playback"]
    assert pb["within"] and report["left_out"] == [] and report["macro_written"]
    for e in ("rise", "fall"):
        assert abs(pb["error_ns"][e]) <= max(rel * pb["reference_ns"][e], abs_ns)


def test_kit_unchanged(xhigh_run, kit_stamp):
    assert kit_changed_since(kit_stamp) == []


HEAVY = MEMBER.parent / "xhigh_po_2p85.yaml"


@pytest.fixture(scope="session")
def heavy_run(tmp_path_factory, cache_dir):
    """(exit status, report, out) of `python -m ilbend run xhigh_po_2p85.yaml`."""
    from ilbend.__main__ import main
    out = tmp_path_factory.mktemp("heavy") / "out"
    rc = main(["run", str(HEAVY), "--out", str(out), "--cache", str(cache_dir)])
    return rc, json.loads((out / "report.json").read_text()), out


def test_a_reduced_model_that_misses_is_left_out(heavy_run):
    """The pi misses its playback: the run writes everything else (the ladder SPEF, both Liberty files,
    the SDF, Verilog and SDC), leaves the pi SPEF and subckt out, does not time the pi in OpenSTA, names
    the miss (its row on NOT_YET_MET.md) and exits 3."""
    from conftest import assert_left_out_listed
    rc, report, out = heavy_run
    name = load_macro(HEAVY).name
    assert rc == 3
    assert not report["playback"]["within"] and report["macro_written"]
    assert {m["row"] for m in report["left_out"]} == {f"playback:{name}"}
    assert "spef_pi" not in report["files"] and "spice_pi" not in report["files"]
    assert not list(out.rglob("*_pi.spef")) and not list(out.rglob("*_pi.spice"))
    for key in ("macro_liberty", "cells_liberty", "spef_ladder", "sdf_flat", "sdf_hier", "macro_verilog", "sdc"):
        assert (out / report["files"][key]).is_file(), key
    assert "hier_pi" not in report["signoff"]["paths"]["A->X"] and "hier_ladder" in report["signoff"]["paths"]["A->X"]
    assert_left_out_listed(report, {Path(f).name for f in report["files"].values()}, (f"playback:{name}", f"stage:{name}"))
