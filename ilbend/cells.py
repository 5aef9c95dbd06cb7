"""Kit cell headers: pins, functions, arcs and timing senses, pg_pin data, cell roles and area,
read from the kit's Verilog models and LEF (never from a shipped Liberty).

- pins and directions, and the logic function composed from the Verilog primitives;
- arcs and timing senses derived from the function: every input to every output that it can toggle;
  positive_unate or negative_unate where one sense holds for every value of the other inputs, else
  non_unate, which `timing_arcs` splits into one arc per sensitising state, each with its own sense
  and a `when` condition. The Verilog `specify` block's signs (`+=>`, `-=>`) are kept beside them
  (`specify_arcs`) to compare, never used (for xor2 the kit signs each arc both ways);
- pg pins from the LEF: USE POWER/GROUND and the port layer (nwell -> nwell, pwell -> pwell, with
  physical_connection device_layer); VPWR is the primary_power, another met-layer power pin
  (KAPWR, keep-alive) the backup_power; the primary power and ground name their bias pins
  (related_bias_pin); related_power_pin is the supply of the output's pwrgood primitive in the
  power-pin Verilog model;
- roles: an isolation cell (is_isolation_cell) is one whose Verilog description calls it an
  isolator/isolation cell and whose function has an enable: an input that, at one value, forces
  every output to a constant (the clamp) whatever the other inputs do; the other inputs are its
  data pins. Where several inputs force a constant (an AND has two), the enable is the one the
  header names as a control (SLEEP, SLEEP_B, ...). A cell whose outputs are powered by its
  backup_power pin is always_on;
- cell_footprint: the cell name less its drive-strength suffix (_1, _8, ...);
- area from the LEF SIZE.
"""
from __future__ import annotations

import functools
import re
from pathlib import Path
from dataclasses import dataclass, replace

from .errors import KitError
from .kit import Kit
from .tables import PgPin

_PRIM_OPS = {"and": "&", "or": "|", "nand": "&", "nor": "|", "xor": "^", "xnor": "^"}


@dataclass(frozen=True)
class CellHeader:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict            # output -> Liberty function string
    arcs: tuple                # (related_pin, pin, timing_sense), timing_sense from the function
    pg_pins: tuple             # PgPin
    related_power_pin: str
    related_ground_pin: str
    area_um2: float
    description: str = ""      # the Verilog model's one-line description
    isolation_enable_pins: tuple = ()   # is_isolation_cell when not empty
    isolation_data_pins: tuple = ()
    always_on: bool = False
    cell_footprint: str | None = None
    specify_arcs: tuple = ()   # (related_pin, pin, sense) as the Verilog specify block signs them

    @property
    def power_down_function(self) -> str:
        return f"(!{self.related_power_pin}+{self.related_ground_pin})"

    @property
    def is_isolation_cell(self) -> bool:
        return bool(self.isolation_enable_pins)


@dataclass(frozen=True)
class ArcDef:
    """One timing arc to characterise: related_pin -> pin with the other inputs held at `static`
    (0/1); `when` is the Liberty condition of a state-dependent (non_unate-split) arc, else None."""
    related_pin: str
    pin: str
    timing_sense: str          # positive_unate | negative_unate
    static: dict
    when: str | None = None

    @property
    def key(self) -> str:
        return f"{self.related_pin}->{self.pin}" + (f" when {self.when}" if self.when else "")


def _states(names) -> list[dict]:
    names = list(names)
    return [{p: (code >> k) & 1 for k, p in enumerate(names)} for code in range(2 ** len(names))]


def arc_senses(inputs, function: str, related_pin: str) -> list[tuple[dict, str]]:
    """(state of the other inputs, sense) for every state under which `related_pin` toggles the
    output of `function`: positive_unate where the output follows the pin, negative_unate where it
    is inverted."""
    out = []
    for vals in _states(p for p in inputs if p != related_pin):
        lo, hi = evaluate(function, {**vals, related_pin: 0}), evaluate(function, {**vals, related_pin: 1})
        if lo != hi:
            out.append((vals, "positive_unate" if hi > lo else "negative_unate"))
    return out


