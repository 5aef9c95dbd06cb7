"""Playback (issue 6, item 6): the SPEF pi written as a SPICE subckt and simulated in place of the
resistor; A -> X at the spec's SDC point within max(5 %, 2 ps) of the transistor-level macro on the spine.
A pi with C doubled, and one whose R in ohm is written as its value in kohm (a unit off by 1000), must fail
by value."""
from __future__ import annotations

import re
from dataclasses import replace

import pytest

from ilbend.decks import ladder_subckt, macro_dut, resistor_cap_job, resistor_dc_job
from ilbend.describe import load_macro
from ilbend.errors import GateError
from ilbend.flow import models_for
from ilbend.jobs import JobPool
from ilbend.layout.cell_extract import extracted_cell_dut
from ilbend.line import LADDER_SEGMENTS
from ilbend.parasitics.spice_writer import subckt_text, write_subckt
from ilbend.signoff.playback import PlaybackResult, gate_load_f, playback, playback_gate, spef_pi
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from ilbend.tables import RcNet

from conftest import SPINE, not_yet_met

SPINE_L_UM = 15.78       # Magic's extracted l of the spine's resistor (README: measured here)
# the spine's top-level wiring on the resistor's two nets (F), from our extraction: the node
# capacitances of docs/samples/ilbend_spine_ladder.spef less the line's C/32 and the gate load
SPINE_WIRE_F = {"rnear": 0.6219e-15, "rfar": 1.8075e-15}


# ------------------------------------------------------------------------------------------ writer
def test_subckt_units_and_nodes(tmp_path):
    net = RcNet("rfar", ("u_drv", "X"), ("u_rcv", "A"), [7.11411876], [0.00170112819, 0.01074255])
    text = write_subckt(net, tmp_path / "pi.spice").read_text()
    assert ".subckt ilbend_line near far gnd" in text and text.rstrip().endswith(".ends ilbend_line")
    vals = dict(re.findall(r"^([RC]\d+) \S+ \S+ (\S+)$", text, flags=re.M))
    assert float(vals["R0"]) == pytest.approx(7114.11876, rel=1e-9)          # kohm -> ohm
    assert float(vals["C0"]) == pytest.approx(1.70112819e-15, rel=1e-9)      # pF -> F
    assert float(vals["C1"]) == pytest.approx(1.074255e-14, rel=1e-9)
    assert not re.search(r"\d[a-zA-Z]+\s*$", text.replace(".ends ilbend_line", ""), flags=re.M)   # no unit suffix
    ladder = subckt_text(RcNet("n", ("a", "b"), ("c", "d"), [1.0, 2.0], [0.1, 0.2, 0.3]))
    assert "R0 near n1 " in ladder and "R1 n1 far " in ladder and "C1 n1 gnd " in ladder
    with pytest.raises(ValueError, match="node capacitances"):
        subckt_text(RcNet("n", ("a", "b"), ("c", "d"), [1.0], [0.1]))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ref_ns, delta_ns, fails", [
    (0.5, 0.025 + 1e-4, True), (0.5, -(0.025 + 1e-4), True), (0.5, 0.025 - 1e-4, False), (0.5, -(0.025 - 1e-4), False),
    (0.02, 0.002 + 1e-5, True), (0.02, -(0.002 + 1e-5), True), (0.02, 0.002 - 1e-5, False)])
def test_playback_gate_just_past_limit(edge, ref_ns, delta_ns, fails):
    """max(5 %, 2 ps) on each output edge, on both sides, relative and absolute."""
    ref = {"rise": ref_ns, "fall": ref_ns}
    got = dict(ref, **{edge: ref_ns + delta_ns})
    res = PlaybackResult("A->X", ref, got, {e: got[e] - ref[e] for e in ref}, {}, ref, got, "")
    if fails:
        with pytest.raises(GateError, match=f"A->X {edge}") as info:
            playback_gate(res, load_spec())
        assert info.value.result is res
    else:
        playback_gate(res, load_spec())


