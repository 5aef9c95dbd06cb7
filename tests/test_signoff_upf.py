"""OpenROAD's UPF flow inserts our isolation cells: a switchable block whose
three outputs cross into the always-on top (tests/cases/upf/blk.v), isolated by UPF strategies
(tests/cases/upf/*.upf), with the kit's tech and cell LEF and our Liberty alone. The library is
ilbend.signoff.sample.six_cell_library() as our writer writes it (kit headers, synthetic tables).

Measured on OpenROAD 26Q2: OpenROAD picks an isolation cell by its pins' isolation_cell_enable_pin /
isolation_cell_data_pin and its output function; the cell-level is_isolation_cell is not read.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from ilbend.errors import GateError
from ilbend.liberty.writer import write_liberty
from ilbend.signoff.upf import check_isolation, run_upf, signoff_isolation
from test_signoff_cells import ISO0, ISO1, _in_cell

from ilbend.signoff.sample import six_cell_library

CASES = Path(__file__).resolve().parent / "cases" / "upf"
VERILOG, TOP = CASES / "blk.v", "ilb_upf_top"
CROSSING = 3                     # u_blk's output nets w0, w1, w2 (w0 has two loads: still one cell)
ISOBUF1 = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    library = six_cell_library()
    return library, write_liberty(library, tmp_path_factory.mktemp("upf") / "ilbend_cells_tt.lib")


@pytest.fixture(scope="module")
def clamp0(lib, tmp_path_factory):
    """One OpenROAD run of iso_clamp0.upf with our Liberty (kept for the limit cases)."""
    return run_upf([lib[1]], VERILOG, TOP, CASES / "iso_clamp0.upf", tmp_path_factory.mktemp("clamp0"))


def test_clamp0_inserts_inputiso0p(lib, clamp0):
    library, _ = lib
    cells = check_isolation(clamp0, library.cell(ISO0), CROSSING)
    assert {c.group for c in cells} == {"PD_BLK"}                       # -location self
    assert sorted(c.nets["A"] for c in cells) == ["w0", "w1", "w2"]
    assert "can't find any in the lib" not in clamp0.log


@pytest.mark.parametrize("expected", [CROSSING - 1, CROSSING + 1])
def test_count_past_either_side_fails(lib, clamp0, expected):
    with pytest.raises(GateError, match=f"{CROSSING} instance"):
        check_isolation(clamp0, lib[0].cell(ISO0), expected)


def test_wrong_signal_or_cell_fails(lib, clamp0):
    with pytest.raises(GateError, match="not iso_other"):
        check_isolation(clamp0, lib[0].cell(ISO0), CROSSING, signal="iso_other")
    with pytest.raises(GateError, match="other instances inserted"):
        check_isolation(clamp0, lib[0].cell(ISO1), CROSSING)


def test_clamp1_inserts_inputiso1n(lib, tmp_path):
    library, path = lib
    cells = signoff_isolation(path, library.cell(ISO1), VERILOG, TOP, CASES / "iso_clamp1.upf", CROSSING,
                              workdir=tmp_path)
    assert {c.group for c in cells} == {None}                            # -location parent: the top
    assert {c.nets["SLEEP_B"] for c in cells} == {"iso_ctrl"}


def test_choice_follows_our_areas_and_functions(lib, tmp_path):
    library, path = lib
    signoff_isolation(path, library.cell(ISOBUF1), VERILOG, TOP, CASES / "iso_choice.upf", CROSSING,
                      workdir=tmp_path / "good")
    # Deliberate test bug: isobufsrc_1 made larger than inputiso0p_1 in a copy of the file: OpenROAD now
    # takes inputiso0p_1
    bad = tmp_path / "area.lib"
    bad.write_text(_in_cell(path.read_text(), ISOBUF1, ("area : 6.256;", "area : 8.256;")))
    with pytest.raises(GateError, match=f"0 instance.*{ISO0}"):
        signoff_isolation(bad, library.cell(ISOBUF1), VERILOG, TOP, CASES / "iso_choice.upf", CROSSING,
                          workdir=tmp_path / "bad")


def test_without_enable_pin_openroad_finds_no_cell(lib, tmp_path):
    library, path = lib
    # Deliberate test bug: isolation_cell_enable_pin left out of a copy of the file
    bad = tmp_path / "noenable.lib"
    bad.write_text(_in_cell(path.read_text(), ISO0, ('isolation_cell_enable_pin : "true";\n', "")))
    with pytest.raises(GateError, match="can't find any in the lib"):
        signoff_isolation(bad, library.cell(ISO0), VERILOG, TOP, CASES / "iso_clamp0.upf", CROSSING, workdir=tmp_path)


def test_enable_not_inverted_needs_an_inverter(lib, tmp_path):
    # Deliberate test bug: function A&SLEEP in a copy of the file (the enable's sense flipped): OpenROAD
    # adds an inverter on the control
    library, path = lib
    bad = tmp_path / "sense.lib"
    bad.write_text(_in_cell(path.read_text(), ISO0, ('function : "(A&!SLEEP)";', 'function : "(A&SLEEP)";')))
    with pytest.raises(GateError, match="other instances inserted.*inv_control"):
        signoff_isolation(bad, library.cell(ISO0), VERILOG, TOP, CASES / "iso_clamp0.upf", CROSSING, workdir=tmp_path)


def test_openroad_does_not_read_is_isolation_cell(lib, tmp_path):
    # a measured fact, not a gate: without the cell-level attribute the cell is still inserted, so
    # is_isolation_cell is checked on the written Liberty by tests/test_cells.py
    # (test_pg_pins_roles_and_footprints), not by this consumer
    library, path = lib
    bad = tmp_path / "noiso.lib"
    bad.write_text(_in_cell(path.read_text(), ISO0, ('is_isolation_cell : "true";\n', "")))
    cells = signoff_isolation(bad, library.cell(ISO0), VERILOG, TOP, CASES / "iso_clamp0.upf", CROSSING,
                              workdir=tmp_path)
    assert len(cells) == CROSSING
