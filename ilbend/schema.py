"""Strict schemas (pydantic 2) of a macro description and of the timing spec.

Every key is known (an unknown one is rejected with the nearest known name), every value has its
type, is finite and lies in its range, and every list is bounded, so that Magic, KLayout and
ngspice stay bounded. ``validate(model, data, marks, error, where)`` returns the validated model
or raises ``error(field, problem, fix)`` for the first problem, ``field`` its dotted path (e.g.
``resistor.legs[1]``) and the problem naming file, line and column. Lengths are micrometres.
"""
from __future__ import annotations

import difflib
import math
import re
from typing import Annotated, Optional

from pydantic import AfterValidator, BaseModel, BeforeValidator, ConfigDict, ValidationError, model_validator

from .kit import KNOWN_KITS
from .yamlio import dotted

# --- what a description may name --------------------------------------------------------------
MATERIALS = ("res_high_po", "res_xhigh_po")
FLAVOUR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
HEAD_TYPES = ("kit",)
LOAD_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MODEL_LIBRARIES = ("legacy", "combined")
CELL_NETLISTS = ("extracted", "plain")      # Magic-extracted cells (parasitic C) or the kit's netlist
CORNERS = ("tt", "ss", "ff", "hh", "ll")
BUILT_CORNERS = ("tt",)
"""The corners a run may use. tt loads the model library's tt section, whose resistor and capacitor
files are the typical ones, the spec's pair for tt. ss, ff, hh and ll need the transistor corner's
files composed with their RC corner's (the libraries' ss and ff sections hold the typical RC files):
not built; each stands on NOT_YET_MET.md as corner:<name>, and is refused until it is."""


def built_corner_check(v):
    """A corner of CORNERS that is built (BUILT_CORNERS); else Problem naming its NOT_YET_MET.md row."""
    if isinstance(v, str) and v in CORNERS and v not in BUILT_CORNERS:
        raise Problem(f"corner {v} is not built yet: Ilbend does not yet compose its transistor and RC corner "
                      f"files (NOT_YET_MET.md row corner:{v})", f"use {', '.join(BUILT_CORNERS)}")
    return v

# --- size limits: Magic, KLayout and ngspice stay bounded ---------------------------------------
MAX_LEGS = 50
MAX_LEG_UM = 200.0
MAX_GAP_UM = 10.0
LOAD_W_UM = (0.36, 100.0)       # the 1.8 V FET models' bins (W and L ranges of the kit's .pm3 files)
LOAD_L_UM = (0.15, 100.0)
MAX_INPUTS = 8                  # truth tables of 2**inputs rows
MAX_CONNECT = 16
MAX_NAME_CHARS = 64
MAX_SPEC_CELLS = 50
TABLE_POINTS = (7, 15)          # the spec's 7 at least; an arc's pre-scan runs (2 n - 1)^2 transients (841 at 15)
MAX_FILES_PER_RC = 10

_IDENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_SUFFIXED = re.compile(r"^[-+]?[0-9.]+(e[-+]?\d+)?\s*[a-zA-Zµ]+$")
# Names a port may not take: ngspice joins a node 'gnd' to ground 0; rnear and rfar are the macro's
# own nets on the resistor's ends (decks, Verilog, SPEF).
RESERVED_PORTS = ("gnd", "rnear", "rfar")
RESERVED_MACROS = ("ilbend_line", "ilbend_farload")      # subcircuits the decks define beside the macro
VERILOG_KEYWORDS = frozenset("""
always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default
defparam design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive
endspecify endtable endtask event for force forever fork function generate genvar highz0 highz1 if
ifnone incdir include initial inout input instance integer join large liblist library localparam
macromodule medium module nand negedge nmos nor noshowcancelled not notif0 notif1 or output parameter
pmos posedge primitive pull0 pull1 pulldown pullup pulsestyle_onevent pulsestyle_ondetect rcmos real
realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small
specify specparam strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1
triand trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor""".split())


class Problem(ValueError):
    """A value's problem and its fix; `field` when a rule of a mapping names one of its keys."""

    def __init__(self, problem: str, fix: str, field=None):
        super().__init__(problem)
        self.problem, self.fix, self.field = problem, fix, field


