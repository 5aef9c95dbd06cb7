"""The SPICE schematic of a macro, written from its description, for LVS against Magic's extraction.

    .subckt <macro.name> A SLEEP X VPWR VGND        (inputs, outputs, power, ground)
    X<driver>   <driver pins>   sky130_fd_sc_hd__lpflow_isobufsrc_1     driver output -> rnear
    XR1 rnear rfar VGND         sky130_fd_pr__res_high_po_0p69 l=15.78  (the flavour of the description)
    XC1 VGND rfar VGND VGND     sky130_fd_pr__nfet_01v8 w=1 l=1        (gate-capacitance load: d g s b)
    X<receiver> <receiver pins> sky130_fd_sc_hd__lpflow_inputiso0p_1    receiver input <- rfar
    .ends

The two kit cells' .subckt texts are copied in from the kit's netlist so that the file stands alone.
Every W and L in the file, the kit cells' included, is a plain number of micrometres (no ``u`` suffix),
as in Magic's ``ext2spice`` output with ``scale off``; a simulator reading it needs ``.option scale=1e-6``.

Resistor length (``resistor_l_um``)
-----------------------------------
Magic extracts a serpentine resistor as ONE device whose ``l`` is the length along the snake:

    l = sum(legs) + uturns * (width + gap)

* ``legs`` are the straight legs of the description, measured between the inner edges of the U-turns;
  each end leg also carries 0.08 um of its kit head (the tech file's ``parameters <flavour> l=l+32``:
  Magic adds 32 internal units = 0.16 um per device, i.e. 0.08 um per head). For Magic's generator
  ``l 5 nx 3 snake 1`` at w 0.69 the drawn legs are 4.83, 3.62, 4.83 um, so the description's legs
  are 4.91, 3.62, 4.91 um.
* each U-turn is two corner squares (Magic credits a corner square as half a square) plus the
  ``gap`` between the legs: ``(width + gap) / width`` squares, 1.70 squares at w 0.69, gap 0.48.

Spine: 4.91 + 3.62 + 4.91 + 2 * (0.69 + 0.48) = 15.78 um, as Magic reports. Checked against Magic's
extraction in tests/test_extract_formula.py for w 0.69 with 1, 2, 3 and 5 legs, w 1.41 with 4 legs and
res_xhigh_po (all exact to 0.005 um). It does not hold for a degenerate snake whose head butts
straight into a U-turn (a leg of length 0), which the description rejects anyway.
"""
from __future__ import annotations

import re
from pathlib import Path

from .describe import Macro, Resistor, shown_source
from .errors import DescriptionError

NEAR = "rnear"        # resistor end at the driver's output
FAR = "rfar"          # resistor end at the receiver's input and the load's gate
GROUND_PINS = ("VGND", "VNB")
POWER_PINS = ("VPWR", "VPB")


def resistor_l_um(r: Resistor) -> float:
    """The l that Magic's extraction reports for the described snake, um (see the module text)."""
    return round(sum(r.legs_um) + r.uturns * (r.width_um + r.gap_um), 4)


def num(v: float) -> str:
    """A plain number for a W or L in um: never a unit suffix, no trailing zeros."""
    s = f"{float(v):.6f}".rstrip("0").rstrip(".")
    return s if s not in ("", "-0") else "0"


_SUFFIX_U = re.compile(r"(?i)\b([a-z]+)=([-+]?[0-9.]+(?:e[-+]?\d+)?)u\b")


def plain_um(text: str) -> str:
    """The kit netlist's ``w=420000u l=150000u`` (meant for ``.option scale=1e-6``) as ``w=0.42 l=0.15``."""
    return _SUFFIX_U.sub(lambda m: f"{m.group(1)}={num(float(m.group(2)) * 1e-6)}", text)


def _cell_pins(macro: Macro, role: str, resistor_net: str) -> list[str]:
    """Nets on a kit cell's pins, in its .subckt port order. The one signal pin that `connect`
    leaves open goes to the resistor (the driver's output, the receiver's input)."""
    ref = getattr(macro, role)
    ports = macro.kit.cell_ports(ref.cell)
    unknown = [p for p in ref.connect if p not in ports]
    if unknown:
        raise DescriptionError(f"{role}.connect", f"{', '.join(unknown)} is not a pin of {ref.cell}",
                               f"use pins of {ref.cell}: {', '.join(ports)}")
    free = [p for p in ports if p not in ref.connect and p not in GROUND_PINS + POWER_PINS]
    if len(free) != 1:
        raise DescriptionError(f"{role}.connect", f"leaves {len(free)} signal pins of {ref.cell} open "
                               f"({', '.join(free) or 'none'}), not the one that meets the resistor",
                               "connect every signal pin but the one on the resistor")
    nets = []
    for p in ports:
        if p in ref.connect:
            nets.append(str(ref.connect[p]))
        elif p in GROUND_PINS:
            nets.append(macro.ground)
        elif p in POWER_PINS:
            nets.append(macro.power)
        else:
            nets.append(resistor_net)
    return nets


def schematic_text(macro: Macro) -> str:
    """The schematic as text; see write_schematic."""
    r = macro.resistor
    l_um = resistor_l_um(r)
    ports = list(macro.inputs) + list(macro.outputs) + [macro.power, macro.ground]
    gnd = macro.ground
    out = [f"* Ilbend schematic of macro {macro.name} for LVS"
           + (f" (from {shown_source(macro)})" if macro.source else ""),
           f"* resistor {r.flavour}: l = sum(legs {list(r.legs_um)}) + {r.uturns} uturns * "
           f"(width {num(r.width_um)} + gap {num(r.gap_um)}) = {num(l_um)} um",
           "* W and L are plain numbers in um (Magic ext2spice, scale off).",
           ""]
    for cell in dict.fromkeys((macro.driver.cell, macro.receiver.cell)):
        out.append(plain_um(macro.kit.cell_subckt(cell)))
        out.append("")
    out.append(f".subckt {macro.name} {' '.join(ports)}")
    out.append(f"Xdriver {' '.join(_cell_pins(macro, 'driver', NEAR))} {macro.driver.cell}")
    out.append(f"XR1 {NEAR} {FAR} {gnd} {r.flavour} l={num(l_um)}")
    ld = macro.load
    out.append(f"XC1 {gnd} {FAR} {gnd} {gnd} {ld.device} w={num(ld.w_um)} l={num(ld.l_um)}")
    out.append(f"Xreceiver {' '.join(_cell_pins(macro, 'receiver', FAR))} {macro.receiver.cell}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def write_schematic(macro: Macro, path: str | Path) -> Path:
    """Write the macro's SPICE schematic (subckt ``macro.name``, the resistor's l by resistor_l_um(),
    what Magic extracts for the described snake) to `path`; return the path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic_text(macro))
    return path
