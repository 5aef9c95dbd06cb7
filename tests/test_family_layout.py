"""The ten-flavour macro family (issue 6, item 4): every member of tests/cases/macros/family/ through
the layout stage and the resistor gates, with the planted faults that the gates must catch.

* layout (ilbend.pipeline.layout_stage, two members at a time): Magic's generator draws the snake,
  Magic and KLayout find no DRC error, the GDS measure gate finds the described legs, gap and width,
  Magic extracts one resistor of the flavour whose l is sum(legs) + uturns (W + gap) (Magic credits
  each U-turn (W + gap)/W squares), netgen's LVS matches the schematic;
* the R gate (ilbend.flow.resistor_gates): the prediction (Eq. 25.2 from the flavour's figures,
  ilbend.predict) within 2 % of ngspice of the kit device at Magic's extracted length, and f3dB and
  the 50 % step delay within the point tolerance of the >= 10-segment ladder;
* planted faults: (a) a corner counted as a full square, (b) the heads dropped (both on the R gate),
  (c) one lumped kit instance instead of the distributed line (on the f3dB gate). Each must fail on
  every member where it moves its figure by more than twice the gate's tolerance, and fail on at
  least two members of the family;
* `ilbend check` (with and without the layout) passes on every member and rejects a leg the
  generator cannot draw, naming resistor.legs and giving legs that it can draw.

Runtime, measured on two cores (taskset -c 0,1) of a shared, loaded machine: 264 s, of which the ten
layouts (two at a time) 44 s and the 101 ngspice runs (one pool of two workers, fresh cache) 209 s.
"""
from __future__ import annotations

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from ilbend import gates, tools
from ilbend.__main__ import main
from ilbend.describe import load_macro, parse_macro
from ilbend.errors import DescriptionError, GateError
from ilbend.flow import far_end_load_f, models_for, resistor_gates
from ilbend.jobs import JobPool
from ilbend.layout.draw import resistor_gencell, resistor_rules
from ilbend.line import LADDER_SEGMENTS, measure_line
from ilbend.pipeline import layout_stage, ngspice_cache
from ilbend.predict import line_step_delay_s, measure_device, predict
from ilbend.schematic import resistor_l_um
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec

FAMILY_DIR = Path(__file__).parent / "cases" / "macros" / "family"
MEMBERS = sorted(p.stem for p in FAMILY_DIR.glob("*.yaml"))
FLAVOUR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
GRID = 0.005
FAULTS = ("corner_full_square", "heads_dropped", "lumped_kit_instance")


def test_the_family_holds_every_flavour_with_three_to_seven_legs():
    flavours = set()
    for stem in MEMBERS:
        r = load_macro(FAMILY_DIR / f"{stem}.yaml").resistor
        assert 3 <= len(r.legs_um) <= 7, stem
        flavours.add((r.material, r.width_um))
    assert flavours == {(m, w) for m in ("res_high_po", "res_xhigh_po") for w in FLAVOUR_WIDTHS}


# --- session fixtures ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def family():
    return {stem: load_macro(FAMILY_DIR / f"{stem}.yaml") for stem in MEMBERS}


def _outcome(fn, *args):
    """fn(*args), or the exception it raised (kept for the member's own tests to re-raise)."""
    try:
        return fn(*args)
    except Exception as exc:        # noqa: BLE001 - re-raised by the member's tests
        return exc


def _get(outcomes: dict, stem: str):
    got = outcomes[stem]
    if isinstance(got, Exception):
        raise got
    return got


@pytest.fixture(scope="session")
def family_layouts(family, tmp_path_factory):
    """layout_stage (draw, DRC in Magic and KLayout, GDS measure, extraction, LVS) of every member,
    two members at a time; {member: stage dict or the exception it raised}."""
    root = tmp_path_factory.mktemp("family_layouts")
    with ThreadPoolExecutor(max_workers=2, initializer=tools.quiet_worker_thread) as ex:
        futures = {stem: ex.submit(_outcome, layout_stage, m, root / stem) for stem, m in family.items()}
        return {stem: f.result() for stem, f in futures.items()}


