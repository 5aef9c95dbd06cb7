"""Sign-off, playback: the reduced model of the resistor net (the SPEF pi, written as a SPICE subckt by
ilbend.parasitics.spice_writer) is simulated by ngspice in place of the transistor-level resistor, and
A -> X at the spec's SDC point (input_transition, output_load) must stay within
tolerances.transistor_point_worst (gates.check_point) of the transistor-level macro (the ladder DUT the
Liberty is characterised from), rise and fall.

The subckt is the resistor net's reduced model as the SPEF pi has it (C1 at the driver pin with the
near-end wiring, R_pi, C2 at the receiver pin with the far-end wiring; the pi's moments include the
MOS gate load), less the gate load's linear value, which the SPEF must hold but a netlist holds as
the device itself (ilbend.parasitics.spice_writer.without_load). It replaces the resistor only: the
played-back macro keeps its transistor-level gate load and cells, and has no wiring capacitance of its
own on rnear or rfar (the pi holds it). Measured: held as one linear value in the pi instead, the gate
load's non-linear capacitance alone puts a 46 kohm line's falling edge 61 ps early. Times in ns.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

from .. import gates
from ..cells import sensitising_values
from ..characterise import ArcSpec, line_node_senses, macro_header
from ..decks import Dut, macro_dut, path_stages_job
from ..errors import GateError
from ..jobs import JobPool

NET = "rfar"                     # the net the pi stands for (ilbend.pipeline.NET)
PI_HOLDS = ("rnear", "rfar")     # the nets whose wiring capacitance the pi holds


@dataclass(frozen=True)
class PlaybackResult:
    """A -> X (ns after the input's 50 %) of the transistor-level macro and of the played-back pi,
    per output edge; and the far end's (rfar) arrival, where the pi's own error shows first."""
    arc: str
    reference_ns: dict           # {"rise": ns, "fall": ns}, output edges
    playback_ns: dict
    error_ns: dict               # playback - reference
    limit_ns: dict               # tolerances.transistor_point_worst at the reference: the larger side
    far_reference_ns: dict       # arrival at rfar
    far_playback_ns: dict
    spice_file: str
    independent_ns: dict = None      # the played-back macro on the independent deck (signoff.stage_check):
    far_independent_ns: dict = None  # A -> X and the arrival at rfar, per output edge

    @property
    def margin(self) -> dict:
        """Fraction of the limit left, per edge (1 = no error, 0 = at the limit, < 0 = outside)."""
        return {e: 1 - abs(self.error_ns[e]) / self.limit_ns[e] for e in self.error_ns}

    def as_dict(self) -> dict:
        return {**asdict(self), "margin": self.margin}


def playback(pool: JobPool, macro, corner, spec: dict, ladder_dut: Dut, spice_file: str | Path,
             wire_caps_f: dict | None = None, cell_texts: dict | None = None) -> PlaybackResult:
    """Play the reduced net written in `spice_file` (subckt ilbend_line near far gnd, by
    ilbend.parasitics.spice_writer) back in ngspice in place of the resistor of `ladder_dut` (the
    transistor-level macro, ilbend.flow.characterise_macro's DUT) and compare A -> X at the spec's
    SDC point, rise and fall. `wire_caps_f` are the wiring capacitances the reference holds: those of
    rnear and rfar are in the pi, any other net's is added as in the reference. `cell_texts` must be
    the reference's cells (e.g. Magic-extracted). Raises GateError outside tolerances.transistor_point_worst, with the
    PlaybackResult as its `result`."""
    from ..flow import models_for
    spice_file = Path(spice_file)
    text = spice_file.read_text()
    others = {n: c for n, c in (wire_caps_f or {}).items() if n not in PI_HOLDS}
    dut = macro_dut(macro, text, f"played back from {spice_file.name}", others or None, cell_texts)
    hdr = macro_header(macro)
    rel, pin = macro.data_port, macro.outputs[0]
    sense = next(s for r, p, s in hdr.arcs if (r, p) == (rel, pin))
    arc = ArcSpec(rel, pin, sense, sensitising_values(hdr, rel, pin))
    slew, load = spec["sdc"]["input_transition"], spec["sdc"]["output_load"]
    models = models_for(macro, corner)
    ref, got = (r.values for r in pool.map([path_stages_job(models, corner, d, arc, slew, load,
                                                            line_node_senses(macro, rel, arc.static))
                                            for d in (ladder_dut, dut)]))
    # the played-back figures again on a deck that shares neither the stage run's deck nor its measurement
    from .stage_check import measure
    ind = {nodes["out"]["edge"]: nodes for nodes in measure(pool, models, corner, spec, macro, dut)[arc.key].values()}
    edges = ("rise", "fall")
    rel_tol, abs_ns = gates.point_tolerance(spec)
    res = PlaybackResult(
        arc=f"{rel}->{pin}",
        reference_ns={e: ref[f"out_{e}"][0] * 1e9 for e in edges},
        playback_ns={e: got[f"out_{e}"][0] * 1e9 for e in edges},
        error_ns={e: (got[f"out_{e}"][0] - ref[f"out_{e}"][0]) * 1e9 for e in edges},
        limit_ns={e: max(rel_tol * abs(ref[f"out_{e}"][0] * 1e9), abs_ns) for e in edges},
        far_reference_ns={e: ref[f"rfar_{e}"][0] * 1e9 for e in edges},
        far_playback_ns={e: got[f"rfar_{e}"][0] * 1e9 for e in edges},
        spice_file=spice_file.name,
        independent_ns={e: ind[e]["out"]["arrival_ns"] for e in edges},
        far_independent_ns={e: ind[e]["rfar"]["arrival_ns"] for e in edges})
    return playback_gate(res, spec, f"playback of {spice_file.name}")


def playback_gate(res: PlaybackResult, spec: dict, what: str = "playback") -> PlaybackResult:
    """A -> X of the played-back model within tolerances.transistor_point_worst of the transistor-level macro
    (gates.check_point), rise and fall; and the played-back A -> X and far-end arrival each within the
    same tolerance of the independent deck's (a playback whose own measurement is off is no playback);
    raises one GateError naming every edge outside, with `res` as its `result`."""
    problems = []
    checks = [("", res.playback_ns, res.reference_ns)]
    if res.independent_ns is None or res.far_independent_ns is None:
        problems.append(f"{what}: not measured on the independent deck")
    else:
        checks += [(" against the independent deck", res.playback_ns, res.independent_ns),
                   (", far end (rfar) against the independent deck", res.far_playback_ns, res.far_independent_ns)]
    for note, got, ref in checks:
        for e in res.reference_ns:
            try:
                gates.check_point(f"{what}, {res.arc} {e}{note}", got[e], ref[e], spec)
            except GateError as err:
                problems.append(str(err))
    if problems:
        err = GateError("; ".join(problems))
        err.result = res           # the figures, for a report of the failure
        raise err
    return res
