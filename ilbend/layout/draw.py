"""Stage "Layout", drawing: lay out one RC-filter macro with Magic and the kit's generators.

``draw_macro(macro, outdir)`` writes a Magic Tcl script from ``tcl/draw_macro.tcl`` and runs

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc draw.tcl

in ``outdir``, naming ``mag`` and ``<name>.gds`` relative to it. The script draws the resistor with
``magic::gencell sky130::<flavour>`` in snake geometry, the load with ``magic::gencell
sky130::sky130_fd_pr__nfet_01v8``, places the kit's standard cells (read from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag, never saved), routes li/met1/met2, labels the ports,
saves only its own cells into ``outdir/mag`` and writes ``outdir/<name>.gds``. Nothing is ever
written below $PDK_ROOT.

From legs to the generator's ``l`` (snake, ``nx`` legs, width ``w``; read off the generator's code
in libs.tech/magic/sky130A.tcl, ``sky130::res_snake_device``, and checked on the GDS by
``gds_measure``):

* every leg is a poly.res box ``l`` long; a U-turn is a ``w`` x (``w`` + gap) box painted inside
  the top or bottom ``w`` of the two legs it joins, so a leg between two U-turns reads
  ``l - 2w`` between the inner edges of the turns;
* an end leg has one U-turn and one head. The generator paints ``mask_clearance`` more
  resistor past the leg's end before the head, and the GDS output rule of POLYRES
  (sky130A.tech: "POLYRES extends to edge of contact cut", ``grow 80 and xpc``) adds 0.08 um
  of poly.res into the head, so an end leg reads ``l - w + mask_clearance + 0.08``.
  res_high_po_0p35 has ``mask_clearance`` -2.16 (= minus its head): the generator paints its heads
  inside the legs' own l, so its end legs read l - w - 2.08, 2.68 um shorter than the other
  flavours' at the same l (measured on the GDS); every other flavour has 0.52. The constants are
  read from the procedure Tcl runs: res_xhigh_po_0p35_draw is defined twice, the last one counts;
* Magic's extraction credits each U-turn (w + gap)/w squares, ``l = sum(legs) + uturns (w + gap)``,
  on every flavour (checked on all ten, tests/test_family_layout.py);
* the gap between legs is the generator's ``res_spacing`` (0.48 um for the high-po flavours),
  the head is the kit's (poly.res edge to head end ``res_to_endcont + contact/2 + surround
  - 0.08`` = 2.08 um, one 0.19 x 2.00 slot contact).

For ``w`` = 0.69, ``l`` = 5, ``nx`` = 3: legs 4.91, 3.62, 4.91, gap 0.48 (the spine).
So a description can be drawn only if its end legs are equal, its inner legs are equal, and
both give the same ``l`` on Magic's grid; otherwise ``DescriptionError`` names resistor.legs.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..describe import Macro
from ..errors import DescriptionError, KitError, RunError
from ..kit import Kit, pdk_root
from ..outdir import relative
from .magic import TCL_DIR, fill_template, run_magic

GRID_UM = 0.005            # Magic's internal grid for sky130A (magscale 1 2), the GDS grid
POLYRES_INTO_HEAD_UM = 0.08  # sky130A.tech cifoutput: POLYRES "grow 80 and xpc"
GUARD_SPACE_UM = 0.48      # generator: guard-ring li inner edge from the resistor core (psub guard)
GUARD_LI_UM = 0.17         # guard-ring li width
CELL_HEIGHT_UM = 2.72      # sky130_fd_sc_hd row height
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_WIDTH_UM = 0.46


@dataclass(frozen=True)
class ResistorRules:
    """The generator's drawing constants for one resistor flavour, read from the kit's sky130A.tcl."""
    device: str
    mask_clearance: float
    res_spacing: float
    res_to_endcont: float
    end_contact_size: float
    end_surround: float

    @property
    def head_li_um(self) -> float:
        """Length of the head (li over the end contact region) past the end of the resistor."""
        return self.res_to_endcont + self.end_contact_size / 2 + self.end_surround

    @property
    def head_um(self) -> float:
        """The head as the description means it: from the poly.res edge to the end of the head."""
        return self.head_li_um - POLYRES_INTO_HEAD_UM


@dataclass(frozen=True)
class ResistorGeometry:
    """Where the generator puts things; x relative to the cell's centre (the legs are centred)."""
    w: float
    l: float
    nx: int
    rules: ResistorRules

    @property
    def pitch(self) -> float:
        return self.w + self.rules.res_spacing

    def leg_x(self, i: int) -> float:
        return (i - (self.nx - 1) / 2.0) * self.pitch

    @property
    def core_hx(self) -> float:
        return (self.nx - 1) / 2.0 * self.pitch + self.w / 2.0

    @property
    def core_y(self) -> tuple[float, float]:
        """(bottom, top) of the resistor with its heads, before guard ring, in the generator's frame.
        The first head is always at the bottom; the last one is at the top for an odd number of
        legs and at the bottom for an even one."""
        end = self.l / 2.0 + self.rules.mask_clearance + self.rules.head_li_um
        return (-end, end if self.nx % 2 == 1 else self.l / 2.0)

    @property
    def core_hy(self) -> float:
        lo, hi = self.core_y
        return (hi - lo) / 2.0

    @property
    def head_y(self) -> tuple[float, float]:
        """(near, far) y of the head centres, relative to the centre of the cell's bounding box
        (which is where draw_macro places the cell)."""
        lo, hi = self.core_y
        centre = (lo + hi) / 2.0
        near = lo + self.rules.head_li_um / 2.0 - centre
        far = (hi - self.rules.head_li_um / 2.0 - centre) if self.nx % 2 == 1 else near
        return (near, far)

    @property
    def guard_li_x(self) -> float:
        """Centre x of the guard ring's left li bar (negative), relative to the cell's centre."""
        return -(self.core_hx + GUARD_SPACE_UM + GUARD_LI_UM / 2.0)

    @property
    def bbox_half(self) -> tuple[float, float]:
        """Magic's bounding box of the cell (guard ring and implant included), half sizes."""
        return (self.core_hx + 0.83, self.core_hy + 0.83)

    def legs(self) -> tuple[float, ...]:
        return legs_for(self.l, self.nx, self.w, self.rules)


