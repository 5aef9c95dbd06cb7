"""Deliberate test bugs, applied to copies: each patch in tests/cases/faults/ is a unified diff of one
product file (paths from the repository root, `--- ilbend/x.py` / `+++ ilbend/x.py`) whose first lines
say that it is a deliberate test bug and what it breaks. `planted_module` copies the product file,
applies the patch with GNU patch (no fuzz: a patch that no longer applies fails the test that uses it)
and imports the copy beside the product's module, which stays untouched.
"""
from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from types import ModuleType

REPO = Path(__file__).resolve().parent.parent
FAULTS = REPO / "tests" / "cases" / "faults"
HEADER = "Deliberate test bug"


def patch_target(patch: Path) -> str:
    """The product file a patch edits (its `+++` line), e.g. "ilbend/predict.py"."""
    m = re.search(r"^\+\+\+ (\S+)", patch.read_text(), flags=re.M)
    if not m:
        raise AssertionError(f"{patch}: no '+++ ilbend/...' line: not a unified diff")
    return m.group(1)


def patch_file(name: str | Path) -> Path:
    """tests/cases/faults/<name>.patch, or `name` itself when it is a Path."""
    return name if isinstance(name, Path) else FAULTS / f"{name}.patch"


def planted_copy(name: str | Path, into: Path | None = None) -> Path:
    """The product file that tests/cases/faults/<name>.patch edits, copied below `into` (a fresh
    temporary folder by default) at its path from the repository root and patched. Returns the copy."""
    patch = patch_file(name)
    text = patch.read_text()
    if not text.startswith(HEADER):
        raise AssertionError(f"{patch}: its first line must say '{HEADER}: ...'")
    target = patch_target(patch)
    root = Path(into) if into is not None else Path(tempfile.mkdtemp(prefix=f"planted-{patch.stem}-"))
    copy = root / target
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(REPO / target, copy)
    p = subprocess.run(["patch", "-p0", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-s",
                        "-d", str(root), "-i", str(patch)], capture_output=True, text=True)
    if p.returncode != 0:
        raise AssertionError(f"{patch} does not apply to {target} (patch exit {p.returncode}): "
                             f"{(p.stdout + p.stderr).strip()[:400]}")
    if copy.read_text() == (REPO / target).read_text():
        raise AssertionError(f"{patch} changes nothing in {target}")
    return copy


def planted_module(name: str | Path) -> ModuleType:
    """The product module that tests/cases/faults/<name>.patch edits, patched in a copy and imported as
    <its package>.<module>__planted_<name> (relative imports resolve to the product's own modules)."""
    patch = patch_file(name)
    target = patch_target(patch)
    copy = planted_copy(patch)
    dotted = target[:-3].replace("/", ".")
    mod_name = f"{dotted}__planted_{patch.stem.replace('-', '_')}"
    # a package's __init__.py is imported as a plain module of that package (its relative imports
    # resolve from the package, as the product's own do)
    spec = importlib.util.spec_from_file_location(mod_name, copy, submodule_search_locations=None)
    module = importlib.util.module_from_spec(spec)
    sys.modules[mod_name] = module            # dataclasses look their module up here
    spec.loader.exec_module(module)
    return module
