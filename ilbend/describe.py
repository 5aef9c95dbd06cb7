"""Stage 1, description: load and validate a macro description (YAML).

A macro is an lpflow driver cell, a serpentine SKY130 poly resistor loaded by a MOS gate
capacitance, and an lpflow receiver cell. Lengths are micrometres, written as plain numbers;
a length written with a unit suffix such as ``5u`` is rejected, because ngspice reads ``5u``
in a W or L as 5e-6 of the unit the model expects and shifts a resistor by about 10 % silently.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .cells import read_header, sensitising_values
from .errors import DescriptionError, KitError, SpecError
from .kit import Kit, open_kit
from .schema import Description, Problem, defaults_used, number_check, validate
from .yamlio import read_yaml

EXAMPLE = "tests/cases/macros/spine.yaml"
DRIVER_DATA_PIN = "A"      # the driver's data input (the lpflow cells' A); its other inputs are controls


@dataclass(frozen=True)
class Resistor:
    """The serpentine poly resistor, drawn dimensions in um."""
    material: str
    width_um: float
    legs_um: tuple[float, ...]
    uturns: int
    gap_um: float
    head: str

    @property
    def flavour(self) -> str:
        """The kit's fixed-width device name, e.g. sky130_fd_pr__res_high_po_0p69."""
        return f"sky130_fd_pr__{self.material}_{self.width_um:.2f}".replace(".", "p")

    @property
    def straight_length_um(self) -> float:
        """Total length of the straight legs, um (L of the layout equation)."""
        return float(sum(self.legs_um))


@dataclass(frozen=True)
class Load:
    """The MOS gate-capacitance load on the resistor's far end (source, drain, body on ground)."""
    device: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class CellRef:
    """A standard cell of the kit and how its pins connect to macro ports."""
    cell: str
    connect: dict


@dataclass(frozen=True)
class Macro:
    """A validated macro description."""
    name: str
    kit: Kit
    corner: str
    model_library: str
    cell_netlist: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    power: str
    ground: str
    driver: CellRef
    receiver: CellRef
    resistor: Resistor
    load: Load
    source: Path | None = field(default=None, compare=False)
    defaults_used: dict = field(default_factory=dict, compare=False)   # {field: value} the text left out

    @property
    def data_port(self) -> str:
        """The input port on the driver's data pin A: where the timed data path starts."""
        return self.driver.connect[DRIVER_DATA_PIN]


def length_um(value, field_name: str, allow_zero: bool = False) -> float:
    """A length in um from the description: a plain positive number; unit suffixes are rejected."""
    try:
        return number_check(0, lo_open=not allow_zero, unit="um")(value)
    except Problem as p:
        raise DescriptionError(field_name, p.problem, p.fix) from None


def parse_macro(data: dict, source: Path | None = None, marks: dict | None = None) -> Macro:
    """Validate a description already read from YAML; raise DescriptionError naming the field
    (KitError for a kit that is unknown or not installed). `marks` place the fields in `source`."""
    d = validate(Description, data, marks or {}, DescriptionError, str(source or ""), "description", EXAMPLE)
    kit = open_kit(d.kit)
    if kit.has_cell(d.name):
        raise DescriptionError("name", f"'{d.name}' is the name of a cell of {kit.name}", "choose another macro name")
    for role in ("driver", "receiver"):
        cell = getattr(d, role).cell
        if not kit.has_cell(cell):
            raise DescriptionError(f"{role}.cell", f"'{cell}' is not a cell of {kit.name}'s sky130_fd_sc_hd",
                                   "name a cell of the kit, e.g. sky130_fd_sc_hd__lpflow_isobufsrc_1")
    r, ld, p = d.resistor, d.load, d.ports
    return Macro(
        name=d.name, kit=kit, corner=d.corner, model_library=d.model_library, cell_netlist=d.cell_netlist,
        inputs=tuple(p.inputs), outputs=tuple(p.outputs), power=p.power, ground=p.ground,
        driver=CellRef(cell=d.driver.cell, connect=dict(d.driver.connect)),
        receiver=CellRef(cell=d.receiver.cell, connect=dict(d.receiver.connect)),
        resistor=Resistor(material=r.material, width_um=r.width, legs_um=tuple(r.legs), uturns=r.uturns,
                          gap_um=r.gap, head=r.head),
        load=Load(device=ld.device, w_um=ld.w, l_um=ld.l), source=source, defaults_used=defaults_used(d))


