"""The macro's input pin capacitances hold its own top-level wiring and are checked against a second
method on its own flat extraction (ilbend.pipeline.macro_pin_caps, cell_checks.step_pin_cap_gate).

On the session's spine run: every entry (capacitance, rise_capacitance, fall_capacitance) of A and
SLEEP within tolerances.pin_capacitance of each edge's charge through 20 kohm on the run's flat
extraction (extract/<macro>_pex.spice), which equals a separate run's figures (ngspice on that
extraction, a ramp's charge: SLEEP 4.8457 fF, A 1.7151 fF) within 1 %.

Deliberate test bugs, each in a copy of the run's macro model, never in the product:

* the issue's fault: the written pin capacitances without the top-level wiring of their nets (the
  run's `top_wiring_cap_ff`): SLEEP misses (-9.5 % in the issue), A (0.07 fF of 1.7 fF) does not;
* one entry of one pin moved just past (or just inside) 5 % of its reference, on each side, each entry
  type: exactly that entry fails;
* an input not measured, an entry missing, a flat extraction without the macro's subckt: errors.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from ilbend import pipeline
from ilbend.decks import Dut
from ilbend.describe import load_macro
from ilbend.errors import GateError, RunError
from ilbend.jobs import JobPool
from ilbend.signoff.cell_checks import step_pin_cap_gate
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from ilbend.tables import Library

SPINE = Path(__file__).parent / "cases" / "macros" / "spine.yaml"
SEPARATE_RUN_FF = {"SLEEP": 4.8457, "A": 1.7151}   # charge / 1.8 V on the flat extraction, a separate run
ENTRIES = ("capacitance", "rise_capacitance", "fall_capacitance")


@pytest.fixture(scope="module")
def spine(spine_run):
    report, out = spine_run
    macro = load_macro(SPINE)
    model = Library.from_json(out / "models" / f"{macro.name}.json").cells[0]
    return report, out, macro, load_spec(), model


def _reference(m: dict, entry: str) -> float:
    return {"capacitance": (m["step_rise"] + m["step_fall"]) / 2, "rise_capacitance": m["step_rise"],
            "fall_capacitance": m["step_fall"]}[entry]


def test_spine_pin_caps_hold_the_wiring(spine):
    report, out, macro, spec, model = spine
    pc = report["macro_pin_caps"]
    assert pc["passed"] and pc["against"] == f"the flat extraction {macro.name}_pex.spice"
    assert set(pc["errors"]) == {f"{p} {e}" for p in ("A", "SLEEP") for e in ENTRIES}
    assert all(abs(v) <= 0.05 for v in pc["errors"].values())
    for pin, want_ff in SEPARATE_RUN_FF.items():
        m = pc["measured"][pin]
        assert _reference(m, "capacitance") * 1e3 == pytest.approx(want_ff, rel=0.01), pin
        for e in ENTRIES:        # the written values are within 5 % of the flat-extraction figures
            assert getattr(model.pin(pin), f"{e}_pf") == pytest.approx(
                want_ff * 1e-3, rel=0.05), (pin, e)
    # the transistor-level macro holds each input's top-level wiring
    dut = (out / "models" / f"{macro.name}_dut.spice").read_text()
    for pin in ("A", "SLEEP"):
        c = round(report["layout"]["top_wiring_cap_ff"][pin], 4)
        assert f"Cwire_{pin} {pin} {macro.ground} {c * 1e-15:.9g}" in dut


def _pf(pin, entry):
    return {"capacitance": "capacitance_pf", "rise_capacitance": "rise_capacitance_pf",
            "fall_capacitance": "fall_capacitance_pf"}[entry]


def test_without_the_top_level_wiring_sleep_misses(spine):
    """The issue's fault, in a copy of the model: each input's written values less its net's top-level
    wiring (as the macro's netlist had them before): SLEEP fails on every entry, A on none."""
    report, _, macro, spec, model = spine
    bad = copy.deepcopy(model)
    for pin in ("A", "SLEEP"):
        wire_pf = report["layout"]["top_wiring_cap_ff"][pin] * 1e-3
        p = bad.pin(pin)
        for e in ENTRIES:
            setattr(p, _pf(pin, e), getattr(p, _pf(pin, e)) - wire_pf)
    with pytest.raises(GateError) as err:
        step_pin_cap_gate(bad, report["macro_pin_caps"]["measured"], spec)
    text = str(err.value)
    assert all(f"SLEEP {e}:" in text for e in ENTRIES) and "A capacitance" not in text


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("pin, entry", [("SLEEP", "capacitance"), ("A", "rise_capacitance"),
                                        ("SLEEP", "fall_capacitance")])
def test_one_entry_past_its_limit(spine, pin, entry, side, past):
    report, _, macro, spec, model = spine
    measured = report["macro_pin_caps"]["measured"]
    bad = copy.deepcopy(model)
    setattr(bad.pin(pin), _pf(pin, entry), _reference(measured[pin], entry) * (1 + side * 0.05 * (1.001 if past else 0.999)))
    if past:
        with pytest.raises(GateError) as err:
            step_pin_cap_gate(bad, measured, spec)
        assert str(err.value).count(" outside ") == 1 and f"{pin} {entry}:" in str(err.value)
    else:
        step_pin_cap_gate(bad, measured, spec)


def test_an_input_not_measured_fails(spine):
    report, _, macro, spec, model = spine
    measured = dict(report["macro_pin_caps"]["measured"])
    del measured["A"]
    with pytest.raises(GateError, match="A was not measured"):
        step_pin_cap_gate(model, measured, spec)


def test_an_entry_missing_fails(spine):
    report, _, macro, spec, model = spine
    bad = copy.deepcopy(model)
    bad.pin("SLEEP").rise_capacitance_pf = None
    with pytest.raises(GateError, match="SLEEP has no rise_capacitance"):
        step_pin_cap_gate(bad, report["macro_pin_caps"]["measured"], spec)


@pytest.mark.parametrize("text", ["", "* no subckt here\n", ".subckt other A B\n.ends\n"])
def test_flat_extraction_without_the_macro_fails(spine, tmp_path, cache_dir, text):
    report, out, macro, spec, model = spine
    pex = tmp_path / "bad_pex.spice"
    pex.write_text(text)
    dut = Dut(macro.name, "", ())
    with JobPool(pipeline.ngspice_cache(cache_dir), tmp_path / "run", workers=1) as pool:
        with pytest.raises(RunError, match="has no .subckt"):
            pipeline.macro_pin_caps(pool, macro, spec_corner(macro.corner, spec), spec, model, dut, pex)


def test_missing_flat_extraction_fails(spine, tmp_path, cache_dir):
    report, out, macro, spec, model = spine
    with JobPool(pipeline.ngspice_cache(cache_dir), tmp_path / "run", workers=1) as pool:
        with pytest.raises(OSError):
            pipeline.macro_pin_caps(pool, macro, spec_corner(macro.corner, spec), spec, model, Dut(macro.name, "", ()),
                                    tmp_path / "gone_pex.spice")