@dataclass(frozen=True)
class LayoutResult:
    """What draw_macro wrote. Paths are absolute."""
    top: str                  # top cell name (= macro name)
    gds: Path                 # outdir/<top>.gds
    mag_dir: Path             # outdir/mag: <top>.mag, <top>_res.mag, <top>_load.mag
    outdir: Path
    script: Path              # the Magic script that was run
    log: Path                 # Magic's stdout+stderr
    resistor_cell: str
    load_cell: str
    resistor_params: dict     # gencell parameters of the resistor (device, l, nx, snake, w, ...)
    load_params: dict         # gencell parameters of the load
    resistor_origin: tuple    # (x, y) um of the resistor cell's origin in the top cell
    load_origin: tuple
    cells: dict = field(default_factory=dict)   # instance name -> kit cell
    ports: dict = field(default_factory=dict)   # port name -> (layer, (x1, y1, x2, y2)) um


# --------------------------------------------------------------------------------------------
# the leg <-> l mapping
# --------------------------------------------------------------------------------------------

def _tcl_number(value: str, ruleset: dict) -> float:
    value = value.strip()
    if value.startswith("$"):
        key = value[1:]
        if key not in ruleset:
            raise KitError(f"sky130A.tcl: rule {key} is not in sky130::ruleset")
        return ruleset[key]
    return float(value)