def load_macro(path: str | Path) -> Macro:
    """Read and validate a macro description file (schema, kit and cell names)."""
    data, marks = read_yaml(path, DescriptionError, "description", EXAMPLE)
    return parse_macro(data, source=Path(path), marks=marks)


def check_macro(path: str | Path, with_layout: bool = True) -> Macro:
    """Everything `run` would reject from the description alone, before any tool or ngspice runs:
    the schema, the kit and its cells, the ports and the pin plan (check_connections), the timing
    spec, and the layout's rules (ilbend.layout.draw.check_drawable): the resistor's geometry
    always, the cells' pin plans and the load's size when `with_layout`."""
    from .layout.draw import check_drawable
    from .spec import load_spec
    macro = load_macro(path)
    missing = macro.kit.missing_model_file(macro.model_library, macro.corner)
    if missing:
        raise KitError(f"kit {macro.kit.name} is partial: {missing}, which the {macro.model_library} model "
                       f"library's section {macro.corner} reads, is missing; reinstall the kit")
    check_connections(macro)
    check_drawable(macro, with_layout)
    lib = load_spec()["corners"][macro.corner].get("kit_liberty")
    if lib and not macro.kit.kit_liberty(lib).is_file():
        raise SpecError(f"corners.{macro.corner}.kit_liberty", f"{macro.kit.kit_liberty(lib)} is not in the kit",
                        f"name a file of {macro.kit.kit_liberty(lib).parent}")
    return macro


def _header(macro: Macro, role: str):
    """The kit header of the driver or the receiver: a combinational cell with one output."""
    cell = getattr(macro, role).cell
    try:
        h = read_header(macro.kit, cell)
    except (KeyError, ValueError) as e:
        raise DescriptionError(f"{role}.cell", f"{cell} cannot be characterised by Ilbend ({e})",
                               "choose a kit cell with one output that is a logic function of its inputs (no flip-flop, latch or tri-state output)") from None
    unknown = {n for f in h.functions.values() for n in re.findall(r"[A-Za-z_]\w*", f)} - set(h.inputs)
    if len(h.outputs) != 1 or not h.inputs or unknown:
        why = (f"has {len(h.outputs)} outputs" if len(h.outputs) != 1 else "has no inputs" if not h.inputs
               else "is not combinational (its output follows a stored state)")
        raise DescriptionError(f"{role}.cell", f"{cell} {why}; the {role} must be a combinational cell with "
                               f"one output", "choose such a cell, e.g. sky130_fd_sc_hd__lpflow_isobufsrc_1")
    return h


