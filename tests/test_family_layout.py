"""The ten-flavour macro family: every member of tests/cases/macros/family/ through
the resistor stages, by one run of `ilbend family` (ilbend.family.run_family), and the planted faults
that the gates must catch.

* layout (ilbend.pipeline.layout_stage, two members at a time): Magic's generator draws the snake,
  Magic and KLayout find no DRC error, the GDS measure gate finds the described legs, gap and width,
  the drawn body solved whole is within 0.1 % of legs/W + n_U N_U, Magic extracts one resistor of the
  flavour whose l is sum(legs) + uturns (W + gap) (Magic credits each U-turn (W + gap)/W squares),
  netgen's LVS matches the schematic;
* the R gate (ilbend.flow.resistor_gates): the prediction (Eq. 25.2 from the flavour's figures,
  ilbend.predict) within tolerances.resistance_prediction (2 %) of ngspice of the kit device at Magic's extracted length, and f3dB and
  the 50 % step delay within the point tolerance of the >= 10-segment ladder; the line's models
  (Elmore, the pi, one kit instance) inside their bands against the 20-segment ladder;
* planted faults (ilbend.flow.resistor_faults): (a) a corner counted as a full square, (b) the heads
  dropped (both on the R gate), (c) one lumped kit instance instead of the distributed line (on the
  f3dB gate). Each must fail on every member where it moves its figure by more than the planted-fault
  margin (tolerances.planted_fault_margin times the gate's tolerance), and fail on at least two members
  of the family (ilbend.family.fault_rule); a fault that passes on a member stands on NOT_YET_MET.md;
* `ilbend check` (with and without the layout) passes on every member and rejects a leg the
  generator cannot draw, naming resistor.legs and giving legs that it can draw.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from ilbend import gates
from ilbend.__main__ import main
from ilbend.describe import load_macro, parse_macro
from ilbend.errors import DescriptionError, GateError
from ilbend.family import MIN_MEMBERS_FAILING, fault_rule, run_family
from ilbend.flow import FAULTS, resistor_faults, resistor_gates
from ilbend.layout.draw import resistor_gencell, resistor_rules
from ilbend.line import COARSE_SEGMENTS, LADDER_SEGMENTS, LineMeasurements
from ilbend.predict import DeviceFigures, Prediction, predict
from ilbend.schematic import resistor_l_um
from ilbend.spec import load_spec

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


def measured(family_run, family, stem) -> Measured:
    r = member(family_run, family, stem)["resistor"]
    return Measured(fig=DeviceFigures(**r["figures"]), pred=Prediction(**r["prediction"]),
                    line=LineMeasurements(**r["line"]), step_s=r["predicted_step_delay_s"])


def test_outputs(family_run, kit_stamp):
    from conftest import kit_changed_since
    report, out = family_run
    assert set(report["members"]) == {load_macro(FAMILY_DIR / f"{s}.yaml").name for s in MEMBERS}
    md = (out / "report.md").read_text()
    for title in ("Flavour figures", "Prediction against ngspice", "Drawn body", "Planted faults",
                  "The line's models", "Squares: our Laplace solver"):
        assert title in md, title
    assert kit_changed_since(kit_stamp) == []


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

def _gates(m: Measured, macro, pred=None):
    return resistor_gates(m.fig, pred or m.pred, m.line, macro, m.step_s, load_spec(), "extraction")


def fault_fails(m: Measured, macro, pred) -> bool:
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
        assert not fault_fails(m, macro, inside)
        with pytest.raises(GateError, match="predicted R"):
            _gates(m, macro, past)


@pytest.mark.parametrize("stem", MEMBERS)
def test_line_models_inside_their_bands(stem, family, family_run):
    r = member(family_run, family, stem)["resistor"]
    e = r["line_models"]["errors"]
    assert r["gates"]["line_models"] == e
    assert abs(e["ladder_t50_convergence"]) <= 0.005 and abs(e["ladder_f3db_convergence"]) <= 0.005
    assert e["kit_open_f3db_error"] == pytest.approx(2 / 2.432 - 1, abs=0.006)      # one instance, far end open


@pytest.mark.parametrize("stem", MEMBERS)
def test_reported_faults_are_the_gates_own(stem, family, family_run):
    """The report's fault rows, recomputed from the reported figures through the gates."""
    m, macro = measured(family_run, family, stem), family[stem]
    again = resistor_faults(m.fig, m.pred, m.line, macro, m.step_s, load_spec())
    assert again == member(family_run, family, stem)["resistor"]["faults"]
    for name, f in again.items():
        if f["must_fail"]:
            assert f["fails"], f"{stem}: {name} moves its figure {100 * f['move']:+.2f} % and passes"


