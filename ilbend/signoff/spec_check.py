"""Compare what we WROTE (SDC and Liberty, read back from the files) with the timing spec.

Every mismatch raises GateError naming the file, the item, the written value and the spec's value.
Compared: SDC clock, input/output delays, input transition, load, derates, max_transition; Liberty
units, thresholds, no `default_*` stand-in, every pin's max_transition, table index ends and points,
nominal and operating conditions, and the corner-RC pair named in the header comment.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .. import gates
from ..errors import GateError
from ..liberty.reader import read_liberty
from ..sdc.reader import read_sdc
from ..spec import load_spec

REL = 1e-6     # equality of a written number read back: the writers print 6+ significant digits, so this is
               # the files' print resolution, not a limit of the spec (the spec's values are compared equal)


def _eq(where: str, what: str, got, want, rel: float = REL, field: str = ""):
    """got == want (numbers within `rel`, the print resolution unless a spec tolerance is given), else
    GateError naming `field`, the spec's name of `want`."""
    if isinstance(want, (int, float)) and not isinstance(want, bool):
        ok = got is not None and math.isclose(float(got), float(want), rel_tol=rel, abs_tol=1e-12)
    else:
        ok = got == want
    if not ok:
        said = f"the spec's {field} is {want!r}" if field else f"the spec says {want!r}"
        raise GateError(f"{where}: {what} is {got!r}, {said}")


def check_sdc(path, inputs: list[str], outputs: list[str], spec: dict | None = None) -> None:
    """The written SDC against spec['sdc'], ['derates'], ['limits']['max_transition']."""
    spec = spec or load_spec()
    s, d = spec["sdc"], spec["derates"]
    r = read_sdc(path)
    w = str(path)
    clk = s["virtual_clock"]
    if r["clock"] is None:
        raise GateError(f"{w}: no create_clock")
    _eq(w, "clock name", r["clock"]["name"], clk["name"], field="sdc.virtual_clock.name")
    _eq(w, "clock period (ns)", r["clock"]["period"], clk["period"], field="sdc.virtual_clock.period")
    for p in inputs:
        v = r["input_delay"].get(p)
        _eq(w, f"set_input_delay on {p} (ns)", v and v[0], s["input_delay"], field="sdc.input_delay")
        _eq(w, f"set_input_delay clock on {p}", v and v[1], clk["name"], field="sdc.virtual_clock.name")
        _eq(w, f"set_input_transition on {p} (ns)", r["input_transition"].get(p), s["input_transition"],
            field="sdc.input_transition")
    for p in outputs:
        v = r["output_delay"].get(p)
        _eq(w, f"set_output_delay on {p} (ns)", v and v[0], s["output_delay"], field="sdc.output_delay")
        _eq(w, f"set_output_delay clock on {p}", v and v[1], clk["name"], field="sdc.virtual_clock.name")
        _eq(w, f"set_load on {p} (pF)", r["load"].get(p), s["output_load"], field="sdc.output_load")
    for when in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            _eq(w, f"set_timing_derate -{when} -{kind}", r["derate"].get((when, kind)), d[when],
                field=f"derates.{when}")
    _eq(w, "set_max_transition (ns)", r["max_transition"], spec["limits"]["max_transition"],
        field="limits.max_transition")


def _unit(s: str) -> str:
    return re.sub(r"\s+", "", str(s)).lower()


