"""The schematic's resistor length formula against Magic's own extraction of generated snakes.

    l = sum(legs) + uturns * (width + gap)       (ilbend.schematic.resistor_l_um)

Magic's generator draws each snake; the legs are measured on the drawn .mag (straight poly.res
between the inner edges of the turns, plus the kit head's 0.08 um at each end), and the formula's l
must equal the l Magic's extraction reports.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from ilbend.describe import Resistor, load_macro
from ilbend.kit import open_kit
from ilbend.layout.magic import run_magic
from ilbend.schematic import resistor_l_um

SPINE = Path(__file__).parent / "cases" / "macros" / "spine.yaml"
UNIT = 0.005           # Magic's internal unit for sky130A (magscale 1 2), um
HEAD_UM = 0.08         # the tech's `parameters <flavour> l=l+32`: 0.16 um per device, 0.08 per head
VARIANTS = [           # flavour, gencell l, nx
    ("sky130_fd_pr__res_high_po_0p69", 5, 3),
    ("sky130_fd_pr__res_high_po_0p69", 8, 2),
    ("sky130_fd_pr__res_high_po_0p69", 3, 5),
    ("sky130_fd_pr__res_high_po_0p69", 4, 1),
    ("sky130_fd_pr__res_high_po_1p41", 6, 4),
    ("sky130_fd_pr__res_xhigh_po_0p69", 5, 3),
]


def _rects(text: str, layers: tuple[str, ...]) -> list[tuple[int, int, int, int]]:
    out, cur = [], None
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
        elif cur in layers and line.startswith("rect "):
            out.append(tuple(int(v) for v in line.split()[1:5]))
    return out


def measured_resistor(mag: Path) -> Resistor:
    """The described resistor of a generated snake, measured on its .mag."""
    text = mag.read_text()
    p = re.search(r"string parameters (.*)", text).group(1).split()
    params = dict(zip(p[0::2], p[1::2]))
    device = re.search(r"string gencell (\S+)", text).group(1)
    w, nx = float(params["w"]), int(params["nx"])
    res = _rects(text, ("ppolyres", "xpolyres"))
    heads = _rects(text, ("xpolycontact",))
    W = round(w / UNIT)
    cols = sorted({(r[0], r[2]) for r in res if r[2] - r[0] == W})
    assert len(cols) == nx, f"{mag.name}: {len(cols)} legs found, {nx} drawn"
    legs = []
    for x0, x1 in cols:
        inside = [r for r in res if r[0] < x1 and r[2] > x0]
        lo, hi = min(r[1] for r in inside), max(r[3] for r in inside)
        at_head = [y for y in (lo, hi) if any(c[0] < x1 and c[2] > x0 and y in (c[1], c[3]) for c in heads)]
        legs.append((hi - lo - (2 - len(at_head)) * W) * UNIT + HEAD_UM * len(at_head))
    gaps = {cols[i + 1][0] - cols[i][1] for i in range(nx - 1)}
    assert len(gaps) <= 1
    gap = gaps.pop() * UNIT if gaps else 0.0
    material = re.match(r"sky130_fd_pr__(res_x?high_po)_", device).group(1)
    return Resistor(material=material, width_um=w, legs_um=tuple(round(x, 4) for x in legs),
                    uturns=nx - 1, gap_um=round(gap, 4), head="kit")


@pytest.fixture(scope="module")
def snakes(tmp_path_factory):
    """Generate every variant in one Magic run; extract; {subcell: (Resistor, Magic's l)}."""
    out = tmp_path_factory.mktemp("snakes")
    (out / "stamp").touch()
    time.sleep(0.01)
    kit = open_kit("sky130A")
    lines = ["snap internal", "load snakes -silent"]
    for i, (dev, l, nx) in enumerate(VARIANTS):
        lines.append(f"box values {i * 4000} 0 {i * 4000} 0")
        lines.append(f"magic::gencell sky130::{dev} R{i} l {l} nx {nx} snake {1 if nx > 1 else 0}")
    lines += ["select clear", f"cellname filepath snakes {{{out}}}", "save snakes",
              "foreach c [cellname list children snakes] {load $c; cellname filepath $c {%s}; save $c}" % out,
              "load snakes", f"extract path {{{out}}}", "extract all", "quit -noprompt"]
    script = out / "snakes.tcl"
    script.write_text("\n".join(lines) + "\n")
    run_magic(script, out, kit, out / "snakes.log")
    found = {}
    for ext in out.glob("sky130_fd_pr__res_*.ext"):
        e = ext.read_text()
        m = re.search(r"^device rsubckt (\S+) .*? l=(\d+)", e, flags=re.M)
        off = re.search(rf"^parameters {re.escape(m.group(1))} l=l\+(\d+)", e, flags=re.M)
        l_magic = (int(m.group(2)) + (int(off.group(1)) if off else 0)) * UNIT
        found[ext.stem] = (measured_resistor(ext.with_suffix(".mag")), round(l_magic, 4))
    assert len(found) == len(VARIANTS)
    found["_stamp"] = out / "stamp"
    return found


def _runs(snakes):
    return {k: v for k, v in snakes.items() if not k.startswith("_")}


def test_formula_matches_magic_for_every_leg_set(snakes):
    leg_sets = {r.legs_um for r, _ in _runs(snakes).values()}
    assert len(leg_sets) >= 4
    for cell, (r, l_magic) in _runs(snakes).items():
        assert resistor_l_um(r) == pytest.approx(l_magic, abs=0.003), (cell, r, l_magic)


def test_spine_snake_is_what_the_description_says(snakes):
    spine = load_macro(SPINE).resistor
    r, l_magic = next(v for v in _runs(snakes).values() if v[0].legs_um == spine.legs_um and v[0].width_um == 0.69
                      and v[0].material == "res_high_po")
    assert r.gap_um == spine.gap_um
    assert l_magic == pytest.approx(15.78, abs=1e-6)
    assert resistor_l_um(spine) == pytest.approx(15.78, abs=1e-9)
    # a U-turn is (w + gap) / w squares: 1.70 for the spine
    assert (spine.width_um + spine.gap_um) / spine.width_um == pytest.approx(1.70, abs=0.005)


def test_generating_and_extracting_wrote_nothing_into_the_kit(snakes):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    newer = subprocess.run(["find", root, "-newer", str(snakes["_stamp"])], capture_output=True, text=True)
    assert newer.stdout.split() == []
