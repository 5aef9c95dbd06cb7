"""Running Magic and filling the Tcl templates of the layout stage (one place for both).

Templates are files in ilbend/layout/tcl/ with @{name} placeholders, so Tcl's own $var stay as
written; a placeholder left unfilled is an error. Magic runs in batch (no display) with the kit's
magicrc, in the folder given, and never in the kit.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path
from string import Template

from ..errors import RunError
from ..kit import Kit

MAGIC = os.environ.get("ILBEND_MAGIC", "magic")
TCL_DIR = Path(__file__).resolve().parent / "tcl"


class _AtTemplate(Template):
    delimiter = "@"


def fill_template(path: Path, **values) -> str:
    """The text of template `path` with every @{name} replaced by str(values[name])."""
    text = _AtTemplate(Path(path).read_text()).safe_substitute({k: str(v) for k, v in values.items()})
    left = re.findall(r"@\{\w+\}", text)
    if left:
        raise RunError(f"template {path} has unfilled {sorted(set(left))}")
    return text


def run_magic(script: Path, cwd: Path, kit: Kit, log: Path, timeout: float = 300) -> str:
    """Run a Magic Tcl script in batch in `cwd` with the kit's magicrc; the log goes to `log`.
    RunError on a non-zero exit or an ILBEND_ERROR line that a script prints."""
    cmd = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)]
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent))     # the rc reads PDK_ROOT
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                           text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError(f"magic not found ({MAGIC}); install Magic 8.3 or set ILBEND_MAGIC") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"magic did not finish {Path(script).name} in {timeout:.0f} s (log {log})") from None
    Path(log).write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or "ILBEND_ERROR" in p.stdout:
        err = [ln for ln in p.stdout.splitlines() if "ILBEND_ERROR" in ln or "rror" in ln][:3]
        raise RunError(f"magic failed on {Path(script).name} (exit {p.returncode}): {' | '.join(err)} (log {log})")
    return p.stdout + p.stderr
