"""Deliberate test bugs in a characterised cell library, each applied to a copy: every function here
returns an edited copy of a CellModel, a Library or a DUT netlist and leaves its argument as it was.
The sign-off gates (ilbend.signoff.cell_checks, ilbend.signoff.sta) must catch each by value.
Units are the Liberty's: ns, pF; lengths in the netlist's own units.
"""
from __future__ import annotations

import re
from dataclasses import replace

from ilbend.decks import Dut
from ilbend.errors import IlbendError
from ilbend.layout.extract import spice_number
from ilbend.tables import TABLE_NAMES, CellModel, Library, TimingArc

SENSE_FLIPPED = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


# ------------------------------------------------------------------------------ tables and senses
def swapped_arc(arc: TimingArc) -> TimingArc:
    """Deliberate test bug: cell_rise <-> cell_fall and rise_transition <-> fall_transition on a copy
    of one arc."""
    return replace(arc, cell_rise=arc.cell_fall, cell_fall=arc.cell_rise, rise_transition=arc.fall_transition,
                   fall_transition=arc.rise_transition)


def swap_rise_fall(model: CellModel, arc_key: str) -> CellModel:
    """Deliberate test bug: rise and fall swapped (delay and transition) on the arc `arc_key` only."""
    if arc_key not in {a.key for a in model.arcs}:
        raise AssertionError(f"{model.name} has no arc {arc_key}")
    return replace(model, arcs=[swapped_arc(a) if a.key == arc_key else a for a in model.arcs])


def swap_rise_fall_everywhere(library: Library) -> Library:
    """Deliberate test bug: rise and fall swapped (delay and transition) on every arc of every cell."""
    return replace(library, cells=[replace(c, arcs=[swapped_arc(a) for a in c.arcs]) for c in library.cells])


def tables_times(model: CellModel, factor: float) -> CellModel:
    """Deliberate test bug: every delay and transition table times `factor` (1000: ps written as ns)."""
    return replace(model, arcs=[replace(a, **{n: [[v * factor for v in row] for row in getattr(a, n)]
                                              for n in TABLE_NAMES}) for a in model.arcs])


def flip_sense(model: CellModel, arc_key: str) -> CellModel:
    """Deliberate test bug: one arc's timing_sense written the other way (positive <-> negative_unate)."""
    return replace(model, arcs=[replace(a, timing_sense=SENSE_FLIPPED[a.timing_sense]) if a.key == arc_key else a
                                for a in model.arcs])


# ----------------------------------------------------------------------------------------- pins
def pin_caps_times(model: CellModel, factor: float) -> CellModel:
    """Deliberate test bug: every input pin's capacitance, rise_ and fall_capacitance times `factor`."""
    def scaled(p):
        if p.direction != "input":
            return p
        return replace(p, capacitance_pf=p.capacitance_pf * factor, rise_capacitance_pf=p.rise_capacitance_pf * factor,
                       fall_capacitance_pf=p.fall_capacitance_pf * factor)
    return replace(model, pins=[scaled(p) for p in model.pins])


def swap_pin_caps(model: CellModel, pin: str) -> CellModel:
    """Deliberate test bug: one pin's rise_capacitance and fall_capacitance swapped."""
    return replace(model, pins=[replace(p, rise_capacitance_pf=p.fall_capacitance_pf,
                                        fall_capacitance_pf=p.rise_capacitance_pf) if p.name == pin else p
                                for p in model.pins])


def max_cap_times(model: CellModel, factor: float) -> CellModel:
    """Deliberate test bug: every output's max_capacitance times `factor`."""
    return replace(model, pins=[replace(p, max_capacitance_pf=p.max_capacitance_pf * factor)
                                if p.direction == "output" else p for p in model.pins])


def _load_reaching(index_2: list[float], row: list[float], target: float) -> float:
    """The load (pF) at which a table row reaches `target` (ns), linear in the row's last segment beyond it."""
    for j in range(len(row) - 1):
        if row[j] <= target <= row[j + 1]:
            return index_2[j] + (target - row[j]) * (index_2[j + 1] - index_2[j]) / (row[j + 1] - row[j])
    j = len(row) - 2
    return index_2[j] + (target - row[j]) * (index_2[j + 1] - index_2[j]) / (row[j + 1] - row[j])


