"""Reproducible files: SPEF and SDF carry no wall-clock date unless asked ($SOURCE_DATE_EPOCH), so
two writes of the same data are byte-identical; a bad SOURCE_DATE_EPOCH is a clear error."""
from __future__ import annotations

import pytest

from ilbend.errors import IlbendError
from ilbend.parasitics.spef_writer import write_spef
from ilbend.sdf.writer import IoPath, SdfCell, sdf_text, triple
from ilbend.signoff import sample
from ilbend.stamp import output_date


def _spef(path):
    return write_spef("ilbend_spine", [sample.spine_net()], path,
                      cell_of={"u_drv": sample.DRIVER, "u_rcv": sample.RECEIVER}).read_bytes()


def _sdf():
    return sdf_text("top", [SdfCell("ilbend_spine", "u_macro", [IoPath("A", "X", triple(0.1), triple(0.2))])])


def test_no_wall_clock_by_default(tmp_path, monkeypatch):
    monkeypatch.delenv("SOURCE_DATE_EPOCH", raising=False)
    assert output_date() == "Thu Jan 01 00:00:00 1970"
    first, second = _spef(tmp_path / "a.spef"), _spef(tmp_path / "b.spef")
    assert first == second and b'*DATE "Thu Jan 01 00:00:00 1970"' in first
    assert _sdf() == _sdf() and '(DATE "Thu Jan 01 00:00:00 1970")' in _sdf()


def test_source_date_epoch_is_honoured(tmp_path, monkeypatch):
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "1781654400")          # 2026-06-17 00:00:00 UTC
    assert output_date() == "Wed Jun 17 00:00:00 2026"
    assert b'*DATE "Wed Jun 17 00:00:00 2026"' in _spef(tmp_path / "a.spef")
    assert '(DATE "Wed Jun 17 00:00:00 2026")' in _sdf()


@pytest.mark.parametrize("bad", ["yesterday", "1.5e9"])
def test_bad_source_date_epoch(monkeypatch, bad):
    monkeypatch.setenv("SOURCE_DATE_EPOCH", bad)
    with pytest.raises(IlbendError, match="SOURCE_DATE_EPOCH"):
        output_date()