def resistor_rules(kit: Kit, device: str) -> ResistorRules:
    """The generator's constants for `device`, read from the kit's libs.tech/magic/sky130A.tcl."""
    tcl = kit.root / "libs.tech" / "magic" / f"{kit.name}.tcl"
    text = tcl.read_text()
    ruleset = {k: float(v) for k, v in
               re.findall(r"dict set ruleset\s+(\w+)\s+([-0-9.]+)", text)}
    # a procedure defined twice (res_xhigh_po_0p35_draw is): the last definition is the one Tcl runs
    bodies = re.findall(rf"proc sky130::{re.escape(device)}_draw \{{parameters\}} \{{(.*?)\n\}}", text, flags=re.S)
    if not bodies:
        raise KitError(f"{tcl} has no drawing procedure for {device}; the resistor flavour cannot be drawn")
    body = bodies[-1]
    d = re.search(r"set newdict \[dict create(.*?)\]", body, flags=re.S)
    if not d:
        raise KitError(f"{tcl}: cannot read the drawing constants of {device}")
    vals = {}
    for key, val in re.findall(r"^\s*(\w+)\s+(\S+)\s*\\?\s*$", d.group(1), flags=re.M):
        vals[key] = val                     # later entries win, as in Tcl's dict create
    try:
        return ResistorRules(device=device,
                             mask_clearance=_tcl_number(vals["mask_clearance"], ruleset),
                             res_spacing=_tcl_number(vals["res_spacing"], ruleset),
                             res_to_endcont=_tcl_number(vals["res_to_endcont"], ruleset),
                             end_contact_size=_tcl_number(vals.get("end_contact_size", "$contact_size"), ruleset),
                             end_surround=_tcl_number(vals["end_surround"], ruleset))
    except KeyError as exc:
        raise KitError(f"{tcl}: {device} lacks drawing constant {exc}") from None


def legs_for(l: float, nx: int, w: float, rules: ResistorRules) -> tuple[float, ...]:
    """The leg lengths (inner edges of the turns, poly.res edge at the heads) that gencell draws."""
    if nx < 2:
        raise ValueError("the snake generator draws two or more legs")
    end = l - w + rules.mask_clearance + POLYRES_INTO_HEAD_UM
    inner = l - 2 * w
    return tuple(round(end if i in (0, nx - 1) else inner, 4) for i in range(nx))


def drawable_legs(legs, nx: int, w: float, rules: ResistorRules) -> tuple[float, ...]:
    """The drawable snake nearest to `legs`: the generator's legs for the l of the first end leg,
    else (if that gives a leg of 0 or less) for the l of the first inner leg, else the shortest l
    on Magic's grid whose legs are all longer than 0."""
    off = -w + rules.mask_clearance + POLYRES_INTO_HEAD_UM
    tries = [legs[0] - off] + ([legs[1] + 2 * w] if nx > 2 else [])
    shortest = max(w, 2 * w if nx > 2 else 0.0, -off, 0.5)
    tries.append(math.floor(shortest / (2 * GRID_UM)) * 2 * GRID_UM + 2 * GRID_UM)
    for l in tries:
        l = round(round(l / (2 * GRID_UM)) * 2 * GRID_UM, 4)
        cand = legs_for(l, nx, w, rules)
        if l > w and l >= 0.5 and min(cand) > 0:
            return cand
    return legs_for(tries[-1], nx, w, rules)


def _on_grid(v: float, step: float) -> bool:
    return abs(v / step - round(v / step)) < 1e-6


