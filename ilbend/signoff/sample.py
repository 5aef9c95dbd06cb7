"""Synthetic but realistic timing data for the writers and sign-off tests (no ngspice, no kit Liberty).

Every cell output is modelled as a Thevenin source: a linear ramp (full-swing time T) that starts
D0 after the input's 50 % crossing, behind a drive resistance Rd (kohm). Into a lumped load C this
gives the cell's NLDM tables in closed form; into the macro's resistor ladder it is simulated exactly
(linear state space, scipy expm), which gives a self-consistent "reference" path delay for the macro
(driver -> RC ladder -> receiver) to judge OpenSTA against. Units: ns, pF, kohm.

Numbers are invented to look like the kit's lpflow cells at tt (weak pull-up isolation buffer, drive
resistances of a few kohm); they are not copied from any Liberty. The areas are the cells' footprints
(um^2, the layout's, not a characterised figure). Entry points: cells_library(), macro_library(),
spine_reference() and write_sample_set().
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from ..netlist.verilog_writer import RESISTOR_NET
from ..parasitics.spef_writer import ladder_net
from ..spec import corner as spec_corner, load_spec
from ..tables import CellModel, Library, PgPin, Pin, RcNet, TimingArc, arc_value

DRIVER = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
RECEIVER = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
MACRO = "ilbend_spine"
NET = RESISTOR_NET   # "rfar": the Verilog/SPEF net from u_drv/X to u_rcv/A

# the spine's resistor net (synthetic): total poly R, distributed poly C, MOS gate-cap load at the far end
SPINE_R_KOHM = 8.0
SPINE_C_WIRE_PF = 0.0025
SPINE_C_GATE_PF = 0.0085


@dataclass(frozen=True)
class Edge:
    """Thevenin model of one output edge of an arc: D0 = d0 + ks*slew (ns), ramp 20-80 % time
    t0 + kts*slew (ns) (full swing = that / 0.6), drive resistance rd_kohm."""
    d0: float
    ks: float
    t0: float
    kts: float
    rd_kohm: float

    def start(self, slew_ns: float) -> float:
        """Time (ns) from the input's 50 % crossing to the ramp's 50 % point."""
        return self.d0 + self.ks * slew_ns

    def ramp(self, slew_ns: float) -> float:
        """Full-swing (0-100 %) ramp time, ns."""
        return (self.t0 + self.kts * slew_ns) / 0.6


@dataclass(frozen=True)
class ArcModel:
    related_pin: str
    pin: str
    timing_sense: str
    rise: Edge
    fall: Edge


@dataclass(frozen=True)
class CellSpec:
    name: str
    area_um2: float
    function: str
    input_caps_pf: dict          # pin -> (rise_capacitance, fall_capacitance)
    arcs: tuple[ArcModel, ...]
    output: str = "X"


CELLS = {
    DRIVER: CellSpec(
        DRIVER, 6.256, "(A&!SLEEP)", {"A": (0.00155, 0.00143), "SLEEP": (0.00246, 0.00227)},
        (ArcModel("A", "X", "positive_unate", rise=Edge(0.055, 0.10, 0.020, 0.040, 11.0),
                  fall=Edge(0.080, 0.14, 0.015, 0.050, 3.2)),
         ArcModel("SLEEP", "X", "negative_unate", rise=Edge(0.045, 0.06, 0.020, 0.030, 11.0),
                  fall=Edge(0.012, 0.03, 0.012, 0.020, 3.0)))),
    RECEIVER: CellSpec(
        RECEIVER, 7.5072, "(!SLEEP&A)", {"A": (0.00172, 0.00165), "SLEEP": (0.00168, 0.00160)},
        (ArcModel("A", "X", "positive_unate", rise=Edge(0.070, 0.12, 0.018, 0.045, 5.5),
                  fall=Edge(0.090, 0.13, 0.014, 0.050, 2.8)),
         ArcModel("SLEEP", "X", "negative_unate", rise=Edge(0.060, 0.08, 0.018, 0.035, 5.5),
                  fall=Edge(0.075, 0.09, 0.014, 0.030, 2.8)))),
}


# --- closed form: ramp behind Rd into a lumped C ----------------------------------------------
def _rc_ramp(t: float, T: float, tau: float) -> float:
    """Normalised response at time t (ramp starts at 0) of a 0->1 ramp of duration T through a single pole tau."""
    if t <= 0:
        return 0.0
    if tau <= 0:
        return min(t / T, 1.0)
    if t <= T:
        return (t - tau * (1 - math.exp(-t / tau))) / T
    return 1 - (tau / T) * (math.exp((T - t) / tau) - math.exp(-t / tau))


def _crossing(f, level: float, hi: float) -> float:
    return brentq(lambda t: f(t) - level, 0.0, hi, xtol=1e-12)


def lumped(edge: Edge, slew_ns: float, load_pf: float) -> tuple[float, float]:
    """(delay, transition) in ns of an edge into a lumped load: 50 %->50 % and 20-80 %."""
    T, tau = edge.ramp(slew_ns), edge.rd_kohm * load_pf
    hi = T + 50 * tau + 1.0
    f = lambda t: _rc_ramp(t, T, tau)
    t20, t50, t80 = (_crossing(f, v, hi) for v in (0.2, 0.5, 0.8))
    return edge.start(slew_ns) - T / 2 + t50, t80 - t20


def slew_index(spec: dict | None = None) -> list[float]:
    """Input-slew index (ns): geometric from the spec's min_input_slew to max_transition."""
    lim = (spec or load_spec())["limits"]
    return np.geomspace(lim["min_input_slew"], lim["max_transition"], lim["table_points"][0]).tolist()


