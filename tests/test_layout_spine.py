"""Stage "Layout" of the spine macro: draw with Magic's generators, DRC with Magic and KLayout,
measure the resistor on the GDS; a deliberate test bug that both DRC gates must catch (sliver_copy
below adds a met1 sliver to a copy of the GDS).

The layout is drawn once per session (fixture `spine_layout`); the kit must be unchanged after all
runs (the last test). Runtime: about 15 s (Magic 3 x ~1.5 s, KLayout 2 x ~4 s).
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from ilbend.describe import load_macro
from ilbend.errors import DescriptionError, GateError
from ilbend.kit import pdk_root
from ilbend.layout.draw import draw_macro, legs_for, resistor_gencell, resistor_rules
from ilbend.layout.drc import check_drc, drc_gate, magic_drc, run_both
from ilbend.layout.gds_measure import measure_resistor, resistor_gate

MACROS = Path(__file__).parent / "cases" / "macros"
GRID = 0.005


@pytest.fixture(scope="session")
def kit_stamp(tmp_path_factory) -> Path:
    """A file older than anything this session runs: the kit must hold nothing newer."""
    stamp = tmp_path_factory.mktemp("layout_stamp") / "stamp"
    stamp.write_text("")
    t = stamp.stat().st_mtime - 1
    os.utime(stamp, (t, t))
    return stamp


@pytest.fixture(scope="session")
def spine():
    return load_macro(MACROS / "spine.yaml")


@pytest.fixture(scope="session")
def spine_layout(kit_stamp, spine, tmp_path_factory):
    return draw_macro(spine, tmp_path_factory.mktemp("layout_spine"))


@pytest.fixture(scope="session")
def spine_drc(spine_layout):
    return drc_gate(spine_layout, spine_layout.outdir / "drc")


def sliver_copy(gds: Path, out: Path, top: str, box_um: tuple = (-2.00, 3.00, -1.93, 3.50)) -> Path:
    """Deliberate test bug: a copy of `gds` at `out` with a met1 (68/20) sliver 0.07 x 0.50 um (box
    x1, y1, x2, y2 in um) added to cell `top`, below met1's 0.14 um minimum width."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    assert cell is not None, f"{gds} has no cell {top}"
    cell.shapes(layout.layer(68, 20)).insert(kdb.DBox(*box_um))
    layout.write(str(out))
    return out


@pytest.fixture(scope="session")
def sliver_drc(spine_layout):
    out = spine_layout.outdir / "sliver"
    out.mkdir(exist_ok=True)
    gds = sliver_copy(spine_layout.gds, out / "sliver.gds", spine_layout.top)
    return run_both(gds, spine_layout.top, out, prefix="sliver_")


# --- the legs -> gencell mapping (no tools run) ---------------------------------------------

def test_gencell_parameters_of_the_spine(spine):
    params, geo = resistor_gencell(spine)
    assert (params["l"], params["nx"], params["snake"], params["w"]) == ("5", 3, 1, "0.690")
    assert geo.legs() == (4.91, 3.62, 4.91)


def test_mapping_from_l_to_legs(spine):
    rules = resistor_rules(spine.kit, "sky130_fd_pr__res_high_po_0p69")
    assert (rules.mask_clearance, rules.res_spacing) == (0.52, 0.48)
    assert rules.head_um == pytest.approx(2.08)
    assert legs_for(5, 3, 0.69, rules) == (4.91, 3.62, 4.91)
    assert legs_for(6, 2, 0.69, rules) == (5.91, 5.91)
    assert legs_for(5, 4, 0.69, rules) == (4.91, 3.62, 3.62, 4.91)


def test_undrawable_legs_name_the_field(tmp_path):
    off = load_macro(MACROS / "spine_legs_off.yaml")
    with pytest.raises(DescriptionError) as err:
        draw_macro(off, tmp_path / "off")
    assert err.value.field == "resistor.legs"
    assert "[4.91, 3.62, 4.91]" in str(err.value)
    assert not (tmp_path / "off").exists()


def test_a_gap_the_generator_does_not_draw_names_the_field(tmp_path):
    import yaml
    from ilbend.describe import parse_macro
    data = yaml.safe_load((MACROS / "spine.yaml").read_text())
    data["resistor"]["gap"] = 0.5
    with pytest.raises(DescriptionError) as err:
        draw_macro(parse_macro(data), tmp_path / "gap")
    assert err.value.field == "resistor.gap"


# --- drawing -------------------------------------------------------------------------------

