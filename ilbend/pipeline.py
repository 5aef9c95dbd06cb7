"""The main job: one macro description -> layout, measurements, models, sign-off, report.

    python -m ilbend run tests/cases/macros/spine.yaml --out build/spine

Outputs are written whole or not at all: everything goes to a work folder beside `out`, which
replaces `out` when the run ends. A failed tool or check leaves `out` as it was and keeps the work
folder, every log and report, as `out.failed/` (ilbend.outdir). The accuracy gates are judged per
item before its files are written (ilbend.verdict): a cell that misses is left out of the cells'
Liberty; the macro, when its own held-out points, one of its cells or a whole timed path misses, or
OpenSTA finds one of its pins past a limit (max_transition, max_capacitance), is left out whole (no
Liberty, SPEF, SDF, Verilog or SDC of it); the reduced model of the resistor net (the pi SPEF and its
SPICE subckt) when its playback misses, the ladder SPEF standing. Each miss is
in the report (`left_out`) and the command exits 3.
"""
from __future__ import annotations

import json
import os
import shutil
import time
from dataclasses import asdict
from pathlib import Path

from . import __version__, gates
from . import cell_library
from .characterise import ArcSpec, line_node_senses, macro_header
from .cells import read_header, sensitising_values
from .cores import default_workers
from .decks import path_stages_job
from .describe import DRIVER_DATA_PIN, Macro, load_macro, shown_source
from .errors import GateError, MeasureError, RunError
from .flow import (characterise_macro, held_out_verdict, kit_instance_subset, models_for,
                   resistor_stage)
from .jobs import JobPool
from .line import LADDER_SEGMENTS, LineModelErrors, line_model_limits_text, model_table
from .outdir import work_folder
from .signoff import stage_check
from .spec import corner as spec_corner
from .spec import load_spec, spec_label
from .tables import Library
from .verdict import Miss, report_section

NET = "rfar"    # the Verilog/SPEF net that joins the driver's output to the receiver's input


def tools_needed(with_layout: bool = True, with_signoff: bool = True, cell_netlist: str = "extracted") -> list[str]:
    """The external tools a run uses (ilbend.tools names), checked before any of them runs.
    Magic also extracts the cells when cell_netlist is 'extracted', with or without a layout."""
    need = ["ngspice"]
    if with_layout or cell_netlist == "extracted":
        need.append("magic")
    if with_layout:
        need += ["klayout", "netgen"]
    if with_signoff:
        need += ["sta", "yosys"]
    return need


def default_cache(out: Path) -> Path:
    """The cache folder when neither --cache nor $ILBEND_CACHE names one: .ilbend-cache beside OUT."""
    return Path(out).parent / ".ilbend-cache"


def ngspice_cache(cache: Path) -> Path:
    """Where the ngspice results lie in a cache folder."""
    return Path(cache) / "ngspice"


