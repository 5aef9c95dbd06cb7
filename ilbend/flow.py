"""The spine flow: one macro from description to signed-off Liberty, SPEF and SDF, every step a gate.

description -> prediction -> layout (Magic, DRC, LVS, extraction) -> ngspice through the job pool
-> fitted tables -> writers -> sign-off (OpenSTA, Yosys). Outputs are written whole or not at all:
everything goes to a temporary folder beside the output folder, renamed into place at the end.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import gates
from .cells import read_header
from .characterise import ArcSpec, characterise, macro_header, measure_points
from .decks import Dut, Models, kit_resistor_subckt, ladder_subckt, macro_dut, pin_cap_job
from .describe import Macro
from .jobs import JobPool
from .line import LADDER_SEGMENTS, LineMeasurements, line_model_gates, measure_line, measure_line_models
from .predict import DeviceFigures, Prediction, elmore_delay_s, line_step_delay_s, measure_device, predict
from .tables import TABLE_NAMES, CellModel, Corner
from .verdict import Miss, error_ns, point_misses, worst_per_table

KIT_DEVICE_GRID = (0, 3, 6)     # the 3 x 3 subset of the 7 x 7 grid run with the kit's single instance


def models_for(macro: Macro, corner: Corner) -> Models:
    """The model library section of a corner: the legacy library's sections carry the corner names."""
    return Models(macro.kit, macro.model_library, corner.name)


def far_end_load_f(pool: JobPool, models: Models, corner: Corner, macro: Macro,
                   cell_texts: dict | None = None) -> float:
    """Capacitance (F) on the resistor's far end: the MOS gate load plus the receiver's input pin,
    from the charge a 0.1 ns ramp delivers (rise and fall averaged)."""
    rcv = read_header(macro.kit, macro.receiver.cell)
    far_pin = next(p for p in rcv.inputs if p not in macro.receiver.connect)
    nodes = []
    for p in macro.kit.cell_ports(macro.receiver.cell):
        nodes.append({"VPWR": "VPWR", "VPB": "VPWR", "KAPWR": "VPWR", "VGND": "VGND", "VNB": "VGND"}.get(
            p, "far" if p == far_pin else ("out" if p in rcv.outputs else p)))
    statics = [p for p in rcv.inputs if p != far_pin]
    ld = macro.load
    text = (f".subckt ilbend_farload far out {' '.join(statics)} VPWR VGND\n"
            f"Xload VGND far VGND VGND {ld.device} w={ld.w_um:g} l={ld.l_um:g}\n"
            f"Xrcv {' '.join(nodes)} {macro.receiver.cell}\n.ends ilbend_farload\n"
            + ((cell_texts or {}).get(macro.receiver.cell) or macro.kit.cell_subckt(macro.receiver.cell)))
    dut = Dut("ilbend_farload", text, ("far", "out", *statics, "VPWR", "VGND"))
    from .cells import sensitising_values
    static = sensitising_values(rcv, far_pin, rcv.outputs[0])
    v = pool.run(pin_cap_job(models, corner, dut, "far", "out", static)).values
    return (v["c_rise_f"] + v["c_fall_f"]) / 2


@dataclass
class ResistorReport:
    figures: dict
    prediction: dict
    line: dict
    cload_f: float
    predicted_step_delay_s: float
    elmore_delay_s: float
    gates: dict = field(default_factory=dict)
    line_models: dict = field(default_factory=dict)      # Elmore, pi and one kit instance vs the ladder


def resistor_stage(pool: JobPool, macro: Macro, corner: Corner, spec: dict, length_um: float | None = None,
                   cell_texts: dict | None = None):
    """Measure the device, predict R, C, f3dB and step delay, measure the line, run the gates.

    `length_um` is the kit-device length that extraction reports (Magic's l); without a layout
    the prediction's equivalent straight length is used (and the report says so)."""
    models = models_for(macro, corner)
    fig = measure_device(pool, models, macro.resistor, corner.temperature_c)
    pred = predict(fig, macro.resistor)
    length = length_um if length_um is not None else pred.equivalent_length_um
    cload = far_end_load_f(pool, models, corner, macro, cell_texts)
    c_kit = fig.cap_f_per_um * length + fig.cap_heads_f
    # the line's R and C are those of the kit device at the extracted length (measured)
    line = measure_line(pool, models, macro.resistor.flavour, length, c_kit, cload, corner.temperature_c)
    rep = ResistorReport(figures=fig.as_dict(), prediction=pred.as_dict(), line=line.as_dict(), cload_f=cload,
                         predicted_step_delay_s=line_step_delay_s(pred.r_ohm, pred.c_f, cload),
                         elmore_delay_s=elmore_delay_s(pred.r_ohm, pred.c_f, cload))
    rep.gates = resistor_gates(fig, pred, line, macro, rep.predicted_step_delay_s, spec,
                               length_source="extraction" if length_um is not None else "prediction")
    models_vs_ladder = measure_line_models(pool, models, macro.resistor.flavour, length, line.r_kit_ohm, c_kit,
                                           cload, corner.temperature_c)
    rep.gates["line_models"] = line_model_gates(models_vs_ladder, spec)
    rep.line_models = models_vs_ladder.as_dict()
    return fig, pred, line, rep


