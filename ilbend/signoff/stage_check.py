"""The macro's stage times, and the SDF entries written from them, against an independent deck.

The stage run (ilbend.pipeline.stage_times, templates/path_stages.sp) gives the arrival and the
transition at the line's near end rnear, its far end rfar and the output at the spec's SDC point: a
pulse input, .meas of each node from the input's 50 % crossing, each node's edge taken from the
driver's function (characterise.line_node_senses). Both SDF files are written from it
(ilbend.pipeline.write_models: the flat IOPATHs; the hierarchical driver IOPATH, INTERCONNECT and
receiver IOPATH as differences of its arrivals), and ilbend.signoff.sdf_check reads them back against
that same run, which cannot see a fault in how the run measures its nodes.

This check shares neither that deck nor its measurement: the macro with the line as a
STAGE_CHECK_SEGMENTS-segment ladder of the same R and C (the stage run's has line.LADDER_SEGMENTS),
each input edge its own instance driven by an inline PWL from its DC operating point
(templates/arc_check.sp, the deck of the cells' independent checks), every node's waveform printed and
its crossings found in Python (cell_checks.edge_figures at the spec's thresholds): a node's edge is the
way its waveform moves, its arrival is from the ideal input's crossing, and a node switches on an arc
where it moves by half the supply or more.

Each figure must lie within tolerances.transistor_point_worst (the larger of 5 % and 2 ps) of the
independent one: check_stages, every [arrival, transition] of report.json's path_stages_ns, before any
file is written; check_sdf_entries, the min, typ and max of both edges of every IOPATH and INTERCONNECT
of both written SDF files (read by ilbend.sdf.reader), in the sign-off. An entry is the difference of
the arrivals at the nodes its two pins stand for (sdf_check.stage_pins) on the input edge that gives
its edge. A miss leaves the macro out (row stage:<macro>:<arc>:<node>_<edge> or
stage:<macro>:<view>_sdf:<from>-><to>).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import gates
from ..cells import sensitising_values
from ..characterise import LINE_NODES, macro_header
from ..decks import SETTLE_S, SETTLE_S_PER_PF, Dut, EdgeCase, Models, arc_check_job, ladder_subckt, macro_dut
from ..errors import MeasureError, RunError
from ..jobs import JobPool
from ..line import LADDER_SEGMENTS
from ..netlist.verilog_writer import MACRO_INSTANCE, MacroNetlist
from ..sdf.reader import read_sdf
from ..tables import Corner, arc_value
from ..verdict import Miss
from .cell_checks import edge_figures, thresholds
from .sdf_check import stage_pins

STAGE_CHECK_SEGMENTS = 2 * LADDER_SEGMENTS     # the check's ladder: not the stage run's
SWITCHED_FRACTION = 0.5                        # a line node switches on an arc where it moves by this much of VDD


def check_dut(macro, r_ohm: float, c_f: float, wire_caps_f: dict | None, cell_texts: dict | None) -> Dut:
    """The macro at transistor level (decks.macro_dut) with the line as a STAGE_CHECK_SEGMENTS-segment
    ladder of R `r_ohm` (ohm) and C `c_f` (F): the stage run's cells, load and wiring."""
    ladder = ladder_subckt("ilbend_line", r_ohm, c_f, STAGE_CHECK_SEGMENTS)
    return macro_dut(macro, ladder, f"{STAGE_CHECK_SEGMENTS}-segment ladder, R={r_ohm:.6g} ohm, C={c_f:.6g} F "
                                    f"(the independent check of the stage times)", wire_caps_f, cell_texts)


