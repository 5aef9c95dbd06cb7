"""Playback: the SPEF pi written as a SPICE subckt and simulated in place of the
resistor; A -> X at the spec's SDC point within max(5 %, 2 ps) of the transistor-level macro on the spine.
A pi with C doubled, and one whose R in ohm is written as its value in kohm (a unit off by 1000), must fail
by value."""
from __future__ import annotations

import re
from dataclasses import replace

import pytest

from ilbend.decks import Dut, fmt, ladder_subckt, macro_dut, pin_cap_job, resistor_cap_job, resistor_dc_job
from ilbend.describe import load_macro
from ilbend.errors import GateError
from ilbend.flow import models_for
from ilbend.jobs import JobPool
from ilbend.layout.cell_extract import extracted_cell_dut
from ilbend.line import LADDER_SEGMENTS
from ilbend.parasitics.spice_writer import subckt_text, without_load, write_subckt
from ilbend.parasitics.spef_writer import pi_net
from ilbend.signoff.playback import PlaybackResult, playback, playback_gate
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from ilbend.schematic import resistor_l_um
from ilbend.tables import RcNet

from conftest import SPINE, not_yet_met_rows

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
    (0.02, 0.002 + 1e-5, True), (0.02, -(0.002 + 1e-5), True), (0.02, 0.002 - 1e-5, False),
    (0.02, -(0.002 - 1e-5), False)])
def test_playback_gate_just_past_limit(edge, ref_ns, delta_ns, fails):
    """max(5 %, 2 ps) on each output edge, on both sides, relative and absolute; the run's verdict
    (pipeline.playback_misses: the reduced model left out) agrees with the gate, edge by edge."""
    from ilbend.pipeline import playback_misses
    ref = {"rise": ref_ns, "fall": ref_ns}
    got = dict(ref, **{edge: ref_ns + delta_ns})
    limit = {e: max(0.05 * ref[e], 0.002) for e in ref}
    res = PlaybackResult("A->X", ref, got, {e: got[e] - ref[e] for e in ref}, limit, ref, got, "",
                         independent_ns=got, far_independent_ns=got)
    misses = playback_misses(load_macro(SPINE), res.as_dict())
    if fails:
        with pytest.raises(GateError, match=f"A->X {edge}") as info:
            playback_gate(res, load_spec())
        assert info.value.result is res
        assert [m.row for m in misses] == ["playback:ilbend_spine"] and f"A->X {edge}" in misses[0].what
    else:
        playback_gate(res, load_spec())
        assert misses == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("term", ["out", "far"])
@pytest.mark.parametrize("delta_ns, fails", [(0.025 + 1e-4, True), (-(0.025 + 1e-4), True), (0.025 - 1e-4, False),
                                             (-(0.025 - 1e-4), False)])
def test_playback_against_the_independent_deck(edge, term, delta_ns, fails):
    """The played-back A -> X (term out) or far-end arrival (term far) off the independent deck's by just
    past or inside max(5 %, 2 ps) on one edge, while the playback itself equals the reference: the gate
    fails exactly when past, naming that edge."""
    ind = {"rise": 0.5, "fall": 0.5}
    moved = dict(ind, **{edge: 0.5 + delta_ns})
    # the played-back figure moved, and the ladder's reference with it (so only the independent term differs)
    out = moved if term == "out" else ind
    far = moved if term == "far" else ind
    res = PlaybackResult("A->X", out, out, {"rise": 0.0, "fall": 0.0}, {"rise": 0.025, "fall": 0.025}, far, far, "",
                         independent_ns=ind, far_independent_ns=ind)
    if fails:
        with pytest.raises(GateError, match=f"A->X {edge}.*independent deck"):
            playback_gate(res, load_spec())
    else:
        playback_gate(res, load_spec())


def test_playback_not_measured_on_the_independent_deck_fails():
    ref = {"rise": 0.5, "fall": 0.5}
    with pytest.raises(GateError, match="not measured on the independent deck"):
        playback_gate(PlaybackResult("A->X", ref, ref, {"rise": 0.0, "fall": 0.0}, ref, ref, ref, ""), load_spec())