def check_connections(macro: Macro) -> None:
    """The pin plan against the kit's Verilog and LEF: each `connect` key is a signal pin of its cell
    and each value a declared port; the driver's output and the receiver's one free input (the
    resistor's ends) are left out; every other input is connected to an input port, the receiver's
    output to the output port; every input port reaches the output. DescriptionError otherwise."""
    from .characterise import macro_header
    ports = macro.inputs + macro.outputs
    out_port = macro.outputs[0]
    heads = {role: _header(macro, role) for role in ("driver", "receiver")}
    for role, h in heads.items():
        ref = getattr(macro, role)
        supplies = [pg.name for pg in h.pg_pins]
        for pin, port in ref.connect.items():
            where = f"{role}.connect.{pin}"
            if pin in supplies:
                raise DescriptionError(where, f"{pin} is a supply pin of {ref.cell}; supply pins join ports.power "
                                       f"and ports.ground by themselves", f"remove {pin} from {role}.connect")
            if pin not in h.inputs + h.outputs:
                raise DescriptionError(where, f"{pin} is not a pin of {ref.cell}",
                                       f"use its signal pins: {', '.join(h.inputs + h.outputs)}")
            if port not in ports:
                raise DescriptionError(where, f"'{port}' is not a declared port",
                                       f"connect to one of {', '.join(ports)}, or declare '{port}' in ports.inputs")
            if pin in h.inputs and port == out_port:
                raise DescriptionError(where, f"input pin {pin} is connected to the output port '{port}', which "
                                       f"the receiver's output drives", "connect it to an input port")
        open_inputs = [p for p in h.inputs if p not in ref.connect]
        if role == "driver":
            if DRIVER_DATA_PIN not in h.inputs:
                raise DescriptionError("driver.cell", f"{ref.cell} has no data input {DRIVER_DATA_PIN}, where the "
                                       f"timed data path (SDF, sign-off) starts",
                                       "choose a driver with a data input A, e.g. sky130_fd_sc_hd__lpflow_isobufsrc_1")
            if h.outputs[0] in ref.connect:
                raise DescriptionError(f"driver.connect.{h.outputs[0]}", f"{h.outputs[0]} is the driver's output, "
                                       f"which the resistor joins to the receiver", f"remove {h.outputs[0]} from "
                                       f"driver.connect")
            if open_inputs:
                raise DescriptionError("driver.connect", f"leaves input {', '.join(open_inputs)} of {ref.cell} open",
                                       "connect every driver input to an input port")
        else:
            if ref.connect.get(h.outputs[0]) != out_port:
                raise DescriptionError(f"receiver.connect.{h.outputs[0]}", f"the receiver's output {h.outputs[0]} "
                                       f"does not drive the output port '{out_port}'",
                                       f"write {h.outputs[0]}: {out_port} in receiver.connect")
            if len(open_inputs) != 1:
                raise DescriptionError("receiver.connect", f"leaves {len(open_inputs)} inputs of {ref.cell} open "
                                       f"({', '.join(open_inputs) or 'none'}); exactly one, the resistor's far end, "
                                       f"must be", "connect every receiver input but the far end to an input port")
            if not _toggles(h, open_inputs[0]):
                raise DescriptionError("receiver.connect", f"the far-end pin {open_inputs[0]} never changes "
                                       f"{ref.cell}'s output", "leave open the receiver input that the signal drives")
    used = {p for h, ref in ((heads["driver"], macro.driver), (heads["receiver"], macro.receiver))
            for pin, p in ref.connect.items() if pin in h.inputs}
    timed = {rel for rel, _, _ in macro_header(macro).arcs}
    for i, port in enumerate(macro.inputs):
        if port not in used:
            raise DescriptionError(f"ports.inputs[{i}]", f"input '{port}' is connected to no cell pin",
                                   "connect it in driver.connect or receiver.connect, or remove it")
        if port not in timed:
            raise DescriptionError(f"ports.inputs[{i}]", f"input '{port}' never changes the output '{out_port}', "
                                   f"so it has no timing arc", "connect it to a pin that steers the output")


def _toggles(header, pin: str) -> bool:
    """Whether `pin` changes the cell's output for some values of its other inputs."""
    try:
        sensitising_values(header, pin, header.outputs[0])
        return True
    except ValueError:
        return False


def shown_source(macro: Macro) -> str:
    """The description file as a report names it: relative to the working folder when it lies below it,
    else its file name (never a machine path); the macro's name when it came from no file."""
    if macro.source is None:
        return macro.name
    src, cwd = Path(macro.source).resolve(), Path.cwd().resolve()
    return src.relative_to(cwd).as_posix() if src.is_relative_to(cwd) else src.name