def _show(v) -> str:
    if isinstance(v, dict):
        return "a mapping"
    if isinstance(v, list):
        return "a list"
    if v is None:
        return "empty (null)"
    text = repr(v)
    return text if len(text) <= 40 else text[:37] + "..."


def _g(x: float) -> str:
    return f"{x:.10g}"


class Strict(BaseModel):
    """A mapping whose keys are all known: an unknown key names the nearest known one."""
    model_config = ConfigDict(strict=True, frozen=True, protected_namespaces=())

    @model_validator(mode="before")
    @classmethod
    def _known_keys(cls, data):
        if isinstance(data, dict):
            known = list(cls.model_fields)
            for key in data:
                if key not in cls.model_fields:
                    near = difflib.get_close_matches(str(key), known, n=1, cutoff=0.75)
                    raise Problem(f"unknown key; did you mean '{near[0]}'?" if near else "unknown key",
                                  f"correct or remove '{key}' (keys here: {', '.join(known)})", field=key)
        return data


# --- value types ----------------------------------------------------------------------------------
def plain_number(v, unit: str = "") -> float:
    """A plain finite number. A length written with a unit suffix ('5u') is rejected: ngspice reads
    5u in a W or L as 5e-6 of the unit the model expects and shifts a resistor by about 10 %."""
    um = unit == "um"
    if isinstance(v, str):
        s = v.strip()
        if um and _SUFFIXED.match(s) and s.lower().endswith("u"):
            raise Problem(f"'{v}' has a u suffix, which shifts a resistor by about 10 % with no error from "
                          f"ngspice", f"write the number of micrometres without a suffix, e.g. {s[:-1]}")
        try:
            float(s)
            note = " (YAML reads a quoted number, or 1e3 without a point, as text)"
        except ValueError:
            note = ""
        raise Problem(f"'{v}' is text, not a plain number{note}",
                      "write a plain number, without quotes" + (" or a unit, e.g. 5 for 5 um" if um else ""))
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise Problem(f"{_show(v)} is not a number", "write a plain number" + (" of micrometres" if um else ""))
    try:
        x = float(v)
    except OverflowError:
        x = math.inf
    if not math.isfinite(x):
        raise Problem(f"{_show(v)} is not a finite number", "write a finite plain number")
    return x


def _range_check(x: float, lo, hi, lo_open: bool, unit: str, why: str) -> None:
    u = f" {unit}" if unit else ""
    low = (f"above {_g(lo)}" if lo_open else f"of at least {_g(lo)}") if lo is not None else ""
    span = (f"from {_g(lo)} to {_g(hi)}{u}" if lo is not None and hi is not None and not lo_open
            else " and ".join(x for x in (low, f"at most {_g(hi)}" if hi is not None else "") if x) + u)
    if lo is not None and (x < lo or (lo_open and x == lo)):
        if (lo == 0 and lo_open) or (unit == "um" and x <= 0):
            problem = f"{_g(x)} is not a positive {'length' if unit == 'um' else 'number'}"
        else:
            problem = f"{_g(x)}{u} is below the least allowed, {_g(lo)}{u}{why}"
        if unit == "um" and 0 < x < 1e-3:
            problem += " (lengths are micrometres: 5 means 5 um, not 5e-6)"
        raise Problem(problem, f"give a value {span}")
    if hi is not None and x > hi:
        raise Problem(f"{_g(x)}{u} is above the limit, {_g(hi)}{u}{why}", f"give a value {span}")


def number_check(lo=None, hi=None, *, lo_open: bool = False, unit: str = "", why: str = ""):
    """The check of a plain finite number in [lo, hi] (lo excluded when lo_open); unit 'um' rejects
    u suffixes. Raises Problem."""
    def check(v):
        x = plain_number(v, unit)
        _range_check(x, lo, hi, lo_open, unit, why)
        return x
    return check


def number(lo=None, hi=None, *, lo_open: bool = False, unit: str = "", why: str = ""):
    """A plain finite number in [lo, hi] (see number_check)."""
    return Annotated[float, BeforeValidator(number_check(lo, hi, lo_open=lo_open, unit=unit, why=why))]


