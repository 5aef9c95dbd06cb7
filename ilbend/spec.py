"""The timing spec (../shared/spec/timing.yaml): SDC, derates, limits, tolerances, corner-RC pairs.

The spec is read, never retyped: every writer takes its values from here, and a test compares
what we write with this file.
"""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

from .errors import IlbendError
from .tables import Corner

REPO = Path(__file__).resolve().parent.parent


def spec_path() -> Path:
    """$ILBEND_SPEC, else ../shared/spec/timing.yaml beside the repository."""
    env = os.environ.get("ILBEND_SPEC")
    return Path(env) if env else REPO.parent / "shared" / "spec" / "timing.yaml"


@functools.lru_cache(maxsize=None)
def load_spec(path: str | None = None) -> dict:
    p = Path(path) if path else spec_path()
    if not p.is_file():
        raise IlbendError(f"timing spec not found at {p}: put shared/ beside the repository or set ILBEND_SPEC")
    return yaml.safe_load(p.read_text())


def corner(name: str, spec: dict | None = None) -> Corner:
    """The spec's corner-RC pair `name` (tt, ss, ff, hh, ll)."""
    s = spec or load_spec()
    c = s["corners"].get(name)
    if c is None:
        raise IlbendError(f"corner {name!r} is not in the spec; known: {', '.join(s['corners'])}")
    return Corner(name=name, fet=c["fet"], rc=c["rc"], temperature_c=float(c["temperature"]), vdd_v=float(c["vdd"]))
