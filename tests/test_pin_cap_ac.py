"""The AC pin-capacitance method on a kit cell whose small-signal input capacitance is negative at some
bias (ilbend.signoff.cell_checks.measure_pin_caps), and a measurement that a cell does not allow
leaving that cell out of the library by name instead of stopping the run.

xor2_1 (the kit's plain netlist): with A low, B drives X through two inverting stages, and B's own
gate sits on a transistor whose drain is X; where the cell's gain is large (B near 0.78 V) the output
moves against B and the small-signal C of B goes negative over a few millivolts. The charge the AC
sweep integrates to is the pin's capacitance nonetheless: it must agree with the charge of each edge
through the resistor (the check's other method) and with the issue's ngspice figures of the edge
charge (B 3.55 / 3.60 fF rise / fall, A 4.09 / 4.07 fF, a 0.1 ns ramp, tt, 25 C).
"""
from __future__ import annotations

import json

import pytest

from ilbend import gates
from ilbend.cells import read_header
from ilbend.decks import Models, kit_cell_dut
from ilbend.errors import MeasureError
from ilbend.jobs import JobPool
from ilbend.kit import open_kit
from ilbend.pipeline import ngspice_cache
from ilbend.signoff import cell_checks as cc
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from planted import planted_module

XOR = "sky130_fd_sc_hd__xor2_1"
EDGE_CHARGE_FF = {"A": (4.09, 4.07), "B": (3.55, 3.60)}   # the issue's ngspice edge charges / VDD (rise, fall)
RESOLVED = 0.005      # the AC charge against the mean of the two edges' charges, on a resolved sweep: a
                      # bound of this test on the method's resolution (the unrefined sweep is 1.9 % off
                      # on B), not a spec limit; the gate's own limit is tolerances.pin_capacitance


@pytest.fixture(scope="module")
def xor(cache_dir, tmp_path_factory):
    spec = load_spec()
    kit = open_kit(spec["kit"])
    corner = spec_corner("tt", spec)
    models = Models(kit, "legacy", corner.name)
    with JobPool(ngspice_cache(cache_dir), tmp_path_factory.mktemp("xor-ac")) as pool:
        yield pool, models, corner, spec, kit_cell_dut(kit, XOR), read_header(kit, XOR)


@pytest.fixture(scope="module")
def xor_caps(xor):
    return cc.measure_pin_caps(*xor)


def test_b_small_signal_c_is_negative_somewhere(xor):
    """The case is present: B's C(V) (A low) dips below zero near the switching bias, A's does not."""
    pool, models, corner, spec, dut, header = xor
    curves = cc._ac_curves(pool, models, corner, dut, cc._pin_setups(header), spec["limits"]["min_load"])
    low_b = min(curves["B"], key=lambda b: curves["B"][b][0])
    assert curves["B"][low_b][0] < 0 and 0.7 < low_b < 0.9, (low_b, curves["B"][low_b])
    assert min(c for c, _ in curves["A"].values()) > 0


@pytest.mark.parametrize("pin", ["A", "B"])
def test_ac_charge_agrees_with_the_edges(xor_caps, pin):
    m = xor_caps[pin]
    edges = (m["step_rise"] + m["step_fall"]) / 2
    assert abs(m["ac"] / edges - 1) <= RESOLVED, m
    issue = sum(EDGE_CHARGE_FF[pin]) / 2 * 1e-3
    assert abs(m["ac"] / issue - 1) <= gates.tolerance("pin_capacitance"), (m["ac"], issue)
    for edge, want in zip(("rise", "fall"), EDGE_CHARGE_FF[pin]):
        assert abs(m[f"step_{edge}"] / (want * 1e-3) - 1) <= gates.tolerance("pin_capacitance"), (edge, m)