def whole(lo: int, hi: int | None = None, why: str = ""):
    """A whole number in [lo, hi]."""
    def check(v):
        if isinstance(v, bool) or not isinstance(v, int):
            raise Problem(f"{_show(v)} is not a whole number", f"write a whole number of at least {lo}")
        _range_check(v, lo, hi, False, "", why)
        return v
    return Annotated[int, BeforeValidator(check)]


def one_of(choices: tuple, what: str):
    """One of `choices` (text)."""
    def check(v):
        if not isinstance(v, str) or v not in choices:
            near = difflib.get_close_matches(v, choices, n=1, cutoff=0.75) if isinstance(v, str) else []
            raise Problem(f"{_show(v)} is not a known {what}" + (f"; did you mean '{near[0]}'?" if near else ""),
                          f"use one of {', '.join(choices)}")
        return v
    return Annotated[str, BeforeValidator(check)]


def _name_problem(v, what: str, reserved=()) -> Problem | None:
    if not isinstance(v, str):
        return Problem(f"{_show(v)} is not a {what}", f"write a {what}: letters, digits and _")
    if not _IDENT.match(v):
        return Problem(f"{v!r} is not a {what}", "use letters, digits and _ only, not starting with a digit")
    if len(v) > MAX_NAME_CHARS:
        return Problem(f"{v[:20]}... has {len(v)} characters, more than {MAX_NAME_CHARS}",
                       f"use a name of at most {MAX_NAME_CHARS} characters")
    if v in VERILOG_KEYWORDS:
        return Problem(f"'{v}' is a Verilog keyword, which the written Verilog cannot use as a {what}",
                       "choose another name")
    if v.lower() in reserved:
        return Problem(f"'{v}' is a name Ilbend uses itself ({', '.join(reserved)})", "choose another name")
    return None


def identifier(what: str, reserved=()):
    """An identifier (letters, digits, _) of at most MAX_NAME_CHARS, not a Verilog keyword."""
    def check(v):
        p = _name_problem(v, what, reserved)
        if p:
            raise p
        return v
    return Annotated[str, BeforeValidator(check)]


def bounded_list(lo: int, hi: int, what: str, example: str, why: str = ""):
    """A list of lo to hi items (the items are checked by their own type)."""
    def check(v):
        if not isinstance(v, list):
            raise Problem(f"{_show(v)} is not a list of {what}", f"write a list, e.g. {example}")
        if len(v) < lo:
            raise Problem(f"has {len(v)} {what}; {'exactly' if lo == hi else 'at least'} {lo} needed",
                          f"write a list, e.g. {example}")
        if len(v) > hi:
            raise Problem(f"has {len(v)} {what}, more than the {hi} allowed{why}",
                          f"give {'exactly' if lo == hi else 'at most'} {hi} {what}")
        return v
    return BeforeValidator(check)


def _connect(v):
    """pin -> port mapping: 1 to MAX_CONNECT pairs of names."""
    if not isinstance(v, dict):
        raise Problem(f"{_show(v)} is not a mapping of cell pins to macro ports", "write e.g. {A: A, SLEEP: SLEEP}")
    if not 1 <= len(v) <= MAX_CONNECT:
        raise Problem(f"has {len(v)} pins; 1 to {MAX_CONNECT} expected", "write e.g. {A: A, SLEEP: SLEEP}")
    for pin, port in v.items():
        p = _name_problem(pin, "pin name") or _name_problem(port, "port name", RESERVED_PORTS)
        if p:
            raise Problem(p.problem, p.fix, field=pin if isinstance(pin, str) else str(pin))
    return v


# --- the macro description -------------------------------------------------------------------------
PortName = identifier("port name", RESERVED_PORTS)