def test_draw_writes_gds_and_own_cells_only(spine_layout):
    r = spine_layout
    assert r.top == "ilbend_spine" and r.gds.is_file()
    assert sorted(p.name for p in r.mag_dir.glob("*.mag")) == sorted(
        ["ilbend_spine.mag", "ilbend_spine_res.mag", "ilbend_spine_load.mag"])
    assert r.resistor_params["device"] == "sky130_fd_pr__res_high_po_0p69"
    assert (r.resistor_params["l"], r.resistor_params["nx"], r.resistor_params["snake"]) == ("5", 3, 1)
    assert (r.load_params["w"], r.load_params["l"]) == ("1.000", "1.000")
    top = (r.mag_dir / "ilbend_spine.mag").read_text()
    for port in ("A", "SLEEP", "X", "VPWR", "VGND"):
        assert f" 0 {port}\nport " in top
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in top


# --- the resistor on the GDS ------------------------------------------------------------------

def test_legs_and_gap_measured_on_gds_equal_the_description(spine_layout, spine):
    m = resistor_gate(spine_layout.gds, spine)
    assert m.legs_um == pytest.approx((4.91, 3.62, 4.91), abs=GRID)
    assert m.gaps_um == pytest.approx((0.48, 0.48), abs=GRID)
    assert m.widths_um == pytest.approx((0.69,) * 3, abs=GRID)
    assert m.heads_um == pytest.approx((2.08, 2.08), abs=GRID)
    assert m.uturns == 2


def test_leg_gate_fails_on_a_leg_off_by_two_grid_steps(spine_layout):
    off = load_macro(MACROS / "spine_legs_off.yaml")
    with pytest.raises(GateError, match=r"resistor\.legs\[1\]: drawn 3\.620 um, described 3\.630"):
        resistor_gate(spine_layout.gds, off)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("what", ["leg", "gap"])
def test_leg_and_gap_gate_just_past_one_grid_step(spine_layout, spine, sign, what):
    """One grid step off passes; a little more than one grid step off fails, on either side."""
    from ilbend.layout.gds_measure import compare_resistor
    import dataclasses
    m = measure_resistor(spine_layout.gds, spine_layout.top)

    def shifted(d):
        if what == "leg":
            return dataclasses.replace(m, legs_um=(m.legs_um[0] + d, *m.legs_um[1:]))
        return dataclasses.replace(m, gaps_um=(m.gaps_um[0] + d, *m.gaps_um[1:]))
    assert compare_resistor(shifted(sign * GRID), spine) == []
    assert compare_resistor(shifted(sign * GRID * 1.2), spine)


# --- DRC ----------------------------------------------------------------------------------------

def test_drc_clean_in_magic_and_klayout(spine_drc):
    mres, kres = spine_drc
    assert (mres.tool, mres.count) == ("magic", 0)
    assert (kres.tool, kres.count) == ("klayout", 0)


def test_magic_drc_clean_on_the_mag_views(spine_layout):
    res = magic_drc(spine_layout.mag_dir, spine_layout.top, spine_layout.outdir / "drc_mag")
    assert res.count == 0, res.rules


def test_planted_sliver_fails_both_drcs(sliver_drc, spine_layout):
    sliver_gds = spine_layout.outdir / "sliver" / "sliver.gds"
    mres, kres = sliver_drc
    assert mres.count >= 1 and any("met1.1" in r for r in mres.rules), mres.rules
    assert kres.count >= 1 and "m1.1" in kres.rules, kres.rules
    for res, rule in ((mres, "met1.1"), (kres, "m1.1")):
        with pytest.raises(GateError, match=rf"{res.tool}.*{res.count} error\(s\).*{rule}"):
            check_drc(res)
    with pytest.raises(GateError, match=r"magic.*error\(s\).*met1\.1"):
        magic_drc(sliver_gds, spine_layout.top, sliver_gds.parent, tag="magic_gate")   # gate=True


# --- the kit (run last) ---------------------------------------------------------------------

def test_kit_unchanged_after_the_runs(kit_stamp, spine_layout, spine_drc, sliver_drc):
    """Nothing below $PDK_ROOT is newer than the session's stamp (draw, both DRCs, the sliver)."""
    root = pdk_root()
    found = subprocess.run(["find", str(root), "-newer", str(kit_stamp), "-type", "f"],
                           capture_output=True, text=True, check=True).stdout.split()
    assert found == [], f"files below {root} changed during the layout runs: {found[:10]}"
    assert not list(root.rglob("ilbend_spine*"))