@pytest.mark.parametrize("fault", FAULTS)
def test_each_fault_fails_wherever_it_moves_past_twice_the_tolerance(fault, family_run):
    """The family's fault rule: the gate fails on every member where the fault moves the figure by more
    than the planted-fault margin (tolerances.planted_fault_margin tolerances), and the family holds
    at least two such members."""
    report = family_run[0]
    rows = {n: m["resistor"]["faults"][fault] for n, m in report["members"].items()}
    caught = [n for n, f in rows.items() if f["must_fail"] and f["fails"]]
    assert not [n for n, f in rows.items() if f["must_fail"] and not f["fails"]]
    assert len(caught) >= MIN_MEMBERS_FAILING
    assert report["fault_rule"][fault]["caught_on"] == caught


@pytest.mark.parametrize("fault", FAULTS)
def test_members_a_fault_cannot_reach_are_listed(fault, family_run):
    """A fault that passes its gate on a member (it moves the figure by less than the planted-fault
    margin there, so the member cannot exercise it) stands on NOT_YET_MET.md as fault:<fault>; a fault
    caught on every member does not."""
    from conftest import not_yet_met_rows
    members = family_run[0]["members"]
    passes = sorted(n for n, m in members.items() if not m["resistor"]["faults"][fault]["fails"])
    assert (f"fault:{fault}" in not_yet_met_rows()) == bool(passes), passes


@pytest.mark.parametrize("fault", FAULTS)
def test_the_fault_rule_fails_just_past_its_limits(fault, family_run):
    """fault_rule raises when a fault that must fail passes on one member, and when it fails on one
    member fewer than MIN_MEMBERS_FAILING; it passes with exactly MIN_MEMBERS_FAILING."""
    members = family_run[0]["members"]

    def with_rows(rows: dict) -> dict:
        return {n: {"resistor": {"faults": {**m["resistor"]["faults"], fault: rows[n]}}} for n, m in members.items()}
    base = {n: dict(m["resistor"]["faults"][fault]) for n, m in members.items()}
    must = [n for n, f in base.items() if f["must_fail"]]
    missed = {n: dict(f, fails=False) if n == must[0] else f for n, f in base.items()}
    with pytest.raises(GateError, match="passes its gate"):
        fault_rule(with_rows(missed))
    exact = {n: (dict(f) if n in must[:MIN_MEMBERS_FAILING] else dict(f, must_fail=False)) for n, f in base.items()}
    fault_rule(with_rows(exact))
    short = {n: (dict(f) if n in must[:MIN_MEMBERS_FAILING - 1] else dict(f, must_fail=False)) for n, f in base.items()}
    with pytest.raises(GateError, match="at least"):
        fault_rule(with_rows(short))


# --- `ilbend check` -------------------------------------------------------------------------------

@pytest.mark.parametrize("stem", MEMBERS)
@pytest.mark.parametrize("flags", [[], ["--no-layout"]])
def test_check_passes_on_every_member(stem, flags, capsys):
    assert main(["check", str(FAMILY_DIR / f"{stem}.yaml"), *flags]) == 0
    assert capsys.readouterr().out.strip().endswith(f"{len(load_macro(FAMILY_DIR / f'{stem}.yaml').resistor.legs_um)} legs)")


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
    (tmp_path / "libs.tech" / "magic" / "fake.tcl").write_text(
        "    dict set ruleset poly_surround    0.08\n    dict set ruleset contact_size     0.17\n"
        + proc.format(mc="0.11") + proc.format(mc="0.52"))
    rules = resistor_rules(SimpleNamespace(root=tmp_path, name="fake"), "sky130_fd_pr__res_xhigh_po_0p35")
    assert rules.mask_clearance == 0.52
