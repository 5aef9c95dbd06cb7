"""IEEE 1481 SPEF writer for the macro's resistor net, and the RcNet builders (ladder, reduced pi).

Each net is written as a *D_NET with *CONN, *CAP and *RES; never *R_NET (OpenSTA 3.1 applies a
reduced *R_NET only in part). *DESIGN_FLOW is always written (OpenSTA 3.1 needs it); it says
"PIN_CAP NONE": the Liberty pin capacitances are NOT in the SPEF, so the receiver pin's capacitance
comes from its Liberty and the MOS gate-capacitance load, which is no cell, is in the SPEF.

Net naming: the *D_NET name is the Verilog net that joins the driver's output to the receiver's
input (see ilbend.netlist.verilog_writer.RESISTOR_NET). Node 0 is the driver pin (inst:pin),
node n the load pin, nodes 1..n-1 are `net:k`. Units: *T_UNIT 1 NS, *C_UNIT 1 PF, *R_UNIT 1 KOHM.
"""
from __future__ import annotations

from pathlib import Path

from ..kit import shown_text
from ..stamp import output_date
from ..tables import RcNet
from .rc_models import line_moments, pi_from_moments, total_cap_pf

DESIGN_FLOW = '"PIN_CAP NONE"'


def ladder_net(name: str, driver: tuple[str, str], load: tuple[str, str], r_total_kohm: float,
               c_total_pf: float, c_load_pf: float = 0.0, segments: int = 10, c_near_pf: float = 0.0) -> RcNet:
    """An RcNet of `segments` (>= 10) equal pi segments for a uniform line of total R (kohm) and C (pF):
    each segment is R/N with C/(2N) at both of its ends, so node 0 holds C/(2N) + c_near_pf (wiring at
    the driver, pF), inner nodes C/N and the far node C/(2N) + c_load_pf (the gate-capacitance load and
    the far wiring, pF)."""
    if segments < 10:
        raise ValueError("a ladder has at least 10 segments")
    n = segments
    caps = [c_total_pf / n] * (n + 1)
    caps[0] = caps[-1] = c_total_pf / (2 * n)
    caps[0] += c_near_pf
    caps[-1] += c_load_pf
    return RcNet(name=name, driver=driver, load=load, resistances_kohm=[r_total_kohm / n] * n,
                 capacitances_pf=caps)


def pi_net(name: str, driver: tuple[str, str], load: tuple[str, str], r_total_kohm: float,
           c_total_pf: float, c_load_pf: float = 0.0, c_near_pf: float = 0.0) -> RcNet:
    """A one-resistor RcNet: the O'Brien-Savarino pi (C1 at the driver, R, C2 at the load pin) that
    matches the first three driving-point admittance moments of the distributed line plus its far-end
    load (pF), with the wiring at the driver `c_near_pf` (pF) added to C1. It keeps the driver's view of the net (its effective capacitance); the far-end delay it
    implies (R_pi C2) is an approximation of the line's Elmore delay R (C/2 + C_L)."""
    pi = pi_from_moments(*line_moments(r_total_kohm, c_total_pf, c_load_pf))
    return RcNet(name=name, driver=driver, load=load, resistances_kohm=[pi.r_kohm],
                 capacitances_pf=[pi.c1_pf + c_near_pf, pi.c2_pf])


def _num(v: float) -> str:
    return f"{v:.9g}"


def write_spef(design: str, nets: list[RcNet], path: str | Path, cell_of: dict[str, str] | None = None,
               program: str = "ilbend", version: str = "0", date: str | None = None,
               ports: dict[str, str] | None = None, name_map: bool = False) -> Path:
    """Write an IEEE 1481-1998 SPEF of `nets` for `design`. `cell_of` maps instance -> cell name
    for the *D driving-cell entries of *CONN; `ports` maps a top port -> I|O|B and writes *PORTS
    (a net whose driver or load instance is "" is connected to that port). With name_map=True every
    net and instance name is written through *NAME_MAP as *1, *2, ... Units ns, pF, kohm. A kit path in
    `program` is written as $PDK_ROOT/...."""
    cell_of = cell_of or {}
    date = date or output_date()
    program = shown_text(program)
    names: dict[str, str] = {}

    def m(name: str) -> str:
        if not name_map:
            return name
        if name not in names:
            names[name] = f"*{len(names) + 1}"
        return names[name]

    def node(net: RcNet, i: int) -> str:
        n = len(net.resistances_kohm)
        if i == 0:
            inst, pin = net.driver
        elif i == n:
            inst, pin = net.load
        else:
            return f"{m(net.name)}:{i}"
        return pin if inst == "" else f"{m(inst)}:{pin}"

    body: list[str] = []
    for net in nets:
        n = len(net.resistances_kohm)
        if len(net.capacitances_pf) != n + 1:
            raise ValueError(f"net {net.name}: {n} resistors need {n + 1} node capacitances")
        body.append(f"*D_NET {m(net.name)} {_num(total_cap_pf(net))}")
        body.append("*CONN")
        for (inst, pin), io in ((net.driver, "O"), (net.load, "I")):
            if inst == "":
                body.append(f"*P {pin} {'I' if io == 'O' else 'O'}")
            else:
                d = f" *D {cell_of[inst]}" if inst in cell_of else ""
                body.append(f"*I {m(inst)}:{pin} {io}{d}")
        body.append("*CAP")
        for i, c in enumerate(net.capacitances_pf):
            body.append(f"{i + 1} {node(net, i)} {_num(c)}")
        body.append("*RES")
        for i, r in enumerate(net.resistances_kohm):
            body.append(f"{i + 1} {node(net, i)} {node(net, i + 1)} {_num(r)}")
        body.append("*END")
        body.append("")

    head = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', f'*DATE "{date}"', '*VENDOR "Ilbend"',
            f'*PROGRAM "{program}"', f'*VERSION "{version}"', f"*DESIGN_FLOW {DESIGN_FLOW}",
            "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
            "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY", ""]
    if name_map and names:
        head.append("*NAME_MAP")
        head += [f"{idx} {name}" for name, idx in names.items()]
        head.append("")
    if ports:
        head.append("*PORTS")
        head += [f"{p} {d}" for p, d in ports.items()]
        head.append("")
    path = Path(path)
    path.write_text("\n".join(head + body))
    return path