def load_index(max_cap_pf: float, spec: dict | None = None) -> list[float]:
    """Load index (pF): geometric from the spec's min_load to max_cap_pf."""
    lim = (spec or load_spec())["limits"]
    return np.geomspace(lim["min_load"], max_cap_pf, lim["table_points"][1]).tolist()


def max_capacitance(cs: CellSpec, spec: dict | None = None) -> float:
    """The spec's rule: the load (pF) at which the output transition reaches max_transition at the
    slowest input slew, the worst over the cell's arcs and edges."""
    mt = (spec or load_spec())["limits"]["max_transition"]
    caps = []
    for a in cs.arcs:
        for e in (a.rise, a.fall):
            caps.append(brentq(lambda c: lumped(e, mt, c)[1] - mt, 1e-6, 10.0, xtol=1e-9))
    return min(caps)


def _pg_pins() -> list[PgPin]:
    return [PgPin("VGND", "primary_ground", "VGND"), PgPin("VNB", "pwell", "VNB"),
            PgPin("VPB", "nwell", "VPB"), PgPin("VPWR", "primary_power", "VPWR")]


def _pins(inputs: dict, function: str, max_cap: float, mt: float) -> list[Pin]:
    pins = [Pin(n, "input", capacitance_pf=(r + f) / 2, rise_capacitance_pf=r, fall_capacitance_pf=f,
                max_transition_ns=mt) for n, (r, f) in inputs.items()]
    pins.append(Pin("X", "output", function=function, max_capacitance_pf=max_cap, max_transition_ns=mt,
                    power_down_function="(!VPWR+VGND)"))
    return pins


def cell_model(name: str, spec: dict | None = None) -> CellModel:
    """A kit cell's synthetic CellModel: 7x7 tables over slew_index x load_index(max_capacitance)."""
    spec = spec or load_spec()
    cs = CELLS[name]
    cmax = max_capacitance(cs, spec)
    i1, i2 = slew_index(spec), load_index(cmax, spec)
    arcs = []
    for a in cs.arcs:
        tabs = {}
        for edge_name, e in (("rise", a.rise), ("fall", a.fall)):
            dt = [[lumped(e, s, c) for c in i2] for s in i1]
            tabs[f"cell_{edge_name}"] = [[d for d, _ in row] for row in dt]
            tabs[f"{edge_name}_transition"] = [[t for _, t in row] for row in dt]
        arcs.append(TimingArc(a.related_pin, a.pin, a.timing_sense, i1, i2, **tabs))
    return CellModel(name, cs.area_um2, _pins(cs.input_caps_pf, cs.function, cmax,
                                              spec["limits"]["max_transition"]), _pg_pins(), arcs,
                     provenance={"source": "ilbend.signoff.sample (synthetic)"})


