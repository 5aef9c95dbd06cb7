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

import yaml

from .errors import DescriptionError
from .kit import Kit, open_kit

MATERIALS = ("res_high_po", "res_xhigh_po")
FLAVOUR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
HEAD_TYPES = ("kit",)
LOAD_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MODEL_LIBRARIES = ("legacy", "combined")
CELL_NETLISTS = ("extracted", "plain")      # Magic-extracted cells (parasitic C) or the kit's netlist
CORNERS = ("tt", "ss", "ff", "hh", "ll")

_SUFFIXED = re.compile(r"^\s*[-+]?[0-9.]+(e[-+]?\d+)?\s*[a-zA-Zµ]+\s*$")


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


def _need(d: dict, key: str, where: str):
    if not isinstance(d, dict) or key not in d:
        raise DescriptionError(f"{where}{key}", "is missing", f"add '{key}:' to the description")
    return d[key]


def length_um(value, field_name: str, allow_zero: bool = False) -> float:
    """A length in um from the description: a plain positive number; unit suffixes are rejected."""
    if isinstance(value, bool) or value is None:
        raise DescriptionError(field_name, f"{value!r} is not a length", "write a plain number of micrometres, e.g. 5")
    if isinstance(value, str):
        if _SUFFIXED.match(value) and value.strip().lower().endswith("u"):
            raise DescriptionError(
                field_name, f"'{value}' has a u suffix, which shifts a resistor by about 10 % with no error from ngspice",
                f"write the number of micrometres without a suffix, e.g. {value.strip()[:-1]}")
        raise DescriptionError(field_name, f"'{value}' is not a plain number",
                               "write the number of micrometres without a unit, e.g. 5")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise DescriptionError(field_name, f"{value!r} is not a number", "write a plain number of micrometres")
    if v < 0 or (v == 0 and not allow_zero):
        raise DescriptionError(field_name, f"{v} is not a positive length", "give a length greater than zero")
    return v


def _cell(d: dict, where: str, kit: Kit) -> CellRef:
    cell = _need(d, "cell", f"{where}.")
    if not isinstance(cell, str) or not kit.has_cell(cell):
        raise DescriptionError(f"{where}.cell", f"'{cell}' is not a cell of {kit.name}'s sky130_fd_sc_hd",
                               "name a cell of the kit, e.g. sky130_fd_sc_hd__lpflow_isobufsrc_1")
    return CellRef(cell=cell, connect=dict(d.get("connect") or {}))


def parse_macro(data: dict, source: Path | None = None) -> Macro:
    """Validate a description already read from YAML; raise DescriptionError naming the field."""
    if not isinstance(data, dict):
        raise DescriptionError("(top)", "the description is not a mapping", "write 'name:', 'kit:', ... as YAML keys")
    kit = open_kit(_need(data, "kit", ""))
    name = _need(data, "name", "")
    if not isinstance(name, str) or not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", name):
        raise DescriptionError("name", f"{name!r} is not a cell name", "use letters, digits and _ only")
    corner = data.get("corner", "tt")
    if corner not in CORNERS:
        raise DescriptionError("corner", f"'{corner}' is not a known corner", f"use one of {', '.join(CORNERS)}")
    lib = data.get("model_library", "legacy")
    if lib not in MODEL_LIBRARIES:
        raise DescriptionError("model_library", f"'{lib}' is not a model library",
                               f"use one of {', '.join(MODEL_LIBRARIES)}")
    cell_netlist = data.get("cell_netlist", "extracted")
    if cell_netlist not in CELL_NETLISTS:
        raise DescriptionError("cell_netlist", f"'{cell_netlist}' is not a cell netlist kind",
                               f"use one of {', '.join(CELL_NETLISTS)}")
    ports = _need(data, "ports", "")
    inputs = tuple(_need(ports, "inputs", "ports."))
    outputs = tuple(_need(ports, "outputs", "ports."))
    r = _need(data, "resistor", "")
    material = _need(r, "material", "resistor.")
    if material not in MATERIALS:
        raise DescriptionError("resistor.material", f"'{material}' is not a known material",
                               f"use one of {', '.join(MATERIALS)}")
    width = length_um(_need(r, "width", "resistor."), "resistor.width")
    if not any(abs(width - w) < 1e-9 for w in FLAVOUR_WIDTHS_UM):
        raise DescriptionError("resistor.width", f"{width} um is not a width of {material}'s fixed-width flavours",
                               f"use one of {', '.join(str(w) for w in FLAVOUR_WIDTHS_UM)}")
    legs_raw = _need(r, "legs", "resistor.")
    if not isinstance(legs_raw, list) or not legs_raw:
        raise DescriptionError("resistor.legs", "is not a list of leg lengths", "write e.g. legs: [4.91, 3.62, 4.91]")
    legs = tuple(length_um(v, f"resistor.legs[{i}]") for i, v in enumerate(legs_raw))
    uturns = _need(r, "uturns", "resistor.")
    if isinstance(uturns, bool) or not isinstance(uturns, int) or uturns < 0:
        raise DescriptionError("resistor.uturns", f"{uturns!r} is not a U-turn count", "give a whole number >= 0")
    if uturns != len(legs) - 1:
        raise DescriptionError("resistor.uturns", f"{uturns} U-turns do not fit {len(legs)} legs",
                               f"a serpentine of {len(legs)} legs has {len(legs) - 1} U-turns")
    gap = length_um(_need(r, "gap", "resistor."), "resistor.gap", allow_zero=(uturns == 0))
    head = r.get("head", "kit")
    if head not in HEAD_TYPES:
        raise DescriptionError("resistor.head", f"'{head}' is not a head type", f"use one of {', '.join(HEAD_TYPES)}")
    ld = _need(data, "load", "")
    device = _need(ld, "device", "load.")
    if device not in LOAD_DEVICES:
        raise DescriptionError("load.device", f"'{device}' is not a load device", f"use one of {', '.join(LOAD_DEVICES)}")
    load = Load(device=device, w_um=length_um(_need(ld, "w", "load."), "load.w"),
                l_um=length_um(_need(ld, "l", "load."), "load.l"))
    return Macro(
        name=name, kit=kit, corner=corner, model_library=lib, cell_netlist=cell_netlist, inputs=inputs, outputs=outputs,
        power=ports.get("power", "VPWR"), ground=ports.get("ground", "VGND"),
        driver=_cell(_need(data, "driver", ""), "driver", kit),
        receiver=_cell(_need(data, "receiver", ""), "receiver", kit),
        resistor=Resistor(material=material, width_um=width, legs_um=legs, uturns=uturns, gap_um=gap, head=head),
        load=load, source=source)


def load_macro(path: str | Path) -> Macro:
    """Read and validate a macro description file."""
    path = Path(path)
    with open(path) as fh:
        data = yaml.safe_load(fh)
    return parse_macro(data, source=path)