class Ports(Strict):
    inputs: Annotated[list[PortName], bounded_list(1, MAX_INPUTS, "input ports", "[A, SLEEP]",
                                                   " (the macro's truth table has 2**inputs rows)")]
    outputs: Annotated[list[PortName], bounded_list(1, 1, "output ports", "[X]",
                                                    " (the macro has one output, the receiver's)")]
    power: PortName = "VPWR"
    ground: PortName = "VGND"

    @model_validator(mode="after")
    def _distinct(self):
        seen = {}
        for key, names in (("inputs", self.inputs), ("outputs", self.outputs), ("power", [self.power]),
                           ("ground", [self.ground])):
            for i, n in enumerate(names):
                where = (key, i) if key in ("inputs", "outputs") else (key,)
                if n.lower() in seen:
                    raise Problem(f"'{n}' is already the port {dotted(seen[n.lower()])} (SPICE names ignore case)",
                                  "give every port its own name", field=where)
                seen[n.lower()] = ("ports",) + where
        return self


class CellUse(Strict):
    cell: identifier("cell name")
    connect: Annotated[dict[str, str], BeforeValidator(_connect)]


class ResistorDesc(Strict):
    material: one_of(MATERIALS, "material")
    width: number(0, lo_open=True, unit="um")
    legs: Annotated[list[number(0, MAX_LEG_UM, lo_open=True, unit="um",
                                why=" (so Magic and KLayout stay bounded; use more legs)")],
                    bounded_list(1, MAX_LEGS, "legs", "[4.91, 3.62, 4.91]",
                                 " (so Magic and KLayout stay bounded)")]
    uturns: whole(0)
    gap: number(0, MAX_GAP_UM, unit="um")
    head: one_of(HEAD_TYPES, "head type") = "kit"

    @model_validator(mode="after")
    def _fit(self):
        if not any(abs(self.width - w) < 1e-9 for w in FLAVOUR_WIDTHS_UM):
            raise Problem(f"{_g(self.width)} um is not a width of the fixed-width {self.material} flavours",
                          f"use one of {', '.join(map(str, FLAVOUR_WIDTHS_UM))}", field="width")
        if self.uturns != len(self.legs) - 1:
            raise Problem(f"{self.uturns} U-turns do not fit {len(self.legs)} legs",
                          f"a serpentine of {len(self.legs)} legs has {len(self.legs) - 1} U-turns", field="uturns")
        if self.uturns and self.gap == 0:
            raise Problem("0 is not a positive length", "give the gap between legs, e.g. 0.48", field="gap")
        return self


class LoadDesc(Strict):
    device: one_of(LOAD_DEVICES, "load device")
    w: number(*LOAD_W_UM, unit="um", why=" (the kit's FET models cover W from 0.36 to 100 um)")
    l: number(*LOAD_L_UM, unit="um", why=" (the kit's FET models cover L from 0.15 to 100 um)")


class Description(Strict):
    """A macro description (see tests/cases/macros/spine.yaml)."""
    name: identifier("macro name", RESERVED_MACROS)
    kit: str
    corner: Annotated[one_of(CORNERS, "corner"), AfterValidator(built_corner_check)] = "tt"
    model_library: one_of(MODEL_LIBRARIES, "model library") = "legacy"
    cell_netlist: one_of(CELL_NETLISTS, "cell netlist kind") = "extracted"
    ports: Ports
    driver: CellUse
    receiver: CellUse
    resistor: ResistorDesc
    load: LoadDesc


def defaults_used(m: BaseModel, prefix: str = "") -> dict:
    """{dotted field: value} of every default that `m` took because the text left the key out."""
    out = {}
    for key, info in type(m).model_fields.items():
        value = getattr(m, key)
        if key not in m.model_fields_set and not info.is_required():
            out[prefix + key] = value
        elif isinstance(value, BaseModel):
            out.update(defaults_used(value, f"{prefix}{key}."))
    return out


# --- the timing spec (../shared/spec/timing.yaml) ---------------------------------------------------
Fraction = number(0, 1, lo_open=True)
Percent = number(0, 100, lo_open=True)


def _unit(dimension: str):
    pattern = re.compile(rf"^(1|10|100)(|k|m|u|n|p|f){dimension}$", re.I)

    def check(v):
        if not isinstance(v, str) or not pattern.match(v.strip()):
            raise Problem(f"{_show(v)} is not a Liberty unit of this kind",
                          f"write 1, 10 or 100 and a unit ending in '{dimension}', e.g. 1n{dimension}")
        return v
    return Annotated[str, BeforeValidator(check)]


