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


# report.json figures whose last digits may differ on another processor model: the line's 50 % step
# delay comes from LAPACK's eigenvalues of a 400-section ladder, and LAPACK's kernel is chosen by the
# processor (README, "Facts this code relies on"); every other figure is computed in a fixed order.
MACHINE_DEPENDENT = (("resistor", "predicted_step_delay_s"), ("resistor", "gates", "step_delay"))


def _pop(d: dict, path: tuple) -> float:
    for k in path[:-1]:
        d = d[k]
    return d.pop(path[-1])


def test_same_report_on_one_core_and_another_blas_kernel(spine_run, cache_dir, tmp_path):
    """`ilbend run` of the spine again, under one pinned core, one worker and another BLAS kernel
    (OPENBLAS_CORETYPE=Prescott, as a processor of another model would pick), from the session's cache:
    report.md is the same bytes as the session's run (all of this process's cores), and so is report.json
    but for the MACHINE_DEPENDENT figures, which agree to 1e-12."""
    import json
    import os
    import subprocess
    import sys
    from pathlib import Path
    report, out = spine_run
    repo = Path(__file__).resolve().parent.parent
    spine = repo / "tests" / "cases" / "macros" / "spine.yaml"
    one = sorted(os.sched_getaffinity(0))[-1]
    env = {**os.environ, "OPENBLAS_CORETYPE": "Prescott"}
    again = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "ilbend", "run", str(spine), "--out", str(again), "--cache",
                        str(cache_dir), "--workers", "1"], cwd=repo, env=env, capture_output=True, text=True,
                       preexec_fn=lambda: os.sched_setaffinity(0, {one}))
    assert p.returncode == 0, p.stderr[-2000:]
    assert (again / "report.md").read_bytes() == (out / "report.md").read_bytes()
    mine, theirs = (json.loads((d / "report.json").read_text()) for d in (out, again))
    for path in MACHINE_DEPENDENT:
        a, b = _pop(mine, path), _pop(theirs, path)
        assert a == pytest.approx(b, rel=1e-12, abs=1e-15), path
    assert json.dumps(mine, sort_keys=True) == json.dumps(theirs, sort_keys=True)
