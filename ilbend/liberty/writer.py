"""Liberty writer: a `Library` (ilbend.tables) as a Liberty NLDM library that OpenSTA and Yosys read.

Units, thresholds and limits come from the spec (ilbend.spec), never retyped. The header writes
`delay_model : table_lookup` first (OpenSTA 3.1 drops every arc silently without it), then units,
thresholds, nominal conditions, operating_conditions, voltage_map and lu_table_template. No
`default_*` value is written: every pin carries its own capacitance and max_transition, and a
default would hide a quantity that is missing (leakage, for one) from every tool. The provenance
comment names the kit as $PDK_ROOT/sky130A/..., never this machine's install path. Tables are index_1 = input_net_transition (ns), index_2 =
total_output_net_capacitance (pF), with each table's own index_1/index_2 written inline.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..kit import shown_text
from ..spec import load_spec
from ..tables import CellModel, Corner, Library, Pin, TimingArc

# pg voltage names and their level: "vdd" (the corner's supply) or 0 V
VOLTAGE_NAMES = {"VPWR": "vdd", "VGND": 0.0, "VPB": "vdd", "VNB": 0.0, "KAPWR": "vdd"}
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def num(v: float) -> str:
    """A Liberty number: 9 significant digits, no exponent for ordinary values."""
    s = f"{float(v):.9g}"
    return s


def _unit(value: str) -> tuple[str, str]:
    """'1pF' -> ('1', 'pf'); '1ns' -> ('1', 'ns')."""
    m = re.match(r"^\s*([0-9.]+)\s*([A-Za-z]+)\s*$", str(value))
    if not m:
        raise ValueError(f"unit {value!r} is not <number><unit>")
    return m.group(1), m.group(2)


def operating_conditions_name(corner: Corner) -> str:
    """The kit's naming: <corner>_<T>C_<V>v<mV>, e.g. tt_025C_1v80, ff_n40C_1v95."""
    t = int(round(corner.temperature_c))
    ts = f"n{abs(t):02d}" if t < 0 else f"{t:03d}"
    v = f"{corner.vdd_v:.2f}".replace(".", "v")
    return f"{corner.name}_{ts}C_{v}"


def template_name(n1: int, n2: int) -> str:
    return f"del_1_{n1}_{n2}"


def _q(s: str) -> str:
    return '"' + s.replace('"', '\\"') + '"'


def _list(values) -> str:
    return _q(", ".join(num(v) for v in values))