def resistor_gencell(macro: Macro) -> tuple[dict, ResistorGeometry]:
    """The gencell parameters that draw the description's resistor; DescriptionError if none do."""
    r = macro.resistor
    rules = resistor_rules(macro.kit, r.flavour)
    legs = r.legs_um
    nx = len(legs)
    if nx < 2:
        raise DescriptionError(
            "resistor.legs", "one straight leg is not a snake; Magic's snake generator draws two or more legs",
            "give two or more legs, e.g. [4.91, 3.62, 4.91]")
    if abs(r.gap_um - rules.res_spacing) > 1e-9:
        raise DescriptionError(
            "resistor.gap", f"{r.gap_um} um is not the gap Magic's generator draws for {r.flavour}",
            f"use gap: {rules.res_spacing:g}")
    w = r.width_um
    end_offset = -w + rules.mask_clearance + POLYRES_INTO_HEAD_UM    # end leg = l + end_offset
    l_from_end = legs[0] - end_offset
    candidates = {round(l_from_end, 6)}
    for leg in legs[1:-1]:
        candidates.add(round(leg + 2 * w, 6))
    candidates.add(round(legs[-1] - end_offset, 6))
    l = round(l_from_end, 6)
    want = legs_for(l, nx, w, rules)
    if len(candidates) > 1 or any(abs(a - b) > 1e-6 for a, b in zip(want, legs)):
        off = rules.mask_clearance + POLYRES_INTO_HEAD_UM          # end leg = l - w + off
        shorter = off + w                                          # end leg - inner leg
        raise DescriptionError(
            "resistor.legs",
            f"{list(legs)} cannot be drawn by Magic's snake generator for {r.flavour}: its end legs read "
            f"l - w {'+' if off >= 0 else '-'} {abs(off):.2f} and its inner legs l - 2w (w = {w}), so all end "
            f"legs must be equal and all inner legs {abs(shorter):.2f} um "
            f"{'shorter' if shorter >= 0 else 'longer'} than them",
            f"use {list(drawable_legs(legs, nx, w, rules))}")
    # gencell paints l/2 either side of each leg's centre: l/2 must be on Magic's internal grid
    if not _on_grid(l / 2.0, GRID_UM) or l <= w or l < 0.5:
        raise DescriptionError(
            "resistor.legs", f"{list(legs)} needs gencell l = {l:.4f} um, which Magic cannot draw "
            f"(l must be a multiple of {2 * GRID_UM:g} um, longer than the width and >= 0.5 um)",
            "change the legs by a multiple of 0.01 um")
    params = {"w": f"{w:.3f}", "l": f"{l:.3f}".rstrip("0").rstrip("."), "nx": nx, "snake": 1, "m": 1}
    return params, ResistorGeometry(w=w, l=l, nx=nx, rules=rules)


# --------------------------------------------------------------------------------------------
# the floorplan
# --------------------------------------------------------------------------------------------

def _g(v: float) -> float:
    """Round to Magic's grid."""
    return round(round(v / GRID_UM) * GRID_UM, 3)


def _fmt(v: float) -> str:
    return f"{_g(v):.3f}"


