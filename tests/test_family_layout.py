"""The ten-flavour macro family: every member of tests/cases/macros/family/ through
the resistor stages, by one run of `ilbend family` (ilbend.family.run_family), and the request's three
planted faults caught by the resistor gates on the run's members.

* layout (ilbend.pipeline.layout_stage, two members at a time): Magic's generator draws the snake,
  Magic and KLayout find no DRC error, the GDS measure gate finds the described legs, gap and width,
  the drawn body solved whole is within 0.1 % of legs/W + n_U N_U, Magic extracts one resistor of the
  flavour whose l is sum(legs) + uturns (W + gap) (Magic credits each U-turn (W + gap)/W squares),
  netgen's LVS matches the schematic;
* the R gate (ilbend.flow.resistor_gates): the prediction (Eq. 25.2 of Chapter 25 Resistors, 25.1 Sheet
  resistance and the square count, from the flavour's figures, ilbend.predict) within
  tolerances.resistance_prediction (2 %) of ngspice of the kit device at Magic's extracted length, and
  f3dB and the 50 % step delay within the point tolerance of the >= 10-segment ladder; the line's
  models (Elmore, the pi, one kit instance) inside their bands against the 20-segment ladder;
* planted faults, each a patch of ilbend/predict.py applied to a copy (tests/planted.py,
  tests/cases/faults/): a corner counted as a full square, the heads dropped (both on the R gate), a
  lumped instead of a distributed resistor (f3dB by 2/(2 pi R C), on the f3dB gate). On every member
  the faulted prediction goes through the real gates with the member's measured figures: the gate
  raises wherever the fault moves its figure by more than tolerances.planted_fault_margin times the
  gate's tolerance, and does so on at least MIN_MEMBERS_CAUGHT members; the unpatched prediction passes
  the same gate on the same members. A fault that passes on a member stands on NOT_YET_MET.md;
* `ilbend check` (with and without the layout) passes on every member and rejects a leg the
  generator cannot draw, naming resistor.legs and giving legs that it can draw.
"""
from __future__ import annotations

import dataclasses
import functools
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from ilbend import gates
from ilbend.__main__ import main
from ilbend.describe import load_macro, parse_macro
from ilbend.errors import DescriptionError, GateError
from ilbend.family import run_family
from ilbend.flow import resistor_gates
from ilbend.layout.draw import resistor_gencell, resistor_rules
from ilbend.line import COARSE_SEGMENTS, LADDER_SEGMENTS, LineMeasurements
from ilbend.predict import DeviceFigures, Prediction, line_step_delay_s, predict
from ilbend.schematic import resistor_l_um
from ilbend.spec import load_spec
from planted import planted_module

FAMILY_DIR = Path(__file__).parent / "cases" / "macros" / "family"
MEMBERS = sorted(p.stem for p in FAMILY_DIR.glob("*.yaml"))
FLAVOUR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
GRID = 0.005


def test_the_family_holds_every_flavour_with_three_to_seven_legs():
    flavours = set()
    for stem in MEMBERS:
        r = load_macro(FAMILY_DIR / f"{stem}.yaml").resistor
        assert 3 <= len(r.legs_um) <= 7, stem
        flavours.add((r.material, r.width_um))
    assert flavours == {(m, w) for m in ("res_high_po", "res_xhigh_po") for w in FLAVOUR_WIDTHS}


# --- one run of the family -------------------------------------------------------------------------

@pytest.fixture(scope="session")
def family():
    return {stem: load_macro(FAMILY_DIR / f"{stem}.yaml") for stem in MEMBERS}


@pytest.fixture(scope="session")
def family_run(cache_dir, tmp_path_factory, kit_stamp):
    """(report, out) of `ilbend family tests/cases/macros/family` with two workers, the session's cache."""
    out = tmp_path_factory.mktemp("family") / "out"
    return run_family([FAMILY_DIR], out, cache=cache_dir), out


def member(family_run, family, stem) -> dict:
    return family_run[0]["members"][family[stem].name]