def test_unrefined_sweep_is_off(xor):
    """Deliberate test bug (tests/cases/faults/ac_sweep_unrefined.patch): no refinement round. B's charge
    then misses the two edges' by more than the resolved sweep's bound: the refinement is what makes the
    method agree."""
    planted = planted_module("ac_sweep_unrefined")
    m = planted.measure_pin_caps(*xor)["B"]
    assert abs(m["ac"] / ((m["step_rise"] + m["step_fall"]) / 2) - 1) > RESOLVED, m


def test_unresolved_sweep_is_a_measure_error(xor, monkeypatch):
    """A sweep that cannot resolve the output's swing within its rounds (one sub-interval a round here)
    is a MeasureError, which fails the cell's check, never a figure."""
    monkeypatch.setattr(cc, "AC_REFINE_MAX", 2)
    with pytest.raises(MeasureError, match="does not resolve"):
        cc.measure_pin_caps(*xor)


def test_a_cell_that_cannot_be_measured_is_left_out_by_name(cells_run, cache_dir, tmp_path, monkeypatch):
    """Deliberate test bug: measure_pin_caps of one cell raises a MeasureError (a copy of the function,
    wrapped by this test), as xor2_1's "not positive at every bias" did. `ilbend cells` on two of the
    session's cells (their runs cached) writes the other cell, leaves this one out with its
    check:<netlist>:<cell>:pin_caps miss and its message, and exits 3."""
    from ilbend.__main__ import main
    cells = ["sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4"]
    real = cc.measure_pin_caps

    def planted(pool, models, corner, spec, dut, header, model=None):
        if dut.name == cells[0]:
            raise MeasureError(f"{dut.name}: deliberate test bug: the pin never crosses VDD/2")
        return real(pool, models, corner, spec, dut, header, model)
    monkeypatch.setattr(cc, "measure_pin_caps", planted)
    out = tmp_path / "out"
    argv = ["cells", "--out", str(out), "--cache", str(cache_dir)]
    for c in cells:
        argv += ["--cell", c]
    assert main(argv) == 3
    report = json.loads((out / "report.json").read_text())
    rows = {m["row"] for m in report["left_out"]}
    assert rows == {f"check:extracted:{cells[0]}:pin_caps"}, rows
    lib = next((out / "liberty").glob("*.lib")).read_text()
    assert f'cell ("{cells[1]}")' in lib and f'cell ("{cells[0]}")' not in lib
    assert any("deliberate test bug" in m["measured"] for m in report["left_out"])


# ---------------------------------------------------------------------- the README states the code's
def _check_sweep_sentence(text: str) -> None:
    """The README's sentence on the AC sweep gives the first biases (AC_POINTS) and the refinement
    threshold (AC_OUTPUT_STEP, % of VDD) the code applies (AssertionError when not, or when missing)."""
    import re
    m = re.search(r"the sweep of (\d+) first biases refined wherever the pin's own output moves by more than "
                  r"([0-9.]+) % of VDD between two biases", " ".join(text.split()))
    assert m, "README: the AC sweep's sentence is missing or reworded"
    assert int(m.group(1)) == cc.AC_POINTS, m.group(0)
    assert float(m.group(2)) == pytest.approx(100 * cc.AC_OUTPUT_STEP, abs=1e-9), m.group(0)


def test_readme_states_the_sweeps_threshold_and_first_biases():
    from conftest import REPO
    _check_sweep_sentence((REPO / "README.md").read_text())


@pytest.mark.parametrize("text", [
    "the sweep of 91 first biases refined wherever the pin's own output moves by more than 1 % of VDD between two biases",
    "the sweep of 181 first biases refined wherever the pin's own output moves by more than 5 % of VDD between two biases",
    "the sweep refined wherever the pin's own output moves by more than 5 % of VDD", ""])
def test_readme_sweep_sentence_wrong_or_missing_fails(text):
    """The sentence the README once had (1 %), another count of first biases, no count, no sentence: each fails."""
    with pytest.raises(AssertionError):
        _check_sweep_sentence(text)
