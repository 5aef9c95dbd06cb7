"""Kit cell headers: pins, functions, timing senses, pg_pin data and area, read from the kit's
Verilog models and LEF (never from a shipped Liberty).

- pins and directions, the logic function (composed from the Verilog primitives) and each arc's
  timing sense (the Verilog `specify` block: `+=>` positive_unate, `-=>` negative_unate);
- pg pins from the LEF: USE POWER/GROUND and the port layer (nwell -> nwell, pwell -> pwell);
  VPWR is the primary_power, another met-layer power pin (KAPWR, keep-alive) the backup_power;
  related_power_pin is the supply of the output's pwrgood primitive in the power-pin Verilog model;
- area from the LEF SIZE.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from .kit import Kit
from .tables import PgPin

_PRIM_OPS = {"and": "&", "or": "|", "nand": "&", "nor": "|", "xor": "^", "xnor": "^"}


@dataclass(frozen=True)
class CellHeader:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict            # output -> Liberty function string
    arcs: tuple                # (related_pin, pin, timing_sense)
    pg_pins: tuple             # PgPin
    related_power_pin: str
    related_ground_pin: str
    area_um2: float

    @property
    def power_down_function(self) -> str:
        return f"(!{self.related_power_pin}+{self.related_ground_pin})"


def _modules(text: str, cell: str) -> list[str]:
    return re.findall(rf"^module {re.escape(cell)} \(.*?^endmodule", text, flags=re.M | re.S)


@functools.lru_cache(maxsize=None)
def _verilog_text(path: str) -> str:
    with open(path) as fh:
        return fh.read()


@functools.lru_cache(maxsize=None)
def _lef_text(path: str) -> str:
    with open(path) as fh:
        return fh.read()


def _compose(body: str, outputs: list[str]) -> dict:
    """Liberty function of each output, composed from the module's gate primitives."""
    drivers = {}
    for prim, args in re.findall(r"^\s*(\w+(?:\$\S*)?)\s+\w+\s*\(([^;]*)\);", body, flags=re.M):
        nets = [a.strip() for a in args.split(",")]
        drivers[nets[0]] = (prim, nets[1:])

    def expr(net: str, depth=0) -> str:
        if net not in drivers or depth > 50:
            return net
        prim, ins = drivers[net]
        if prim == "buf" or prim.startswith("sky130_fd_sc_hd__udp_pwrgood"):
            return expr(ins[0], depth + 1)
        if prim == "not":
            e = expr(ins[0], depth + 1)
            return f"!{e}" if re.fullmatch(r"\w+", e) else f"!({e})"
        if prim in _PRIM_OPS:
            e = _PRIM_OPS[prim].join(expr(i, depth + 1) for i in ins)
            return f"!({e})" if prim in ("nand", "nor", "xnor") else f"({e})"
        raise ValueError(f"primitive {prim} is not understood")

    out = {}
    for o in outputs:
        e = expr(o)
        out[o] = e if e.startswith("(") or e.startswith("!(") else f"({e})"
    return out


def read_header(kit: Kit, cell: str) -> CellHeader:
    """The header of a kit cell from its Verilog and LEF (see the module docstring)."""
    vtext = _verilog_text(str(kit.cell_verilog))
    mods = _modules(vtext, cell)
    if not mods:
        raise KeyError(f"{cell} is not in {kit.cell_verilog}")
    plain = [m for m in mods if "VPWR" not in m.split(");")[0]]
    powered = [m for m in mods if "VPWR" in m.split(");")[0]]
    body = (plain or mods)[0]
    inputs = tuple(re.findall(r"^\s*input\s+(\w+)\s*;", body, flags=re.M))
    inputs = tuple(p for p in inputs if p not in ("VPWR", "VGND", "VPB", "VNB", "KAPWR"))
    outputs = tuple(re.findall(r"^\s*output\s+(\w+)\s*;", body, flags=re.M))
    functions = _compose(body, list(outputs))
    spec_src = "\n".join(mods)
    arcs = []
    for a, sign, b in re.findall(r"\(\s*(\w+)\s*([+-]?)=>\s*(\w+)\s*\)", spec_src):
        sense = {"+": "positive_unate", "-": "negative_unate", "": "non_unate"}[sign]
        if (a, b, sense) not in arcs:
            arcs.append((a, b, sense))
    rel_power, rel_ground = "VPWR", "VGND"
    if powered:
        m = re.search(r"udp_pwrgood\S*\s+\w+\s*\(([^;]*)\);", powered[0])
        if m:
            nets = [x.strip() for x in m.group(1).split(",")]
            rel_power, rel_ground = nets[2], nets[3]
    lef = _lef_text(str(kit.cell_lef))
    mm = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", lef, flags=re.M | re.S)
    if not mm:
        raise KeyError(f"{cell} is not in {kit.cell_lef}")
    macro = mm.group(1)
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro).groups())
    pg = []
    for name, pbody in re.findall(r"^\s*PIN (\w+)\s*$(.*?)^\s*END \1\s*$", macro, flags=re.M | re.S):
        use = re.search(r"USE (\w+)", pbody)
        use = use.group(1) if use else "SIGNAL"
        if use not in ("POWER", "GROUND"):
            continue
        layers = set(re.findall(r"LAYER (\w+)", pbody))
        if "nwell" in layers:
            pg_type = "nwell"
        elif "pwell" in layers:
            pg_type = "pwell"
        elif use == "GROUND":
            pg_type = "primary_ground"
        elif name == "VPWR":
            pg_type = "primary_power"
        else:
            pg_type = "backup_power"
        pg.append(PgPin(name=name, pg_type=pg_type, voltage_name=name))
    pg.sort(key=lambda p: p.name)
    return CellHeader(name=cell, inputs=inputs, outputs=outputs, functions=functions, arcs=tuple(arcs),
                      pg_pins=tuple(pg), related_power_pin=rel_power, related_ground_pin=rel_ground,
                      area_um2=round(w * h, 4))


def sensitising_values(header: CellHeader, related_pin: str, pin: str) -> dict:
    """Static values of the other inputs under which `related_pin` toggles `pin` (first found, 0s first)."""
    others = [p for p in header.inputs if p != related_pin]
    fn = header.functions[pin]
    for code in range(2 ** len(others)):
        vals = {p: (code >> k) & 1 for k, p in enumerate(others)}
        if evaluate(fn, {**vals, related_pin: 0}) != evaluate(fn, {**vals, related_pin: 1}):
            return vals
    raise ValueError(f"{related_pin} never toggles {pin} of {header.name}")


def evaluate(function: str, values: dict) -> int:
    """Evaluate a Liberty function string (! & | ^ and parentheses) for 0/1 inputs."""
    py = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or")
                else f"bool({values[m.group(1)]})", py)
    return int(bool(eval(py, {"__builtins__": {"bool": bool}})))
