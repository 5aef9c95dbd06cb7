"""The timing spec: SDC, derates, limits, tolerances, corner-RC pairs.

The spec is read, never retyped: every writer takes its values from here, and a test compares
what we write with this file. It is validated whole on reading (ilbend.schema.Spec): a wrong
key, type or value raises SpecError naming the field, before any tool runs.

Which file (spec_path): the command's --spec, else $ILBEND_SPEC, else ../shared/spec/timing.yaml
beside the repository (when Ilbend runs from a checkout), else the copy in the package
(ilbend/data/timing.yaml, the spec this version was built against; a test keeps it equal to
../shared's). Every report names the file it read (spec_label), never by a machine path.
"""
from __future__ import annotations

import functools
import hashlib
import os
from pathlib import Path

from .errors import SpecError
from .schema import Spec, validate
from .tables import Corner
from .yamlio import read_yaml

REPO = Path(__file__).resolve().parent.parent
PACKAGE_SPEC = Path(__file__).resolve().parent / "data" / "timing.yaml"
_chosen: Path | None = None           # the command's --spec (choose_spec)


def choose_spec(path: str | Path | None) -> None:
    """Use `path` (a command's --spec) before $ILBEND_SPEC; None goes back to the lookup order."""
    global _chosen
    _chosen = Path(path) if path else None


def shared_spec_path() -> Path | None:
    """../shared/spec/timing.yaml beside the repository; None when Ilbend is not run from a checkout
    (an installed package has no repository beside it)."""
    if not (REPO / "pyproject.toml").is_file():
        return None
    return REPO.parent / "shared" / "spec" / "timing.yaml"


def _lookup() -> tuple[Path, str]:
    """(the spec file, how it was chosen: '--spec', 'ILBEND_SPEC', 'shared' or 'package')."""
    if _chosen is not None:
        return _chosen, "--spec"
    env = os.environ.get("ILBEND_SPEC")
    if env:
        return Path(env), "ILBEND_SPEC"
    shared = shared_spec_path()
    if shared is not None and shared.is_file():
        return shared, "shared"
    return PACKAGE_SPEC, "package"


def spec_path() -> Path:
    """The spec file read: --spec, else $ILBEND_SPEC, else ../shared/spec/timing.yaml beside the
    repository, else the package copy."""
    return _lookup()[0]


def spec_label(path: str | Path | None = None) -> str:
    """The spec file read (default spec_path()) as a report writes it: 'package copy', the path
    relative to the repository's parent or to the current folder, and the file's sha256 (first 12
    hex digits); never a machine path."""
    p, how = (Path(path), "") if path else _lookup()
    p = p.resolve()
    shared = shared_spec_path()
    if p == PACKAGE_SPEC:
        name = "package copy (ilbend/data/timing.yaml)"
    elif shared is not None and p == shared.resolve():
        name = "../shared/spec/timing.yaml beside the repository"
    else:
        name = os.path.relpath(p, Path.cwd())
        name = f"{how} {name}" if how else name
    try:
        digest = hashlib.sha256(p.read_bytes()).hexdigest()[:12]
    except OSError:
        digest = "unreadable"
    return f"{name}, sha256 {digest}"


def load_spec(path: str | Path | None = None) -> dict:
    """The validated spec at `path` (else spec_path()) as the plain dict of the YAML file; read once
    per path, so a change of --spec or $ILBEND_SPEC takes effect."""
    if path:
        return _load(str(Path(path).resolve()), "")
    p, how = _lookup()
    return _load(str(p.resolve()), how)


_MISSING_FIX = {
    "--spec": "give --spec the path of a timing spec file (YAML), or leave --spec out",
    "ILBEND_SPEC": "set $ILBEND_SPEC to the path of a timing spec file (YAML), or unset it",
    "": "give the path of a timing spec file (YAML)",
}


@functools.lru_cache(maxsize=None)
def _load(path: str, how: str) -> dict:
    example = str(PACKAGE_SPEC)
    data, marks = read_yaml(path, SpecError, "timing spec", example,
                            missing_fix=_MISSING_FIX.get(how, _MISSING_FIX[""]))
    validate(Spec, data, marks, SpecError, path, "timing spec", example)
    return data


def check_built_corner(name: str, field: str = "--corner") -> None:
    """DescriptionError naming `field` when corner `name` is not built (ilbend.schema.BUILT_CORNERS)."""
    from .errors import DescriptionError
    from .schema import Problem, built_corner_check
    try:
        built_corner_check(name)
    except Problem as e:
        raise DescriptionError(field, e.problem, e.fix) from None


def corner(name: str, spec: dict | None = None) -> Corner:
    """The spec's corner-RC pair `name` (tt, ss, ff, hh, ll)."""
    s = spec or load_spec()
    c = s["corners"].get(name)
    if c is None:
        raise SpecError(f"corners.{name}", "is not in the spec", f"add it, or use one of {', '.join(s['corners'])}")
    return Corner(name=name, fet=c["fet"], rc=c["rc"], temperature_c=float(c["temperature"]), vdd_v=float(c["vdd"]))