# ----------------------------------------------------------------------------------------- ngspice
@pytest.fixture(scope="module")
def spine(cache_dir, tmp_path_factory):
    """(pool, macro, corner, spec, ladder DUT, pi RcNet, cell texts): the spine with Magic-extracted cells
    (its cell_netlist), R and C of the kit device at the extracted length, the MOS gate load measured."""
    macro = load_macro(SPINE)
    assert macro.cell_netlist == "extracted"
    spec = load_spec()
    corner = spec_corner(macro.corner, spec)
    models = models_for(macro, corner)
    work = tmp_path_factory.mktemp("playback")
    texts = {c: extracted_cell_dut(macro.kit, c, work / "cells").text for c in (macro.driver.cell, macro.receiver.cell)}
    with JobPool(cache_dir, work / "run", workers=2) as pool:
        t = corner.temperature_c
        r, c = (x.values for x in pool.map([resistor_dc_job(models, macro.resistor.flavour, [SPINE_L_UM], None, t),
                                            resistor_cap_job(models, macro.resistor.flavour, [SPINE_L_UM], None, t)]))
        r_ohm, c_f = r["r_0"], c["c_0"]
        ladder = macro_dut(macro, ladder_subckt("ilbend_line", r_ohm, c_f, LADDER_SEGMENTS), "ladder", SPINE_WIRE_F,
                           texts)
        pi = spef_pi(macro, r_ohm, c_f, gate_load_f(pool, models, corner, macro), SPINE_WIRE_F)
        yield pool, macro, corner, spec, ladder, pi, texts, work, models


def xhigh_case(spine):
    """The spine with its resistor in res_xhigh_po_0p69 (same drawing, l = 15.78 um): R = 46 kohm."""
    pool, macro, corner, spec, _, _, texts, work, models = spine
    from ilbend.describe import Resistor
    res = macro.resistor
    x = replace(macro, resistor=Resistor("res_xhigh_po", res.width_um, res.legs_um, res.uturns, res.gap_um, res.head))
    t = corner.temperature_c
    r, c = (v.values for v in pool.map([resistor_dc_job(models, x.resistor.flavour, [SPINE_L_UM], None, t),
                                        resistor_cap_job(models, x.resistor.flavour, [SPINE_L_UM], None, t)]))
    ladder = macro_dut(x, ladder_subckt("ilbend_line", r["r_0"], c["c_0"], LADDER_SEGMENTS), "ladder", SPINE_WIRE_F,
                       texts)
    return x, ladder, spef_pi(x, r["r_0"], c["c_0"], gate_load_f(pool, models, corner, x), SPINE_WIRE_F)


def written(pi, path):
    """The pi as the writer stage writes it (the file the playback reads)."""
    return write_subckt(pi, path, header="the SPEF pi")


def test_spine_playback_passes(spine):
    pool, macro, corner, spec, ladder, pi, texts, work, _ = spine
    res = playback(pool, macro, corner, spec, ladder, written(pi, work / "pi.spice"), SPINE_WIRE_F, texts)
    assert (work / "pi.spice").read_text().count("\nR") == 1
    for e in ("rise", "fall"):
        assert 0.2 < res.reference_ns[e] < 2.0
        assert res.margin[e] > 0.2            # measured: 59 % rise, 64 % fall of the limit left


def test_pi_with_c_doubled_fails(spine):
    pool, macro, corner, spec, ladder, pi, texts, work, _ = spine
    doubled = replace(pi, capacitances_pf=[2 * c for c in pi.capacitances_pf])
    with pytest.raises(GateError, match="playback"):
        playback(pool, macro, corner, spec, ladder, written(doubled, work / "pi_c2.spice"), SPINE_WIRE_F, texts)


def test_pi_with_r_in_wrong_unit_fails_by_value(spine):
    """R of the pi written 1000 x too small (its kohm value in an ohm field): the line's delay vanishes
    and A -> X is early by more than the limit, a value outside the tolerance, not a simulator error."""
    pool, macro, corner, spec, ladder, pi, texts, work, _ = spine
    wrong = replace(pi, resistances_kohm=[r / 1000 for r in pi.resistances_kohm])
    with pytest.raises(GateError, match="playback") as info:
        playback(pool, macro, corner, spec, ladder, written(wrong, work / "pi_unit.spice"), SPINE_WIRE_F, texts)
    assert all(info.value.result.error_ns[e] < 0 for e in ("rise", "fall"))


def test_xhigh_playback(spine, request):
    """The same drawing in res_xhigh_po_0p69 (R = 46 kohm, C = 3.5 fF): measured, the falling edge is
    98 ps early against a 54 ps limit. Most of it is the MOS gate load's non-linear capacitance, which
    a SPEF (and so the pi) holds as one linear value: the exact 20-segment ladder with that linear value
    is 61 ps early too; the pi's own far-end error adds the rest."""
    not_yet_met(request, "playback-pi:res_xhigh_po_0p69")
    pool, macro, corner, spec, *_ = spine
    x, ladder, pi = xhigh_case(spine)
    work = spine[7]
    playback(pool, x, corner, spec, ladder, written(pi, work / "pi_xhigh.spice"), SPINE_WIRE_F, spine[6])