# --- the macro: driver -> RC ladder -> receiver ------------------------------------------------
def spine_net(segments: int = 10, r_kohm: float = SPINE_R_KOHM, c_wire_pf: float = SPINE_C_WIRE_PF,
              c_gate_pf: float = SPINE_C_GATE_PF) -> RcNet:
    """The spine's resistor net as a ladder RcNet (u_drv:X -> u_rcv:A), gate-cap load at the far end.
    The receiver pin's own capacitance is NOT included (it comes from the receiver's Liberty)."""
    return ladder_net(NET, ("u_drv", "X"), ("u_rcv", "A"), r_kohm, c_wire_pf, c_gate_pf, segments)


@dataclass
class StageTimes:
    """One edge through the macro at one input slew: ns."""
    drv_delay: float        # input 50 % -> driver pin 50 %
    wire_delay: float       # driver pin 50 % -> receiver pin 50 %
    drv_slew: float         # 20-80 % at the driver pin
    far_slew: float         # 20-80 % at the receiver pin


def ladder_response(edge: Edge, slew_ns: float, net: RcNet, pin_cap_pf: float) -> StageTimes:
    """Simulate the driver's Thevenin ramp behind Rd into the ladder (+ the receiver pin's capacitance
    at the far node): exact modal solution of C dv/dt = -G v + g_d u(t) for the ramp u (0->1 in T)."""
    n = len(net.capacitances_pf)
    caps = np.array(net.capacitances_pf, float)
    caps[-1] += pin_cap_pf
    G = np.zeros((n, n))
    G[0, 0] += 1.0 / edge.rd_kohm
    for i, r in enumerate(net.resistances_kohm):
        g = 1.0 / r
        G[i, i] += g; G[i + 1, i + 1] += g; G[i, i + 1] -= g; G[i + 1, i] -= g
    cs = np.sqrt(caps)
    lam, Q = np.linalg.eigh(G / np.outer(cs, cs))          # C^-1/2 G C^-1/2 = Q diag(lam) Q^T
    b = np.zeros(n); b[0] = 1.0 / (edge.rd_kohm * caps[0])
    w = Q.T @ (cs * b)
    out = (Q[[0, n - 1], :] / cs[[0, n - 1], None]) * w     # rows: near, far node; columns: modes
    T = edge.ramp(slew_ns)
    t_end = T + 12 / lam.min()
    N = 20000
    h = t_end / N
    t = np.arange(N + 1) * h

    def ramp_resp(tt):                                     # response to the unit-slope ramp r(t) = t
        tt = np.maximum(tt, 0.0)[:, None]
        return (tt / lam - (1 - np.exp(-np.minimum(lam * tt, 60.0))) / lam ** 2) @ out.T  # no denormals
    v = (ramp_resp(t) - ramp_resp(t - T)) / T

    def cross(w, level):
        i = int(np.argmax(w >= level))
        return t[i - 1] + (level - w[i - 1]) * h / (w[i] - w[i - 1])

    d0 = edge.start(slew_ns) - T / 2
    near, far = v[:, 0], v[:, -1]
    return StageTimes(drv_delay=d0 + cross(near, 0.5), wire_delay=cross(far, 0.5) - cross(near, 0.5),
                      drv_slew=cross(near, 0.8) - cross(near, 0.2), far_slew=cross(far, 0.8) - cross(far, 0.2))


@dataclass
class PathRef:
    """Reference A->X delays (ns) of the macro at one input slew and output load, per output edge,
    with the stages (for SDF)."""
    rise: float
    fall: float
    stages: dict = field(default_factory=dict)   # edge -> (StageTimes, receiver delay, receiver slew)


