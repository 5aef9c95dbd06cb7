"""LVS gate on the spine macro: the product's schematic is clean; each deliberate test bug in the
schematic (tests/cases/faults/schematic_*.patch, applied to a copy of ilbend/schematic.py) fails the
real comparison with the real extraction, for its own reason; the resistor's l passes inside netgen's
1 % and fails just past it, on either side."""
from __future__ import annotations

import re

import pytest
from cases.lvs import spine_run
from planted import planted_module

from ilbend.errors import GateError
from ilbend.layout.lvs import compare, lvs_macro, run_lvs
from ilbend.schematic import resistor_l_um, write_schematic

RES = "sky130_fd_pr__res_high_po_0p69"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def run():
    return spine_run.spine()


def test_spine_is_lvs_clean(run):
    res = lvs_macro(run.macro, run.extraction, run.base / "lvs")
    assert res.ok and res.reasons == ()
    lay, sch = res.devices
    assert lay == sch
    assert lay[RES] == 1 and lay[NFET] == 1
    assert res.nets[0] == res.nets[1]


def test_the_product_schematic_passes_compare(run):
    """compare() on the schematic that write_schematic writes: the path the planted copies take."""
    sch = write_schematic(run.macro, run.base / "lvs_product" / "schematic.spice")
    res = compare(sch, run.extraction, run.base / "lvs_product" / "netgen", kit=run.macro.kit)
    assert res.ok and res.reasons == ()


def planted_lvs(run, fault: str, check: bool = False):
    """The spine's schematic written by ilbend/schematic.py patched with tests/cases/faults/<fault>.patch,
    compared with the real extraction."""
    module = planted_module(fault)
    out = run.base / "lvs_planted" / fault
    sch = module.write_schematic(run.macro, out / "schematic.spice")
    return compare(sch, run.extraction, out / "netgen", kit=run.macro.kit, check=check)


def test_planted_l_plus_5pct_fails_on_the_resistor_l(run):
    res = planted_lvs(run, "schematic_l_plus_5pct")
    assert not res.ok
    lay, sch = res.devices
    assert lay == sch and res.nets[0] == res.nets[1], res.reasons
    assert res.reasons and all(r.startswith("property error") for r in res.reasons), res.reasons
    want = (f"l={resistor_l_um(run.macro.resistor) * 1.05:g} in schematic "
            f"vs l={run.extraction.resistor_l_um:g} in layout ({RES})")
    assert any(want in r for r in res.reasons), res.reasons
    with pytest.raises(GateError, match="property error"):
        planted_lvs(run, "schematic_l_plus_5pct", check=True)


def test_planted_no_load_fails_on_the_device_count(run):
    res = planted_lvs(run, "schematic_no_load")
    assert not res.ok
    lay, sch = res.devices
    assert (lay[NFET], sch.get(NFET, 0)) == (1, 0) and lay[RES] == sch[RES] == 1
    assert any(f"device counts differ: {NFET} 1 in layout vs 0 in schematic" in r for r in res.reasons), res.reasons
    assert any(r.startswith("unmatched devices: layout") and f"M1/{NFET}" in r for r in res.reasons), res.reasons
    with pytest.raises(GateError, match="device counts differ"):
        planted_lvs(run, "schematic_no_load", check=True)


def test_planted_open_fails_on_the_nets(run):
    res = planted_lvs(run, "schematic_open")
    assert not res.ok
    lay, sch = res.devices
    assert lay == sch, res.reasons
    assert res.nets[1] == res.nets[0] + 1, res.nets
    assert any("net counts differ" in r for r in res.reasons), res.reasons
    assert any(r.startswith("unmatched nets") and "rfar_open" in r for r in res.reasons), res.reasons
    with pytest.raises(GateError, match="net counts differ"):
        planted_lvs(run, "schematic_open", check=True)


def with_resistor_l(text: str, factor: float) -> str:
    """Deliberate test bug: the schematic's resistor l (XR1's l=) times `factor`, the layout's kept."""
    new, n = re.subn(r"^(XR1 .* l=)(\S+)$", lambda m: m.group(1) + f"{float(m.group(2)) * factor:.6f}",
                     text, flags=re.M)
    assert n == 1, "no XR1 line with l= in the schematic"
    return new


@pytest.mark.parametrize("factor, ok", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)],
                         ids=["+0.9%", "+1.1%", "-0.9%", "-1.1%"])
def test_l_inside_tolerance_passes_and_just_outside_fails(run, factor, ok):
    """netgen's sky130A setup allows 1 % on a resistor's l: 0.9 % off passes, 1.1 % off fails, either side."""
    out = run.base / "lvs_tol" / f"{factor:g}"
    sch = write_schematic(run.macro, out / "schematic.spice")
    sch.write_text(with_resistor_l(sch.read_text(), factor))
    res = compare(sch, run.extraction, out / "netgen", kit=run.macro.kit, check=False)
    assert res.ok == ok, res.reasons
    if not ok:
        assert all(r.startswith("property error") for r in res.reasons), res.reasons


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
