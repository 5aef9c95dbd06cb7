"""Sign-off gates: each compares a figure with an independent measurement and raises GateError
when it is outside its tolerance. Every tolerance and limit comes from the spec
(../shared/spec/timing.yaml: `tolerances`, `limits`, `derates`, `sdc`), read here by its dotted name
(`spec_value`), and every GateError names that field; no constant in Ilbend repeats one, and none is
ever widened to pass.
"""
from __future__ import annotations

import statistics

from .errors import GateError, SpecError
from .spec import load_spec

EXAMPLE = "../shared/spec/timing.yaml"


def spec_value(field: str, spec: dict | None = None) -> float:
    """The spec's number at the dotted `field` ("tolerances.pin_capacitance.relative",
    "limits.max_transition"); SpecError naming the field when it is missing or not a number (a spec
    read by load_spec is validated whole; this guards a spec dict handed in directly)."""
    node = spec or load_spec()
    for n, key in enumerate(field.split(".")):
        if not isinstance(node, dict) or key not in node:
            at = ".".join(field.split(".")[:n + 1])
            raise SpecError(at, "is missing", f"add it as in {EXAMPLE}")
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)):
        raise SpecError(field, f"{node!r} is not a number", f"write a plain number as in {EXAMPLE}")
    return float(node)


def tolerance_field(name: str, spec: dict | None = None) -> str:
    """The dotted field of tolerance `name`: tolerances.<name>.relative where the spec gives a
    mapping, tolerances.<name> where it gives a plain number (laplace_strip_relative,
    laplace_body_relative, planted_fault_margin)."""
    t = (spec or load_spec()).get("tolerances", {}).get(name)
    return f"tolerances.{name}.relative" if isinstance(t, dict) else f"tolerances.{name}"


def tolerance(name: str, spec: dict | None = None) -> float:
    """The spec's tolerance `name` (see tolerance_field)."""
    return spec_value(tolerance_field(name, spec), spec)


def rel_error(value: float, reference: float) -> float:
    return (value - reference) / reference


def check_relative(what: str, value: float, reference: float, tol: float, field: str = "") -> float:
    """|value/reference - 1| <= tol, else GateError naming `field`, the spec's name of tol.
    Returns the signed relative error."""
    err = rel_error(value, reference)
    if not abs(err) <= tol:
        raise GateError(f"{what}: {value:.6g} against {reference:.6g} is {100 * err:+.2f} %, "
                        f"outside +-{100 * tol:.4g} %" + (f" ({field})" if field else ""))
    return err


def check_tolerance(what: str, value: float, reference: float, name: str, spec: dict | None = None) -> float:
    """check_relative with the spec's tolerance `name`, named in the message."""
    return check_relative(what, value, reference, tolerance(name, spec), tolerance_field(name, spec))


def point_tolerance(spec: dict | None = None) -> tuple[float, float]:
    """(relative, absolute ns) of tolerances.transistor_point_worst."""
    return (spec_value("tolerances.transistor_point_worst.relative", spec),
            spec_value("tolerances.transistor_point_worst.absolute_ns", spec))


def point_limit_text(spec: dict | None = None) -> str:
    """The worst-point limit as text: 'max(<relative> %, <absolute_ns> ns) (tolerances.transistor_point_worst)'."""
    rel, abs_ns = point_tolerance(spec)
    return f"max({100 * rel:.4g} %, {abs_ns:g} ns) (tolerances.transistor_point_worst)"


def check_point(what: str, value_ns: float, reference_ns: float, spec: dict | None = None) -> float:
    """Worst-point gate: |value - reference| <= max(relative * |reference|, absolute_ns) of
    tolerances.transistor_point_worst."""
    rel, abs_ns = point_tolerance(spec)
    limit = max(rel * abs(reference_ns), abs_ns)
    diff = value_ns - reference_ns
    if not abs(diff) <= limit:
        raise GateError(f"{what}: {value_ns:.6g} ns against {reference_ns:.6g} ns differs by {diff:+.4g} ns, "
                        f"outside +-{limit:.4g} ns, {point_limit_text(spec)}")
    return diff


def check_path(what: str, value_ns: float, reference_ns: float, spec: dict | None = None) -> float:
    """Whole-path gate: relative error within tolerances.transistor_path_worst."""
    return check_tolerance(what, value_ns, reference_ns, "transistor_path_worst", spec)


def kit_median_field(kind: str) -> str:
    """tolerances.kit_table_median.<kind>, kind the cell netlist (extracted, plain)."""
    return f"tolerances.kit_table_median.{kind}"


def check_median(what: str, median_abs: float, kind: str = "plain", spec: dict | None = None) -> float:
    """A median |relative error| against the kit's shipped tables <= tolerances.kit_table_median.<kind>,
    else GateError naming the field. Returns the median."""
    field = kit_median_field(kind)
    tol = spec_value(field, spec)
    if not median_abs <= tol:
        raise GateError(f"{what}: median error {100 * median_abs:.1f} % against the kit's tables, "
                        f"outside {100 * tol:.4g} % ({field})")
    return median_abs


def check_kit_median(what: str, errors: list[float], kind: str = "plain", spec: dict | None = None) -> float:
    """Median |relative error| of `errors` against the kit's shipped tables (check_median)."""
    return check_median(what, statistics.median(abs(e) for e in errors), kind, spec)
