"""The timing spec (../shared/spec/timing.yaml): SDC, derates, limits, tolerances, corner-RC pairs.

The spec is read, never retyped: every writer takes its values from here, and a test compares
what we write with this file. It is validated whole on reading (ilbend.schema.Spec): a wrong
key, type or value raises SpecError naming the field, before any tool runs.
"""
from __future__ import annotations

import functools
import os
from pathlib import Path

from .errors import SpecError
from .schema import Spec, validate
from .tables import Corner
from .yamlio import read_yaml

REPO = Path(__file__).resolve().parent.parent


def spec_path() -> Path:
    """$ILBEND_SPEC, else ../shared/spec/timing.yaml beside the repository."""
    env = os.environ.get("ILBEND_SPEC")
    return Path(env) if env else REPO.parent / "shared" / "spec" / "timing.yaml"


def load_spec(path: str | Path | None = None) -> dict:
    """The validated spec at `path` (else spec_path()) as the plain dict of the YAML file; read once
    per path, so a change of $ILBEND_SPEC takes effect."""
    return _load(str(Path(path or spec_path()).resolve()))


@functools.lru_cache(maxsize=None)
def _load(path: str) -> dict:
    example = str(REPO.parent / "shared" / "spec" / "timing.yaml")
    data, marks = read_yaml(path, SpecError, "timing spec", example,
                            missing_fix="put shared/ beside the repository or set ILBEND_SPEC")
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
