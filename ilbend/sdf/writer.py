"""SDF 3.0 writer: IOPATH delays of cell instances and INTERCONNECT delays of nets, in ns.

Each delay is a (min:typ:max) triple. By default one corner's value is written in all three places
(the early/late derates of the SDC are applied by the timer on top, so they are not folded in here).
Instance paths use the hierarchy divider '/'.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..kit import shown_text
from ..stamp import output_date

Triple = tuple[float, float, float]


def triple(v: float, vmin: float | None = None, vmax: float | None = None) -> Triple:
    """(min, typ, max) in ns; min and max default to typ."""
    return (v if vmin is None else vmin, v, v if vmax is None else vmax)


@dataclass
class IoPath:
    """IOPATH from an input pin to an output pin of one instance: rise and fall output delays (ns)."""
    from_pin: str
    to_pin: str
    rise: Triple
    fall: Triple


@dataclass
class SdfCell:
    """One (CELL ...) entry: CELLTYPE and INSTANCE (hierarchical path, '' for the design itself)."""
    celltype: str
    instance: str
    iopaths: list[IoPath] = field(default_factory=list)
    interconnects: list["Interconnect"] = field(default_factory=list)


@dataclass
class Interconnect:
    """INTERCONNECT from a driver pin to a load pin (inst/pin paths), rise and fall delays (ns)."""
    source: str
    dest: str
    rise: Triple
    fall: Triple


def _t(t: Triple) -> str:
    return "(" + ":".join(f"{v:.6f}" for v in t) + ")"


def sdf_text(design: str, cells: list[SdfCell], timescale: str = "1ns", program: str = "ilbend",
             version: str = "0", date: str | None = None, voltage: float | None = None,
             temperature: float | None = None, process: str | None = None) -> str:
    """The SDF 3.0 text (see write_sdf); a kit path in `program` is written as $PDK_ROOT/..."""
    date = date or output_date()
    program = shown_text(program)
    L = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', f'  (DATE "{date}")',
         '  (VENDOR "Ilbend")', f'  (PROGRAM "{program}")', f'  (VERSION "{version}")', "  (DIVIDER /)"]
    if voltage is not None:
        L.append(f"  (VOLTAGE {voltage:.3f}:{voltage:.3f}:{voltage:.3f})")
    if process is not None:
        L.append(f'  (PROCESS "{process}")')
    if temperature is not None:
        L.append(f"  (TEMPERATURE {temperature:.2f}:{temperature:.2f}:{temperature:.2f})")
    L.append(f"  (TIMESCALE {timescale})")
    for c in cells:
        L += ["  (CELL", f'    (CELLTYPE "{c.celltype}")', (f"    (INSTANCE {c.instance})" if c.instance else "    (INSTANCE)"),
              "    (DELAY", "      (ABSOLUTE"]
        for p in c.iopaths:
            L.append(f"        (IOPATH {p.from_pin} {p.to_pin} {_t(p.rise)} {_t(p.fall)})")
        for n in c.interconnects:
            L.append(f"        (INTERCONNECT {n.source} {n.dest} {_t(n.rise)} {_t(n.fall)})")
        L += ["      )", "    )", "  )"]
    L.append(")")
    return "\n".join(L) + "\n"


def write_sdf(design: str, cells: list[SdfCell], path: str | Path, **kw) -> Path:
    """Write an SDF 3.0 file of `cells` for `design` (TIMESCALE 1ns) to `path`."""
    path = Path(path); path.write_text(sdf_text(design, cells, **kw)); return path
