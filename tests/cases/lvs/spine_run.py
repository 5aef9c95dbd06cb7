"""One draw and one extraction of the spine macro per test session, shared by the
tests/test_extract_*.py and tests/test_lvs_*.py modules (load with load_helper() below).

A stamp file is touched before the first run; kit_writes() lists what under $PDK_ROOT is newer.
"""
from __future__ import annotations

import functools
import os
import subprocess
import tempfile
import time
from pathlib import Path
from types import SimpleNamespace

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent.parent
SPINE = REPO / "tests" / "cases" / "macros" / "spine.yaml"
DEVRC_TCL = HERE / "devrc.tcl"
DEVRC_SPICE = HERE / "devrc.spice"


@functools.lru_cache(maxsize=None)
def workdir() -> Path:
    base = Path(tempfile.mkdtemp(prefix="ilbend_lvs_"))
    stamp = base / "stamp"
    stamp.touch()
    time.sleep(0.01)
    return base


def kit_writes(limit: int = 20) -> list[str]:
    """Files or folders under $PDK_ROOT changed after the stamp (should be none)."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = subprocess.run(["find", root, "-newer", str(workdir() / "stamp")], capture_output=True, text=True)
    return p.stdout.split()[:limit]


@functools.lru_cache(maxsize=None)
def spine():
    """The spine macro drawn (ilbend.layout.draw) and extracted once."""
    from ilbend.describe import load_macro
    from ilbend.layout.draw import draw_macro
    from ilbend.layout.extract import extract
    base = workdir() / "spine"
    macro = load_macro(SPINE)
    t0 = time.monotonic()
    layout = draw_macro(macro, base / "draw")
    t1 = time.monotonic()
    ex = extract(layout, base / "extract")
    t2 = time.monotonic()
    return SimpleNamespace(macro=macro, layout=layout, extraction=ex, base=base,
                           draw_s=round(t1 - t0, 2), extract_s=round(t2 - t1, 2))


@functools.lru_cache(maxsize=None)
def devrc(cut: bool = False):
    """The small dev layout (tests/cases/lvs/devrc.tcl), optionally with its rfar wire cut, extracted."""
    from ilbend.kit import open_kit
    from ilbend.layout.extract import extract
    from ilbend.layout.magic import run_magic
    kit = open_kit("sky130A")
    out = workdir() / ("devrc_cut" if cut else "devrc")
    out.mkdir(parents=True, exist_ok=True)
    script = out / "draw.tcl"
    script.write_text(f"set ::devrc_cut {int(cut)}\nsource {{{DEVRC_TCL}}}\n")
    run_magic(script, out, kit, out / "draw.log")
    return extract({"top": "devrc", "mag_dir": out}, out / "extract", kit=kit)