def derive_arcs(inputs, outputs, functions: dict) -> tuple:
    """(related_pin, pin, timing_sense) of every arc of the function: one sense for every state, or
    non_unate (never called negative_unate) where the sense depends on the other inputs."""
    arcs = []
    for pin in outputs:
        for rel in inputs:
            senses = {s for _, s in arc_senses(inputs, functions[pin], rel)}
            if senses:
                arcs.append((rel, pin, senses.pop() if len(senses) == 1 else "non_unate"))
    return tuple(arcs)


def when_condition(state: dict) -> str:
    """A Liberty `when` for a state of inputs, e.g. {"A": 1, "B": 0} -> "A&!B"."""
    return "&".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def timing_arcs(header: CellHeader) -> list[ArcDef]:
    """The arcs to characterise: each unate arc once, at its first sensitising state; each
    non_unate arc once per sensitising state, with that state's sense and `when`."""
    out = []
    for rel, pin, sense in header.arcs:
        states = arc_senses(header.inputs, header.functions[pin], rel)
        if sense == "non_unate":
            out += [ArcDef(rel, pin, s, vals, when_condition(vals)) for vals, s in states]
        else:
            out.append(ArcDef(rel, pin, sense, states[0][0]))
    return out


def isolation_pins(name: str, description: str, inputs, functions: dict) -> tuple[tuple, tuple]:
    """(enable pins, data pins) of an isolation cell, or ((), ()) for any other cell (see the module)."""
    if not re.search(r"\bisolat(?:or|ion)\b", description, flags=re.I) or len(inputs) < 2:
        return (), ()
    forcing = []
    for p in inputs:
        others = [q for q in inputs if q != p]
        for v in (0, 1):
            if all(len({evaluate(f, {**s, p: v}) for s in _states(others)}) == 1 for f in functions.values()):
                forcing.append(p)
                break
    if len(forcing) > 1:
        forcing = [p for p in forcing if re.search(r"SLEEP|ISO|EN", p)]
    if len(forcing) != 1:
        raise KitError(f"{name}: cannot tell the isolation enable of a cell described as \"{description}\" "
                       f"from its function {functions}")
    return tuple(forcing), tuple(p for p in inputs if p not in forcing)


def footprint(cell: str) -> str:
    """The cell_footprint: the name less its drive-strength suffix (..._isobufsrc_8 -> ..._isobufsrc)."""
    return re.sub(r"_\d+$", "", cell)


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


class PrimitiveError(ValueError):
    """A cell's Verilog uses a primitive Ilbend cannot turn into a combinational function."""


_TRISTATE = ("bufif0", "bufif1", "notif0", "notif1", "pullup", "pulldown", "tran", "rtran", "nmos", "pmos",
             "cmos", "rnmos", "rpmos", "rcmos")


@functools.lru_cache(maxsize=None)
def udp_tables(path: str) -> dict:
    """The user-defined primitives of a Verilog file (the kit's primitives.v): name -> (inputs, rows,
    sequential), each row a tuple of input symbols and its output symbol; `sequential` for a primitive
    with a reg output or a current-state column (a flip-flop or latch)."""
    text = re.sub(r"//[^\n]*", "", _verilog_text(path))
    out = {}
    for name, ports, body in re.findall(r"^\s*primitive\s+(\S+)\s*\((.*?)\);(.*?)^\s*endprimitive", text,
                                        flags=re.M | re.S):
        names = [x.strip() for x in ports.split(",") if x.strip()]
        table = re.search(r"\btable\b(.*?)\bendtable\b", body, flags=re.S)
        rows, sequential = [], bool(re.search(r"\breg\b", body))
        for line in (table.group(1).split(";") if table else []):
            fields = [f.split() for f in line.split(":")]
            if not line.strip():
                continue
            if len(fields) != 2:
                sequential = True
                continue
            ins = tuple("".join(fields[0]))
            if any(c not in "01x?b" for c in ins):
                sequential = True           # an edge symbol: (01), r, f, *
                continue
            rows.append((ins, "".join(fields[1])))
        out[name] = (tuple(names[1:]), tuple(rows), sequential)
    return out