# ----------------------------------------------------------------------------------------- ngspice
FAMILY = SPINE.parent / "family"


@pytest.fixture(scope="module")
def bench(cache_dir, tmp_path_factory):
    """(pool, corner, spec, cell texts, work folder, models) for the spine's cells (Magic-extracted, its
    cell_netlist), shared by every case of this module."""
    macro = load_macro(SPINE)
    assert macro.cell_netlist == "extracted"
    spec = load_spec()
    corner = spec_corner(macro.corner, spec)
    models = models_for(macro, corner)
    work = tmp_path_factory.mktemp("playback")
    texts = {c: extracted_cell_dut(macro.kit, c, work / "cells").text for c in (macro.driver.cell, macro.receiver.cell)}
    with JobPool(cache_dir, work / "run") as pool:
        yield pool, corner, spec, texts, work, models


def gate_load_f(pool, models, corner, macro) -> float:
    """Capacitance (F) of the MOS gate load alone (source, drain and body on ground), from the charge a
    0.1 ns ramp delivers, rise and fall averaged (the method of ilbend.flow.far_end_load_f)."""
    ld = macro.load
    text = (f".subckt ilbend_gateload g out VGND\nXload VGND g VGND VGND {ld.device} w={fmt(ld.w_um)} "
            f"l={fmt(ld.l_um)}\nRout out VGND 1e6\n.ends ilbend_gateload\n")
    v = pool.run(pin_cap_job(models, corner, Dut("ilbend_gateload", text, ("g", "out", "VGND")), "g", "out",
                             {})).values
    return (v["c_rise_f"] + v["c_fall_f"]) / 2


def spef_pi(r_ohm: float, c_f: float, gate_f: float, wire_f: dict) -> RcNet:
    """The SPEF pi as ilbend.pipeline.write_models builds it (pF, kohm)."""
    return pi_net("rfar", ("u_drv", "X"), ("u_rcv", "A"), r_ohm / 1e3, c_f * 1e12,
                  (gate_f + wire_f["rfar"]) * 1e12, c_near_pf=wire_f["rnear"] * 1e12)


def case(bench, macro, length_um: float):
    """(ladder DUT, pi RcNet of the SPEF, the gate load's linear value, pF) of `macro` with R and C of the
    kit device at `length_um` and the spine's wiring."""
    pool, corner, spec, texts, work, models = bench
    t = corner.temperature_c
    r, c = (x.values for x in pool.map([resistor_dc_job(models, macro.resistor.flavour, [length_um], None, t),
                                        resistor_cap_job(models, macro.resistor.flavour, [length_um], None, t)]))
    ladder = macro_dut(macro, ladder_subckt("ilbend_line", r["r_0"], c["c_0"], LADDER_SEGMENTS), "ladder",
                       SPINE_WIRE_F, texts)
    gate_f = gate_load_f(pool, models, corner, macro)
    return ladder, spef_pi(r["r_0"], c["c_0"], gate_f, SPINE_WIRE_F), gate_f * 1e12


def written(pi, gate_pf, path):
    """The pi as the writer stage writes it (the net's own R and C: the gate load stays a device)."""
    return write_subckt(without_load(pi, gate_pf), path, header="the SPEF pi less the gate load")


@pytest.fixture(scope="module")
def spine(bench):
    return (load_macro(SPINE), *case(bench, load_macro(SPINE), SPINE_L_UM))


def play(bench, macro, ladder, path):
    pool, corner, spec, texts, *_ = bench
    return playback(pool, macro, corner, spec, ladder, path, SPINE_WIRE_F, texts)


def test_spine_playback_passes(bench, spine):
    macro, ladder, pi, gate_pf = spine
    work = bench[4]
    res = play(bench, macro, ladder, written(pi, gate_pf, work / "pi.spice"))
    text = (work / "pi.spice").read_text()
    assert text.count("\nR") == 1
    assert float(re.search(r"^C1 far gnd (\S+)$", text, flags=re.M).group(1)) == pytest.approx(
        (pi.capacitances_pf[1] - gate_pf) * 1e-12, rel=1e-9)
    for e in ("rise", "fall"):
        assert 0.2 < res.reference_ns[e] < 2.0
        assert res.margin[e] > 0.2            # measured: -6.6 ps rise, -7.5 ps fall against 27 / 25 ps