class _Plan:
    """Rectangles to paint and ports to make, in um of the top cell."""

    def __init__(self):
        self.rects: list[tuple[str, tuple]] = []
        self.ports: dict[str, tuple[str, tuple, str, str]] = {}
        self.labels: dict[str, tuple[str, tuple]] = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, (_g(min(x1, x2)), _g(min(y1, y2)), _g(max(x1, x2)), _g(max(y1, y2)))))

    def pad(self, layer, cx, cy, hx, hy=None):
        self.rect(layer, cx - hx, cy - hy if hy is not None else cy - hx, cx + hx, cy + (hy if hy is not None else hx))

    def mcon(self, cx, cy, m1=True, m1_hx=0.16, m1_hy=0.16):
        """li-to-met1 contact (0.17 square) with a met1 pad around it."""
        if m1:
            self.pad("metal1", cx, cy, m1_hx, m1_hy)
        self.pad("viali", cx, cy, 0.085)

    def via1(self, cx, cy, m1=True, m2=True):
        """met1-to-met2 via: Magic's via1 area is the 0.15 cut plus its 0.055 border (0.26 square);
        met1 and met2 pads 0.32 square (cut enclosure 0.085 on every side)."""
        if m1:
            self.pad("metal1", cx, cy, 0.16)
        if m2:
            self.pad("metal2", cx, cy, 0.16)
        self.pad("via1", cx, cy, 0.13)

    def wire(self, layer, pts, hw=0.16):
        """A Manhattan wire of half-width hw through the points."""
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
                raise ValueError("wires are Manhattan")
            self.rect(layer, min(x1, x2) - hw, min(y1, y2) - hw, max(x1, x2) + hw, max(y1, y2) + hw)

    def port(self, name, layer, box, cls, use):
        self.rect(layer, *box)
        self.ports[name] = (layer, tuple(_g(v) for v in box), cls, use)

    def label(self, name, layer, cx, cy):
        """A net name (not a port) on a point of a wire, for readable extracted netlists."""
        self.labels[name] = (layer, (_g(cx), _g(cy), _g(cx), _g(cy)))

    def tcl_rects(self) -> str:
        return "\n".join(f"box {_fmt(b[0])}um {_fmt(b[1])}um {_fmt(b[2])}um {_fmt(b[3])}um\npaint {layer}"
                         for layer, b in self.rects)

    def tcl_ports(self) -> str:
        out = []
        for name, (layer, b, cls, use) in self.ports.items():
            out.append(f"box {_fmt(b[0])}um {_fmt(b[1])}um {_fmt(b[2])}um {_fmt(b[3])}um\n"
                       f"label {name} c {layer}\nport make\nport {name} class {cls}\nport {name} use {use}")
        for name, (layer, b) in self.labels.items():
            out.append(f"box {_fmt(b[0])}um {_fmt(b[1])}um {_fmt(b[2])}um {_fmt(b[3])}um\nlabel {name} c {layer}")
        return "\n".join(out)


# Pin landing spots (um, in each cell's own coordinates), read from the kit's LEF of these cells.
# Driver sky130_fd_sc_hd__lpflow_isobufsrc_1 (2.30 wide): A li 0.100-0.325 x 0.725-1.325,
# SLEEP li 0.960-1.325 x 1.065-1.325, X li 1.655-2.215 x 1.850-2.465.
# Receiver sky130_fd_sc_hd__lpflow_inputiso0p_1 (2.76 wide): A li 1.480-2.175 x 1.645-1.955,
# SLEEP li 0.145-0.445 x 0.765-1.615, X li 2.350-2.655 x 1.580-2.365.
PIN_SPOTS = {
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": {"A": (0.210, 1.025), "SLEEP": (1.145, 1.195), "X": (1.935, 2.050)},
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": {"A": (1.825, 1.800), "SLEEP": (0.295, 1.195), "X": (2.505, 1.985)},
}
CELL_WIDTHS = {"sky130_fd_sc_hd__lpflow_isobufsrc_1": 2.30, "sky130_fd_sc_hd__lpflow_inputiso0p_1": 2.76}


# The ports plan_macro labels, on which cell pins ({role: {pin: port}}), and its supply rails.
PORT_PLAN = {"driver": {"A": "A", "SLEEP": "SLEEP"}, "receiver": {"SLEEP": "SLEEP", "X": "X"}}
RAILS = {"power": "VPWR", "ground": "VGND"}


def _check_cells(macro: Macro):
    """The floorplan's restrictions: cells with a pin plan, its ports and rails, a W=1 L=1 nfet load."""
    for role, ref in (("driver", macro.driver), ("receiver", macro.receiver)):
        if ref.cell not in PIN_SPOTS:
            raise DescriptionError(f"{role}.cell", f"Ilbend's layout has no pin plan for {ref.cell}",
                                   f"use one of {', '.join(PIN_SPOTS)}")
        if dict(ref.connect) != PORT_PLAN[role]:
            plan = "{" + ", ".join(f"{pin}: {port}" for pin, port in PORT_PLAN[role].items()) + "}"
            raise DescriptionError(f"{role}.connect", f"Ilbend's layout labels the ports of {plan} on the {role}'s "
                                   f"pins, so its connect must be that", f"use connect: {plan}")
    for key, rail in RAILS.items():
        if getattr(macro, key) != rail:
            raise DescriptionError(f"ports.{key}", f"Ilbend's layout names its {key} rail {rail}, not "
                                   f"{getattr(macro, key)}", f"use {key}: {rail}")
    if macro.load.device != "sky130_fd_pr__nfet_01v8":
        raise DescriptionError("load.device", f"Ilbend's layout draws only an nfet load, not {macro.load.device}",
                               "use device: sky130_fd_pr__nfet_01v8")
    if (macro.load.w_um, macro.load.l_um) != (1.0, 1.0):
        raise DescriptionError("load.w" if macro.load.w_um != 1.0 else "load.l",
                               f"Ilbend's layout places only a W=1 L=1 load, not W={macro.load.w_um:g} "
                               f"L={macro.load.l_um:g}", "use w: 1, l: 1")