class Units(Strict):
    time: _unit("s")
    capacitive_load: _unit("f")
    voltage: _unit("v")
    resistance: _unit("ohm")
    current: _unit("a")
    leakage_power: _unit("w")


class Thresholds(Strict):
    input_delay: Percent
    output_delay: Percent
    slew_lower: Percent
    slew_upper: Percent
    slew_derate_from_library: Fraction

    @model_validator(mode="after")
    def _order(self):
        if self.slew_lower >= self.slew_upper:
            raise Problem(f"{_g(self.slew_upper)} is not above slew_lower {_g(self.slew_lower)}",
                          "give slew_lower < slew_upper, e.g. 20 and 80", field="slew_upper")
        return self


class VirtualClock(Strict):
    name: identifier("clock name")
    period: number(0, lo_open=True)


class Sdc(Strict):
    virtual_clock: VirtualClock
    input_delay: number(0)
    output_delay: number(0)
    input_transition: number(0, lo_open=True)
    output_load: number(0)

    @model_validator(mode="after")
    def _within_period(self):
        for key in ("input_delay", "output_delay"):
            if getattr(self, key) >= self.virtual_clock.period:
                raise Problem(f"{_g(getattr(self, key))} ns is not less than the clock period "
                              f"{_g(self.virtual_clock.period)} ns", "give a delay shorter than the period", field=key)
        return self


class Derates(Strict):
    early: number(0, 1, lo_open=True)
    late: number(1, 2)


class Limits(Strict):
    max_transition: number(0, 10, lo_open=True, why=" ns (ngspice transients grow with the slew)")
    min_input_slew: number(0, lo_open=True)
    min_load: number(0, lo_open=True)
    table_points: Annotated[list[whole(*TABLE_POINTS, why=" (the pre-scan reaches point 6; ngspice runs grow as "
                                                         "the square)")],
                            bounded_list(2, 2, "numbers", "[7, 7] (input slews, output loads)")]
    max_capacitance_rule: str

    @model_validator(mode="after")
    def _order(self):
        if self.min_input_slew >= self.max_transition:
            raise Problem(f"{_g(self.min_input_slew)} ns is not below max_transition {_g(self.max_transition)} ns",
                          "give min_input_slew < max_transition", field="min_input_slew")
        return self


class PointTolerance(Strict):
    relative: Fraction
    absolute_ns: Fraction


class RelativeTolerance(Strict):
    relative: Fraction



class KitTableMedian(Strict):
    extracted: Fraction
    plain: Fraction


class Laplace(Strict):
    corner_squares: number(0, 10, lo_open=True)
    uturn_squares_gap_eq_w: number(0, 10, lo_open=True)
    abs: Fraction


class Tolerances(Strict):
    transistor_point_worst: PointTolerance
    transistor_path_worst: RelativeTolerance
    kit_table_median: KitTableMedian
    widened_bound_max_factor: number(1, 10)
    laplace: Laplace
    laplace_strip_relative: Fraction
    laplace_body_relative: Fraction
    distributed_vs_single_instance_bandwidth: Fraction
    resistance_prediction: RelativeTolerance
    ladder_convergence: RelativeTolerance
    pin_capacitance: RelativeTolerance
    max_capacitance_check: RelativeTolerance
    planted_fault_margin: number(1, 10, why=" tolerances (a fault counts only past this many)")


def _liberty_file(v):
    if not isinstance(v, str) or not re.fullmatch(r"[\w.+-]+\.lib", v):
        raise Problem(f"{_show(v)} is not a Liberty file name",
                      "name a file of the kit's sky130_fd_sc_hd/lib, e.g. sky130_fd_sc_hd__tt_025C_1v80.lib")
    return v


class CornerSpec(Strict):
    fet: one_of(("tt", "ss", "ff", "sf", "fs"), "transistor corner")
    rc: one_of(("typical", "high", "low"), "RC corner")
    temperature: number(-273.15)
    vdd: number(0, 2.0, lo_open=True, why=" V (the kit's 1.8 V cells)")
    kit_liberty: Optional[Annotated[str, BeforeValidator(_liberty_file)]] = None


class Corners(Strict):
    tt: CornerSpec
    ss: CornerSpec
    ff: CornerSpec
    hh: CornerSpec
    ll: CornerSpec