@dataclasses.dataclass(frozen=True)
class Measured:
    """One member's resistor figures as the run reported them."""
    fig: DeviceFigures
    pred: Prediction
    line: LineMeasurements
    step_s: float
    cload_f: float


def measured(family_run, family, stem) -> Measured:
    r = member(family_run, family, stem)["resistor"]
    return Measured(fig=DeviceFigures(**r["figures"]), pred=Prediction(**r["prediction"]),
                    line=LineMeasurements(**r["line"]), step_s=r["predicted_step_delay_s"], cload_f=r["cload_f"])


def test_outputs(family_run, kit_stamp):
    from conftest import kit_changed_since
    report, out = family_run
    assert set(report["members"]) == {load_macro(FAMILY_DIR / f"{s}.yaml").name for s in MEMBERS}
    md = (out / "report.md").read_text()
    for title in ("Flavour figures", "Prediction against ngspice", "Drawn body", "The line's models",
                  "Squares: our Laplace solver"):
        assert title in md, title
    assert kit_changed_since(kit_stamp) == []


def test_the_run_plants_no_fault(family_run):
    """`ilbend family` runs the gates only: no fault row in the report, no fault in report.md."""
    report, out = family_run
    assert set(report) == {"members", "settings", "spec"}
    for m in report["members"].values():
        assert "faults" not in m["resistor"]
    md = (out / "report.md").read_text()
    assert "planted" not in md.lower() and not re.search(r"\bfaults?\b", md, flags=re.I)


def test_report_shows_each_gate_figure_error_and_limit(family_run):
    """Each member's row of report.md: R, f3dB and the step delay, predicted and ngspice, each error with
    its limit from the spec; the drawn body's difference with its limit; the line models' bands."""
    report, out = family_run
    md = (out / "report.md").read_text()
    spec = load_spec()
    r_tol, p_tol = gates.tolerance("resistance_prediction", spec), gates.point_tolerance(spec)[0]
    for name, m in report["members"].items():
        r = m["resistor"]
        g, p, ln = r["gates"], r["prediction"], r["line"]
        assert g["limits"] == {"resistance": r_tol, "bandwidth": p_tol, "step_delay": p_tol}
        row = next(line for line in md.splitlines() if line.startswith(f"| {name} | {ln['length_um']:.3f} |"))
        for cell in (f"{p['r_ohm']:.1f}", f"{ln['r_kit_ohm']:.1f}", f"{100 * g['resistance']:+.2f} % (+-{100 * r_tol:.1f} %)",
                     f"{p['f3db_hz'] / 1e9:.4f}", f"{ln['f3db_ladder_hz'] / 1e9:.4f}",
                     f"{100 * g['bandwidth']:+.2f} % (+-{100 * p_tol:.1f} %)",
                     f"{r['predicted_step_delay_s'] * 1e12:.2f}", f"{ln['step_delay_ladder_s'] * 1e12:.2f}",
                     f"{100 * g['step_delay']:+.2f} % (+-{100 * p_tol:.1f} %)"):
            assert f"| {cell} |" in row, (name, cell)
    assert f"(limit +-{100 * gates.tolerance('laplace_body_relative', spec):.1f} %)" in md
    assert "tolerances.ladder_convergence" in md and "elmore_delay_ratio [1.3" in md


# --- the layout stage -----------------------------------------------------------------------------

@pytest.mark.parametrize("stem", MEMBERS)
def test_layout_stage_draws_a_clean_matching_macro(stem, family, family_run):
    macro, lay = family[stem], member(family_run, family, stem)["layout"]
    params, _ = resistor_gencell(macro)
    assert lay["resistor_params"]["device"] == macro.resistor.flavour
    assert (lay["resistor_params"]["l"], lay["resistor_params"]["nx"], lay["resistor_params"]["snake"]) == \
        (params["l"], len(macro.resistor.legs_um), 1)
    assert lay["drc_errors"] == {"magic": 0, "klayout": 0}
    assert lay["lvs"] == "match"