def check_liberty(path, corner_name: str, spec: dict | None = None) -> None:
    """The written Liberty against the spec's units, thresholds, limits and the corner-RC pair `corner_name`."""
    spec = spec or load_spec()
    lib = read_liberty(path)
    w = str(path)
    a = lib["attributes"]
    units = spec["units"]
    for attr, key in (("time_unit", "time"), ("voltage_unit", "voltage"), ("current_unit", "current"),
                      ("pulling_resistance_unit", "resistance"), ("leakage_power_unit", "leakage_power")):
        _eq(w, attr, _unit(a.get(attr)), _unit(units[key]))
    cl = lib["complex"].get("capacitive_load_unit", [[None, None]])[0]
    _eq(w, "capacitive_load_unit", _unit(f"{float(cl[0]):g}{cl[1]}"), _unit(units["capacitive_load"]))
    th = spec["thresholds"]
    for e in ("rise", "fall"):
        _eq(w, f"input_threshold_pct_{e}", float(a.get(f"input_threshold_pct_{e}", "nan")), th["input_delay"])
        _eq(w, f"output_threshold_pct_{e}", float(a.get(f"output_threshold_pct_{e}", "nan")), th["output_delay"])
        _eq(w, f"slew_lower_threshold_pct_{e}", float(a.get(f"slew_lower_threshold_pct_{e}", "nan")), th["slew_lower"])
        _eq(w, f"slew_upper_threshold_pct_{e}", float(a.get(f"slew_upper_threshold_pct_{e}", "nan")), th["slew_upper"])
    _eq(w, "slew_derate_from_library", float(a.get("slew_derate_from_library", "nan")), th["slew_derate_from_library"])
    lim = spec["limits"]
    stand_ins = sorted(k for k in a if k.startswith("default_") and k != "default_operating_conditions")
    if stand_ins:
        raise GateError(f"{w}: {', '.join(stand_ins)}: a default stands in for a quantity each cell must carry")
    c = spec["corners"][corner_name]
    _eq(w, "nom_temperature (C)", float(a.get("nom_temperature", "nan")), c["temperature"])
    _eq(w, "nom_voltage (V)", float(a.get("nom_voltage", "nan")), c["vdd"])
    oc = lib["operating_conditions"].get(a.get("default_operating_conditions"))
    if oc is None:
        raise GateError(f"{w}: default_operating_conditions names no operating_conditions group")
    _eq(w, "operating_conditions temperature (C)", float(oc["temperature"]), c["temperature"])
    _eq(w, "operating_conditions voltage (V)", float(oc["voltage"]), c["vdd"])
    m = re.search(r"Corner (\S+): fet (\S+), rc (\S+),", Path(path).read_text()[:4000])
    if not m:
        raise GateError(f"{w}: the header comment names no corner-RC pair")
    _eq(w, "corner", m.group(1), corner_name)
    _eq(w, "corner fet", m.group(2), c["fet"])
    _eq(w, "corner rc", m.group(3), c["rc"])
    n1, n2 = lim["table_points"]
    for cname, cell in lib["cells"].items():
        for pname, pin in cell["pins"].items():
            where = f"{w}: {cname}/{pname}"
            _eq(where, "max_transition (ns)", float(pin.get("max_transition", "nan")), lim["max_transition"],
                field="limits.max_transition")
            for arc in pin["timing"]:
                for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab = arc.get(t)
                    if tab is None:
                        raise GateError(f"{where}: arc from {arc.get('related_pin')} has no {t}")
                    tw = f"{where} {arc.get('related_pin')} {t}"
                    _eq(tw, "index_1 points", len(tab["index_1"]), n1, field="limits.table_points[0]")
                    _eq(tw, "index_2 points", len(tab["index_2"]), n2, field="limits.table_points[1]")
                    _eq(tw, "first input slew (ns)", tab["index_1"][0], lim["min_input_slew"],
                        field="limits.min_input_slew")
                    _eq(tw, "last input slew (ns)", tab["index_1"][-1], lim["max_transition"],
                        field="limits.max_transition")
                    _eq(tw, "first load (pF)", tab["index_2"][0], lim["min_load"], field="limits.min_load")
                    if "max_capacitance" in pin:
                        _eq(tw, "last load = max_capacitance (pF)", tab["index_2"][-1],
                            float(pin["max_capacitance"]))


def check_max_capacitance_rule(path, spec: dict | None = None) -> None:
    """The spec's max_capacitance rule on the written tables: at the slowest input slew and the last load
    (= max_capacitance), the worst output transition of a pin's arcs equals max_transition within the
    spec's tolerances.max_capacitance_check (both named in the GateError)."""
    spec = spec or load_spec()
    field = gates.tolerance_field("max_capacitance_check", spec)
    rel = gates.spec_value(field, spec)
    mt = gates.spec_value("limits.max_transition", spec)
    lib = read_liberty(path)
    for cname, cell in lib["cells"].items():
        for pname, pin in cell["pins"].items():
            if not pin["timing"]:
                continue
            worst = max(arc[t]["values"][-1][-1] for arc in pin["timing"]
                        for t in ("rise_transition", "fall_transition"))
            gates.check_relative(f"{path}: {cname}/{pname}: transition at (max slew, max_capacitance) (ns) "
                                 f"against limits.max_transition", worst, mt, rel, field)
