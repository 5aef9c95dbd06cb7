"""OpenSTA sign-off on the files we write: flat (macro Liberty), hierarchical (cell Liberties + macro
Verilog + SPEF), with SDF; the A->X path against the reference; planted faults fail by value; any
STA warning fails the run."""
from __future__ import annotations

import dataclasses
import re

import pytest

from cell_faults import swap_rise_fall_everywhere
from ilbend import gates
from ilbend.errors import GateError, RunError
from ilbend.liberty.writer import write_liberty
from ilbend.parasitics.spef_writer import write_spef
from ilbend.signoff import sample
from ilbend.signoff.sta import compare_path, gate_sta, run_sta



@pytest.fixture(scope="module")
def s(tmp_path_factory):
    return sample.write_sample_set(tmp_path_factory.mktemp("sta"))


def flat(s, **kw):
    return run_sta([s.macro_lib], [s.top_v], s.top, s.sdc, **kw)


def hier(s, **kw):
    kw.setdefault("spef", s.spef)
    return run_sta([s.cells_lib], [s.macro_v], s.macro, s.sdc, **kw)


# --- the comparator at its limits --------------------------------------------------------------
@pytest.mark.parametrize("factor,ok", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_compare_path_limits(factor, ok, edge):
    r, f = 0.375, 0.322
    sr, sf = (r * factor, f) if edge == "rise" else (r, f * factor)
    if ok:
        compare_path(sr, sf, r, f)
    else:
        with pytest.raises(GateError, match=edge):
            compare_path(sr, sf, r, f)


def test_compare_path_tolerance_argument():
    compare_path(1.19, 1.0, 1.0, 1.0, tol=0.2)
    with pytest.raises(GateError):
        compare_path(1.21, 1.0, 1.0, 1.0, tol=0.2)
    with pytest.raises(GateError):
        compare_path(float("nan"), 1.0, 1.0, 1.0)


# --- good runs ---------------------------------------------------------------------------------
def test_flat(s):
    r = flat(s)
    er, ef = gate_sta(r, s.ref_rise, s.ref_fall)
    assert abs(er) < 0.002 and abs(ef) < 0.002          # table interpolation only
    assert r.rise_ns == pytest.approx(1.05 * s.ref_rise, rel=0.002)   # the spec's late derate is applied


@pytest.mark.parametrize("dcalc", ["arnoldi", "dmp_ceff_elmore"])
def test_hierarchical_spef_annotated(s, dcalc):
    r = hier(s, delay_calculator=dcalc)
    assert "u_drv/X" not in r.unannotated                # the resistor net carries the SPEF
    cells = [p.pin for p in r.points["rise"] if p.kind not in ("in", "out")]
    assert cells == ["u_drv/A", "u_drv/X", "u_rcv/A", "u_rcv/X"]       # input pins too (-fields {input_pins})
    if dcalc == "arnoldi":
        gate_sta(r, s.ref_rise, s.ref_fall)


def test_hierarchical_arnoldi_closer_than_dmp(s):
    err = {}
    for dcalc in ("arnoldi", "dmp_ceff_elmore"):
        rr, ff = hier(s, delay_calculator=dcalc).nominal()
        err[dcalc] = max(abs(rr / s.ref_rise - 1), abs(ff / s.ref_fall - 1))
    assert err["arnoldi"] < err["dmp_ceff_elmore"]


def test_hierarchical_pi_spef(s):
    gate_sta(hier(s, spef=s.spef_pi), s.ref_rise, s.ref_fall)


@pytest.mark.parametrize("mode", ["flat", "hier"])
def test_sdf(s, mode):
    if mode == "flat":
        r = flat(s, sdf=s.sdf_flat)
    else:
        r = hier(s, spef=None, sdf=s.sdf_hier)
        assert "internal net arcs" in r.sdf_report
    assert r.sdf_report.split("Unannotated Arcs")[1].strip() == ""
    er, ef = gate_sta(r, s.ref_rise, s.ref_fall)
    assert abs(er) < 1e-3 and abs(ef) < 1e-3


# --- planted faults: fail by value, not by an STA error ----------------------------------------
def resistances_times_1000(net):
    """Deliberate test bug: a copy of a SPEF net with every resistance 1000 times its value."""
    return dataclasses.replace(net, resistances_kohm=[r * 1000 for r in net.resistances_kohm])


def test_spef_resistance_x1000_fails_by_value(s, tmp_path):
    bad = resistances_times_1000(sample.spine_net())
    p = write_spef(sample.MACRO, [bad], tmp_path / "bad.spef",
                   cell_of={"u_drv": sample.DRIVER, "u_rcv": sample.RECEIVER})
    r = hier(s, spef=p)                                   # no STA error or warning
    with pytest.raises(GateError, match="rise.*fall"):
        gate_sta(r, s.ref_rise, s.ref_fall)
    assert r.nominal()[0] > 10 * s.ref_rise
    assert "VIOLATED" in r.check_report                   # the max_transition limit sees it too


def test_macro_rise_fall_swapped_fails_by_value(s, tmp_path):
    """The macro's A->X rise and fall swapped (cell_faults.swap_rise_fall_everywhere): OpenSTA reads it
    silently (run_sta raises on any warning) and the path gate names each edge past its limit."""
    cells, macro = sample._libraries("tt")
    p = write_liberty(swap_rise_fall_everywhere(macro), tmp_path / "swapped.lib")
    r = run_sta([p], [s.top_v], s.top, s.sdc)
    rr, ff = r.nominal()
    assert rr == pytest.approx(s.ref_fall, rel=0.002) and ff == pytest.approx(s.ref_rise, rel=0.002)
    tol = gates.tolerance("transistor_path_worst")
    assert min(abs(s.ref_fall / s.ref_rise - 1), abs(s.ref_rise / s.ref_fall - 1)) > tol   # the swap can show
    with pytest.raises(GateError, match=r"rise: STA .* %.*; fall: STA .* %") as e:
        gate_sta(r, s.ref_rise, s.ref_fall)
    figures = [float(x) for x in re.findall(r"ns, ([-+][0-9.]+) % \(limit", str(e.value))]
    assert len(figures) == 2 and all(abs(f) > 100 * tol for f in figures), str(e.value)


# --- STA must be silent ------------------------------------------------------------------------
def test_liberty_that_makes_sta_warn_fails(s, tmp_path):
    p = tmp_path / "warn.lib"
    p.write_text(s.cells_lib.read_text().replace('lu_table_template ("del_1_7_7")', 'lu_table_template ("del_x")'))
    with pytest.raises(RunError, match="Warning"):
        run_sta([p], [s.macro_v], s.macro, s.sdc, spef=s.spef)


def test_liberty_without_delay_model_fails(s, tmp_path):
    # OpenSTA drops every arc without delay_model : table_lookup, silently: the path is gone
    p = tmp_path / "nodm.lib"
    p.write_text(s.macro_lib.read_text().replace("delay_model : table_lookup;\n", ""))
    with pytest.raises(RunError, match="no path"):
        run_sta([p], [s.top_v], s.top, s.sdc)


def test_spef_without_design_flow_fails(s, tmp_path):
    p = tmp_path / "noflow.spef"
    p.write_text("\n".join(l for l in s.spef.read_text().splitlines() if not l.startswith("*DESIGN_FLOW")))
    with pytest.raises(RunError):
        hier(s, spef=p)


def test_spef_net_name_must_match_verilog(s, tmp_path):
    p = tmp_path / "renamed.spef"
    p.write_text(s.spef.read_text().replace("rfar", "r_far"))
    with pytest.raises(RunError):
        hier(s, spef=p)


def _signoff(s, **over):
    from ilbend.parasitics.rc_models import total_cap_pf
    from ilbend.signoff.sta import signoff_macro
    kw = dict(cells_liberty=[s.cells_lib], macro_liberty=s.macro_lib, macro_verilog=s.macro_v, macro=s.macro,
              top_verilog=s.top_v, top=s.top, spef=s.spef, sdc=s.sdc, ref_rise=s.ref_rise, ref_fall=s.ref_fall,
              net=sample.NET, net_cap_pf=total_cap_pf(sample.spine_net()), sdf_flat=s.sdf_flat, sdf_hier=s.sdf_hier)
    kw.update(over)
    return signoff_macro(**kw)


def test_signoff_macro_all_runs(s):
    res = _signoff(s)
    assert set(res) == {"flat", "hier", "flat_sdf", "hier_sdf"}
    assert res["hier"].wire_cap_pf[sample.NET] == pytest.approx(0.011, rel=1e-4)


def test_signoff_macro_reference_past_limit_fails(s):
    # a reference 10.1 % below what the flat run measures: the first run (flat) fails by value
    with pytest.raises(GateError, match="flat run"):
        _signoff(s, ref_rise=s.ref_rise / 1.101)
    with pytest.raises(GateError, match="carries"):
        _signoff(s, net_cap_pf=0.012)


# --- limit violations: each a listed miss of the macro, read from OpenSTA's check report --------
def _max_transition_sdc(s, tmp_path, limit_ns):
    """A copy of the sample's SDC with set_max_transition `limit_ns` (the spec's field, tightened)."""
    text = s.sdc.read_text()
    new = re.sub(r"^set_max_transition \S+", f"set_max_transition {limit_ns:.6g}", text, flags=re.M)
    assert new != text
    p = tmp_path / f"max_transition_{limit_ns:.6g}.sdc"
    p.write_text(new)
    return p


def test_max_transition_just_past_and_just_inside(s, tmp_path):
    """The slew at the receiver's input u_rcv/A as OpenSTA reads it (a violation of a 1 ps limit prints it),
    then limits 0.5 % above and below it: a miss of that pin below, none above."""
    from ilbend.describe import load_macro
    from pathlib import Path
    from ilbend.pipeline import limit_misses
    macro = load_macro(Path(__file__).parent / "cases" / "macros" / "spine.yaml")
    timed = lambda limit: run_sta([s.cells_lib], [s.macro_v], s.macro, _max_transition_sdc(s, tmp_path, limit),
                                  spef=s.spef)
    probe = timed(0.001)
    slew = {v["pin"]: v["value"] for v in probe.limit_violations() if v["check"] == "max slew"}["u_rcv/A"]
    assert slew > 0.01
    above, below = timed(slew * 1.005), timed(slew * 0.995)
    assert [m for m in limit_misses(macro, "hier", above) if "u_rcv/A" in m.what] == []
    misses = [m for m in limit_misses(macro, "hier", below) if "u_rcv/A" in m.what]
    assert [m.row for m in misses] == ["limit:ilbend_spine:u_rcv/A:max_slew"]
    assert misses[0].measured == f"{slew:.4f} ns" and "limits.max_transition" in misses[0].limit


def test_limit_violations_read_each_check(s):
    """One VIOLATED row under each heading, one pin of several failing: each read with its check, pin,
    limit and value; a VIOLATED row that cannot be read, or under no heading, is an error."""
    r = flat(s)
    r.check_report = ("max slew\n\nPin  Limit  Slew  Slack\n----\nu_rcv/A  1.5000  1.8967  -0.3967 (VIOLATED)\n\n"
                      "max capacitance\n\nPin  Limit  Cap  Slack\n----\nu_drv/X  0.0100  0.0300  -0.0200 (VIOLATED)\n")
    assert r.limit_violations() == [
        {"check": "max slew", "pin": "u_rcv/A", "limit": 1.5, "value": 1.8967},
        {"check": "max capacitance", "pin": "u_drv/X", "limit": 0.01, "value": 0.03}]
    for bad in ("u_rcv/A  1.5000  -0.3967 (VIOLATED)\n", "max slew\nu_rcv/A 1.5 x -0.39 (VIOLATED)\n"):
        r.check_report = bad
        with pytest.raises(RunError, match="cannot read the violation"):
            r.limit_violations()
