"""Gate 1, describe: the spine description loads; each kind of bad input fails with an error that
names the field (one test per kind)."""
from pathlib import Path

import pytest

from ilbend.describe import load_macro
from ilbend.errors import DescriptionError, KitError

CASES = Path(__file__).parent / "cases" / "macros"


def test_spine_loads():
    m = load_macro(CASES / "spine.yaml")
    assert m.resistor.flavour == "sky130_fd_pr__res_high_po_0p69"
    assert m.resistor.legs_um == (4.91, 3.62, 4.91) and m.resistor.uturns == 2 and m.resistor.gap_um == 0.48
    assert m.driver.cell == "sky130_fd_sc_hd__lpflow_isobufsrc_1"
    assert m.receiver.cell == "sky130_fd_sc_hd__lpflow_inputiso0p_1"
    assert (m.load.device, m.load.w_um, m.load.l_um) == ("sky130_fd_pr__nfet_01v8", 1.0, 1.0)


@pytest.mark.parametrize("case, field, words", [
    ("reject_width_u_suffix", "resistor.width", "u suffix"),
    ("reject_leg_u_suffix", "resistor.legs[0]", "u suffix"),
    ("reject_load_l_u_suffix", "load.l", "u suffix"),
    ("unknown_material", "resistor.material", "not a known material"),
    ("width_not_a_flavour", "resistor.width", "not a width"),
    ("negative_leg", "resistor.legs[1]", "not a positive length"),
    ("zero_leg", "resistor.legs[1]", "not a positive length"),
    ("zero_load_w", "load.w", "not a positive length"),
    ("uturns_do_not_fit", "resistor.uturns", "do not fit"),
])
def test_bad_description_names_the_field(case, field, words):
    with pytest.raises(DescriptionError) as e:
        load_macro(CASES / "bad" / f"{case}.yaml")
    assert e.value.field == field
    assert words in str(e.value) and "Fix:" in str(e.value)


def test_unknown_kit_is_nokit():
    case = CASES / "bad" / "unknown_kit.yaml"
    assert "kit: nokit\n" in case.read_text()          # a made-up name, not a real kit missing here
    with pytest.raises(KitError) as e:
        load_macro(case)
    assert str(e.value).startswith("nokit")


def test_kit_not_installed_is_nokit(monkeypatch, tmp_path):
    from ilbend.kit import open_kit
    open_kit.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(KitError, match="^nokit"):
            open_kit("sky130A")
    finally:
        open_kit.cache_clear()


def test_defaults_used_are_recorded_and_marked():
    from ilbend.pipeline import settings, settings_line
    m = load_macro(CASES / "spine_defaults.yaml")
    assert m.defaults_used == {"corner": "tt", "model_library": "legacy", "cell_netlist": "extracted",
                               "ports.power": "VPWR", "ports.ground": "VGND", "resistor.head": "kit"}
    line = settings_line(settings(m, with_layout=False))
    assert line == ("corner tt (default), model_library legacy (default), cell_netlist extracted (default), "
                    "supplies VPWR (default)/VGND (default), head kit (default), layout none (--no-layout)")
    spine = settings_line(settings(load_macro(CASES / "spine.yaml"), with_layout=True))
    assert "(default)" not in spine and spine.startswith("corner tt, model_library legacy, cell_netlist extracted")
