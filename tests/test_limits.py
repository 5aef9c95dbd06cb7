"""Every limit the code applies is the spec's (../shared/spec/timing.yaml: tolerances, limits, derates, sdc).

LIMITS is the table: the spec's field -> the function that applies it, with a small synthetic case (no
ngspice) whose figure sits at x, in the field's own units. For each row:
(a) the limit applied is the spec's: a case D of the limit inside passes and a case D outside fails, so
    the limit the gate applies is the spec's value to D; the failure names the spec's field;
(b) the case just inside passes with the spec, and fails with a copy of the spec (written to tmp_path,
    read by load_spec) in which that one field is tightened (or, for a value that must be equal, changed);
(c) the case just outside fails with the spec.
A missing or garbled field in a copy gives a SpecError naming the field, not a traceback.
"""
from __future__ import annotations

import copy
import re
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace
from typing import Callable
from unittest import mock

import pytest
import yaml

from ilbend import cell_library, gates
from ilbend.describe import Resistor
from ilbend.errors import GateError, SpecError
from ilbend.flow import resistor_gates
from ilbend.line import line_model_gates, model_bands
from ilbend.liberty.writer import write_liberty
from ilbend.predict import DeviceFigures, predict
from ilbend.sdc.writer import write_sdc
from ilbend.signoff import cell_checks as cc
from ilbend.signoff import sample
from ilbend.signoff.playback import PlaybackResult, playback_gate
from ilbend.signoff.spec_check import check_liberty, check_max_capacitance_rule, check_sdc
from ilbend.signoff.sta import compare_path
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from ilbend.squares import check_body, check_corner, check_strip, check_uturn
from ilbend.tables import CellModel, Pin, arc_value

SPEC = load_spec()
D = 1e-3        # how far a case sits inside or outside its limit, as a fraction of the limit
INS, OUTS = ["A", "SLEEP"], ["X"]


# ------------------------------------------------------------------------------------ spec fields
def _path(field: str) -> list:
    """'limits.table_points[0]' -> ['limits', 'table_points', 0]."""
    out = []
    for part in field.split("."):
        m = re.fullmatch(r"(\w+)\[(\d+)\]", part)
        out += [m.group(1), int(m.group(2))] if m else [part]
    return out


def value(spec: dict, field: str):
    node = spec
    for k in _path(field):
        node = node[k]
    return node


def with_value(spec: dict, field: str, v) -> dict:
    """A deep copy of `spec` with `field` set to v."""
    out = copy.deepcopy(spec)
    *head, last = _path(field)
    node = out
    for k in head:
        node = node[k]
    node[last] = v
    return out


def without(spec: dict, field: str) -> dict:
    out = copy.deepcopy(spec)
    *head, last = _path(field)
    node = out
    for k in head:
        node = node[k]
    del node[last]
    return out


def written(tmp_path, spec: dict, name: str = "timing.yaml") -> dict:
    """`spec` written to tmp_path and read back by load_spec (validated; cached per path, so one file a copy)."""
    p = tmp_path / name
    p.write_text(yaml.safe_dump(spec, sort_keys=False))
    return load_spec(p)


# ------------------------------------------------------------------------------------ synthetic cases
def _point(x: float, spec: dict) -> None:
    """gates.check_point, reference 1 ns (the relative side rules): the value x ns away."""
    gates.check_point("point", 1.0 + x, 1.0, spec)


def _point_small(x: float, spec: dict) -> None:
    """gates.check_point, reference 0.01 ns (the absolute side rules): the value x ns away."""
    gates.check_point("point", 0.01 + x, 0.01, spec)


CELL = sample.cell_model(sample.DRIVER, SPEC)


def _arc_gate(x: float, spec: dict) -> None:
    """cell_checks.arc_gate: every table at its last index point as simulated, but the first arc's
    cell_rise x (relative) above its simulated value (over 1 ns: the relative side rules)."""
    measured = {}
    for k, arc in enumerate(CELL.arcs):
        s, c = arc.index_1_ns[-1], arc.index_2_pf[-1]
        m = {"points": [(s, c)]}
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = arc_value(arc, t, s, c)
            m[t] = [v / (1 + x) if (k, t) == (0, "cell_rise") else v]
        measured[arc.key] = m
    assert measured[CELL.arcs[0].key]["cell_rise"][0] > 2 * gates.spec_value(
        "tolerances.transistor_point_worst.absolute_ns", SPEC) / gates.spec_value(
        "tolerances.transistor_point_worst.relative", SPEC)
    cc.arc_gate(CELL, measured, spec)