@pytest.mark.parametrize("stem", MEMBERS)
def test_gds_measure_finds_the_described_resistor(stem, family, family_run):
    r, m = family[stem].resistor, member(family_run, family, stem)["layout"]["gds_measure"]
    assert m["legs_um"] == pytest.approx(r.legs_um, abs=GRID)
    assert m["gaps_um"] == pytest.approx((r.gap_um,) * r.uturns, abs=GRID)
    assert m["widths_um"] == pytest.approx((r.width_um,) * len(r.legs_um), abs=GRID)
    assert m["heads_um"] == pytest.approx((2.08, 2.08), abs=GRID)
    assert m["uturns"] == r.uturns


@pytest.mark.parametrize("stem", MEMBERS)
def test_magic_credits_each_uturn_w_plus_gap(stem, family, family_run):
    """Extracted l = sum(legs) + uturns (W + gap), legs and gap as measured on the GDS."""
    r, lay = family[stem].resistor, member(family_run, family, stem)["layout"]
    m = lay["gds_measure"]
    assert lay["extracted_device"] == r.flavour
    assert lay["extracted_w_um"] == pytest.approx(r.width_um, abs=GRID)
    measured_l = sum(m["legs_um"]) + sum(m["gaps_um"]) + m["uturns"] * r.width_um
    assert lay["extracted_l_um"] == pytest.approx(measured_l, abs=GRID)
    assert lay["extracted_l_um"] == pytest.approx(resistor_l_um(r), abs=GRID)


@pytest.mark.parametrize("stem", MEMBERS)
def test_drawn_body_against_its_parts_and_magic(stem, family, family_run):
    """Our solver's squares of the drawn body within 0.1 % of legs/W + n_U N_U (the layout stage's
    gate); Magic's l/W is below it wherever the snake turns (it credits (W + gap)/W per turn)."""
    lay = member(family_run, family, stem)["layout"]
    b = lay["body_squares"]
    assert abs(b["relative_difference"]) <= 1e-3
    assert b["squares"] == pytest.approx(b["by_parts"], rel=1e-3)
    assert lay["magic_squares"] < b["squares"]


# --- the R gate, the line's models and the planted faults -------------------------------------------

def _gates(m: Measured, macro, pred=None, step_s=None):
    return resistor_gates(m.fig, pred or m.pred, m.line, macro, m.step_s if step_s is None else step_s,
                          load_spec(), "extraction")


def gate_fails(m: Measured, macro, pred) -> bool:
    try:
        _gates(m, macro, pred)
    except GateError:
        return True
    return False


@pytest.mark.parametrize("stem", MEMBERS)
def test_predicted_r_within_2_percent_of_the_kit_device(stem, family, family_run):
    m, macro = measured(family_run, family, stem), family[stem]
    assert m.line.segments == LADDER_SEGMENTS >= 2 * COARSE_SEGMENTS >= 20
    assert m.pred.r_ohm == pytest.approx(predict(m.fig, macro.resistor).r_ohm, rel=1e-12)   # the report's own
    out = _gates(m, macro)           # R, f3dB and step delay: GateError outside
    assert abs(out["resistance"]) <= gates.tolerance("resistance_prediction")
    assert out["resistance"] == pytest.approx(m.pred.r_ohm / m.line.r_kit_ohm - 1)


@pytest.mark.parametrize("stem", MEMBERS)
def test_r_gate_just_inside_and_just_past_its_limit(stem, family, family_run):
    m, macro = measured(family_run, family, stem), family[stem]
    for sign in (1, -1):
        inside = dataclasses.replace(m.pred, r_ohm=m.line.r_kit_ohm * (1 + sign * 0.999 * gates.tolerance("resistance_prediction")))
        past = dataclasses.replace(m.pred, r_ohm=m.line.r_kit_ohm * (1 + sign * 1.001 * gates.tolerance("resistance_prediction")))
        assert not gate_fails(m, macro, inside)
        with pytest.raises(GateError, match="predicted R"):
            _gates(m, macro, past)