def check_drawable(macro: Macro, with_layout: bool = True) -> None:
    """The layout's rules on a description, run by `check` before any tool (DescriptionError names
    the field; only the kit's sky130A.tcl text is read): the resistor's geometry always (snake legs,
    gap = the generator's res_spacing, Magic's grid), since a run without a layout predicts from the
    same geometry; with a layout also the floorplan's restrictions (_check_cells)."""
    resistor_gencell(macro)
    if with_layout:
        _check_cells(macro)


def plan_macro(macro: Macro):
    """Floorplan and routes. Returns (plan, cells, placements, params)."""
    _check_cells(macro)
    res_params, geo = resistor_gencell(macro)
    drv, rcv = macro.driver.cell, macro.receiver.cell
    # one row: tap | driver | tap | receiver | tap ; VGND rail at y = 0, VPWR at y = 2.72
    x = 0.0
    cells = {}
    for inst, cell, width in (("XTAP0", TAP_CELL, TAP_WIDTH_UM), ("XDRV", drv, CELL_WIDTHS[drv]),
                              ("XTAP1", TAP_CELL, TAP_WIDTH_UM), ("XRCV", rcv, CELL_WIDTHS[rcv]),
                              ("XTAP2", TAP_CELL, TAP_WIDTH_UM)):
        cells[inst] = (cell, x)
        x += width
    row_end = x
    pin = lambda inst, name: (cells[inst][1] + PIN_SPOTS[cells[inst][0]][name][0], PIN_SPOTS[cells[inst][0]][name][1])

    p = _Plan()
    nwell_top = CELL_HEIGHT_UM + 0.19
    # resistor above the row: its first leg straight above the driver's X pin, its guard ring
    # implant 1 um clear of the row's n-well.
    dx_pin, dy_pin = pin("XDRV", "X")
    rx = _g(dx_pin - geo.leg_x(0))
    ry = _g(nwell_top + 1.0 + geo.core_hy + GUARD_SPACE_UM + 0.295)   # ry, rx: centre of its box
    near_y = ry + geo.head_y[0]
    far_x, far_y = rx + geo.leg_x(geo.nx - 1), ry + geo.head_y[1]
    res_right = rx + geo.bbox_half[0]

    # load nfet to the right of the row, its guard ring's bottom bar under the VGND rail
    # (cell coordinates with botc 0: guard li bottom bar -1.215..-1.045, S/D met1 +-0.53..0.76 x
    #  -0.655..0.345, gate met1 pad -0.48..0.48 x 0.505..0.735, guard li right bar 1.13..1.30)
    lx = _g(row_end + 1.0 + 1.425)
    ly = 1.13
    load_params = {"w": _fmt(macro.load.w_um), "l": _fmt(macro.load.l_um), "nf": 1, "m": 1,
                   "topc": 1, "botc": 0, "guard": 1}
    # rails: VGND extended left (to the resistor's guard tie, west of the guard ring's left li bar
    # however wide the resistor) and right (under the load)
    guard_x = rx + geo.guard_li_x
    tie_x = _g(min(-1.10, guard_x - 0.40))
    p.rect("metal1", tie_x, -0.24, row_end, 0.24)
    p.rect("metal1", row_end, -0.24, lx + 1.40, 0.24)

    # rnear: driver X -> li/met1/met2 -> resistor near head
    p.mcon(dx_pin, dy_pin)
    p.via1(dx_pin, dy_pin)
    p.wire("metal2", [(dx_pin, dy_pin), (dx_pin, near_y)])
    p.mcon(dx_pin, near_y)
    p.via1(dx_pin, near_y)

    # rfar: far head -> met2 east past the resistor -> down -> receiver A, and -> load gate
    trunk_x = _g(max(res_right + 0.5, row_end + 0.3))
    rax, ray = pin("XRCV", "A")
    p.mcon(far_x, far_y)
    p.via1(far_x, far_y)
    gate_x, gate_top = lx, ly + 0.735
    gate_via_y = _g(gate_top + 0.5)
    p.wire("metal2", [(far_x, far_y), (trunk_x, far_y), (trunk_x, ray), (rax, ray)])
    p.mcon(rax, ray)
    p.via1(rax, ray)
    p.wire("metal2", [(trunk_x, gate_via_y), (gate_x, gate_via_y)])
    p.rect("metal1", gate_x - 0.16, ly + 0.505, gate_x + 0.16, gate_via_y + 0.16)
    p.via1(gate_x, gate_via_y)

    # load source and drain down to the VGND rail; guard ring bottom bar under the rail
    for sx in (-1, 1):
        p.rect("metal1", lx + sx * 0.53, 0.0, lx + sx * 0.76, ly + 0.345)
    for gx in (-0.8, 0.0, 0.8):
        p.pad("viali", lx + gx, 0.0, 0.085)

    # resistor guard ring -> met1 west -> down to the VGND rail
    gy = _g(near_y)
    p.mcon(guard_x, gy, m1=False)
    p.rect("metal1", tie_x, gy - 0.16, guard_x + 0.145, gy + 0.16)
    p.rect("metal1", tie_x, -0.24, tie_x + 0.32, gy + 0.16)

    # ports A, SLEEP, X (met1 pads over the pins; SLEEP is one met1 line over both SLEEP pins)
    ax, ay = pin("XDRV", "A")
    p.mcon(ax, ay, m1=False)
    p.port("A", "metal1", (ax - 0.145, ay - 0.145, ax + 0.145, ay + 0.145), "input", "signal")
    sdx, sdy = pin("XDRV", "SLEEP")
    srx, sry = pin("XRCV", "SLEEP")
    p.mcon(sdx, sdy, m1=False)
    p.mcon(srx, sry, m1=False)
    p.port("SLEEP", "metal1", (sdx - 0.145, sdy - 0.145, srx + 0.145, sdy + 0.145), "input", "signal")
    xx, xy = pin("XRCV", "X")
    p.mcon(xx, xy, m1=False)
    p.port("X", "metal1", (xx - 0.145, xy - 0.145, xx + 0.145, xy + 0.145), "output", "signal")
    p.port("VPWR", "metal1", (0.0, CELL_HEIGHT_UM - 0.24, row_end, CELL_HEIGHT_UM + 0.24), "inout", "power")
    p.port("VGND", "metal1", (0.0, -0.24, row_end, 0.24), "inout", "ground")

    # internal net names
    p.label("rnear", "metal2", dx_pin, _g((dy_pin + near_y) / 2))
    p.label("rfar", "metal2", trunk_x, _g((far_y + ray) / 2))

    places = {"R1": (rx, ry), "M1": (lx, ly)}
    return p, cells, places, res_params, load_params, geo


