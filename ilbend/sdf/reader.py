"""SDF reader: the IOPATH and INTERCONNECT entries of an SDF 3.0 file (as ilbend.sdf.writer writes
them, and as any SDF holds them: nested parenthesised lists), for the checks that compare each entry
with what it stands for. Delays in the file's TIMESCALE unit as written (ns for ours)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import RunError

TOKEN = re.compile(r'\(|\)|"[^"]*"|[^\s()"]+')


@dataclass(frozen=True)
class SdfEntry:
    """One IOPATH (from_pin, to_pin of `instance`) or INTERCONNECT (from_pin, to_pin: full paths)
    of a CELL: rise and fall (min, typ, max) triples, as written."""
    kind: str                 # "IOPATH" | "INTERCONNECT"
    celltype: str
    instance: str             # "" for the design itself
    from_pin: str
    to_pin: str
    rise: tuple[float, float, float]
    fall: tuple[float, float, float]

    def pins(self, divider: str = "/") -> tuple[str, str]:
        """(from, to) as full pin paths: an IOPATH's pins below its instance."""
        if self.kind == "INTERCONNECT" or not self.instance:
            return self.from_pin, self.to_pin
        return f"{self.instance}{divider}{self.from_pin}", f"{self.instance}{divider}{self.to_pin}"


def _tree(text: str, where: str) -> list:
    stack: list[list] = [[]]
    for tok in TOKEN.findall(text):
        if tok == "(":
            stack.append([])
        elif tok == ")":
            if len(stack) == 1:
                raise RunError(f"{where}: a ')' closes nothing")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(tok.strip('"'))
    if len(stack) != 1:
        raise RunError(f"{where}: {len(stack) - 1} '(' left open")
    return stack[0]


def _triple(node, where: str) -> tuple[float, float, float]:
    if not (isinstance(node, list) and len(node) == 1 and isinstance(node[0], str)):
        raise RunError(f"{where}: a delay is not one (min:typ:max) triple: {node!r}")
    parts = node[0].split(":")
    try:
        vals = [float(v) for v in parts]
    except ValueError:
        raise RunError(f"{where}: {node[0]!r} is not a number triple") from None
    if len(vals) == 1:
        vals = vals * 3
    if len(vals) != 3:
        raise RunError(f"{where}: {node[0]!r} is not min:typ:max")
    return vals[0], vals[1], vals[2]


def read_sdf_text(text: str, where: str = "SDF") -> list[SdfEntry]:
    """Every IOPATH and INTERCONNECT of the text, in file order. RunError on a file that is not an SDF
    DELAYFILE, a CELL without CELLTYPE or INSTANCE, or an entry without its two pins and a rise and a
    fall triple."""
    top = _tree(text, where)
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise RunError(f"{where}: not an SDF DELAYFILE")
    out = []
    for cell in (n for n in top[0] if isinstance(n, list) and n and n[0] == "CELL"):
        fields = {n[0]: n for n in cell[1:] if isinstance(n, list) and n and isinstance(n[0], str)}
        if "CELLTYPE" not in fields or "INSTANCE" not in fields:
            raise RunError(f"{where}: a CELL without CELLTYPE or INSTANCE")
        celltype = fields["CELLTYPE"][1] if len(fields["CELLTYPE"]) > 1 else ""
        instance = fields["INSTANCE"][1] if len(fields["INSTANCE"]) > 1 else ""
        for delay in (n for n in cell if isinstance(n, list) and n and n[0] == "DELAY"):
            for block in (n for n in delay[1:] if isinstance(n, list)):
                for e in (n for n in block[1:] if isinstance(n, list) and n):
                    if e[0] not in ("IOPATH", "INTERCONNECT"):
                        continue
                    what = f"{where}: {e[0]} in {instance or celltype}"
                    if len(e) != 5 or not (isinstance(e[1], str) and isinstance(e[2], str)):
                        raise RunError(f"{what}: not (from to (rise) (fall)): {e!r}")
                    out.append(SdfEntry(e[0], celltype, instance, e[1], e[2], _triple(e[3], what),
                                        _triple(e[4], what)))
    return out


def read_sdf(path: str | Path) -> list[SdfEntry]:
    """read_sdf_text of a file (RunError when it cannot be read)."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise RunError(f"cannot read the SDF {p}: {e.strerror or e}") from None
    return read_sdf_text(text, str(p))