def resistor_gates(fig: DeviceFigures, pred: Prediction, line: LineMeasurements, macro: Macro,
                   predicted_step_s: float, spec: dict, length_source: str) -> dict:
    """The prediction gates: R within tolerances.resistance_prediction of the kit device at the
    extracted length; f3dB and the 50 % step delay within the point tolerance of the >= 10-segment
    ladder. Raises GateError. Returns each gate's signed relative error and, under "limits", its limit
    (relative: tolerances.resistance_prediction for R, tolerances.transistor_point_worst for the others)."""
    rel_tol, rel_field = gates.point_tolerance(spec)[0], "tolerances.transistor_point_worst.relative"
    r_tol = gates.tolerance("resistance_prediction", spec)
    out = {"length_source": length_source,
           "limits": {"resistance": r_tol, "bandwidth": rel_tol, "step_delay": rel_tol}}
    out["resistance"] = gates.check_relative("predicted R vs ngspice of the kit device", pred.r_ohm, line.r_kit_ohm,
                                             r_tol, gates.tolerance_field("resistance_prediction", spec))
    out["bandwidth"] = gates.check_relative("predicted f3dB vs ngspice ladder", pred.f3db_hz,
                                            line.f3db_ladder_hz, rel_tol, rel_field)
    out["step_delay"] = gates.check_relative("predicted step delay vs ngspice ladder", predicted_step_s,
                                             line.step_delay_ladder_s, rel_tol, rel_field)
    out["kit_instance_bandwidth_error"] = line.f3db_kit_instance_hz / line.f3db_ladder_hz - 1
    return out


def characterise_macro(pool: JobPool, macro: Macro, corner: Corner, spec: dict, line: LineMeasurements,
                       c_line_f: float, wire_caps_f: dict | None = None, cell_texts: dict | None = None):
    """The macro at transistor level with a LADDER_SEGMENTS ladder of the kit device's R and C:
    the Liberty source. Returns (CellModel, held-out measurements, Dut)."""
    models = models_for(macro, corner)
    ladder = ladder_subckt("ilbend_line", line.r_kit_ohm, c_line_f, LADDER_SEGMENTS)
    dut = macro_dut(macro, ladder, f"{LADDER_SEGMENTS}-segment ladder, R={line.r_kit_ohm:.6g} ohm, "
                                   f"C={c_line_f:.6g} F", wire_caps_f, cell_texts)
    model, held = characterise(pool, models, corner, spec, dut, macro_header(macro))
    return model, held, dut


def kit_instance_subset(pool: JobPool, macro: Macro, corner: Corner, model: CellModel, line: LineMeasurements,
                        wire_caps_f: dict | None = None, cell_texts: dict | None = None) -> dict:
    """A -> X on the 3 x 3 subset of the grid with the kit's single resistor instance instead of the
    ladder; returns the relative differences from the ladder's tables (reported, not gated)."""
    models = models_for(macro, corner)
    one = kit_resistor_subckt("ilbend_line", macro.resistor.flavour, line.length_um)
    dut = macro_dut(macro, one, f"one {macro.resistor.flavour} instance, l={line.length_um:.6g}", wire_caps_f,
                    cell_texts)
    arc = model.arcs[0]
    pts = [(arc.index_1_ns[i], arc.index_2_pf[j]) for i in KIT_DEVICE_GRID for j in KIT_DEVICE_GRID]
    hdr = macro_header(macro)
    from .cells import sensitising_values
    spec_arc = ArcSpec(arc.related_pin, arc.pin, arc.timing_sense, sensitising_values(hdr, arc.related_pin, arc.pin))
    r = measure_points(pool, models, corner, dut, spec_arc, pts, chunk=9, tag=":kitdev")
    out = {}
    for name in TABLE_NAMES:
        ours = [getattr(arc, name)[i][j] for i in KIT_DEVICE_GRID for j in KIT_DEVICE_GRID]
        out[name] = [k / o - 1 for k, o in zip(getattr(r, name), ours)]
    out["points"] = pts
    return out


def held_out_verdict(model: CellModel, held: dict, spec: dict) -> tuple[dict, list[Miss]]:
    """Liberty-interpolated values at the held-out points against direct ngspice runs, each within
    tolerances.transistor_point_worst: ({"<arc> <table>": worst |error| ns}, one Miss per arc table with a point outside,
    row held-out:<model>:<arc>:<table>). An arc without held-out points raises (no check is skipped)."""
    from .signoff.cell_checks import arc_entries
    entries = arc_entries(model, held, spec)
    worst = {f"{arc} {table}": error_ns(e) for (arc, table), e in worst_per_table(entries, error_ns).items()}
    return worst, point_misses(model.name, entries, lambda arc, table: f"held-out:{model.name}:{arc}:{table}",
                               "held-out points")