def measure(pool: JobPool, models: Models, corner: Corner, spec: dict, macro, dut: Dut) -> dict:
    """Every arc of the macro at the spec's SDC point (input_transition, output_load), both input edges,
    on `dut` (check_dut) in one independent deck: {arc: {input edge: {node: {"edge": rise | fall,
    "arrival_ns": from the input's crossing of the input threshold, "transition_ns": slew_lower to
    slew_upper}}}}, node "out" and each of LINE_NODES that switches. MeasureError where the output does
    not switch or a node's edge does not complete in the window."""
    hdr = macro_header(macro)
    slew, load = spec["sdc"]["input_transition"], spec["sdc"]["output_load"]
    th = thresholds(spec)
    span = th["upper"] - th["lower"]
    cases = []
    for rel, pin, _ in hdr.arcs:
        static = tuple(sorted(sensitising_values(hdr, rel, pin).items()))
        for edge in ("rise", "fall"):
            cases.append(EdgeCase(f"{rel}_{pin}_{edge}", rel, pin, static, edge, slew, load,
                                  SETTLE_S + SETTLE_S_PER_PF * load))
    values = pool.run(arc_check_job(models, corner, dut, cases, span, ":stage check", nodes=LINE_NODES)).values
    t = np.atleast_1d(np.asarray(values["time"], float))
    vdd, ramp = corner.vdd_v, slew * 1e-9 / span
    out: dict = {}
    for c in cases:
        arc = f"{c.related_pin}->{c.pin}"
        figs = {}
        for node, key in (("out", c.key), *((n, f"{c.key}.{n}") for n in LINE_NODES)):
            v = np.atleast_1d(np.asarray(values[key], float))
            if len(v) != len(t):
                raise RunError(f"{dut.name}: {key} has {len(v)} samples for {len(t)} time points")
            if node != "out" and abs(float(v[-1] - v[0])) < SWITCHED_FRACTION * vdd:
                continue
            what = f"{dut.name} {arc} input {c.input_edge} at the SDC point ({slew} ns, {load} pF), node {node}"
            f = edge_figures(t, v, vdd, th, c.input_edge, ramp, what)
            if f["delay_ns"] is None or f["transition_ns"] is None:
                raise MeasureError(f"{what}: the {f['output_edge']} edge does not complete in the window "
                                   f"({f['t_end_ns']:.3f} ns)")
            figs[node] = {"edge": f["output_edge"], "arrival_ns": f["delay_ns"], "transition_ns": f["transition_ns"]}
        out.setdefault(arc, {})[c.input_edge] = figs
    return out


def _figure(what: str, value: float, reference: float, spec: dict, row: str) -> dict:
    rel, abs_ns = gates.point_tolerance(spec)
    limit = max(rel * abs(reference), abs_ns)
    return {"what": what, "value_ns": value, "reference_ns": reference, "limit_ns": limit,
            "within": abs(value - reference) <= limit, "row": row}


def _misses(macro, figures: list[dict], gate: str) -> list[Miss]:
    """One Miss per row with a figure outside its limit, naming each such figure."""
    out = []
    for row in dict.fromkeys(f["row"] for f in figures if not f["within"]):
        bad = [f for f in figures if f["row"] == row and not f["within"]]
        out.append(Miss(macro.name, gate, "; ".join(f["what"] for f in bad),
                        "; ".join(f"{1e3 * (f['value_ns'] - f['reference_ns']):+.2f} ps ({f['value_ns']:.6f} ns "
                                  f"against {f['reference_ns']:.6f} ns)" for f in bad),
                        "; ".join(f"+-{1e3 * f['limit_ns']:.2f} ps" for f in bad)
                        + f" ({gates.point_limit_text()}, against the independent deck)", row))
    return out


def check_stages(macro, spec: dict, stages: dict, independent: dict) -> tuple[list[dict], list[Miss]]:
    """Every [arrival, transition] (ns) of `stages` (pipeline.stage_times: {arc: {"<node>_<edge>":
    [arrival, transition]}}) against `independent` (measure): (the figures, the misses). The node
    edges each gives must be the same (a Miss of row stage:<macro>:<arc>:edges where they are not)."""
    figures, misses = [], []
    for arc in sorted(set(stages) | set(independent)):
        if arc not in stages or arc not in independent:
            raise RunError(f"{macro.name}: arc {arc} is in only one of the stage run and the independent check")
        ref = {f"{node}_{f['edge']}": f for nodes in independent[arc].values() for node, f in nodes.items()}
        got = stages[arc]
        if set(ref) != set(got):
            misses.append(Miss(macro.name, "stage times", f"{arc}: the nodes' edges",
                               f"the stage run has {sorted(got)}", f"the independent deck's {sorted(ref)}",
                               f"stage:{macro.name}:{arc}:edges"))
        for key in sorted(set(ref) & set(got)):
            for k, name in enumerate(("arrival", "transition")):
                figures.append(_figure(f"{arc} {key} {name}", got[key][k], ref[key][f"{name}_ns"], spec,
                                       f"stage:{macro.name}:{arc}:{key}"))
    return figures, misses + _misses(macro, figures, "stage times")