def _playback(x: float, spec: dict) -> None:
    """playback.playback_gate: A -> X of 10 ps, the played-back rise x ns late (the absolute side rules)."""
    ref = {"rise": 0.01, "fall": 0.01}
    res = PlaybackResult("A->X", ref, {"rise": 0.01 + x, "fall": 0.01}, {"rise": x, "fall": 0.0},
                         {"rise": 0.0, "fall": 0.0}, ref, ref, "pi.sp",
                         independent_ns={"rise": 0.01 + x, "fall": 0.01}, far_independent_ns=ref)
    playback_gate(res, spec)


def _path_delay(x: float, spec: dict) -> None:
    """sta.compare_path: the STA rise x (relative) above the reference."""
    compare_path(0.375 * (1 + x), 0.322, 0.375, 0.322, spec=spec)


def _kit_median(kind: str):
    def case(x: float, spec: dict) -> None:
        """gates.check_kit_median: errors whose median |error| is x."""
        gates.check_kit_median("A->X cell_rise", [-x, x, 0.5 * x, -3 * x, 2 * x], kind, spec)
    return case


def _judge_cell(kind: str):
    def case(x: float, spec: dict) -> None:
        """cell_library.judge_cell: every point as simulated, every check passed, every table's median
        |error| against the kit's tables x (the comparison stands in for reading the kit Liberty)."""
        held = {}
        for arc in CELL.arcs:
            s, c = arc.index_1_ns[-1], arc.index_2_pf[-1]
            held[arc.key] = {"points": [(s, c)], **{t: [arc_value(arc, t, s, c)] for t in
                                                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
        checks = {"measured": {"arcs": held}, "gates": {c: {"passed": True} for c in cell_library.INDEPENDENT_CHECKS}}
        keys = [f"{a.related_pin}->{a.pin} {t}" for a in CELL.arcs
                for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        medians = {"median_abs": {k: x for k in keys}, "median_signed": {k: x for k in keys},
                   "points": {k: 49 for k in keys}}
        with mock.patch.object(cell_library, "kit_comparison", lambda *a: {**medians, "at_kit_points": medians}):
            misses = cell_library.judge_cell(CELL, held, checks, kind, None, spec_corner("tt", spec), spec)
        if misses:
            raise GateError("; ".join(m.line() for m in misses))
    return case


def _corner(x: float, spec: dict) -> None:
    check_corner(x, spec)


def _uturn(x: float, spec: dict) -> None:
    check_uturn(x, spec)


def _laplace_abs(which: str):
    def case(x: float, spec: dict) -> None:
        """The corner or the U-turn x squares above the real spec's figure."""
        target = gates.spec_value(f"tolerances.laplace.{which}", SPEC)
        (check_corner if which == "corner_squares" else check_uturn)(target + x, spec)
    return case


def _strip(x: float, spec: dict) -> None:
    check_strip(5.3623 * (1 + x), 5.3623, spec)


def _body(x: float, spec: dict) -> None:
    check_body(41.77 * (1 - x), 41.77, spec=spec)


FIG = DeviceFigures(device="sky130_fd_pr__res_high_po_0p69", width_um=0.69, sheet_ohm_sq=320.0, slope_ohm_um=480.0,
                    width_bias_um=-0.023, head_ohm=190.0, cap_f_per_um=1.5e-16, cap_heads_f=2e-16,
                    fit_residual=1e-4, library="legacy")
RES = Resistor(material="res_high_po", width_um=0.69, legs_um=(20.0,), uturns=0, gap_um=0.0, head="kit")
PRED = predict(FIG, RES)


def _line(**kw):
    base = dict(r_kit_ohm=PRED.r_ohm, f3db_ladder_hz=PRED.f3db_hz, step_delay_ladder_s=1e-10,
                f3db_kit_instance_hz=PRED.f3db_hz * 0.82)
    return SimpleNamespace(**{**base, **kw})


def _resistance(x: float, spec: dict) -> None:
    """flow.resistor_gates: the kit device at the extracted length x (relative) below the prediction."""
    resistor_gates(FIG, PRED, _line(r_kit_ohm=PRED.r_ohm / (1 + x)), SimpleNamespace(resistor=RES), 1e-10, spec, "test")


def _bandwidth(x: float, spec: dict) -> None:
    """flow.resistor_gates: the ladder's f3dB x (relative) below the prediction."""
    resistor_gates(FIG, PRED, _line(f3db_ladder_hz=PRED.f3db_hz / (1 + x)), SimpleNamespace(resistor=RES), 1e-10,
                   spec, "test")


def _fault_margin(x: float, spec: dict) -> None:
    """tests/test_family_layout.py's fault rule over three members: on one the fault moves its figure by
    x times the gate's tolerance and passes its gate (two others catch it); past
    tolerances.planted_fault_margin the rule fails (reported as a GateError here)."""
    from test_family_layout import fault_rule
    tol = 0.02
    rows = {"passes": {"move": x * tol, "tolerance": tol, "fails": False},
            "caught_1": {"move": 10 * tol, "tolerance": tol, "fails": True},
            "caught_2": {"move": -10 * tol, "tolerance": tol, "fails": True}}
    try:
        fault_rule(rows, gates.spec_value("tolerances.planted_fault_margin", spec))
    except AssertionError as e:
        raise GateError(f"tolerances.planted_fault_margin: {e}") from None


def _ladder(key: str):
    def case(x: float, spec: dict) -> None:
        """line.line_model_gates: every model mid-band; `key` (a 10- vs 20-segment convergence) at x,
        or a model's error x beyond its closed-form band's upper edge."""
        e = {k: (lo + hi) / 2 for k, (lo, hi) in model_bands().items()}
        e.update(ladder_t50_convergence=0.0, ladder_f3db_convergence=0.0)
        e[key] = x if key.startswith("ladder") else model_bands()[key][1] + x
        m = SimpleNamespace(device="sky130_fd_pr__res_high_po_0p69", length_um=20.0, errors=lambda: e)
        line_model_gates(m, spec)
    return case


def _pin_cap(x: float, spec: dict) -> None:
    """cell_checks.pin_cap_gate: the Liberty's capacitance x (relative) above the AC charge."""
    model = CellModel("c", 1.0, [Pin("A", "input", capacitance_pf=0.0021 * (1 + x), rise_capacitance_pf=0.002,
                                     fall_capacitance_pf=0.0022)], [], [])
    cc.pin_cap_gate(model, {"A": {"ac": 0.0021, "step_rise": 0.002, "step_fall": 0.0022}}, spec)


def _max_cap_gate(x: float, spec: dict) -> None:
    """cell_checks.max_cap_gate: the worst transition at max_capacitance x (relative) above max_transition."""
    mt = gates.spec_value("limits.max_transition", SPEC)
    model = CellModel("c", 1.0, [Pin("X", "output", max_capacitance_pf=0.1, max_transition_ns=mt)], [], [])
    cc.max_cap_gate(model, {"X": {"load_pf": 0.1, "slew_ns": mt, "worst_transition_ns": mt * (1 + x),
                                  "edges": {}, "incomplete": []}}, spec)


def _max_cap_rule(tmp):
    def case(x: float, spec: dict) -> None:
        """spec_check.check_max_capacitance_rule: the written worst transition at (max slew,
        max_capacitance) x (relative) above max_transition."""
        mt = gates.spec_value("limits.max_transition", SPEC)
        lib = copy.deepcopy(sample.cells_library("tt", SPEC))
        for a in lib.cells[0].arcs:
            for t in ("rise_transition", "fall_transition"):
                getattr(a, t)[-1][-1] = mt * (1 + x)
        check_max_capacitance_rule(write_liberty(lib, tmp() / "rule.lib", SPEC), spec=spec)
    return case


def _sdc(field: str, tmp):
    def case(x, spec: dict) -> None:
        """spec_check.check_sdc on an SDC written with `field` = x."""
        check_sdc(write_sdc(tmp() / "c.sdc", INS, OUTS, with_value(SPEC, field, x)), INS, OUTS, spec)
    return case


def _liberty(field: str, tmp):
    def case(x, spec: dict) -> None:
        """spec_check.check_liberty on a Liberty written from tables made with `field` = x."""
        made = with_value(SPEC, field, x)
        check_liberty(write_liberty(sample.cells_library("tt", made), tmp() / "c.lib", SPEC), "tt", spec)
    return case


# ------------------------------------------------------------------------------------ the table
@dataclass(frozen=True)
class Row:
    field: str                              # the spec's dotted field
    gate: str                               # the function that applies it
    case: Callable                          # case(x, spec): the gate on a synthetic case at x; GateError if outside
    named: str | None = ""                  # what the failure must name ("" = the field; None: the rule returns a flag)
    inside: Callable = lambda lim: lim * (1 - D)
    outside: Callable = lambda lim: lim * (1 + D)
    tightened: Callable = lambda lim: lim * (1 - 2 * D)


EQUAL = dict(inside=lambda v: v, outside=lambda v: v * (1 + D), tightened=lambda v: v * (1 + D))
COUNT = dict(inside=lambda v: v, outside=lambda v: v + 1, tightened=lambda v: v + 1)
_A = gates.spec_value("tolerances.laplace.abs", SPEC)
TARGET = dict(inside=lambda t: t + _A * (1 - D), outside=lambda t: t + _A * (1 + D), tightened=lambda t: t - 2 * D * _A)
POINT = "tolerances.transistor_point_worst"


def limits_table(tmp) -> list[Row]:
    """Every tolerance and limit the code applies: spec field -> the gate, and its case."""
    return [
        Row(f"{POINT}.relative", "gates.check_point", _point, POINT),
        Row(f"{POINT}.absolute_ns", "gates.check_point", _point_small, POINT),
        Row(f"{POINT}.relative", "signoff.cell_checks.arc_gate", _arc_gate, POINT),
        Row(f"{POINT}.absolute_ns", "signoff.playback.playback_gate", _playback, POINT),
        Row(f"{POINT}.relative", "flow.resistor_gates (f3dB, step delay)", _bandwidth),
        Row("tolerances.transistor_path_worst.relative", "signoff.sta.compare_path", _path_delay),
        Row("tolerances.kit_table_median.extracted", "gates.check_kit_median", _kit_median("extracted")),
        Row("tolerances.kit_table_median.plain", "gates.check_kit_median", _kit_median("plain")),
        Row("tolerances.kit_table_median.extracted", "cell_library.judge_cell", _judge_cell("extracted")),
        Row("tolerances.kit_table_median.plain", "cell_library.judge_cell", _judge_cell("plain")),
        Row("tolerances.laplace.corner_squares", "squares.check_corner", _corner, **TARGET),
        Row("tolerances.laplace.uturn_squares_gap_eq_w", "squares.check_uturn", _uturn, **TARGET),
        Row("tolerances.laplace.abs", "squares.check_corner", _laplace_abs("corner_squares")),
        Row("tolerances.laplace.abs", "squares.check_uturn", _laplace_abs("uturn_squares_gap_eq_w")),
        Row("tolerances.laplace_strip_relative", "squares.check_strip", _strip),
        Row("tolerances.laplace_body_relative", "squares.check_body", _body),
        Row("tolerances.resistance_prediction.relative", "flow.resistor_gates (R)", _resistance),
        Row("tolerances.ladder_convergence.relative", "line.line_model_gates (t50)", _ladder("ladder_t50_convergence")),
        Row("tolerances.ladder_convergence.relative", "line.line_model_gates (f3dB)", _ladder("ladder_f3db_convergence")),
        Row("tolerances.ladder_convergence.relative", "line.check_band (the pi's band)", _ladder("pi_f3db_error")),
        Row("tolerances.pin_capacitance.relative", "signoff.cell_checks.pin_cap_gate", _pin_cap),
        Row("tolerances.max_capacitance_check.relative", "signoff.cell_checks.max_cap_gate", _max_cap_gate),
        Row("tolerances.max_capacitance_check.relative", "signoff.spec_check.check_max_capacitance_rule",
            _max_cap_rule(tmp)),
        Row("tolerances.planted_fault_margin", "tests/test_family_layout.py fault_rule", _fault_margin, None),
        Row("limits.max_transition", "signoff.spec_check.check_sdc", _sdc("limits.max_transition", tmp), **EQUAL),
        Row("limits.max_transition", "signoff.spec_check.check_liberty", _liberty("limits.max_transition", tmp),
            **EQUAL),
        Row("limits.min_input_slew", "signoff.spec_check.check_liberty", _liberty("limits.min_input_slew", tmp),
            **EQUAL),
        Row("limits.min_load", "signoff.spec_check.check_liberty", _liberty("limits.min_load", tmp), **EQUAL),
        Row("limits.table_points[0]", "signoff.spec_check.check_liberty", _liberty("limits.table_points[0]", tmp),
            **COUNT),
        Row("limits.table_points[1]", "signoff.spec_check.check_liberty", _liberty("limits.table_points[1]", tmp),
            **COUNT),
        Row("derates.early", "signoff.spec_check.check_sdc", _sdc("derates.early", tmp), **EQUAL),
        Row("derates.late", "signoff.spec_check.check_sdc", _sdc("derates.late", tmp), **EQUAL),
        Row("sdc.virtual_clock.period", "signoff.spec_check.check_sdc", _sdc("sdc.virtual_clock.period", tmp), **EQUAL),
        Row("sdc.input_delay", "signoff.spec_check.check_sdc", _sdc("sdc.input_delay", tmp), **EQUAL),
        Row("sdc.output_delay", "signoff.spec_check.check_sdc", _sdc("sdc.output_delay", tmp), **EQUAL),
        Row("sdc.input_transition", "signoff.spec_check.check_sdc", _sdc("sdc.input_transition", tmp), **EQUAL),
        Row("sdc.output_load", "signoff.spec_check.check_sdc", _sdc("sdc.output_load", tmp), **EQUAL),
    ]


_IDS = [f"{r.field}->{r.gate}" for r in limits_table(lambda: None)]


@pytest.fixture
def row(request, tmp_path) -> Row:
    return limits_table(lambda: tmp_path)[request.param]


def _fails(case, x, spec) -> str:
    with pytest.raises(GateError) as e:
        case(x, spec)
    return str(e.value)


@pytest.mark.parametrize("row", range(len(_IDS)), ids=_IDS, indirect=True)
def test_limit_is_the_specs(row, tmp_path):
    lim = value(SPEC, row.field)
    inside, outside = row.inside(lim), row.outside(lim)
    # (a), (c): just inside passes, just outside fails with the spec, and the failure names the field
    row.case(inside, SPEC)
    message = _fails(row.case, outside, SPEC)
    if row.named is not None:
        assert (row.named or row.field) in message, message
    # (b): the case just inside fails once that one field of a copy of the spec is tightened
    tight = written(tmp_path, with_value(SPEC, row.field, row.tightened(lim)))
    assert value(tight, row.field) != lim
    _fails(row.case, inside, tight)
    # the unchanged copy judges as the spec does
    same = written(tmp_path, SPEC, "same.yaml")
    row.case(inside, same)


# ------------------------------------------------------------------------------------ bad copies
FIELDS = sorted({r.field.split("[")[0] for r in limits_table(lambda: None)})


@pytest.mark.parametrize("field", FIELDS)
def test_missing_field_names_it(tmp_path, field):
    with pytest.raises(SpecError) as e:
        written(tmp_path, without(SPEC, field))
    assert e.value.field == field and "is missing" in str(e.value)


@pytest.mark.parametrize("field", FIELDS)
def test_garbled_field_names_it(tmp_path, field):
    with pytest.raises(SpecError) as e:
        written(tmp_path, with_value(SPEC, field, "five per cent"))
    assert e.value.field == field, str(e.value)


@pytest.mark.parametrize("field", sorted({r.field for r in limits_table(lambda: None)
                                          if r.field.startswith("tolerances.")}))
def test_spec_handed_in_without_a_tolerance_names_it(field):
    """A spec dict handed to a gate directly (not read by load_spec) that lacks a tolerance, or holds
    text there: SpecError naming the field, from ilbend.gates."""
    with pytest.raises(SpecError) as e:
        gates.spec_value(field, without(SPEC, field))
    assert e.value.field == field
    with pytest.raises(SpecError) as e:
        gates.spec_value(field, with_value(SPEC, field, "five"))
    assert e.value.field == field
    name = field.split(".")[1]
    if field.endswith(".relative") or field.count(".") == 1:
        with pytest.raises(SpecError, match=re.escape(field)):
            gates.tolerance(name, without(SPEC, field))


def test_every_tolerance_applied_is_in_the_table():
    """Each tolerance of the spec is a row of the table, but two that no code applies (each on
    NOT_YET_MET.md): widened_bound_max_factor (no bound is widened) and
    distributed_vs_single_instance_bandwidth (the one-instance f3dB gap is measured and reported, not
    gated). When code comes to read one, it needs a row here."""
    rows = {r.field for r in limits_table(lambda: None)}
    unapplied = {"widened_bound_max_factor", "distributed_vs_single_instance_bandwidth"}
    missing = [k for k in SPEC["tolerances"] if k not in unapplied
               and not any(r == f"tolerances.{k}" or r.startswith(f"tolerances.{k}.") for r in rows)]
    assert not missing, missing
    package = Path(gates.__file__).resolve().parent
    for p in package.rglob("*.py"):
        if p.name != "schema.py":
            text = p.read_text()
            assert not [k for k in unapplied if k in text], f"{p}: reads a tolerance that has no row in this table"