@pytest.mark.parametrize("stem", MEMBERS)
def test_line_models_inside_their_bands(stem, family, family_run):
    r = member(family_run, family, stem)["resistor"]
    e = r["line_models"]["errors"]
    assert r["gates"]["line_models"] == e
    assert abs(e["ladder_t50_convergence"]) <= 0.005 and abs(e["ladder_f3db_convergence"]) <= 0.005
    assert e["kit_open_f3db_error"] == pytest.approx(2 / 2.432 - 1, abs=0.006)      # one instance, far end open


# The request's planted faults: tests/cases/faults/<name>.patch -> the figure it moves and that figure's
# gate (its words in resistor_gates' GateError).
FAULT_FIGURES = {"corner_full_square": ("R", "predicted R"), "heads_dropped": ("R", "predicted R"),
                 "lumped_resistor": ("f3dB", "predicted f3dB")}
FAULTS = tuple(FAULT_FIGURES)
MIN_MEMBERS_CAUGHT = 2      # caught on one member it could be that member's doing; on two, the gate sees the fault


def figure_tolerance(figure: str, spec: dict) -> float:
    """The relative tolerance of the gate on `figure`: R tolerances.resistance_prediction, f3dB
    tolerances.transistor_point_worst (relative)."""
    return gates.tolerance("resistance_prediction", spec) if figure == "R" else gates.point_tolerance(spec)[0]


@functools.cache
def faulted_predict(fault: str):
    """The module ilbend.predict with tests/cases/faults/<fault>.patch applied to a copy."""
    return planted_module(fault)


def fault_row(m: Measured, macro, fault: str) -> dict:
    """One member under one planted fault, through the real gates with the member's measured figures:
    the faulted product's prediction and its 50 % step delay (s) against the member's line.

    {figure, move: faulted / true figure - 1, tolerance: the gate's, fails: its own figure's gate
    raised, error: the GateError's words or None}."""
    spec = load_spec()
    figure, words = FAULT_FIGURES[fault]
    mod = faulted_predict(fault)
    bad = mod.predict(m.fig, macro.resistor)
    bad_step = mod.line_step_delay_s(bad.r_ohm, bad.c_f, m.cload_f)
    move = (bad.r_ohm / m.pred.r_ohm if figure == "R" else bad.f3db_hz / m.pred.f3db_hz) - 1
    try:
        _gates(m, macro, bad, bad_step)
        error = None
    except GateError as e:
        error = str(e)
    return {"figure": figure, "move": move, "tolerance": figure_tolerance(figure, spec),
            "fails": error is not None and error.startswith(words), "error": error}


def fault_rule(rows: dict, margin: float) -> list[str]:
    """The members on which a fault is caught. AssertionError where it moves its figure by more than
    `margin` times the gate's tolerance and passes, or when it is caught on fewer than
    MIN_MEMBERS_CAUGHT members. `rows`: {member: {move, tolerance, fails}}."""
    must = [n for n, f in rows.items() if abs(f["move"]) > margin * f["tolerance"]]
    missed = [n for n in must if not rows[n]["fails"]]
    assert not missed, f"passes its gate on {missed}, where it moves its figure past {margin:g} tolerances"
    caught = [n for n in must if rows[n]["fails"]]
    assert len(caught) >= MIN_MEMBERS_CAUGHT, (f"caught on {len(caught)} member(s) {caught}; at least "
                                               f"{MIN_MEMBERS_CAUGHT} needed: add family members")
    return caught


@pytest.fixture(scope="session")
def fault_rows(family_run, family):
    """{fault: {member name: fault_row}} over every member of the family run."""
    return {fault: {macro.name: fault_row(measured(family_run, family, stem), macro, fault)
                    for stem, macro in family.items()} for fault in FAULTS}


def test_each_patch_moves_its_own_figure(fault_rows):
    """corner_full_square and heads_dropped move R (and so C and f3dB); lumped_resistor moves f3dB alone
    by 2/2.43 - 1."""
    for fault, rows in fault_rows.items():
        for name, f in rows.items():
            assert f["move"] != 0, (fault, name)          # every member turns at least twice
    for f in fault_rows["lumped_resistor"].values():
        assert f["move"] == pytest.approx(2.0 / 2.43 - 1, rel=1e-12)
    for f in fault_rows["heads_dropped"].values():
        assert f["move"] < 0