def udp_truth(name: str, inputs: tuple, rows: tuple) -> dict:
    """{input values (0 | 1 each): output 0 | 1} of a combinational primitive's table: the first row
    that matches (0, 1 exactly; ? and b either). PrimitiveError where a row gives x or none matches."""
    out = {}
    for code in range(2 ** len(inputs)):
        vals = tuple((code >> (len(inputs) - 1 - k)) & 1 for k in range(len(inputs)))
        hit = next((o for ins, o in rows if len(ins) == len(vals)
                    and all(c in "?b" or c == str(v) for c, v in zip(ins, vals))), None)
        if hit not in ("0", "1"):
            raise PrimitiveError(f"primitive {name} gives {hit or 'no row'} for "
                                 f"{dict(zip(inputs, vals))}: its output is not a function of its inputs")
        out[vals] = int(hit)
    return out


def sum_of_products(truth: dict, terms: list[str]) -> str:
    """A minimal-cover sum of products (Liberty syntax) of a truth table {values: 0 | 1} over `terms`
    (one expression an input): the prime implicants, essential ones first, then greedily the one that
    covers most of what is left."""
    ones = {v for v, o in truth.items() if o}
    if not ones:
        return "0"
    if len(ones) == len(truth):
        return "1"
    cubes = {tuple(v) for v in ones}             # a cube: 0, 1 or None (either) per input
    primes = set()
    while cubes:
        merged, used = set(), set()
        for a in cubes:
            for b in cubes:
                diff = [k for k in range(len(a)) if a[k] != b[k]]
                if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                    merged.add(tuple(None if k == diff[0] else a[k] for k in range(len(a))))
                    used |= {a, b}
        primes |= cubes - used
        cubes = merged
    covers = lambda c: {v for v in ones if all(x is None or x == y for x, y in zip(c, v))}
    chosen, left = [], set(ones)
    for v in sorted(ones):                       # essential primes: the only one covering a minterm
        only = [c for c in primes if v in covers(c)]
        if len(only) == 1 and only[0] not in chosen:
            chosen.append(only[0])
    for c in chosen:
        left -= covers(c)
    while left:
        best = max(sorted(primes, key=str), key=lambda c: len(covers(c) & left))
        chosen.append(best)
        left -= covers(best)

    def lit(t, x):
        return t if x else (f"!{t}" if re.fullmatch(r"\w+", t) else f"!({t})")
    cube = lambda c: "&".join(lit(t, x) for t, x in zip(terms, c) if x is not None) or "1"
    return " | ".join(f"({cube(c)})" for c in sorted(chosen, key=lambda c: [(-1 if x is None else x) for x in c]))