def draw_macro(macro: Macro, outdir: str | Path) -> LayoutResult:
    """Draw `macro` into `outdir`: outdir/mag/*.mag (own cells only), outdir/<name>.gds."""
    outdir = Path(outdir).resolve()
    mag_dir = outdir / "mag"
    for root in (macro.kit.root.resolve(), pdk_root().resolve()):
        if outdir == root or root in outdir.parents:
            raise RunError(f"refusing to write layout below the kit ({outdir} is below {root})")
    plan, cells, places, res_params, load_params, geo = plan_macro(macro)   # DescriptionError first
    mag_dir.mkdir(parents=True, exist_ok=True)
    top = macro.name
    gds = outdir / f"{top}.gds"
    res_cell, load_cell = f"{top}_res", f"{top}_load"

    cell_tcl = []
    for inst, (cell, x) in cells.items():
        cell_tcl.append(f"box values 0 0 0 0\ngetcell {cell} child 0 0 parent {_fmt(x)}um 0um\nidentify {inst}")
    fill = {
        "magdir": relative(mag_dir, outdir), "gdsfile": relative(gds, outdir), "top": top,
        "res_device": macro.resistor.flavour, "res_cell": res_cell,
        "res_params": " ".join(f"{k} {v}" for k, v in res_params.items()),
        "res_x": _fmt(places["R1"][0]), "res_y": _fmt(places["R1"][1]),
        "load_device": macro.load.device, "load_cell": load_cell,
        "load_params": " ".join(f"{k} {v}" for k, v in load_params.items()),
        "load_x": _fmt(places["M1"][0]), "load_y": _fmt(places["M1"][1]),
        "cells": "\n".join(cell_tcl), "routes": plan.tcl_rects(), "ports": plan.tcl_ports(),
    }
    script = outdir / "draw.tcl"
    script.write_text(fill_template(TCL_DIR / "draw_macro.tcl", **fill))
    for old in [gds] + [mag_dir / f"{c}.mag" for c in (top, res_cell, load_cell)]:
        if old.exists():
            old.unlink()
    log = outdir / "draw.log"
    out = run_magic(script, outdir, macro.kit, log)
    if not gds.is_file():
        raise RunError(f"Magic wrote no GDS {gds}; see {log}")
    saved = set(re.findall(r"^ILBEND_SAVED (\S+)", out, flags=re.M))
    missing = {top, res_cell, load_cell} - saved
    if missing:
        raise RunError(f"Magic did not save {', '.join(sorted(missing))}; see {log}")
    # the instances must sit where the plan put them (the generator's box = the plan's formulas)
    for inst, (cx, cy), half in (("R1", places["R1"], geo.bbox_half), ("M1", places["M1"], None)):
        m = re.search(rf"^ILBEND_BBOX {inst} (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, flags=re.M)
        if not m:
            raise RunError(f"Magic did not place {inst}; see {log}")
        x1, y1, x2, y2 = (int(v) * GRID_UM for v in m.groups())
        if abs((x1 + x2) / 2 - cx) > GRID_UM or abs((y1 + y2) / 2 - cy) > GRID_UM:
            raise RunError(f"{inst} landed at ({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}) um, not at the planned "
                           f"({cx:.3f}, {cy:.3f}); see {log}")
        if half and (abs((x2 - x1) / 2 - half[0]) > GRID_UM or abs((y2 - y1) / 2 - half[1]) > GRID_UM):
            raise RunError(f"the generator drew {inst} {x2 - x1:.3f} x {y2 - y1:.3f} um, not the planned "
                           f"{2 * half[0]:.3f} x {2 * half[1]:.3f}: sky130A.tcl's generator changed; see {log}")
    return LayoutResult(
        top=top, gds=gds, mag_dir=mag_dir, outdir=outdir, script=script, log=log,
        resistor_cell=res_cell, load_cell=load_cell,
        resistor_params={"device": macro.resistor.flavour, **res_params},
        load_params={"device": macro.load.device, **load_params},
        resistor_origin=places["R1"], load_origin=places["M1"],
        cells={inst: cell for inst, (cell, _) in cells.items()},
        ports={n: (layer, b) for n, (layer, b, _, _) in plan.ports.items()})