@pytest.mark.parametrize("fault", FAULTS)
def test_each_fault_fails_wherever_it_moves_past_twice_the_tolerance(fault, fault_rows):
    """The gate raises, on the fault's own figure, on every member where the fault moves it by more than
    tolerances.planted_fault_margin times the gate's tolerance, and on at least MIN_MEMBERS_CAUGHT members."""
    caught = fault_rule(fault_rows[fault], gates.tolerance("planted_fault_margin", load_spec()))
    assert len(caught) >= MIN_MEMBERS_CAUGHT


@pytest.mark.parametrize("fault", FAULTS)
def test_the_unpatched_product_passes_where_the_fault_fails(fault, fault_rows, family_run, family):
    """On the members where the fault is caught, the unpatched prediction and its step delay pass the
    same gates: the fault fails, not the member."""
    caught = [name for name, f in fault_rows[fault].items() if f["fails"]]
    assert len(caught) >= MIN_MEMBERS_CAUGHT
    for stem, macro in family.items():
        if macro.name not in caught:
            continue
        m = measured(family_run, family, stem)
        pred = predict(m.fig, macro.resistor)
        assert pred == m.pred
        step = line_step_delay_s(pred.r_ohm, pred.c_f, m.cload_f)
        assert step == pytest.approx(m.step_s, rel=1e-12)
        out = _gates(m, macro, pred, step)
        key = "resistance" if FAULT_FIGURES[fault][0] == "R" else "bandwidth"
        assert abs(out[key]) <= out["limits"][key], (fault, stem)


@pytest.mark.parametrize("fault", FAULTS)
def test_members_a_fault_cannot_reach_are_listed(fault, fault_rows):
    """A fault that passes its gate on a member (it moves the figure by less than the planted-fault
    margin there, so the member cannot exercise it) stands on NOT_YET_MET.md as fault:<fault>; a fault
    caught on every member does not."""
    from conftest import not_yet_met_rows
    passes = sorted(n for n, f in fault_rows[fault].items() if not f["fails"])
    assert (f"fault:{fault}" in not_yet_met_rows()) == bool(passes), passes


def _rows(moves_fails: list[tuple[float, bool]], tol: float = 0.02) -> dict:
    return {f"m{k}": {"move": move, "tolerance": tol, "fails": fails} for k, (move, fails) in enumerate(moves_fails)}


def test_the_fault_rule_fails_just_past_its_limits():
    """fault_rule over planted rows (margin 2, tolerance 2 %: a fault must fail where it moves its figure
    by more than 4 %): a member that must fail but passes fails the rule, on either side of zero; one just
    inside the margin may pass; exactly MIN_MEMBERS_CAUGHT caught passes, one fewer fails."""
    margin, edge = 2.0, 2.0 * 0.02
    caught = [(-0.10, True)] * MIN_MEMBERS_CAUGHT
    assert fault_rule(_rows(caught + [(0.999 * edge, False), (-0.999 * edge, False)]), margin) == \
        [f"m{k}" for k in range(MIN_MEMBERS_CAUGHT)]
    for sign in (1, -1):
        with pytest.raises(AssertionError, match="passes its gate"):
            fault_rule(_rows(caught + [(sign * 1.001 * edge, False)]), margin)
    with pytest.raises(AssertionError, match="at least"):
        fault_rule(_rows(caught[:-1] + [(0.999 * edge, True), (0.01, False)]), margin)
    with pytest.raises(AssertionError, match="at least"):
        fault_rule(_rows([(0.0, False)] * 3), margin)


# --- `ilbend check` -------------------------------------------------------------------------------

