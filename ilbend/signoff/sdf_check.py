"""Every IOPATH and INTERCONNECT of a written SDF against the transistor-level run it stands for, as
OpenSTA times it.

The SDF's delays are ngspice's stage times of the macro at the spec's SDC point (ilbend.pipeline:
stage_times; arrival at the line's near end rnear, its far end rfar and the output, each with its own
edge). OpenSTA reads the SDF, times each arc of the macro from each input edge, and prints every pin of
the path (`-fields {input_pins}`) with its arrival. At every pin that stands for a measured node
(`stage_pins`) the arrival (late derate divided out, from the path's start) must equal ngspice's
arrival at that node, for that edge, to the printed resolution (READBACK_NS per figure: the SDF's six
decimals of ns and the report's six): an edge written for the other (a swapped rise and fall), a
factor, or an entry on the wrong arc fails by value. Every entry of the file must lie between two such
pins of a compared path, once for each of its output edges: an entry that no timed path reaches is an
error too (a check that can't run fails).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

from ..characterise import LINE_NODES
from ..errors import GateError, RunError
from ..netlist.verilog_writer import DRIVER_INSTANCE, MACRO_INSTANCE, RECEIVER_INSTANCE, MacroNetlist
from ..sdf.reader import read_sdf
from .sta import StaResult

READBACK_NS = 1e-6     # one printed figure's resolution (six decimals of ns): the SDF's and the path report's;
                       # a bound of what is read back, not a spec limit


def stage_pins(nl: MacroNetlist, view: str) -> dict[str, str]:
    """Pin path -> measured node ("in": the input, arrival 0; LINE_NODES; "out") of the netlist that
    OpenSTA times: `view` "flat" (the top with one instance of the macro cell) or "hier" (the macro's
    own netlist, the driver and the receiver joined by the line's net)."""
    rnear, rfar = LINE_NODES
    outputs = {pin for pin, port in nl.receiver_connect.items() if port in nl.outputs}
    if view == "flat":
        pins = {f"{MACRO_INSTANCE}/{p}": "in" for p in nl.inputs}
        pins.update({f"{MACRO_INSTANCE}/{p}": "out" for p in nl.outputs})
    elif view == "hier":
        pins = {f"{DRIVER_INSTANCE}/{p}": "in" for p in nl.driver_connect}
        pins.update({f"{RECEIVER_INSTANCE}/{p}": "in" for p in nl.receiver_connect if p not in outputs})
        pins[f"{DRIVER_INSTANCE}/{nl.driver_out}"] = rnear
        pins[f"{RECEIVER_INSTANCE}/{nl.receiver_in}"] = rfar
        pins.update({f"{RECEIVER_INSTANCE}/{p}": "out" for p in outputs})
    else:
        raise ValueError(f"view {view!r}: give flat or hier")
    pins.update({p: "out" for p in nl.outputs})
    return pins


@dataclass(frozen=True)
class Arrival:
    """One pin of a timed path against ngspice: arrival (ns from the path's start, late derate
    divided out) as OpenSTA timed it and as ngspice measured it at the node the pin stands for."""
    run: str
    arc: str
    input_edge: str
    pin: str
    node: str
    edge: str
    sta_ns: float
    reference_ns: float
    limit_ns: float

    @property
    def within(self) -> bool:
        return abs(self.sta_ns - self.reference_ns) <= self.limit_ns

    def as_dict(self) -> dict:
        return {**asdict(self), "within": self.within}


def path_arrivals(run: str, arc: str, result: StaResult, from_port: str, pins: dict[str, str],
                  stages: dict, entries: int) -> list[Arrival]:
    """The Arrival of every pin of `pins` on the timed paths of `result` (both input edges) for `arc`
    ("<input>-><output>"), against `stages` (stage_times of that arc: "<node>_<edge>" -> [arrival ns,
    transition ns]). The bound is READBACK_NS for each of the file's `entries` and for the printed
    arrival and start. A pin whose node ngspice did not measure on that edge is a RunError."""
    out = []
    for input_edge in ("rise", "fall"):
        pts = result.points[input_edge]
        start = next((k for k, p in enumerate(pts) if p.pin == from_port and p.kind == "in"), None)
        if start is None:
            raise RunError(f"OpenSTA {run}: the {input_edge} path of {arc} has no {from_port} (in) point")
        t0 = pts[start].time_ns
        for p in pts[start + 1:]:
            node = pins.get(p.pin)
            if node is None:
                continue
            if node == "in":
                ref = 0.0
            else:
                key = f"{node}_{p.edge}"
                if key not in stages:
                    raise RunError(f"OpenSTA {run}: {arc} input {input_edge} reaches {p.pin} ({node}) {p.edge}, "
                                   f"which the ngspice stage run did not measure (it has {sorted(stages)})")
                ref = stages[key][0]
            out.append(Arrival(run, arc, input_edge, p.pin, node, p.edge, (p.time_ns - t0) / result.derate_late,
                               ref, READBACK_NS * (entries + 2)))
    return out


def uncovered(sdf: str | Path, compared: dict[tuple[str, str], StaResult], pins: dict[str, str]) -> list[str]:
    """The entries of the SDF file (each output edge apart) that lie between no two consecutive compared
    pins (the path's start port, or a pin of `pins`) of a timed path in `compared` ({(arc, from_port):
    StaResult}): each is named, with its pins and edge."""
    seen = set()
    for (_, from_port), r in compared.items():
        for pts in r.points.values():
            on = [p for p in pts if (p.pin == from_port and p.kind == "in") or p.pin in pins]
            for a, b in zip(on, on[1:]):
                seen.add((a.pin, b.pin, b.edge))
    missing = []
    for e in read_sdf(sdf):
        src, dst = e.pins()
        for edge in ("rise", "fall"):
            if (src, dst, edge) not in seen:
                missing.append(f"{e.kind} {src} -> {dst} ({edge})")
    return missing


def check_sdf(run: str, sdf: str | Path, compared: dict[tuple[str, str], StaResult], pins: dict[str, str],
              stages: dict) -> list[Arrival]:
    """Gate: every compared pin's arrival within its bound of ngspice's (GateError naming each pin, edge
    and both figures), and every entry of the SDF reached (RunError naming the entries no path
    compares). `stages`: stage_times ({arc: {"<node>_<edge>": [ns, ns]}}). Returns the Arrivals."""
    n = len(read_sdf(sdf))
    if n == 0:
        raise RunError(f"OpenSTA {run}: {Path(sdf).name} holds no IOPATH or INTERCONNECT")
    arrivals = []
    for (arc, from_port), r in compared.items():
        arrivals += path_arrivals(run, arc, r, from_port, pins, stages[arc], n)
    missing = uncovered(sdf, compared, pins)
    if missing:
        raise RunError(f"OpenSTA {run}: {len(missing)} entry(ies) of {Path(sdf).name} compared by no timed path: "
                       + "; ".join(missing))
    bad = [a for a in arrivals if not a.within]
    if bad:
        raise GateError(f"OpenSTA {run}: {Path(sdf).name} read back against the ngspice stage times: "
                        + "; ".join(f"{a.arc} input {a.input_edge}, {a.pin} ({a.node}) {a.edge}: {a.sta_ns:.6f} ns "
                                    f"against {a.reference_ns:.6f} ns (bound {a.limit_ns:.1e} ns)" for a in bad))
    return arrivals
