"""Extraction of the spine macro (drawn once per session by tests/cases/lvs/spine_run.py)."""
from __future__ import annotations

import pytest
from cases.lvs import spine_run

from ilbend.layout.extract import read_spice
from ilbend.schematic import resistor_l_um


@pytest.fixture(scope="module")
def run():
    return spine_run.spine()


def test_resistor_as_magic_reports_it(run):
    ex = run.extraction
    assert ex.resistor_device == "sky130_fd_pr__res_high_po_0p69"
    assert ex.resistor_l_um == pytest.approx(15.78, abs=1e-6)
    assert ex.resistor_w_um == pytest.approx(0.69, abs=1e-6)
    assert ex.resistor_l_um == pytest.approx(resistor_l_um(run.macro.resistor), abs=0.005)


def test_net_caps_nonzero_at_both_resistor_ends(run):
    ex = run.extraction
    assert set(ex.nets) == {"rnear", "rfar"}
    for role in ("rnear", "rfar"):
        assert 0.1 < ex.net_caps_ff[role] < 50, (role, ex.net_caps_ff)
        assert ex.top_caps_ff[role] > 0
    # the far end carries the longer route (and the load's gate poly)
    assert ex.net_caps_ff["rfar"] > ex.net_caps_ff["rnear"]
    for port in ("A", "SLEEP", "X", "VPWR", "VGND"):
        assert port in ex.net_caps_ff


def test_netlists_written_outside_the_kit(run):
    ex = run.extraction
    lvs, pex = read_spice(ex.lvs_netlist), read_spice(ex.pex_netlist)
    assert sorted(lvs[run.macro.name]["ports"]) == sorted(["A", "SLEEP", "X", "VPWR", "VGND"])
    assert not any(line.startswith("C") for line in lvs[run.macro.name]["lines"])
    assert any(line.startswith("C") for line in pex[run.macro.name]["lines"])
    assert all(p.parent == ex.outdir for p in ex.outdir.glob("*.ext"))
    assert len(list(ex.outdir.glob("*.ext"))) >= 5        # top, resistor, load, the kit's cells
    assert spine_run.kit_writes() == []


def test_devrc_extraction(run):
    ex = spine_run.devrc(False)
    assert ex.resistor_l_um == pytest.approx(15.78, abs=1e-6)
    assert ex.nets == {"rnear": "rnear", "rfar": "rfar"}
    assert ex.net_caps_ff["rfar"] > ex.net_caps_ff["rnear"] > 0