@pytest.mark.parametrize("stem", MEMBERS)
@pytest.mark.parametrize("flags", [[], ["--no-layout"]])
def test_check_passes_on_every_member(stem, flags, capsys):
    assert main(["check", str(FAMILY_DIR / f"{stem}.yaml"), *flags]) == 0
    legs = len(load_macro(FAMILY_DIR / f"{stem}.yaml").resistor.legs_um)
    assert f", {legs} legs; spec " in capsys.readouterr().out


@pytest.mark.parametrize("stem", MEMBERS)
@pytest.mark.parametrize("flags", [[], ["--no-layout"]])
def test_check_rejects_an_undrawable_leg_with_the_fix(stem, flags, tmp_path, capsys):
    """An inner leg 0.01 um long: exit 2 naming resistor.legs, and the legs it proposes are drawable
    (they are the member's own)."""
    data = yaml.safe_load((FAMILY_DIR / f"{stem}.yaml").read_text())
    good = list(data["resistor"]["legs"])
    data["resistor"]["legs"] = [good[0], round(good[1] + 0.01, 4)] + good[2:]
    bad = tmp_path / f"{stem}_off.yaml"
    bad.write_text(yaml.safe_dump(data, sort_keys=False))
    assert main(["check", str(bad), *flags]) == 2
    err = capsys.readouterr().err
    assert "resistor.legs" in err and "Traceback" not in err
    fix = [float(v) for v in re.search(r"use \[([^\]]*)\]", err).group(1).split(",")]
    assert fix == pytest.approx(good, abs=1e-9)
    data["resistor"]["legs"] = fix
    resistor_gencell(parse_macro(data))


@pytest.mark.parametrize("stem", MEMBERS)
def test_legs_too_short_for_the_inner_legs_get_a_drawable_fix(stem):
    """End legs of 0.5 um with inner legs of 3 um: the fix keeps every leg longer than 0."""
    data = yaml.safe_load((FAMILY_DIR / f"{stem}.yaml").read_text())
    n = len(data["resistor"]["legs"])
    data["resistor"]["legs"] = [0.5] + [3.0] * (n - 2) + [0.5]
    with pytest.raises(DescriptionError) as e:
        resistor_gencell(parse_macro(data))
    assert e.value.field == "resistor.legs"
    fix = [float(v) for v in re.search(r"use \[([^\]]*)\]", str(e.value)).group(1).split(",")]
    assert min(fix) > 0
    data["resistor"]["legs"] = fix
    resistor_gencell(parse_macro(data))


# --- the generator's constants --------------------------------------------------------------------

def test_generator_constants_per_flavour(family):
    """res_high_po_0p35 paints its heads inside the legs (mask_clearance -2.16); the others 0.52."""
    for macro in family.values():
        rules = resistor_rules(macro.kit, macro.resistor.flavour)
        want = -2.16 if macro.resistor.flavour == "sky130_fd_pr__res_high_po_0p35" else 0.52
        assert (rules.mask_clearance, rules.res_spacing) == (want, 0.48), macro.resistor.flavour
        assert rules.head_um == pytest.approx(2.08)


def test_a_procedure_defined_twice_is_read_from_its_last_definition(tmp_path):
    """Tcl runs the last definition of a proc (the kit defines res_xhigh_po_0p35_draw twice)."""
    (tmp_path / "libs.tech" / "magic").mkdir(parents=True)
    proc = ("proc sky130::sky130_fd_pr__res_xhigh_po_0p35_draw {{parameters}} {{\n"
            "    set newdict [dict create \\\n\t    end_surround\t$poly_surround \\\n"
            "\t    res_to_endcont\t1.985 \\\n\t    res_spacing\t\t0.48 \\\n"
            "\t    mask_clearance\t{mc} \\\n    ]\n}}\n")
    (tmp_path / "libs.tech" / "magic" / "nokit.tcl").write_text(
        "    dict set ruleset poly_surround    0.08\n    dict set ruleset contact_size     0.17\n"
        + proc.format(mc="0.11") + proc.format(mc="0.52"))
    rules = resistor_rules(SimpleNamespace(root=tmp_path, name="nokit"), "sky130_fd_pr__res_xhigh_po_0p35")
    assert rules.mask_clearance == 0.52