def spine_reference(slew_ns: float, load_pf: float, net: RcNet | None = None,
                    related_pin: str = "A") -> PathRef:
    """The macro's reference delay related_pin -> X (ns) at input slew (ns) and output load (pF)."""
    net = net or spine_net()
    drv, rcv = CELLS[DRIVER], CELLS[RECEIVER]
    darc = next(a for a in drv.arcs if a.related_pin == related_pin)
    rarc = next(a for a in rcv.arcs if a.related_pin == "A")
    rcv_pin = sum(rcv.input_caps_pf["A"]) / 2
    out, stages = {}, {}
    for out_edge in ("rise", "fall"):
        # the receiver is positive unate in A: its output edge equals its input edge
        drv_edge = getattr(darc, out_edge)
        st = ladder_response(drv_edge, slew_ns, net, rcv_pin)
        rd, rs = lumped(getattr(rarc, out_edge), st.far_slew, load_pf)
        total = st.drv_delay + st.wire_delay + rd
        if related_pin == "SLEEP":   # the direct SLEEP -> X arc of the receiver runs in parallel
            sarc = next(a for a in rcv.arcs if a.related_pin == "SLEEP")
            d2, _ = lumped(getattr(sarc, out_edge), slew_ns, load_pf)
            total = max(total, d2)
        out[out_edge] = total
        stages[out_edge] = (st, rd, rs)
    return PathRef(out["rise"], out["fall"], stages)


def macro_model(spec: dict | None = None, net: RcNet | None = None) -> CellModel:
    """The macro ilbend_spine: A, SLEEP -> X = (A&!SLEEP), tables from spine_reference."""
    spec = spec or load_spec()
    net = net or spine_net()
    drv, rcv = CELLS[DRIVER], CELLS[RECEIVER]
    cmax = max_capacitance(rcv, spec)
    i1, i2 = slew_index(spec), load_index(cmax, spec)
    rarc = {a.related_pin: a for a in rcv.arcs}
    rcv_pin = sum(rcv.input_caps_pf["A"]) / 2
    arcs = []
    for rel, sense in (("A", "positive_unate"), ("SLEEP", "negative_unate")):
        darc = next(a for a in drv.arcs if a.related_pin == rel)
        tabs = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for s in i1:
            row = {k: [] for k in tabs}
            for out_edge in ("rise", "fall"):
                st = ladder_response(getattr(darc, out_edge), s, net, rcv_pin)
                for c in i2:
                    d, t = lumped(getattr(rarc["A"], out_edge), st.far_slew, c)
                    d += st.drv_delay + st.wire_delay
                    if rel == "SLEEP":
                        d2, t2 = lumped(getattr(rarc["SLEEP"], out_edge), s, c)
                        if d2 > d:
                            d, t = d2, t2
                    row[f"cell_{out_edge}"].append(d)
                    row[f"{out_edge}_transition"].append(t)
            for k in tabs:
                tabs[k].append(row[k])
        arcs.append(TimingArc(rel, "X", sense, i1, i2, **tabs))
    caps = {"A": drv.input_caps_pf["A"],
            "SLEEP": tuple(a + b for a, b in zip(drv.input_caps_pf["SLEEP"], rcv.input_caps_pf["SLEEP"]))}
    return CellModel(MACRO, 40.0, _pins(caps, "(A&!SLEEP)", cmax, spec["limits"]["max_transition"]),
                     _pg_pins(), arcs, provenance={"source": "ilbend.signoff.sample (synthetic)",
                                                   "net": f"ladder {len(net.resistances_kohm)} segments"})


def _provenance(spec: dict) -> dict:
    return {"model_library": "synthetic (ilbend.signoff.sample)", "kit": spec.get("kit"),
            "tools": "none: closed-form Thevenin ramp model, no ngspice"}


def cells_library(corner_name: str = "tt", spec: dict | None = None) -> Library:
    """Library of the two kit cells (driver and receiver) at a spec corner."""
    spec = spec or load_spec()
    c = spec_corner(corner_name, spec)
    return Library(f"ilbend_cells_{corner_name}", c, [cell_model(DRIVER, spec), cell_model(RECEIVER, spec)],
                   provenance=_provenance(spec))


def macro_library(corner_name: str = "tt", spec: dict | None = None, net: RcNet | None = None) -> Library:
    """Library of the macro cell ilbend_spine at a spec corner."""
    spec = spec or load_spec()
    c = spec_corner(corner_name, spec)
    return Library(f"{MACRO}_{corner_name}", c, [macro_model(spec, net)], provenance=_provenance(spec))


