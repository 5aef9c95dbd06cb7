"""LVS gate on the spine macro: clean, and each planted fault fails by netgen's result."""
from __future__ import annotations

import pytest
from cases.lvs import spine_run

from ilbend.errors import GateError
from ilbend.layout.lvs import lvs_macro, run_lvs


@pytest.fixture(scope="module")
def run():
    return spine_run.spine()


def test_spine_is_lvs_clean(run):
    res = lvs_macro(run.macro, run.extraction, run.base / "lvs")
    assert res.ok and res.reasons == ()
    lay, sch = res.devices
    assert lay == sch
    assert lay["sky130_fd_pr__res_high_po_0p69"] == 1 and lay["sky130_fd_pr__nfet_01v8"] == 1
    assert res.nets[0] == res.nets[1]


@pytest.mark.parametrize("fault, words", [
    ("l_plus_5pct", "property error"),
    ("no_load", "device counts differ"),
    ("open", "net counts differ"),
])
def test_planted_fault_fails_lvs(run, fault, words):
    res = lvs_macro(run.macro, run.extraction, run.base / "lvs", fault=fault, check=False)
    assert not res.ok
    assert any(words in r for r in res.reasons), res.reasons
    with pytest.raises(GateError, match=words):
        lvs_macro(run.macro, run.extraction, run.base / "lvs", fault=fault)


def test_l_inside_tolerance_passes_and_outside_fails(run):
    """netgen's setup allows 1 % on a resistor's l: 0.5 % passes, 2 % fails."""
    l = run.extraction.resistor_l_um
    assert lvs_macro(run.macro, run.extraction, run.base / "lvs_tol", resistor_l_um=l * 1.005).ok
    with pytest.raises(GateError, match="property error"):
        lvs_macro(run.macro, run.extraction, run.base / "lvs_tol", resistor_l_um=l * 1.02)


def test_devrc_clean_and_layout_cut():
    cases = spine_run
    ok = run_lvs(cases.devrc(False).lvs_netlist, cases.DEVRC_SPICE, "devrc", cases.workdir() / "lvs_devrc")
    assert ok.ok
    cut = run_lvs(cases.devrc(True).lvs_netlist, cases.DEVRC_SPICE, "devrc", cases.workdir() / "lvs_devrc_cut",
                  check=False)
    assert not cut.ok and any("net counts differ" in r for r in cut.reasons), cut.reasons


def test_wrong_top_cell_is_a_mismatch(run):
    res = run_lvs(run.extraction.lvs_netlist, spine_run.DEVRC_SPICE, run.macro.name, run.base / "lvs_wrong",
                  schematic_cell="devrc", check=False)
    assert not res.ok


def test_nothing_written_into_the_kit(run):
    assert spine_run.kit_writes() == []
