"""Yosys reads each Liberty we write (read_liberty -lib), maps a small design around its cells with the
kit's hd Liberty, and stats it with our areas; a Liberty with a syntax fault fails."""
from __future__ import annotations


import pytest

from ilbend.errors import RunError
from ilbend.signoff import sample
from ilbend.signoff.yosys import check_liberty, read_only



@pytest.fixture(scope="module")
def s(tmp_path_factory):
    return sample.write_sample_set(tmp_path_factory.mktemp("yosys"))


def test_macro_liberty_maps_and_stats(s):
    r = check_liberty(s.macro_lib)
    assert r.cells["ilbend_spine"] == (1, pytest.approx(40.0))
    assert any(c.startswith("sky130_fd_sc_hd__df") for c in r.cells)          # dfflibmap with hd
    assert not any("lpflow" in c for c in r.cells)                            # abc -dont_use *lpflow*
    assert r.chip_area == pytest.approx(sum(a for _, a in r.cells.values()), rel=1e-4)


def test_cell_liberty_maps_and_stats_with_our_areas(s):
    r = check_liberty(s.cells_lib)
    # the receiver's area in our Liberty is the one stat uses (our file is given last to stat)
    assert r.cells[sample.RECEIVER] == (1, pytest.approx(7.5072, abs=1e-3))
    assert r.cells[sample.DRIVER] == (1, pytest.approx(6.256, abs=1e-3))


@pytest.mark.parametrize("fault", [
    ('pin ("A") {', 'pin ("A") {{'),          # stray brace
    ("END", ""),                               # truncated: last closing brace missing
])
def test_syntax_fault_fails(s, tmp_path, fault):
    text = s.macro_lib.read_text()
    text = text.rstrip()[:-1] if fault[0] == "END" else text.replace(*fault, 1)
    p = tmp_path / "broken.lib"
    p.write_text(text)
    with pytest.raises(RunError, match="ERROR: Syntax error"):
        read_only(p, tmp_path)
    with pytest.raises(RunError):
        check_liberty(p)