@dataclasses.dataclass(frozen=True)
class Measured:
    """One member's resistor figures: the flavour's device, the prediction, the kit device's line."""
    fig: object
    pred: object
    line: object
    step_s: float
    length_um: float


def _measure(pool, macro, spec, length_um: float) -> Measured:
    """What ilbend.flow.resistor_stage measures, at Magic's extracted length."""
    corner = spec_corner(macro.corner, spec)
    models = models_for(macro, corner)
    fig = measure_device(pool, models, macro.resistor, corner.temperature_c)
    pred = predict(fig, macro.resistor)
    cload = far_end_load_f(pool, models, corner, macro)
    c_kit = fig.cap_f_per_um * length_um + fig.cap_heads_f
    line = measure_line(pool, models, macro.resistor.flavour, length_um, c_kit, cload, corner.temperature_c)
    return Measured(fig=fig, pred=pred, line=line, step_s=line_step_delay_s(pred.r_ohm, pred.c_f, cload),
                    length_um=length_um)


@pytest.fixture(scope="session")
def family_resistors(family, family_layouts, cache_dir, tmp_path_factory):
    """{member: Measured or the exception}, through one job pool of two workers and the session's cache."""
    spec = load_spec()
    out = {}
    with JobPool(ngspice_cache(cache_dir), tmp_path_factory.mktemp("family_run"), workers=2) as pool:
        for stem, macro in family.items():
            lay = family_layouts[stem]
            if isinstance(lay, Exception):
                out[stem] = lay
                continue
            out[stem] = _outcome(_measure, pool, macro, spec, lay["extraction"].resistor_l_um)
    return out


# --- the layout stage -----------------------------------------------------------------------------

@pytest.mark.parametrize("stem", MEMBERS)
def test_layout_stage_draws_a_clean_matching_macro(stem, family, family_layouts):
    macro, stage = family[stem], _get(family_layouts, stem)
    lay = stage["layout"]
    params, _ = resistor_gencell(macro)
    assert lay.resistor_params["device"] == macro.resistor.flavour
    assert (lay.resistor_params["l"], lay.resistor_params["nx"], lay.resistor_params["snake"]) == \
        (params["l"], len(macro.resistor.legs_um), 1)
    assert [(r.tool, r.count) for r in stage["drc"]] == [("magic", 0), ("klayout", 0)]
    assert stage["lvs"].ok


@pytest.mark.parametrize("stem", MEMBERS)
def test_gds_measure_finds_the_described_resistor(stem, family, family_layouts):
    r, m = family[stem].resistor, _get(family_layouts, stem)["gds_measure"]
    assert m.legs_um == pytest.approx(r.legs_um, abs=GRID)
    assert m.gaps_um == pytest.approx((r.gap_um,) * r.uturns, abs=GRID)
    assert m.widths_um == pytest.approx((r.width_um,) * len(r.legs_um), abs=GRID)
    assert m.heads_um == pytest.approx((2.08, 2.08), abs=GRID)
    assert m.uturns == r.uturns


@pytest.mark.parametrize("stem", MEMBERS)
def test_magic_credits_each_uturn_w_plus_gap(stem, family, family_layouts):
    """Extracted l = sum(legs) + uturns (W + gap), legs and gap as measured on the GDS."""
    r, stage = family[stem].resistor, _get(family_layouts, stem)
    ext, m = stage["extraction"], stage["gds_measure"]
    assert ext.resistor_device == r.flavour
    assert ext.resistor_w_um == pytest.approx(r.width_um, abs=GRID)
    measured = sum(m.legs_um) + sum(m.gaps_um) + m.uturns * r.width_um
    assert ext.resistor_l_um == pytest.approx(measured, abs=GRID)
    assert ext.resistor_l_um == pytest.approx(resistor_l_um(r), abs=GRID)