def test_pi_with_c_doubled_fails(bench, spine):
    macro, ladder, pi, gate_pf = spine
    doubled = replace(pi, capacitances_pf=[2 * c for c in pi.capacitances_pf])
    with pytest.raises(GateError, match="playback"):
        play(bench, macro, ladder, written(doubled, gate_pf, bench[4] / "pi_c2.spice"))


def test_pi_with_r_in_wrong_unit_fails_by_value(bench, spine):
    """R of the pi written 1000 x too small (its kohm value in an ohm field): the line's delay vanishes
    and A -> X is early by more than the limit, a value outside the tolerance, not a simulator error."""
    macro, ladder, pi, gate_pf = spine
    wrong = replace(pi, resistances_kohm=[r / 1000 for r in pi.resistances_kohm])
    with pytest.raises(GateError, match="playback") as info:
        play(bench, macro, ladder, written(wrong, gate_pf, bench[4] / "pi_unit.spice"))
    assert all(info.value.result.error_ns[e] < 0 for e in ("rise", "fall"))


def test_load_larger_than_the_far_node_is_refused():
    net = RcNet("rfar", ("u_drv", "X"), ("u_rcv", "A"), [7.0], [0.0017, 0.0107])
    assert without_load(net, 0.0063).capacitances_pf == pytest.approx([0.0017, 0.0044])
    with pytest.raises(ValueError, match="less than the load"):
        without_load(net, 0.011)


def test_xhigh_high_resistance_passes(bench):
    """The spine's drawing in res_xhigh_po_0p69 (R = 46 kohm, C = 3.5 fF, C_L/C = 2.3): the pi is close
    to the line's far end when the load dominates. (With the gate load held as one linear value in the
    pi instead of the device, its falling edge was 98 ps early against a 54 ps limit.)"""
    from ilbend.describe import Resistor
    macro = load_macro(SPINE)
    res = macro.resistor
    x = replace(macro, resistor=Resistor("res_xhigh_po", res.width_um, res.legs_um, res.uturns, res.gap_um, res.head))
    ladder, pi, gate_pf = case(bench, x, SPINE_L_UM)
    play(bench, x, ladder, written(pi, gate_pf, bench[4] / "pi_xhigh.spice"))


MEMBERS = sorted(FAMILY.glob("*.yaml"))


@pytest.mark.parametrize("member", MEMBERS, ids=[m.stem for m in MEMBERS])
def test_playback_of_every_family_member(bench, member):
    """Each family member's pi (R and C of the kit device at the drawn length, the spine's wiring)
    played back in place of its 20-segment ladder: within max(5 %, 2 ps) on both edges, or, where it
    is not, `ilbend run` leaves the member's pi out (pipeline.playback_misses) and the member stands on
    NOT_YET_MET.md as playback:<macro> (lines heavier than their load: the pi's one far-end pole R_pi C2
    falls short of the distributed line, -26.8 % of an open line's t50 by closed form, so the error is
    early). A member that passes must not stand on the list. Prints each member's played-back error and
    limit per output edge (ps; `pytest -s` shows them: NOT_YET_MET.md's RUN-PLAYBACK figures)."""
    x = load_macro(member)
    ladder, pi, gate_pf = case(bench, x, resistor_l_um(x.resistor))
    try:
        res, within = play(bench, x, ladder, written(pi, gate_pf, bench[4] / f"pi_{member.stem}.spice")), True
    except GateError as e:
        res, within = e.result, False
    print(f"playback {member.stem}: " + ", ".join(
        f"{e} {res.error_ns[e] * 1e3:+.1f} ps against +-{res.limit_ns[e] * 1e3:.1f} ps" for e in ("rise", "fall"))
        + ("" if within else " (outside: the pi is left out)"))
    listed = f"playback:{x.name}" in not_yet_met_rows()
    assert listed == (not within), (x.name, res.error_ns, res.limit_ns)
    if not within:
        assert all(res.error_ns[e] < 0 for e in ("rise", "fall")), res.error_ns