def _compose(body: str, outputs: list[str], udps: dict | None = None) -> dict:
    """Liberty function of each output, composed from the module's gate primitives and the
    combinational user-defined primitives of `udps` (udp_tables)."""
    udps = udps or {}
    drivers = {}
    for prim, args in re.findall(r"^\s*(\w+(?:\$\S*)?)\s+(?:`\w+\s+)?\w+\s*\(([^;]*)\);", body, flags=re.M):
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
        if prim in udps:
            names, rows, sequential = udps[prim]
            if sequential:
                raise PrimitiveError(f"its Verilog uses {prim}, a sequential primitive (a flip-flop or latch); "
                                     f"Ilbend characterises combinational cells only")
            if len(names) != len(ins):
                raise PrimitiveError(f"{prim} has {len(names)} inputs, the cell gives it {len(ins)}")
            return f"({sum_of_products(udp_truth(prim, names, rows), [expr(i, depth + 1) for i in ins])})"
        if prim in _TRISTATE:
            raise PrimitiveError(f"its Verilog uses {prim}, a tri-state, switch or pull primitive; Ilbend "
                                 f"characterises cells whose outputs are logic functions of their inputs")
        raise PrimitiveError(f"its Verilog uses {prim}, a primitive Ilbend does not know")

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
    prims = Path(kit.cell_verilog).parent / "primitives.v"
    functions = _compose(body, list(outputs), udp_tables(str(prims)) if prims.is_file() else {})
    arcs = derive_arcs(inputs, outputs, functions)
    specify = tuple((a, b, {"+": "positive_unate", "-": "negative_unate", "": "non_unate"}[sign])
                    for a, sign, b in dict.fromkeys(re.findall(r"\(\s*(\w+)\s*([+-]?)=>\s*(\w+)\s*\)",
                                                               "\n".join(mods))))
    desc = re.search(rf"^ \* {re.escape(cell.split('__', 1)[-1].rsplit('_', 1)[0])}: (.*)$", vtext, flags=re.M)
    description = desc.group(1).strip() if desc else ""
    enables, data = isolation_pins(cell, description, inputs, functions)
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
        pg.append(PgPin(name=name, pg_type=pg_type, voltage_name=name,
                        physical_connection="device_layer" if pg_type in ("nwell", "pwell") else None))
    well = {p.pg_type: p.name for p in pg}
    pg = [replace(p, related_bias_pin=well.get({"primary_power": "nwell", "primary_ground": "pwell"}[p.pg_type]))
          if p.pg_type in ("primary_power", "primary_ground") else p for p in pg]
    pg.sort(key=lambda p: p.name)
    backup = {p.name for p in pg if p.pg_type == "backup_power"}
    return CellHeader(name=cell, inputs=inputs, outputs=outputs, functions=functions, arcs=arcs,
                      pg_pins=tuple(pg), related_power_pin=rel_power, related_ground_pin=rel_ground,
                      area_um2=round(w * h, 4), description=description, isolation_enable_pins=enables,
                      isolation_data_pins=data, specify_arcs=specify, always_on=rel_power in backup, cell_footprint=footprint(cell))


def sensitising_values(header: CellHeader, related_pin: str, pin: str) -> dict:
    """Static values of the other inputs under which `related_pin` toggles `pin` (first found, 0s first)."""
    states = arc_senses(header.inputs, header.functions[pin], related_pin)
    if not states:
        raise ValueError(f"{related_pin} never toggles {pin} of {header.name}")
    return states[0][0]


def evaluate(function: str, values: dict) -> int:
    """Evaluate a Liberty function string (! & | ^ and parentheses) for 0/1 inputs."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|^()01]", function)
    if "".join(tokens) != re.sub(r"\s+", "", function):
        raise ValueError(f"function {function!r}: a character that is not ! & | ^ ( ) 0 1 or a pin name")
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def binary(op, sub, fold):           # precedence, loosest first: |, ^, &, then ! and atoms
        def parse():
            v = sub()
            while peek() == op:
                take()
                v = fold(v, sub())
            return v
        return parse

    def atom():
        t = take() if peek() is not None else None
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = any_or()
            if peek() != ")":
                raise ValueError(f"function {function!r}: a '(' is not closed")
            take()
            return v
        if t in ("0", "1"):
            return int(t)
        if t is None or not re.fullmatch(r"[A-Za-z_]\w*", t):
            raise ValueError(f"function {function!r}: {t!r} where a pin, ! or ( belongs")
        return int(bool(values[t]))
    both = binary("&", atom, lambda a, b: a & b)
    either = binary("^", both, lambda a, b: a ^ b)
    any_or = binary("|", either, lambda a, b: a | b)
    v = any_or()
    if pos != len(tokens):
        raise ValueError(f"function {function!r}: {tokens[pos]!r} left over")
    return v