# --- the R gate and its planted faults ------------------------------------------------------------

def _gates(m: Measured, macro, pred=None):
    return resistor_gates(m.fig, pred or m.pred, m.line, macro, m.step_s, load_spec(), "extraction")


def fault_figures(m: Measured, macro) -> dict:
    """{fault: (figure moved, relative move, the gate's tolerance, the faulted prediction)}."""
    r = macro.resistor
    bw_tol = gates.point_tolerance(load_spec())[0]
    corner = predict(m.fig, r, corner_squares=1.0)
    heads = predict(m.fig, r, heads=False)
    lumped = dataclasses.replace(m.pred, f3db_hz=m.line.f3db_kit_instance_hz)
    return {"corner_full_square": ("R", corner.r_ohm / m.pred.r_ohm - 1, gates.RESISTANCE_TOL, corner),
            "heads_dropped": ("R", heads.r_ohm / m.pred.r_ohm - 1, gates.RESISTANCE_TOL, heads),
            "lumped_kit_instance": ("f3dB", lumped.f3db_hz / m.pred.f3db_hz - 1, bw_tol, lumped)}


def fault_fails(m: Measured, macro, pred) -> bool:
    try:
        _gates(m, macro, pred)
    except GateError:
        return True
    return False


@pytest.mark.parametrize("stem", MEMBERS)
def test_predicted_r_within_2_percent_of_the_kit_device(stem, family, family_resistors):
    m, macro = _get(family_resistors, stem), family[stem]
    assert m.line.segments >= 10 and LADDER_SEGMENTS >= 10
    out = _gates(m, macro)           # R, f3dB and step delay: GateError outside
    assert abs(out["resistance"]) <= gates.RESISTANCE_TOL
    assert out["resistance"] == pytest.approx(m.pred.r_ohm / m.line.r_kit_ohm - 1)


@pytest.mark.parametrize("stem", MEMBERS)
def test_r_gate_just_inside_and_just_past_its_limit(stem, family, family_resistors):
    m, macro = _get(family_resistors, stem), family[stem]
    for sign in (1, -1):
        inside = dataclasses.replace(m.pred, r_ohm=m.line.r_kit_ohm * (1 + sign * 0.999 * gates.RESISTANCE_TOL))
        past = dataclasses.replace(m.pred, r_ohm=m.line.r_kit_ohm * (1 + sign * 1.001 * gates.RESISTANCE_TOL))
        assert not fault_fails(m, macro, inside)
        with pytest.raises(GateError, match="predicted R"):
            _gates(m, macro, past)


def fault_table(fault: str, family, family_resistors) -> list[tuple[str, float, float, bool]]:
    """(member, relative move of the figure, twice the gate's tolerance, whether the gate failed)."""
    rows = []
    for stem in MEMBERS:
        m = _get(family_resistors, stem)
        what, move, tol, pred = fault_figures(m, family[stem])[fault]
        rows.append((stem, move, 2 * tol, fault_fails(m, family[stem], pred)))
    return rows


@pytest.mark.parametrize("fault", FAULTS)
def test_each_fault_fails_wherever_it_moves_past_twice_the_tolerance(fault, family, family_resistors):
    """The rule of issue 6: the gate fails on every member where the fault moves the figure by more
    than twice its tolerance, and the family holds at least two such members."""
    rows = fault_table(fault, family, family_resistors)
    table = "; ".join(f"{s} {100 * mv:+.2f} % ({'fails' if f else 'passes'})" for s, mv, _, f in rows)
    missed = [s for s, mv, lim, failed in rows if abs(mv) > lim and not failed]
    caught = [s for s, mv, lim, failed in rows if abs(mv) > lim and failed]
    assert not missed, f"{fault} passes the gate on {missed}: {table}"
    assert len(caught) >= 2, f"{fault} moves the figure past twice the tolerance only on {caught}: {table}"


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
