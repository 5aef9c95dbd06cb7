"""scripts/step_limit_probe.py (RUN-STEP of NOT_YET_MET.md) on bad input: exit 2 with one line naming the
option and its fix, before any tool runs and before its --out folder is made. Its figures come from
running it (NOT_YET_MET.md names the command and commit); this test does not run ngspice."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
PROBE = REPO / "scripts" / "step_limit_probe.py"


@pytest.mark.parametrize("args, named", [
    (["--cell", "sky130_fd_sc_hd__nokit_cell"], "--cell"),
    (["--arc", "Q->X"], "--arc"),
])
def test_bad_input_exits_2_naming_the_option(tmp_path, args, named):
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, str(PROBE), "--out", str(out), *args], capture_output=True, text=True,
                       timeout=120)
    assert p.returncode == 2, p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and named in lines[0] and "Traceback" not in p.stderr, p.stderr
    assert not out.exists()