def _provenance_comment(library: Library) -> list[str]:
    lines = ["/*", f" * Liberty library {library.name}, written by ilbend.liberty.writer.",
             f" * Corner {library.corner.name}: fet {library.corner.fet}, rc {library.corner.rc}, "
             f"{num(library.corner.temperature_c)} C, {num(library.corner.vdd_v)} V."]
    for k, v in sorted(library.provenance.items()):
        lines.append(f" * {k}: {' '.join(shown_text(str(v)).replace('*/', '* /').split())}")
    lines.append(" */")
    return lines


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def __call__(self, text: str):
        self.lines.append("  " * self.depth + text)

    def attr(self, name: str, value):
        self(f"{name} : {value};")

    def open(self, head: str):
        self(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self("}")


def _check_arc(cell: CellModel, arc: TimingArc):
    n1, n2 = len(arc.index_1_ns), len(arc.index_2_pf)
    for t in TABLES:
        tab = getattr(arc, t)
        if len(tab) != n1 or any(len(row) != n2 for row in tab):
            raise ValueError(f"{cell.name} {arc.related_pin}->{arc.pin} {t}: table is not {n1}x{n2}")


def _pin(w: _W, cell: CellModel, pin: Pin):
    w.open(f"pin ({_q(pin.name)})")
    w.attr("direction", _q(pin.direction))
    if pin.capacitance_pf is not None:
        w.attr("capacitance", num(pin.capacitance_pf))
    if pin.rise_capacitance_pf is not None:
        w.attr("rise_capacitance", num(pin.rise_capacitance_pf))
    if pin.fall_capacitance_pf is not None:
        w.attr("fall_capacitance", num(pin.fall_capacitance_pf))
    if pin.function:
        w.attr("function", _q(pin.function))
    if pin.max_capacitance_pf is not None:
        w.attr("max_capacitance", num(pin.max_capacitance_pf))
    if pin.max_transition_ns is not None:
        w.attr("max_transition", num(pin.max_transition_ns))
    if pin.isolation_cell_enable_pin:
        w.attr("isolation_cell_enable_pin", _q("true"))
    if pin.isolation_cell_data_pin:
        w.attr("isolation_cell_data_pin", _q("true"))
    if pin.power_down_function:
        w.attr("power_down_function", _q(pin.power_down_function))
    w.attr("related_power_pin", _q(pin.related_power_pin))
    w.attr("related_ground_pin", _q(pin.related_ground_pin))
    for arc in cell.arcs:
        if arc.pin != pin.name:
            continue
        _check_arc(cell, arc)
        w.open("timing ()")
        w.attr("related_pin", _q(arc.related_pin))
        w.attr("timing_sense", _q(arc.timing_sense))
        w.attr("timing_type", _q(arc.timing_type))
        if arc.when:
            w.attr("when", _q(arc.when))
        tname = template_name(len(arc.index_1_ns), len(arc.index_2_pf))
        for t in TABLES:
            w.open(f"{t} ({_q(tname)})")
            w(f"index_1 ({_list(arc.index_1_ns)});")
            w(f"index_2 ({_list(arc.index_2_pf)});")
            rows = getattr(arc, t)
            w("values ( \\")
            for i, row in enumerate(rows):
                end = ", \\" if i < len(rows) - 1 else " \\"
                w(f"  {_list(row)}{end}")
            w(");")
            w.close()
        w.close()
    w.close()


def liberty_text(library: Library, spec: dict | None = None) -> str:
    """The Liberty text of `library` (see write_liberty)."""
    spec = spec or load_spec()
    units, th, lim = spec["units"], spec["thresholds"], spec["limits"]
    corner = library.corner
    w = _W()
    w.lines += _provenance_comment(library)
    w.open(f"library ({_q(library.name)})")
    w('technology ("cmos");')
    w.attr("delay_model", "table_lookup")
    w.attr("time_unit", _q("".join(_unit(units["time"]))))
    w.attr("voltage_unit", _q("".join(_unit(units["voltage"]))))
    w.attr("current_unit", _q("".join(_unit(units["current"]))))
    w.attr("pulling_resistance_unit", _q("".join(_unit(units["resistance"]))))
    w.attr("leakage_power_unit", _q("".join(_unit(units["leakage_power"]))))
    cn, cu = _unit(units["capacitive_load"])
    w(f"capacitive_load_unit ({cn}, {cu.lower()});")
    for edge in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{edge}", num(th["input_delay"]))
    for edge in ("rise", "fall"):
        w.attr(f"output_threshold_pct_{edge}", num(th["output_delay"]))
    for edge in ("rise", "fall"):
        w.attr(f"slew_lower_threshold_pct_{edge}", num(th["slew_lower"]))
        w.attr(f"slew_upper_threshold_pct_{edge}", num(th["slew_upper"]))
    w.attr("slew_derate_from_library", num(th["slew_derate_from_library"]))
    w.attr("nom_process", num(1.0))
    w.attr("nom_temperature", num(corner.temperature_c))
    w.attr("nom_voltage", num(corner.vdd_v))
    oc = operating_conditions_name(corner)
    w.open(f"operating_conditions ({_q(oc)})")
    w.attr("process", num(1.0))
    w.attr("temperature", num(corner.temperature_c))
    w.attr("voltage", num(corner.vdd_v))
    w.attr("tree_type", _q("balanced_tree"))
    w.close()
    w.attr("default_operating_conditions", _q(oc))
    for vname, level in VOLTAGE_NAMES.items():
        v = corner.vdd_v if level == "vdd" else level
        w(f"voltage_map ({vname}, {num(v)});")
    shapes = sorted({(len(a.index_1_ns), len(a.index_2_pf)) for c in library.cells for a in c.arcs})
    for n1, n2 in shapes:
        w.open(f"lu_table_template ({_q(template_name(n1, n2))})")
        w.attr("variable_1", TEMPLATE_VARIABLES[0])
        w.attr("variable_2", TEMPLATE_VARIABLES[1])
        w(f"index_1 ({_list(range(1, n1 + 1))});")
        w(f"index_2 ({_list(range(1, n2 + 1))});")
        w.close()
    for cell in library.cells:
        w.open(f"cell ({_q(cell.name)})")
        w.attr("area", num(cell.area_um2))
        if cell.cell_footprint:
            w.attr("cell_footprint", _q(cell.cell_footprint))
        if cell.is_isolation_cell:
            w.attr("is_isolation_cell", _q("true"))
        if cell.always_on:
            w.attr("always_on", _q("true"))
        for pg in cell.pg_pins:
            if pg.voltage_name not in VOLTAGE_NAMES:
                raise ValueError(f"{cell.name}: pg_pin {pg.name} voltage_name {pg.voltage_name} has no voltage_map")
            w.open(f"pg_pin ({_q(pg.name)})")
            w.attr("pg_type", _q(pg.pg_type))
            w.attr("voltage_name", _q(pg.voltage_name))
            if pg.related_bias_pin:
                w.attr("related_bias_pin", _q(pg.related_bias_pin))
            if pg.physical_connection:
                w.attr("physical_connection", _q(pg.physical_connection))
            w.close()
        order = sorted(cell.pins, key=lambda p: (p.direction != "input", p.name))
        for pin in order:
            _pin(w, cell, pin)
        w.close()
    w.close()
    return "\n".join(w.lines) + "\n"


def write_liberty(library: Library, path: str | Path, spec: dict | None = None) -> Path:
    """Write `library` as Liberty to `path` (units ns, pF, V, mA, kohm, nW from the spec)."""
    path = Path(path)
    path.write_text(liberty_text(library, spec))
    return path
