"""Structural Verilog of the macro (driver -> resistor net -> receiver) and of a top for the flat case.

Decision (documented for SPEF): the Verilog net that joins the driver's output pin to the receiver's
input pin is named RESISTOR_NET ("rfar"), and the SPEF *D_NET of the resistor is that same name, so
OpenSTA annotates it. The resistor and the gate-capacitance load exist only in the SPEF; the Verilog
has just the two cell instances u_drv and u_rcv. Power pins are not written (OpenSTA and Yosys time
and map without them; the Liberty pg_pins carry the supply information).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

RESISTOR_NET = "rfar"
DRIVER_INSTANCE = "u_drv"
RECEIVER_INSTANCE = "u_rcv"
MACRO_INSTANCE = "u_macro"


@dataclass(frozen=True)
class MacroNetlist:
    """What the macro's Verilog needs: ports, the two cells and their pin -> port connections.

    driver_connect / receiver_connect map a cell pin to a macro port; driver_out is the driver's output
    pin and receiver_in the receiver's input pin, joined by `net`."""
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    driver_cell: str
    driver_connect: dict
    driver_out: str
    receiver_cell: str
    receiver_connect: dict
    receiver_in: str
    net: str = RESISTOR_NET

    @staticmethod
    def from_macro(macro, driver_pins: dict[str, str], receiver_pins: dict[str, str],
                   net: str = RESISTOR_NET) -> "MacroNetlist":
        """From an ilbend.describe.Macro and the two cells' pin directions ({pin: 'input'|'output'},
        e.g. from a CellModel): the driver output is its output pin, the receiver input is its input
        pin that is not connected to a macro port."""
        d_out = [p for p, d in driver_pins.items() if d == "output"]
        r_in = [p for p, d in receiver_pins.items() if d == "input" and p not in macro.receiver.connect]
        if len(d_out) != 1 or len(r_in) != 1:
            raise ValueError(f"cannot tell the resistor's ends: driver outputs {d_out}, receiver free inputs {r_in}")
        return MacroNetlist(macro.name, tuple(macro.inputs), tuple(macro.outputs), macro.driver.cell,
                            dict(macro.driver.connect), d_out[0], macro.receiver.cell,
                            dict(macro.receiver.connect), r_in[0], net)


def _conn(pairs: dict) -> str:
    return ", ".join(f".{pin}({sig})" for pin, sig in pairs.items())


def macro_verilog(m: MacroNetlist) -> str:
    """Text of `module <macro>`: u_drv and u_rcv joined by the resistor net."""
    ports = list(m.inputs) + list(m.outputs)
    lines = [f"// {m.name}: {m.driver_cell} -> resistor net '{m.net}' (parasitics in SPEF only) -> "
             f"{m.receiver_cell}. Written by ilbend.netlist.verilog_writer.",
             f"module {m.name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in m.inputs] + [f"  output {p};" for p in m.outputs]
    lines.append(f"  wire {m.net};")
    drv = dict(m.driver_connect); drv[m.driver_out] = m.net
    rcv = dict(m.receiver_connect); rcv[m.receiver_in] = m.net
    lines.append(f"  {m.driver_cell} {DRIVER_INSTANCE} ({_conn(drv)});")
    lines.append(f"  {m.receiver_cell} {RECEIVER_INSTANCE} ({_conn(rcv)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def top_verilog(m: MacroNetlist, top: str | None = None) -> str:
    """Text of a flat top `module <macro>_top` with one instance u_macro of the macro cell, ports by name."""
    top = top or f"{m.name}_top"
    ports = list(m.inputs) + list(m.outputs)
    lines = [f"// {top}: one instance of the macro cell {m.name} (timed from the macro's own Liberty).",
             f"module {top} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in m.inputs] + [f"  output {p};" for p in m.outputs]
    lines.append(f"  {m.name} {MACRO_INSTANCE} ({_conn({p: p for p in ports})});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_macro_verilog(m: MacroNetlist, path: str | Path) -> Path:
    """Write the macro's structural Verilog to `path`."""
    path = Path(path); path.write_text(macro_verilog(m)); return path


def write_top_verilog(m: MacroNetlist, path: str | Path, top: str | None = None) -> Path:
    """Write the flat top (instance of the macro cell) to `path`."""
    path = Path(path); path.write_text(top_verilog(m, top)); return path