def lookup(arc: TimingArc, table: str, slew_ns: float, load_pf: float) -> float:
    """An arc's table at (slew ns, load pF), interpolated as OpenSTA does (ilbend.tables.arc_value)."""
    return float(arc_value(arc, table, slew_ns, load_pf))


# --- SDF of the reference (ns) -----------------------------------------------------------------
def spine_sdf_cells(slew_ns: float, load_pf: float, hierarchical: bool, net: RcNet | None = None,
                    instance: str = "u_macro"):
    """SdfCells carrying the reference delays at (slew ns, load pF): flat = IOPATHs of the macro cell at
    `instance`; hierarchical = IOPATHs of u_drv and u_rcv and the INTERCONNECT u_drv/X -> u_rcv/A."""
    from ..sdf.writer import Interconnect, IoPath, SdfCell, triple
    net = net or spine_net()
    ra, rs = spine_reference(slew_ns, load_pf, net, "A"), spine_reference(slew_ns, load_pf, net, "SLEEP")
    if not hierarchical:
        return [SdfCell(MACRO, instance, [IoPath("A", "X", triple(ra.rise), triple(ra.fall)),
                                          IoPath("SLEEP", "X", triple(rs.rise), triple(rs.fall))])]
    rcv = {a.related_pin: a for a in CELLS[RECEIVER].arcs}
    d = {}
    for rel, ref in (("A", ra), ("SLEEP", rs)):
        for e in ("rise", "fall"):
            st, rd, _ = ref.stages[e]
            d[("drv", rel, e)] = st.drv_delay
            d[("wire", rel, e)] = st.wire_delay
            d[("rcvA", rel, e)] = rd
    for e in ("rise", "fall"):
        d[("rcvS", e)] = lumped(getattr(rcv["SLEEP"], e), slew_ns, load_pf)[0]
    t = lambda k: triple(k)
    return [
        SdfCell(MACRO, "", interconnects=[Interconnect(f"{net.driver[0]}/{net.driver[1]}", f"{net.load[0]}/{net.load[1]}",
                                                       t(d[("wire", "A", "rise")]), t(d[("wire", "A", "fall")]))]),
        SdfCell(DRIVER, net.driver[0], [IoPath("A", "X", t(d[("drv", "A", "rise")]), t(d[("drv", "A", "fall")])),
                                        IoPath("SLEEP", "X", t(d[("drv", "SLEEP", "rise")]), t(d[("drv", "SLEEP", "fall")]))]),
        SdfCell(RECEIVER, net.load[0], [IoPath("A", "X", t(d[("rcvA", "A", "rise")]), t(d[("rcvA", "A", "fall")])),
                                        IoPath("SLEEP", "X", t(d[("rcvS", "rise")]), t(d[("rcvS", "fall")]))]),
    ]


# --- one set of files for the sign-off runs ----------------------------------------------------
@dataclass
class SampleSet:
    """Paths of a written sample set and the reference A->X delays (ns) at the SDC's slew and load."""
    dir: object
    cells_lib: object
    macro_lib: object
    macro_v: object
    top_v: object
    spef: object
    spef_pi: object
    sdc: object
    sdf_flat: object
    sdf_hier: object
    ref_rise: float
    ref_fall: float
    top: str = MACRO + "_top"
    macro: str = MACRO