def check_liberty_tables(macro, model, spec: dict, independent: dict) -> tuple[list[dict], list[Miss]]:
    """Each table of each arc of the macro's Liberty (`model`, a tables.CellModel), interpolated at the
    SDC point (an off-index point in both axes where the index does not hold it), against the output's
    arrival and transition of the independent deck there, on the output edge the deck shows for each
    input edge; and each arc's timing_sense against those edges. (the figures, the misses: rows
    held-out:<macro>:<arc>:<table>, as the held-out points of the characterisation's own deck, and
    check:<macro>:timing_sense)."""
    slew, load = spec["sdc"]["input_transition"], spec["sdc"]["output_load"]
    figures, misses = [], []
    for arc in model.arcs:
        ind = independent.get(arc.key)
        if ind is None:
            raise RunError(f"{macro.name}: arc {arc.key} of the Liberty was not measured by the independent deck")
        edges = {ie: nodes["out"]["edge"] for ie, nodes in ind.items()}
        sense = ({"positive_unate"} if all(ie == oe for ie, oe in edges.items()) else
                 {"negative_unate"} if all(ie != oe for ie, oe in edges.items()) else {"non_unate"})
        if sense != {arc.timing_sense}:
            misses.append(Miss(macro.name, "timing sense", arc.key, f"the independent deck's output edges {edges}",
                               arc.timing_sense, f"check:{macro.name}:timing_sense"))
            continue
        for ie, nodes in sorted(ind.items()):
            oe = nodes["out"]["edge"]
            for table, key in ((f"cell_{oe}", "arrival_ns"), (f"{oe}_transition", "transition_ns")):
                figures.append(_figure(f"{arc.key} {table} at the SDC point ({slew} ns, {load} pF)",
                                       arc_value(arc, table, slew, load), nodes["out"][key], spec,
                                       f"held-out:{macro.name}:{arc.key}:{table}"))
    return figures, misses + _misses(macro, figures, "the Liberty's tables at the SDC point")


def entry_reference(macro, nl: MacroNetlist, view: str, src: str, dst: str, edge: str,
                    independent: dict) -> float:
    """The independent delay (ns) of an SDF entry from pin `src` to pin `dst` (full paths), `edge` being
    the edge at `dst`: the arrival at dst's node less that at src's (0 at an input) on the input edge
    that gives dst that edge. An entry from an input belongs to that input's arc; any other entry (the
    hierarchical SDF's INTERCONNECT and receiver IOPATH) to the data arc, whose stage times the file
    holds. RunError where a pin stands for no node or the edge never occurs."""
    pins = stage_pins(nl, view)
    if src not in pins or dst not in pins:
        raise RunError(f"{view} SDF entry {src} -> {dst}: a pin that stands for no node of the stage run")
    a, b = pins[src], pins[dst]
    if b == "in":
        raise RunError(f"{view} SDF entry {src} -> {dst}: it ends on an input pin")
    out = nl.outputs[0]
    if a == "in":
        inst, pin = src.split("/", 1) if "/" in src else ("", src)
        ports = {MACRO_INSTANCE: {p: p for p in nl.inputs}, "u_drv": nl.driver_connect,
                 "u_rcv": nl.receiver_connect}.get(inst, {})
        if pin not in ports:
            raise RunError(f"{view} SDF entry {src} -> {dst}: {src} is no input port's pin")
        arc = f"{ports[pin]}->{out}"
    else:
        arc = f"{macro.data_port}->{out}"
    if arc not in independent:
        raise RunError(f"{view} SDF entry {src} -> {dst}: arc {arc} was not measured")
    for nodes in independent[arc].values():
        if b in nodes and nodes[b]["edge"] == edge:
            if a != "in" and a not in nodes:
                break
            return nodes[b]["arrival_ns"] - (0.0 if a == "in" else nodes[a]["arrival_ns"])
    raise RunError(f"{view} SDF entry {src} -> {dst} ({edge}): on {arc} the independent deck has no input edge that "
                   f"switches {b} {edge} and {a}")


def check_sdf_entries(macro, spec: dict, nl: MacroNetlist, sdf_files: dict[str, Path],
                      independent: dict) -> tuple[list[dict], list[Miss]]:
    """The min, typ and max of both edges of every IOPATH and INTERCONNECT of each SDF file
    (`sdf_files`: view "flat" | "hier" -> path) against the independent deck (entry_reference):
    (the figures, the misses). A file without an entry is a RunError."""
    figures = []
    for view, path in sdf_files.items():
        entries = read_sdf(path)
        if not entries:
            raise RunError(f"{Path(path).name}: no IOPATH or INTERCONNECT")
        for e in entries:
            src, dst = e.pins()
            row = f"stage:{macro.name}:{view}_sdf:{src}->{dst}"
            for edge, triple in (("rise", e.rise), ("fall", e.fall)):
                ref = entry_reference(macro, nl, view, src, dst, edge, independent)
                for name, value in zip(("min", "typ", "max"), triple):
                    figures.append(_figure(f"{Path(path).name} {e.kind} {src} -> {dst} {edge} {name}", value, ref,
                                           spec, row))
    return figures, _misses(macro, figures, "SDF entries")