def layout_area_um2(gds: Path, top: str) -> float:
    """Area (um^2) of the top cell's bounding box in the GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return round(box.width() * box.height(), 4)


def layout_stage(macro: Macro, outdir: Path) -> dict:
    """Draw, DRC (Magic and KLayout), measure the GDS, solve the drawn body's squares (within
    tolerances.laplace_body_relative of legs/W + n_U N_U), extract, LVS. Every check is a gate."""
    from .layout.draw import draw_macro
    from .layout.drc import drc_gate
    from .layout.extract import extract
    from .layout.gds_measure import body_squares, resistor_gate
    from .layout.lvs import lvs_macro
    from .squares import check_body
    lay = draw_macro(macro, outdir / "layout")
    drc = drc_gate(lay, outdir / "drc")
    meas = resistor_gate(lay.gds, macro)
    body = body_squares(lay.gds, macro.name)
    check_body(body.squares, body.by_parts, f"{macro.name}'s drawn resistor body")
    ext = extract(lay, outdir / "extract")
    lvs = lvs_macro(macro, ext, outdir / "lvs")
    return {"layout": lay, "drc": drc, "gds_measure": meas, "body": body, "extraction": ext, "lvs": lvs}


def macro_netlist(macro: Macro):
    """The macro's netlist (netlist.verilog_writer.MacroNetlist) from its cells' kit headers."""
    from .netlist.verilog_writer import MacroNetlist
    pins_of = lambda cell: {**{p: "input" for p in read_header(macro.kit, cell).inputs},
                            **{p: "output" for p in read_header(macro.kit, cell).outputs}}
    return MacroNetlist.from_macro(macro, pins_of(macro.driver.cell), pins_of(macro.receiver.cell), NET)


def independent_stages(pool: JobPool, macro: Macro, corner, spec: dict, line, c_line_f: float,
                       wire_caps: dict | None, cell_texts: dict) -> tuple[dict | None, list[Miss]]:
    """The stage times again on the independent deck of ilbend.signoff.stage_check (the line's R and C
    as a STAGE_CHECK_SEGMENTS-segment ladder): (stage_check.measure's figures, []), or (None, the
    Miss) where that deck cannot measure the macro (row stage:<macro>:measure)."""
    dut = stage_check.check_dut(macro, line.r_kit_ohm, c_line_f, wire_caps, cell_texts)
    try:
        return stage_check.measure(pool, models_for(macro, corner), corner, spec, macro, dut), []
    except MeasureError as e:
        return None, [Miss(macro.name, "stage times", "the independent deck", str(e), "every node's edge measured",
                           f"stage:{macro.name}:measure")]


def macro_max_capacitance(pool: JobPool, macro: Macro, corner, spec: dict, dut, model) -> tuple[dict, list[Miss]]:
    """The macro's max_capacitance against a direct run of the cells' independent deck (cell_checks:
    measure_max_capacitance, max_cap_gate: at the slowest slew into max_capacitance the worst output
    transition equals max_transition within tolerances.max_capacitance_check): (what it measured and
    the gate's outcome, the misses: row check:<macro>:max_capacitance)."""
    from .signoff.cell_checks import max_cap_gate, measure_max_capacitance
    row = f"check:{macro.name}:max_capacitance"
    field = gates.tolerance_field("max_capacitance_check", spec)
    limit = f"+-{100 * gates.spec_value(field, spec):g} % of max_transition ({field})"
    try:
        measured = measure_max_capacitance(pool, models_for(macro, corner), corner, spec, dut, macro_header(macro),
                                           model)
    except MeasureError as e:
        return {"passed": False, "error": str(e)}, [Miss(macro.name, "independent check max_capacitance",
                                                         "every output", str(e)[:400], limit, row)]
    try:
        return {"passed": True, "measured": measured, "report": max_cap_gate(model, measured, spec)}, []
    except GateError as e:
        return ({"passed": False, "measured": measured, "error": str(e)},
                [Miss(macro.name, "independent check max_capacitance", "every output", str(e)[:400], limit, row)])


def canonical_netlist(text: str) -> str:
    """A flat extracted netlist (Magic's ext2spice) in one order whatever order Magic wrote it in (it
    walks its hash tables): continuation lines joined, device cards sorted by their nodes and values and
    renumbered, capacitors summed per pair of nodes, rounded to 0.1 aF and sorted, so that the deck's
    text, and its cache key, do not change from run to run."""
    cards = []
    for raw in text.splitlines():
        if raw.startswith("+") and cards:
            cards[-1] += " " + raw[1:].strip()
        else:
            cards.append(raw.rstrip())
    out, devices, caps = [], [], {}
    for card in cards:
        tok = card.split()
        if tok and tok[0][0] in "Cc" and len(tok) >= 4 and not tok[0].startswith("*"):
            v = tok[3].lower()
            scale = {"f": 1.0, "a": 1e-3, "p": 1e3}.get(v[-1], None)
            ff = float(v[:-1]) * scale if scale else float(v) * 1e15
            key = tuple(sorted(tok[1:3]))
            caps[key] = caps.get(key, 0.0) + ff
        elif tok and tok[0][0] in "XxMmRr":
            devices.append((tok[0][0], " ".join(tok[1:])))
        elif tok and tok[0].lower() == ".ends":
            out += [f"{kind}{k} {rest}" for k, (kind, rest) in enumerate(sorted(devices))]
            out += [f"C{k} {a} {b} {c:.4f}f" for k, ((a, b), c) in
                    enumerate(sorted((p, round(c, 4)) for p, c in caps.items() if round(c, 4) != 0))]
            out.append(card)
            devices, caps = [], {}
        else:
            out.append(card)
    return "\n".join(out) + "\n"


def macro_pin_caps(pool: JobPool, macro: Macro, corner, spec: dict, model, dut, pex_netlist: Path | None
                   ) -> tuple[dict, list[Miss]]:
    """The macro's input pin capacitances (capacitance, rise_capacitance, fall_capacitance: the charge
    deck on the transistor-level macro, which holds the top-level wiring of its inputs) against a
    second method on the macro's own flat extraction (`pex_netlist`, Magic's, every parasitic C; the
    transistor-level macro `dut` itself without a layout): each edge's charge through a series
    resistor (cell_checks.measure_step_pin_caps, step_pin_cap_gate), within tolerances.pin_capacitance.
    (what it measured and the gate's outcome, the misses: row check:<macro>:pin_caps)."""
    from .layout.extract import read_spice
    from .signoff.cell_checks import measure_step_pin_caps, step_pin_cap_gate
    row = f"check:{macro.name}:pin_caps"
    field = gates.tolerance_field("pin_capacitance", spec)
    limit = f"+-{100 * gates.spec_value(field, spec):g} % ({field})"
    if pex_netlist is not None:
        text = canonical_netlist(Path(pex_netlist).read_text())
        sub = read_spice(Path(pex_netlist)).get(macro.name)
        if sub is None:
            raise RunError(f"{Path(pex_netlist).name} has no .subckt {macro.name}")
        from .decks import Dut
        second, against = Dut(macro.name, text, tuple(sub["ports"])), f"the flat extraction {Path(pex_netlist).name}"
    else:
        second, against = dut, "the transistor-level macro (no layout: --no-layout)"
    out = {"against": against}
    try:
        out["measured"] = measure_step_pin_caps(pool, models_for(macro, corner), corner, spec, second,
                                                macro_header(macro))
        out["errors"] = step_pin_cap_gate(model, out["measured"], spec)
        out["passed"] = True
        return out, []
    except (MeasureError, GateError) as e:
        out.update(passed=False, error=str(e))
        return out, [Miss(macro.name, "independent check pin_caps", f"every input against {against}", str(e)[:600],
                          limit, row)]


def stage_times(pool: JobPool, macro: Macro, corner, spec: dict, dut, model) -> dict:
    """ngspice of the macro at the spec's SDC point (input_transition, output_load): arrival times
    (ns after the input's 50 %) and transitions at X and at rnear and rfar where the arc's input
    switches them (each with its own edge: characterise.line_node_senses), for each arc and edge."""
    hdr = macro_header(macro)
    slew, load = spec["sdc"]["input_transition"], spec["sdc"]["output_load"]
    out = {}
    models = models_for(macro, corner)
    for rel, pin, sense in hdr.arcs:
        arc = ArcSpec(rel, pin, sense, sensitising_values(hdr, rel, pin))
        nodes = line_node_senses(macro, rel, arc.static)
        v = pool.run(path_stages_job(models, corner, dut, arc, slew, load, nodes)).values
        out[f"{rel}->{pin}"] = {k: [x * 1e9 for x in val] for k, val in v.items()}
    return out


def run(description: str | Path | Macro, out: str | Path, workers: int | None = None, cache: str | Path | None = None,
        with_layout: bool = True, with_signoff: bool = True) -> dict:
    """Run the whole flow for one macro (a description file or a Macro already checked); returns the
    report dict (also out/report.json). `out` is replaced whole when the run ends, holding what passed
    (report["left_out"] lists what missed, see the module); a failed run is kept as OUT.failed/
    (ilbend.outdir.work_folder)."""
    t_start = time.time()
    macro = description if isinstance(description, Macro) else load_macro(description)
    spec = load_spec()
    corner = spec_corner(macro.corner, spec)
    out = Path(out).resolve()
    cache = Path(cache) if cache else default_cache(out)
    workers = workers or default_workers()
    report: dict = {"macro": macro.name, "description": shown_source(macro), "corner": asdict(corner),
                    "model_library": models_for(macro, corner).shown,
                    "settings": settings(macro, with_layout), "spec": spec_label()}
    with work_folder(out) as tmp:
        with JobPool(ngspice_cache(cache), tmp / "run", workers=workers) as pool:
            length, wire_caps = None, None
            if with_layout:
                lay = layout_stage(macro, tmp)
                ext = lay["extraction"]
                length = ext.resistor_l_um
                # the macro's own top-level wiring of the line's two ends and of every input (the cells'
                # extracted netlists hold their own); rounded to 0.1 aF: Magic sums them in hash order,
                # and the deck text must not change
                wire_caps = {n: round(max(0.0, ext.top_caps_ff.get(n, 0.0)), 4) * 1e-15
                             for n in ("rnear", "rfar", *macro.inputs)}
                report["layout"] = {
                    "gds": f"layout/{Path(lay['layout'].gds).name}",
                    "drc_errors": {r.tool: r.count for r in lay["drc"]},
                    "gds_measure": _plain(lay["gds_measure"]),
                    "body_squares": lay["body"].as_dict(),
                    "magic_squares": ext.resistor_l_um / macro.resistor.width_um,
                    "extracted_resistor_l_um": ext.resistor_l_um, "extracted_resistor_w_um": ext.resistor_w_um,
                    "wiring_cap_ff": ext.net_caps_ff, "top_wiring_cap_ff": ext.top_caps_ff,
                    "lvs": "match"}
            # the cells' netlists and results are the `cells` command's (ilbend.cell_library): one cache
            cell_duts = cell_library.cell_duts(macro.kit, [macro.driver.cell, macro.receiver.cell],
                                               macro.cell_netlist, tmp / "cells")
            cell_texts = {c: d.text for c, d in cell_duts.items()}
            report["cell_netlist"] = macro.cell_netlist
            fig, pred, line, rrep = resistor_stage(pool, macro, corner, spec, length, cell_texts)
            report["resistor"] = asdict(rrep)
            c_line = fig.cap_f_per_um * line.length_um + fig.cap_heads_f
            macro_model, held, dut = characterise_macro(pool, macro, corner, spec, line, c_line, wire_caps,
                                                        cell_texts)
            if with_layout:
                macro_model.area_um2 = layout_area_um2(lay["layout"].gds, macro.name)
            else:   # no layout: the two cells' areas (the resistor's area is not known without a layout)
                macro_model.area_um2 = sum(read_header(macro.kit, c.cell).area_um2
                                           for c in (macro.driver, macro.receiver))
            report["macro_area_um2"] = macro_model.area_um2
            report["macro_held_out_worst_ns"], left_out = held_out_verdict(macro_model, held, spec)
            report["kit_instance_vs_ladder"] = kit_instance_subset(pool, macro, corner, macro_model, line,
                                                                   wire_caps, cell_texts)
            models = models_for(macro, corner)
            cells = cell_library.characterise_cells(pool, models, corner, spec, cell_duts, macro.cell_netlist)
            checks = cell_library.independent_checks(pool, models, corner, spec, cells)
            cell_misses = {m.name: cell_library.judge_cell(m, cells.held[m.name], checks[m.name], macro.cell_netlist,
                                                           macro.kit, corner, spec) for m in cells.models}
            left_out += [x for m in cells.models for x in cell_misses[m.name]]
            cell_models, cell_held = [m for m in cells.models if not cell_misses[m.name]], cells.held
            report["cells"] = cell_library.cells_report(cells, macro.kit, corner, spec, checks, cell_misses)
            stages = stage_times(pool, macro, corner, spec, dut, macro_model)
            report["path_stages_ns"] = stages
            # the stage times against a deck that shares neither the stage run's ladder nor its measurement
            independent, check_misses = independent_stages(pool, macro, corner, spec, line, c_line, wire_caps,
                                                           cell_texts)
            report["stage_check"] = {"segments": stage_check.STAGE_CHECK_SEGMENTS, "independent_ns": independent}
            if independent is not None:
                report["stage_check"]["path_stages"], more = stage_check.check_stages(macro, spec, stages,
                                                                                     independent)
                check_misses += more
                report["stage_check"]["liberty_at_sdc_point"], more = stage_check.check_liberty_tables(
                    macro, macro_model, spec, independent)
                check_misses += more
            report["macro_max_capacitance"], more = macro_max_capacitance(pool, macro, corner, spec, dut, macro_model)
            check_misses += more
            report["macro_pin_caps"], more = macro_pin_caps(pool, macro, corner, spec, macro_model, dut,
                                                            lay["extraction"].pex_netlist if with_layout else None)
            left_out += check_misses + more
            # the macro is written only when its own tables and both of its cells passed
            macro_passed = not left_out
            files = write_models(tmp, macro, corner, spec, macro_model if macro_passed else None, cell_models, line,
                                 c_line, rrep.cload_f, wire_caps, stages, report["settings"])
            if macro_passed:
                # the reduced net, a model neither OpenSTA nor Yosys reads, played back in ngspice
                report["playback"] = playback_report(pool, macro, corner, spec, dut, files["spice_pi"], wire_caps,
                                                     cell_texts)
                if not report["playback"]["within"]:
                    left_out += playback_misses(macro, report["playback"])
                    for key in ("spice_pi", "spef_pi"):          # the ladder SPEF stands
                        files.pop(key).unlink()
            this_run = {"ngspice_runs_started": pool.started, "workers": workers,
                        "cache": os.path.relpath(Path(cache).resolve(), out)}
        (tmp / "models").mkdir(exist_ok=True)
        if with_signoff and macro_passed:
            report["signoff"], signoff_misses = signoff(tmp, macro, spec, files, stages, independent)
            if signoff_misses:               # a whole timed path or a limit misses: the macro is left out whole
                left_out += signoff_misses
                for key in [k for k in files if k != "cells_liberty"]:
                    files.pop(key).unlink()
                macro_passed = False
        # the fitted tables (every cell's, written or left out; the macro's when written) and the
        # measurements the gates used, for re-checking without ngspice
        if macro_passed:
            Library(macro.name, corner, [macro_model]).to_json(tmp / "models" / f"{macro.name}.json")
        Library("cells", corner, cells.models).to_json(tmp / "models" / "cells.json")
        (tmp / "models" / f"{macro.name}_dut.spice").write_text(dut.text)
        (tmp / "models" / "held_out.json").write_text(json.dumps({"macro": held, "cells": cell_held}, indent=1))
        report["files"] = {k: str(out / Path(v).relative_to(tmp)) for k, v in files.items()}
        report["macro_written"] = macro_passed
        report["left_out"] = [x.as_dict() for x in left_out]
        # report.json and report.md hold only what the inputs determine (two runs give the same
        # bytes); what differs from run to run (wall time, runs started, cache hits) is in run.json
        # report.json names the files relative to OUT; the dict returned to a caller holds their full paths
        written = dict(report, files={k: Path(v).relative_to(out).as_posix() for k, v in report["files"].items()})
        (tmp / "report.json").write_text(json.dumps(written, indent=1, default=str, sort_keys=True) + "\n")
        (tmp / "report.md").write_text(report_markdown(report))
        this_run["seconds"] = round(time.time() - t_start, 1)
        (tmp / "run.json").write_text(json.dumps(this_run, indent=1, sort_keys=True) + "\n")
        for scratch in ("run",):
            shutil.rmtree(tmp / scratch, ignore_errors=True)
        return report


def playback_report(pool: JobPool, macro: Macro, corner, spec: dict, dut, spice_file: Path, wire_caps: dict | None,
                    cell_texts: dict) -> dict:
    """The reduced net of `spice_file` played back in place of the ladder of `dut` (ilbend.signoff.playback):
    A -> X at the SDC point against the transistor-level macro, with whether it is within
    tolerances.transistor_point_worst (`within`; when not, the run leaves the reduced model out: playback_misses)."""
    from .signoff.playback import playback
    try:
        res, within = playback(pool, macro, corner, spec, dut, spice_file, wire_caps, cell_texts), True
    except GateError as e:
        if not hasattr(e, "result"):
            raise
        res, within = e.result, False
    return {**res.as_dict(), "within": within}


def playback_misses(macro: Macro, pb: dict) -> list[Miss]:
    """One Miss per output edge whose played-back A -> X is outside its limit (pb: playback_report)."""
    return [Miss(f"{macro.name} net {NET} reduced model (pi SPEF and SPICE subckt)", "playback",
                 f"{pb['arc']} {e} at the SDC point, played back in place of the 20-segment ladder",
                 f"{1e3 * pb['error_ns'][e]:+.1f} ps ({pb['playback_ns'][e]:.4f} ns against {pb['reference_ns'][e]:.4f} ns)",
                 f"+-{1e3 * pb['limit_ns'][e]:.1f} ps (tolerances.transistor_point_worst)", f"playback:{macro.name}")
            for e in ("rise", "fall") if abs(pb["error_ns"][e]) > pb["limit_ns"][e]]


def settings(macro: Macro, with_layout: bool) -> dict:
    """What the run used, and which of it the description left to a default: written into the report
    and every output's header."""
    return {"corner": macro.corner, "model_library": macro.model_library, "cell_netlist": macro.cell_netlist,
            "supplies": {"power": macro.power, "ground": macro.ground}, "head": macro.resistor.head,
            "layout": "drawn, extracted and checked" if with_layout else "none (--no-layout)",
            "defaults_used": dict(sorted(macro.defaults_used.items()))}


def settings_line(s: dict) -> str:
    """The settings as one header line, each default marked '(default)'."""
    d = s["defaults_used"]
    mark = lambda key: " (default)" if key in d else ""
    return (f"corner {s['corner']}{mark('corner')}, model_library {s['model_library']}{mark('model_library')}, "
            f"cell_netlist {s['cell_netlist']}{mark('cell_netlist')}, supplies {s['supplies']['power']}"
            f"{mark('ports.power')}/{s['supplies']['ground']}{mark('ports.ground')}, head {s['head']}"
            f"{mark('resistor.head')}, layout {s['layout']}")


def _plain(x):
    try:
        return asdict(x)
    except TypeError:
        return str(x)


def write_models(d: Path, macro: Macro, corner, spec: dict, macro_model, cell_models, line, c_line_f: float,
                 cload_f: float, wire_caps: dict | None, stages: dict, run_settings: dict) -> dict:
    """Liberty (macro; cells), SPEF (ladder; pi), SDF (flat; hierarchical), Verilog, SDC. `cell_models`
    are the cells that passed their gates (none: no cells' Liberty); with `macro_model` None (the macro
    is left out) only the cells' Liberty is written."""
    from .liberty.writer import write_liberty
    from .netlist.verilog_writer import MacroNetlist, write_macro_verilog, write_top_verilog
    from .parasitics.spef_writer import ladder_net, pi_net, write_spef
    from .parasitics.spice_writer import without_load, write_subckt
    from .sdc.writer import write_sdc
    prov = {"model_library": models_for(macro, corner).shown,
            "generator": "ilbend", "source": "ngspice runs of the project (no shipped table copied)",
            "settings": settings_line(run_settings)}
    # every output names the model library, corner and settings that produced its numbers
    program = f"ilbend {__version__}: ngspice, {prov['model_library']}; {prov['settings']}"
    sdf_kw = dict(program=program, version=__version__, process=corner.fet, voltage=corner.vdd_v,
                  temperature=corner.temperature_c)
    files = {}
    (d / "liberty").mkdir(exist_ok=True)
    if cell_models:
        files["cells_liberty"] = write_liberty(Library(f"ilbend_cells_{corner.name}", corner, cell_models, prov),
                                               d / "liberty" / f"ilbend_cells_{corner.name}.lib", spec)
    if macro_model is None:
        return {k: Path(v) for k, v in files.items()}
    files["macro_liberty"] = write_liberty(Library(f"{macro.name}_{corner.name}", corner, [macro_model], prov),
                                           d / "liberty" / f"{macro.name}_{corner.name}.lib", spec)
    cell_pins = {cm.name: {p.name: p.direction for p in cm.pins} for cm in cell_models}
    nl = MacroNetlist.from_macro(macro, cell_pins[macro.driver.cell], cell_pins[macro.receiver.cell], NET)
    (d / "verilog").mkdir(exist_ok=True)
    files["macro_verilog"] = write_macro_verilog(nl, d / "verilog" / f"{macro.name}.v")
    files["top_verilog"] = write_top_verilog(nl, d / "verilog" / f"{macro.name}_top.v")
    rcv = next(c for c in cell_models if c.name == macro.receiver.cell)
    rcv_pin_pf = rcv.pin(nl.receiver_in).capacitance_pf
    gate_pf = cload_f * 1e12 - rcv_pin_pf            # the MOS gate load alone (the receiver pin is in its Liberty)
    near_pf = (wire_caps or {}).get("rnear", 0.0) * 1e12
    far_pf = (wire_caps or {}).get("rfar", 0.0) * 1e12
    r_kohm, c_pf = line.r_kit_ohm / 1e3, c_line_f * 1e12
    cell_of = {"u_drv": macro.driver.cell, "u_rcv": macro.receiver.cell}
    ladder = ladder_net(NET, ("u_drv", nl.driver_out), ("u_rcv", nl.receiver_in), r_kohm, c_pf, gate_pf + far_pf,
                        segments=LADDER_SEGMENTS, c_near_pf=near_pf)
    pi = pi_net(NET, ("u_drv", nl.driver_out), ("u_rcv", nl.receiver_in), r_kohm, c_pf, gate_pf + far_pf,
                c_near_pf=near_pf)
    (d / "spef").mkdir(exist_ok=True)
    files["spef_ladder"] = write_spef(macro.name, [ladder], d / "spef" / f"{macro.name}_ladder.spef", cell_of=cell_of,
                                      program=program, version=__version__)
    (d / "spice").mkdir(exist_ok=True)
    files["spice_pi"] = write_subckt(without_load(pi, gate_pf), d / "spice" / f"{macro.name}_pi.spice",
                                     header=f"the SPEF pi of {NET} (C1 with the near wiring, C2 with the far wiring), "
                                            f"less the MOS gate load's {gate_pf * 1e3:.4f} fF, which a netlist holds "
                                            f"as a device; {program}")
    files["spef_pi"] = write_spef(macro.name, [pi], d / "spef" / f"{macro.name}_pi.spef", cell_of=cell_of,
                                  program=program, version=__version__)
    (d / "sdc").mkdir(exist_ok=True)
    files["sdc"] = write_sdc(d / "sdc" / f"{macro.name}.sdc", list(macro.inputs), list(macro.outputs), spec)
    files.update(write_sdfs(d, macro, nl, stages, sdf_kw))
    return {k: Path(v) for k, v in files.items()}


def write_sdfs(d: Path, macro: Macro, nl, stages: dict, sdf_kw: dict) -> dict:
    """The flat and the hierarchical SDF (d/sdf/<macro>_flat.sdf, _hier.sdf) of the stage times at the
    SDC point (`stages`, stage_times; `nl` the macro's netlist.verilog_writer.MacroNetlist):
    {"sdf_flat": path, "sdf_hier": path}."""
    from .sdf.writer import Interconnect, IoPath, SdfCell, triple, write_sdf
    # SDF: the delays of our ngspice run at the SDC point, stage by stage
    (d / "sdf").mkdir(exist_ok=True)
    # flat: the macro's IOPATHs (rise/fall = the output's edge, as SDF has it)
    flat_paths = [IoPath(*key.split("->"), triple(st["out_rise"][0]), triple(st["out_fall"][0]))
                  for key, st in stages.items()]
    # hierarchical: the data path stage by stage (the driver's data input A; the other input is the
    # isolation control): driver A -> rnear, the wire rnear -> rfar, receiver rfar -> its output
    rcv_out = next(pin for pin, port in macro.receiver.connect.items() if port == macro.outputs[0])
    a = stages[f"{macro.data_port}->{macro.outputs[0]}"]
    drv_paths = [IoPath(DRIVER_DATA_PIN, nl.driver_out, triple(a["rnear_rise"][0]), triple(a["rnear_fall"][0]))]
    # the line's two ends switch the same way on one input edge; the receiver's output edge (rise and fall
    # as SDF has them) is taken from the far end's edge of the same input edge (opposite where it inverts)
    wire = Interconnect(f"u_drv/{nl.driver_out}", f"u_rcv/{nl.receiver_in}",
                        triple(a["rfar_rise"][0] - a["rnear_rise"][0]), triple(a["rfar_fall"][0] - a["rnear_fall"][0]))
    far = {e: f"rfar_{e if receiver_follows_far_end(macro) else {'rise': 'fall', 'fall': 'rise'}[e]}"
           for e in ("rise", "fall")}
    rcv_paths = [IoPath(nl.receiver_in, rcv_out, triple(a["out_rise"][0] - a[far["rise"]][0]),
                        triple(a["out_fall"][0] - a[far["fall"]][0]))]
    files = {}
    files["sdf_flat"] = write_sdf(f"{macro.name}_top", [SdfCell(macro.name, "u_macro", flat_paths)],
                                  d / "sdf" / f"{macro.name}_flat.sdf", **sdf_kw)
    files["sdf_hier"] = write_sdf(macro.name, [SdfCell(macro.name, "", interconnects=[wire]),
                                               SdfCell(macro.driver.cell, "u_drv", drv_paths),
                                               SdfCell(macro.receiver.cell, "u_rcv", rcv_paths)],
                                  d / "sdf" / f"{macro.name}_hier.sdf", **sdf_kw)
    return files


def receiver_follows_far_end(macro: Macro) -> bool:
    """True when the macro's output moves the way the line's far end moves on the data arc (the
    receiver is positive unate in its far-end pin there), False where it inverts."""
    hdr = macro_header(macro)
    out = macro.outputs[0]
    sense = next(s for rel, pin, s in hdr.arcs if (rel, pin) == (macro.data_port, out))
    if sense not in ("positive_unate", "negative_unate"):
        raise ValueError(f"{macro.name}: the data arc {macro.data_port}->{out} is {sense}: no rise and fall to split")
    far = line_node_senses(macro, macro.data_port, sensitising_values(hdr, macro.data_port, out))["rfar"]
    return (sense == "positive_unate") == far


def _by_output_edge(rise_in, fall_in, sense: str) -> dict:
    """Figures of an arc keyed by the input's edge -> keyed by the output's edge (as the SDF and the
    Liberty name them): a negative_unate arc's input rise gives the output fall."""
    return {"rise": rise_in, "fall": fall_in} if sense == "positive_unate" else {"rise": fall_in, "fall": rise_in}


def limit_misses(macro: Macro, run: str, result) -> list[Miss]:
    """One Miss per OpenSTA limit violation (report_check_types: a pin's slew past max_transition, a
    net's load past max_capacitance) of one run: the macro breaks a limit at that pin (row
    limit:<macro>:<pin>:<check>)."""
    out = []
    for v in result.limit_violations():
        unit, source = ("ns", "limits.max_transition") if v["check"].endswith("slew") else ("pF", "max_capacitance")
        out.append(Miss(macro.name, "limit", f"OpenSTA {run}: {v['check']} at {v['pin']}", f"{v['value']:.4f} {unit}",
                        f"{v['limit']:.4f} {unit} ({source})", f"limit:{macro.name}:{v['pin']}:{v['check'].replace(' ', '_')}"))
    return out


def sta_runs(macro: Macro, files: dict) -> dict:
    """The OpenSTA runs of the sign-off: name -> (run_sta's files and top, the arcs it times, the SDF's
    view for sdf_check or None). Every arc of the macro flat (the macro's Liberty) and with the flat
    SDF; the data arc through the cells with the ladder SPEF, with the pi SPEF where it is written, and
    with the hierarchical SDF (which holds the data path only)."""
    arcs = [f"{rel}->{pin}" for rel, pin, _ in macro_header(macro).arcs]
    data = [f"{macro.data_port}->{macro.outputs[0]}"]
    flat = dict(liberty=[files["macro_liberty"]], verilog=[files["top_verilog"]], top=f"{macro.name}_top")
    hier = dict(liberty=[files["cells_liberty"]], verilog=[files["macro_verilog"]], top=macro.name)
    runs = {"flat": (flat, arcs, None),
            "hier_ladder": ({**hier, "spef": files["spef_ladder"], "nets": [NET]}, data, None),
            "hier_pi": ({**hier, "spef": files.get("spef_pi"), "nets": [NET]}, data, None),
            "flat_sdf": ({**flat, "sdf": files["sdf_flat"]}, arcs, "flat"),
            "hier_sdf": ({**hier, "sdf": files["sdf_hier"]}, data, "hier")}
    if "spef_pi" not in files:                 # the reduced model was left out: the ladder SPEF stands
        del runs["hier_pi"]
    return runs


def time_run(d: Path, macro: Macro, spec: dict, files: dict, stages: dict, name: str) -> tuple[dict, dict | None, list[Miss]]:
    """One OpenSTA run of sta_runs against the ngspice path at the SDC point (`stages`, stage_times):
    ({arc: its path delays and errors, keyed by the output's edge}, the SDF read-back or None, the
    misses). A Miss per arc whose path is outside tolerances.transistor_path_worst (row
    path:<macro>:<run>:<arc>) and per limit violation (limit_misses); with an SDF, every IOPATH and
    INTERCONNECT read back against the stage times (ilbend.signoff.sdf_check, which raises)."""
    from .signoff.sdf_check import check_sdf, stage_pins
    from .signoff.sta import gate_sta, run_sta
    kw, timed, view = sta_runs(macro, files)[name]
    senses = {f"{rel}->{pin}": (rel, sense) for rel, pin, sense in macro_header(macro).arcs}
    tol, field = gates.tolerance("transistor_path_worst", spec), gates.tolerance_field("transistor_path_worst", spec)
    figures, compared, misses = {}, {}, []
    for arc in timed:
        rel, sense = senses[arc]
        pin = arc.split("->")[1]
        r = run_sta(sdc=files["sdc"], workdir=d / "sta" / name / f"{rel}_to_{pin}", from_port=rel, to_port=pin,
                    spec=spec, **kw)
        misses += limit_misses(macro, name, r)
        ref = {e: stages[arc][f"out_{e}"][0] for e in ("rise", "fall")}
        ref_in = _by_output_edge(ref["rise"], ref["fall"], sense)       # keyed by the input's edge
        got = _by_output_edge(*r.nominal(), sense)                      # keyed by the output's edge
        err = {e: got[e] / ref[e] - 1 for e in ("rise", "fall")}
        try:
            gate_sta(r, ref_in["rise"], ref_in["fall"], unate=sense, spec=spec)
        except GateError as e:
            row = f"path:{macro.name}:{name}:{arc}"
            misses += [Miss(macro.name, "timed path", f"OpenSTA {name}, {arc} output {edge} at the SDC point against "
                                                      f"ngspice", f"{100 * err[edge]:+.2f} % ({got[edge]:.4f} ns against "
                                                                  f"{ref[edge]:.4f} ns)", f"+-{100 * tol:.4g} % ({field})", row)
                       for edge in ("rise", "fall") if not abs(err[edge]) <= tol] or [
                Miss(macro.name, "timed path", f"OpenSTA {name}, {arc}", str(e), f"+-{100 * tol:.4g} % ({field})", row)]
        figures[arc] = {"rise_ns": got["rise"], "fall_ns": got["fall"], "rise_error": err["rise"],
                        "fall_error": err["fall"]}
        compared[(arc, rel)] = r
    read_back = None
    if view:
        arrivals = check_sdf(name, kw["sdf"], compared, stage_pins(macro_netlist(macro), view), stages)
        read_back = {"pins_compared": len(arrivals), "bound_ns": arrivals[0].limit_ns}
    return figures, read_back, misses


def signoff(d: Path, macro: Macro, spec: dict, files: dict, stages: dict,
            independent: dict) -> tuple[dict, list[Miss]]:
    """Every OpenSTA run of sta_runs (time_run) against the ngspice path at the SDC point (`stages`,
    stage_times), and every entry of both SDF files against the independent deck (`independent`,
    independent_stages; ilbend.signoff.stage_check): (what each gave, the misses of every run and
    entry). Yosys on every Liberty and the spec check of the SDC and Liberty raise."""
    from .signoff.spec_check import check_liberty, check_sdc
    from .signoff.yosys import check_liberty as yosys_check
    arcs = [f"{rel}->{pin}" for rel, pin, _ in macro_header(macro).arcs]
    out = {"reference_ns": {arc: {e: stages[arc][f"out_{e}"][0] for e in ("rise", "fall")} for arc in arcs},
           "paths": {arc: {} for arc in arcs}, "sdf_read_back": {}}
    misses = []
    for name in sta_runs(macro, files):
        figures, read_back, run_misses = time_run(d, macro, spec, files, stages, name)
        for arc, v in figures.items():
            out["paths"][arc][name] = v
        if read_back is not None:
            out["sdf_read_back"][name] = read_back
        misses += run_misses
    out["sdf_entries"], sdf_misses = stage_check.check_sdf_entries(
        macro, spec, macro_netlist(macro), {"flat": files["sdf_flat"], "hier": files["sdf_hier"]}, independent)
    misses += sdf_misses
    check_sdc(files["sdc"], list(macro.inputs), list(macro.outputs), spec)
    for key in ("macro_liberty", "cells_liberty"):
        check_liberty(files[key], macro.corner, spec)
        yosys_check(files[key], workdir=d / "yosys" / key)
        out[f"yosys_{key}"] = "mapped"
    return out, misses


def report_markdown(r: dict) -> str:
    """A short human report: R, C, f3dB, delays and errors."""
    rr = r["resistor"]
    p, ln, g = rr["prediction"], rr["line"], rr["gates"]
    lim = g["limits"]
    lines = [f"# Ilbend report: {r['macro']} ({r['corner']['name']}, {r['corner']['temperature_c']} C, "
             f"{r['corner']['vdd_v']} V)", "", f"Model library: {r['model_library']}", "",
             f"Timing spec: {r.get('spec', 'not recorded')}", "",
             "## Resistor", "",
             "| figure | predicted | ngspice | error | limit |", "|---|---|---|---|---|",
             f"| R (ohm) | {p['r_ohm']:.1f} | {ln['r_kit_ohm']:.1f} (kit device, l={ln['length_um']:.3f} um, "
             f"{g['length_source']}) | {100 * g['resistance']:+.2f} % | +-{100 * lim['resistance']:.1f} % |",
             f"| C (fF) | {p['c_f'] * 1e15:.3f} | | | |",
             f"| f3dB (GHz) | {p['f3db_hz'] / 1e9:.3f} | {ln['f3db_ladder_hz'] / 1e9:.3f} ({ln['segments']}-segment ladder)"
             f" | {100 * g['bandwidth']:+.2f} % | +-{100 * lim['bandwidth']:.1f} % |",
             f"| f3dB, one kit instance (GHz) | | {ln['f3db_kit_instance_hz'] / 1e9:.3f} | "
             f"{100 * g['kit_instance_bandwidth_error']:+.1f} % vs ladder | reported, not gated |",
             f"| 50 % step delay, far end {rr['cload_f'] * 1e15:.2f} fF (ps) | {rr['predicted_step_delay_s'] * 1e12:.2f} | "
             f"{ln['step_delay_ladder_s'] * 1e12:.2f} | {100 * g['step_delay']:+.2f} % | +-{100 * lim['step_delay']:.1f} % |", ""]
    if "layout" in r:
        lay = r["layout"]
        lines += ["## Layout", "",
                  f"DRC errors: {', '.join(f'{k} {v}' for k, v in lay['drc_errors'].items())}; LVS: {lay['lvs']}; "
                  f"Magic's resistor l = {lay['extracted_resistor_l_um']} um, w = {lay['extracted_resistor_w_um']} um; "
                  "wiring capacitance per net (fF, flat extraction, cells' own wiring included): "
                  + ", ".join(f"{k} {v:.3f}" for k, v in sorted(lay["wiring_cap_ff"].items())) + ".", ""]
        b = lay["body_squares"]
        lines += [f"Drawn body (poly under poly.res, our Laplace solver): {b['squares']:.5f} squares solved whole "
                  f"(error estimate {b['error']:.1e}); by parts legs/W + n_U N_U = {b['by_parts']:.5f} "
                  f"({100 * b['relative_difference']:+.4f} %, limit +-{100 * gates.tolerance('laplace_body_relative'):.1f} %); "
                  f"Magic's l/W = {lay['magic_squares']:.5f} "
                  f"({100 * (lay['magic_squares'] / b['squares'] - 1):+.2f} % against ours).", ""]
    f = rr["figures"]
    lines += [f"Device figures (ngspice of the kit device): R_sq {f['sheet_ohm_sq']:.2f} ohm/sq, dW "
              f"{f['width_bias_um']:+.4f} um, R_h {f['head_ohm']:.1f} ohm, C {f['cap_f_per_um'] * 1e18:.1f} aF/um "
              f"+ {f['cap_heads_f'] * 1e15:.3f} fF; N_U {p['uturn_squares']:.5f} squares "
              f"({p['uturn_squares_source']}).", "",
              "## The line's models against the 20-segment ladder (far end loaded)", "",
              model_table([LineModelErrors.from_dict(rr["line_models"])]), line_model_limits_text(), ""]
    if "signoff" in r:
        s = r["signoff"]
        path_tol = gates.tolerance("transistor_path_worst")
        for arc, runs in s["paths"].items():
            ref = s["reference_ns"][arc]
            lines += [f"## {arc.replace('->', ' -> ')} at the SDC point (ns; rise and fall are the output's edges)", "",
                      "| run | rise | fall | rise error | fall error | limit |", "|---|---|---|---|---|---|",
                      f"| ngspice (transistor level) | {ref['rise']:.4f} | {ref['fall']:.4f} | | | |"]
            for k, v in runs.items():
                lines.append(f"| OpenSTA {k} | {v['rise_ns']:.4f} | {v['fall_ns']:.4f} | "
                             f"{100 * v['rise_error']:+.2f} % | {100 * v['fall_error']:+.2f} % | +-{100 * path_tol:.0f} % |")
            lines.append("")
        for k, v in s["sdf_read_back"].items():
            lines.append(f"SDF of OpenSTA {k}, read back: every IOPATH and INTERCONNECT on a timed path, each output "
                         f"edge; {v['pins_compared']} pin arrivals equal to the ngspice stage times within "
                         f"{v['bound_ns']:.0e} ns.")
        lines.append("")
    if r.get("stage_check", {}).get("independent_ns") is not None:
        sc = r["stage_check"]
        rows = [f for f in r.get("signoff", {}).get("sdf_entries", []) if f["what"].endswith(" typ")]
        rows += sc.get("liberty_at_sdc_point", [])
        lines += [f"## Against the independent deck ({sc['segments']}-segment ladder, waveforms' crossings in Python; "
                  f"ilbend/signoff/stage_check.py)", "", "| figure | written | independent | error | limit |",
                  "|---|---|---|---|---|"]
        lines += [f"| {f['what']} | {f['value_ns']:.6f} | {f['reference_ns']:.6f} | "
                  f"{1e3 * (f['value_ns'] - f['reference_ns']):+.2f} ps | +-{1e3 * f['limit_ns']:.2f} ps |" for f in rows]
        st = sc.get("path_stages", [])
        lines += ["", f"Stage times (path_stages_ns in report.json): {sum(f['within'] for f in st)} of {len(st)} "
                      f"arrivals and transitions within their limits.", ""]
    if "playback" in r:
        pb = r["playback"]
        lines += [f"## Playback of the reduced net ({pb['spice_file']}) in place of the ladder, {pb['arc']} at the "
                  f"SDC point (ns)", "", "| edge | transistor level | played back | error | limit |", "|---|---|---|---|---|"]
        for e in ("rise", "fall"):
            lines.append(f"| {e} | {pb['reference_ns'][e]:.4f} | {pb['playback_ns'][e]:.4f} | "
                         f"{1e3 * pb['error_ns'][e]:+.1f} ps | +-{1e3 * pb['limit_ns'][e]:.1f} ps |")
        lines += ["", "Within tolerances.transistor_point_worst: "
                  + ("yes" if pb["within"] else "NO: the pi SPEF and its SPICE subckt are "
                                                 "left out, the ladder SPEF stands") + ".", ""]
    rel, abs_ns = gates.point_tolerance()
    lines += [f"## Held-out points (macro; worst |error|; each point's limit max({100 * rel:.0f} %, "
              f"{1e3 * abs_ns:g} ps))", ""]
    for k, v in r["macro_held_out_worst_ns"].items():
        lines.append(f"- {k}: {v * 1e3:.2f} ps")
    lines += ["", f"## Cells against the kit's tables (median |error|, {r.get('cell_netlist')} netlists)", ""]
    median_limits = load_spec()["tolerances"]["kit_table_median"]
    for c, rec in r["cells"].items():
        if not rec["kit_median_error"]:
            lines.append(f"- {c}: the spec names no kit Liberty at this corner")
            continue
        worst = max(rec["kit_median_error"].values())
        lines.append(f"- {c}: worst table median {100 * worst:.1f} %" + (
            f" (limit {100 * median_limits[r['cell_netlist']]:.0f} %)" if r.get("cell_netlist") in median_limits else ""))
    lines += ["", f"Settings: {settings_line(r['settings'])}.", ""]
    lines += [f"The macro's files were {'written' if r['macro_written'] else 'NOT written (left out)'}: "
              + (", ".join(sorted(Path(f).name for f in r["files"].values())) or "none") + ".", ""]
    lines += report_section(r["left_out"])
    return "\n".join(lines)