RcFiles = Annotated[list[str], bounded_list(1, MAX_FILES_PER_RC, "files", "[r+c/res_typical__cap_typical.spice]")]


class RcCornerFiles(Strict):
    typical: RcFiles
    high: RcFiles
    low: RcFiles


class RcLibraries(Strict):
    legacy: RcCornerFiles
    combined: RcCornerFiles


class Spec(Strict):
    """The timing spec (see ../shared/spec/timing.yaml)."""
    kit: one_of(KNOWN_KITS, "kit")
    cell_library: one_of(("sky130_fd_sc_hd",), "cell library")
    units: Units
    thresholds: Thresholds
    cells: Annotated[list[identifier("cell name")], bounded_list(1, MAX_SPEC_CELLS, "cells",
                                                           "[sky130_fd_sc_hd__lpflow_isobufsrc_1]")]
    sdc: Sdc
    derates: Derates
    limits: Limits
    tolerances: Tolerances
    corners: Corners
    rc_corner_files: RcLibraries
    temperature_range: Annotated[list[number(-273.15)], bounded_list(2, 2, "numbers", "[-40, 125]")]

    @model_validator(mode="after")
    def _cross(self):
        lo, hi = self.temperature_range
        if lo >= hi:
            raise Problem(f"[{_g(lo)}, {_g(hi)}] is not a range", "give [lowest, highest], e.g. [-40, 125]",
                          field="temperature_range")
        for c in Corners.model_fields:
            t = getattr(self.corners, c).temperature
            if not lo <= t <= hi:
                raise Problem(f"{_g(t)} C is outside temperature_range [{_g(lo)}, {_g(hi)}]",
                              "give a temperature inside temperature_range", field=("corners", c, "temperature"))
        s, lim = self.sdc.input_transition, self.limits
        if not lim.min_input_slew <= s <= lim.max_transition:
            raise Problem(f"{_g(s)} ns is outside the tables' slews, limits.min_input_slew {_g(lim.min_input_slew)} "
                          f"to limits.max_transition {_g(lim.max_transition)} ns",
                          "give an input_transition inside that range", field=("sdc", "input_transition"))
        return self


# --- errors ---------------------------------------------------------------------------------------
_TYPE_PROBLEMS = {"string_type": "is not text", "list_type": "is not a list", "int_type": "is not a whole number",
                  "float_type": "is not a number", "bool_type": "is not true or false"}


def validate(model: type[BaseModel], data, marks: dict, error, where: str, what: str, example: str):
    """`data` as a `model`; else `error(field, problem, fix)` for the first problem found. `marks`
    (from yamlio.read_yaml) place it in the file `where`; `example` is a file to copy from."""
    try:
        return model.model_validate(data)
    except ValidationError as exc:
        errors = exc.errors()
        e = errors[0]
        loc = tuple(x for x in e["loc"] if x != "[key]")
        err = (e.get("ctx") or {}).get("error")
        if isinstance(err, Problem):
            extra = err.field if isinstance(err.field, tuple) else (() if err.field is None else (err.field,))
            path, problem, fix = loc + extra, err.problem, err.fix
        elif e["type"] == "missing":
            path, problem, fix = loc, "is missing", f"add '{loc[-1]}:' as in {example}"
        elif e["type"] in ("model_type", "dict_type", "model_attributes_type"):
            path, problem = loc, f"is {_show(e['input'])}, not a mapping of keys"
            fix = (f"write the {what} as 'key: value' lines, as in {example}" if not loc else
                   f"write '{loc[-1]}:' with its keys indented below it, as in {example}")
        else:
            kind = _TYPE_PROBLEMS.get(e["type"])
            path, fix = loc, f"write it as in {example}"
            problem = f"{_show(e['input'])} {kind}" if kind else f"{_show(e['input'])}: {e['msg']}"
        at = next((marks[path[:n]] for n in range(len(path), 0, -1) if path[:n] in marks), None)
        if at and where:
            problem += f" ({where}:{at[0]}:{at[1]})"
        if len(errors) > 1:
            problem += f"; {len(errors) - 1} more problem(s) after this one"
        raise error(dotted(path) or "(top)", problem, fix) from None
