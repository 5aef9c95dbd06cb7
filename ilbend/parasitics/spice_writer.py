"""SPICE subcircuit writer for the macro's resistor net: the same RcNet the SPEF writer takes (a ladder
or the reduced pi), as a subckt that ngspice plays back in place of the resistor (ilbend.signoff.playback).

The SPEF holds the MOS gate load's capacitance on the load pin (the load is no cell, so no Liberty
holds it); a SPICE netlist holds the load device itself. `without_load` takes the load's linear value
off the far node, so that the subckt is the net's own R and C (line and wiring) and the netlist it is
played back in keeps its transistor-level load.

RcNet units are the SPEF's (kohm, pF); the subckt's are SPICE's plain SI (ohm, F), written as numbers
with an exponent and no unit suffix. Ports: `near` (node 0, the driver pin), `far` (node n, the load
pin), `gnd` (the capacitors' return); inner nodes are n1 .. n(n-1). A model neither OpenSTA nor Yosys reads.
"""
from __future__ import annotations

from pathlib import Path

from ..kit import shown_text
from ..tables import RcNet

OHM_PER_KOHM = 1e3
FARAD_PER_PF = 1e-12


def _num(v: float) -> str:
    return f"{v:.9e}"


def subckt_text(net: RcNet, name: str = "ilbend_line", header: str = "") -> str:
    """The subckt of `net` (ports near far gnd), R in ohm and C in F; a kit path in `header` is
    written as $PDK_ROOT/..."""
    n = len(net.resistances_kohm)
    if len(net.capacitances_pf) != n + 1:
        raise ValueError(f"net {net.name}: {n} resistors need {n + 1} node capacitances")

    def node(i: int) -> str:
        return "near" if i == 0 else ("far" if i == n else f"n{i}")
    lines = [f"* Ilbend: net {net.name}, {n} resistor(s); near = {':'.join(net.driver)}, far = {':'.join(net.load)}; "
             "units ohm, F"]
    if header:
        lines.append(f"* {shown_text(header)}")
    lines.append(f".subckt {name} near far gnd")
    for i, r in enumerate(net.resistances_kohm):
        lines.append(f"R{i} {node(i)} {node(i + 1)} {_num(r * OHM_PER_KOHM)}")
    for i, c in enumerate(net.capacitances_pf):
        lines.append(f"C{i} {node(i)} gnd {_num(c * FARAD_PER_PF)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def without_load(net: RcNet, c_load_pf: float) -> RcNet:
    """`net` with `c_load_pf` (pF, the linear value of a load that the SPICE netlist holds as a device)
    taken off its far node; ValueError if the far node holds less."""
    caps = list(net.capacitances_pf)
    if c_load_pf > caps[-1]:
        raise ValueError(f"net {net.name}: its far node holds {caps[-1]:.6g} pF, less than the load's {c_load_pf:.6g} pF")
    caps[-1] -= c_load_pf
    return RcNet(net.name, net.driver, net.load, list(net.resistances_kohm), caps)


def write_subckt(net: RcNet, path: str | Path, name: str = "ilbend_line", header: str = "") -> Path:
    """Write `net` as a SPICE subckt file (see subckt_text); returns the path."""
    path = Path(path)
    path.write_text(subckt_text(net, name, header))
    return path