def max_cap_min_for_max(model: CellModel, spec: dict, how: str) -> CellModel:
    """Deliberate test bug: "min for max" in the max_capacitance rule, from the model's own tables.

    how = "fastest_slew": the load (pF) at which the worst transition reaches max_transition at the
    FASTEST slew (first index_1 row); "best_edge": at the slowest slew, on the edge and arc with the
    LEAST transition."""
    if how not in ("fastest_slew", "best_edge"):
        raise ValueError(f"how: {how!r}; give fastest_slew or best_edge")
    target = spec["limits"]["max_transition"]
    row = 0 if how == "fastest_slew" else -1

    def planted(p):
        if p.direction != "output":
            return p
        loads = [_load_reaching(a.index_2_pf, getattr(a, n)[row], target)
                 for a in model.arcs if a.pin == p.name for n in ("rise_transition", "fall_transition")]
        c = min(loads) if how == "fastest_slew" else max(loads)   # fastest_slew: the worst edge gets there first
        return replace(p, max_capacitance_pf=float(f"{c:.5g}"))
    return replace(model, pins=[planted(p) for p in model.pins])


# ------------------------------------------------------------------------ one transistor's length
def devices(dut: Dut) -> list[dict]:
    """The MOSFETs of the DUT's subckt: name, d, g, s, b, model and the card's line."""
    m = re.search(rf"^\.subckt\s+{re.escape(dut.name)}\s.*?$(.*?)^\.ends", dut.text, flags=re.M | re.S | re.I)
    if not m:
        raise IlbendError(f"{dut.name}: no .subckt {dut.name} in the DUT text")
    devs = []
    for line in m.group(1).splitlines():
        tok = line.split()
        if len(tok) > 5 and tok[0][0] in "XxMm" and re.search(r"[np]fet", tok[5]):
            devs.append({"name": tok[0], "d": tok[1], "g": tok[2], "s": tok[3], "b": tok[4], "model": tok[5],
                         "line": line})
    return devs


def pick_transistor(dut: Dut) -> tuple[str, str]:
    """(device name, reason): the nfet with the fewest parallel partners (same model, gate and
    drain/source nets; the nodes of an extracted R network count as their net), first in netlist
    order. Doubling its L takes the largest share of its stage's pull-down current away -- all of it
    when it has no partner -- so it moves its arc's delays most."""
    devs = [d for d in devices(dut) if "nfet" in d["model"]]
    if not devs:
        raise IlbendError(f"{dut.name}: no nfet in the netlist")

    def net(node):                  # an extracted R network's node (net.t3, net.n1) belongs to its net
        return re.sub(r"\.[tn]\d+$", "", node)

    def partners(d):
        return sum(1 for e in devs if e is not d and e["model"] == d["model"] and net(e["g"]) == net(d["g"])
                   and {net(e["d"]), net(e["s"])} == {net(d["d"]), net(d["s"])})
    best = min(devs, key=partners)
    n = partners(best)
    return best["name"], (f"{best['name']} (gate {best['g']}, between {best['d']} and {best['s']}) is the first "
                          f"nfet with the fewest parallel partners ({n}): it carries 1/{n + 1} of its stage's "
                          f"pull-down current, which doubling its L roughly halves")


def double_length(dut: Dut, device: str | None = None) -> tuple[Dut, str, str]:
    """Deliberate test bug: a copy of the DUT with one transistor's l= doubled (written as a plain number
    in the card's units, um under .option scale=1e-6). Returns (faulty DUT, device, reason); `device`
    defaults to pick_transistor's choice."""
    reason = "given"
    if device is None:
        device, reason = pick_transistor(dut)
    d = next((d for d in devices(dut) if d["name"] == device), None)
    if d is None:
        raise IlbendError(f"{dut.name}: no transistor {device}")
    lm = re.search(r"\bl=(\S+)", d["line"], flags=re.I)
    if not lm:
        raise IlbendError(f"{dut.name}: {device} has no l=")
    doubled = d["line"].replace(lm.group(0), f"l={2 * spice_number(lm.group(1)):.6g}", 1)
    return Dut(dut.name, dut.text.replace(d["line"], doubled, 1), dut.ports), device, reason
