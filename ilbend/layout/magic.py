"""Running Magic and filling the Tcl templates of the layout stage (one place for both).

Templates are files in ilbend/layout/tcl/ with @{name} placeholders, so Tcl's own $var stay as
written; a placeholder left unfilled is an error. Magic runs in batch (no display) with the kit's
magicrc, in the folder given, and never in the kit. The scripts name files relative to that folder
(ilbend.outdir.relative): Magic splits search paths at spaces and its `save` misplaces a cell whose
path holds a space, `[`, `$` or `{`, so an absolute path of the user's would break it.
"""
from __future__ import annotations

import re
from pathlib import Path
from string import Template

from .. import tools
from ..errors import RunError
from ..kit import Kit
from ..outdir import relative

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


def run_magic(script: Path, cwd: Path, kit: Kit, log: Path) -> str:
    """Run a Magic Tcl script in batch in `cwd` with the kit's magicrc; the log goes to `log`.
    RunError on a non-zero exit or an ILBEND_ERROR line that a script prints."""
    p = tools.run("magic", ["-dnull", "-noconsole", "-rcfile", kit.magicrc, relative(script, cwd)], cwd,
                  log=log, extra_env={"PDK_ROOT": str(kit.root.parent)})     # the rc reads PDK_ROOT
    if p.returncode != 0 or "ILBEND_ERROR" in p.stdout:
        err = [ln for ln in p.stdout.splitlines() if "ILBEND_ERROR" in ln or "rror" in ln][:3]
        raise RunError(f"magic failed on {Path(script).name} (exit {p.returncode}): {' | '.join(err)} (log {log})")
    return p.stdout + p.stderr
