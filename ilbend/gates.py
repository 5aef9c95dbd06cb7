"""Sign-off gates: each compares a figure with an independent measurement and raises GateError
when it is outside its tolerance. Every tolerance comes from the spec (../shared/spec/timing.yaml, `tolerances`); no
constant here repeats one, and none is ever widened to pass.
"""
from __future__ import annotations

import statistics

from .errors import GateError
from .spec import load_spec


def tolerance(name: str, spec: dict | None = None) -> float:
    """The spec's tolerance `name`: tolerances.<name>.relative, or tolerances.<name> where it is a
    plain number (laplace_strip_relative, laplace_body_relative, planted_fault_margin)."""
    t = (spec or load_spec())["tolerances"][name]
    return float(t["relative"] if isinstance(t, dict) else t)


def rel_error(value: float, reference: float) -> float:
    return (value - reference) / reference


def check_relative(what: str, value: float, reference: float, tol: float) -> float:
    """|value/reference - 1| <= tol, else GateError. Returns the signed relative error."""
    err = rel_error(value, reference)
    if not abs(err) <= tol:
        raise GateError(f"{what}: {value:.6g} against {reference:.6g} is {100 * err:+.2f} %, "
                        f"outside +-{100 * tol:.1f} %")
    return err


def point_tolerance(spec: dict | None = None) -> tuple[float, float]:
    t = (spec or load_spec())["tolerances"]["transistor_point_worst"]
    return float(t["relative"]), float(t["absolute_ns"])


def check_point(what: str, value_ns: float, reference_ns: float, spec: dict | None = None) -> float:
    """Worst-point gate: |value - reference| <= max(relative * |reference|, absolute_ns)."""
    rel, abs_ns = point_tolerance(spec)
    limit = max(rel * abs(reference_ns), abs_ns)
    diff = value_ns - reference_ns
    if not abs(diff) <= limit:
        raise GateError(f"{what}: {value_ns:.6g} ns against {reference_ns:.6g} ns differs by {diff:+.4g} ns, "
                        f"outside +-{limit:.4g} ns (max({100 * rel:.0f} %, {abs_ns} ns))")
    return diff


def check_path(what: str, value_ns: float, reference_ns: float, spec: dict | None = None) -> float:
    """Whole-path gate: relative error <= transistor_path_worst (10 %)."""
    return check_relative(what, value_ns, reference_ns, tolerance("transistor_path_worst", spec))


def check_kit_median(what: str, errors: list[float], kind: str = "plain", spec: dict | None = None) -> float:
    """Median |relative error| against the kit's shipped tables <= kit_table_median[kind]."""
    tol = float((spec or load_spec())["tolerances"]["kit_table_median"][kind])
    med = statistics.median(abs(e) for e in errors)
    if not med <= tol:
        raise GateError(f"{what}: median error {100 * med:.1f} % against the kit's tables, "
                        f"outside {100 * tol:.0f} % ({kind})")
    return med