@functools.lru_cache(maxsize=None)
def six_cell_library(spec: dict | None = None) -> Library:
    """The spec's cells with their kit headers (pins, functions, arcs, pg_pins, roles, areas: ilbend.cells)
    and synthetic tables (invented Thevenin edges; input capacitances differ rise from fall and pin from
    pin, so a swap shows), for the consumer tests without ngspice. Capacitances pF, times ns."""
    from ..cells import read_header, timing_arcs
    from ..characterise import cell_model as header_cell_model
    from ..characterise import input_pin, output_pin
    from ..kit import open_kit
    spec = spec or load_spec()
    kit = open_kit(spec["kit"])
    mt = spec["limits"]["max_transition"]
    i1 = slew_index(spec)
    cells = []
    for k, name in enumerate(spec["cells"]):
        h = read_header(kit, name)
        rise = Edge(0.05 + 0.01 * k, 0.10, 0.020, 0.040, 6.0 - 0.5 * k)
        fall = Edge(0.06 + 0.01 * k, 0.12, 0.015, 0.050, 3.0 - 0.2 * k)
        cmax = min(brentq(lambda c: lumped(e, mt, c)[1] - mt, 1e-6, 10.0, xtol=1e-9) for e in (rise, fall))
        cmax = float(f"{cmax:.5g}")
        i2 = load_index(cmax, spec)
        arcs = []
        for a in timing_arcs(h):
            tabs = {}
            for edge_name, e in (("rise", rise), ("fall", fall)):
                dt = [[lumped(e, s, c) for c in i2] for s in i1]
                tabs[f"cell_{edge_name}"] = [[float(f"{d:.5g}") for d, _ in row] for row in dt]
                tabs[f"{edge_name}_transition"] = [[float(f"{t:.5g}") for _, t in row] for row in dt]
            arcs.append(TimingArc(a.related_pin, a.pin, a.timing_sense, i1, i2, when=a.when, **tabs))
        pins = []
        for j, inp in enumerate(h.inputs):
            cr = round(0.0015 + 0.0007 * k + 0.0003 * j, 6)
            pins.append(input_pin(h, inp, cr, round(cr * 0.93, 6), spec))
        pins += [output_pin(h, out, cmax, spec) for out in h.outputs]
        cells.append(header_cell_model(h, pins, arcs, {"source": "ilbend.signoff.sample (synthetic tables)"}))
    return Library("ilbend_cells_tt", spec_corner("tt", spec), cells,
                   provenance={"source": "synthetic tables, kit headers"})


def _libraries(corner_name: str) -> tuple[Library, Library]:
    return cells_library(corner_name), macro_library(corner_name)


def write_sample_set(directory, corner_name: str = "tt", spec: dict | None = None) -> SampleSet:
    """Write cells.lib, macro.lib, macro.v, top.v, rfar.spef (10-segment ladder), rfar_pi.spef, macro.sdc,
    flat.sdf and hier.sdf into `directory`; reference delays at the spec's input_transition and output_load."""
    from pathlib import Path
    from ..liberty.writer import write_liberty
    from ..netlist.verilog_writer import MacroNetlist, write_macro_verilog, write_top_verilog
    from ..parasitics.spef_writer import pi_net, write_spef
    from ..sdc.writer import write_sdc
    from ..sdf.writer import write_sdf
    spec = spec or load_spec()
    d = Path(directory); d.mkdir(parents=True, exist_ok=True)
    cells, macro = _libraries(corner_name)
    write_liberty(cells, d / "cells.lib", spec)
    write_liberty(macro, d / "macro.lib", spec)
    m = MacroNetlist(MACRO, ("A", "SLEEP"), ("X",), DRIVER, {"A": "A", "SLEEP": "SLEEP"}, "X",
                     RECEIVER, {"SLEEP": "SLEEP", "X": "X"}, "A", NET)
    write_macro_verilog(m, d / "macro.v")
    write_top_verilog(m, d / "top.v")
    cell_of = {"u_drv": DRIVER, "u_rcv": RECEIVER}
    write_spef(MACRO, [spine_net()], d / "rfar.spef", cell_of=cell_of)
    write_spef(MACRO, [pi_net(NET, ("u_drv", "X"), ("u_rcv", "A"), SPINE_R_KOHM, SPINE_C_WIRE_PF,
                              SPINE_C_GATE_PF)], d / "rfar_pi.spef", cell_of=cell_of)
    write_sdc(d / "macro.sdc", ["A", "SLEEP"], ["X"], spec)
    slew, load = spec["sdc"]["input_transition"], spec["sdc"]["output_load"]
    write_sdf(MACRO + "_top", spine_sdf_cells(slew, load, False), d / "flat.sdf")
    write_sdf(MACRO, spine_sdf_cells(slew, load, True), d / "hier.sdf")
    ref = spine_reference(slew, load)
    return SampleSet(d, d / "cells.lib", d / "macro.lib", d / "macro.v", d / "top.v", d / "rfar.spef",
                     d / "rfar_pi.spef", d / "macro.sdc", d / "flat.sdf", d / "hier.sdf", ref.rise, ref.fall)
