"""The resistor stages of a family of macros, one description a flavour.

    python -m ilbend family tests/cases/macros/family --out build/family

For every member: the layout stage (Magic draws the snake, DRC in Magic and KLayout, the GDS measure
gate, the drawn body solved whole by our Laplace solver, extraction, LVS), then the resistor stage of
ilbend.flow (the flavour's figures by ngspice of the kit device, the prediction, the kit device at
Magic's extracted length, the line's models against the 10- and 20-segment ladders). Every gate
raises GateError on a figure outside its limit. No cell is characterised: that is `ilbend run`, one
macro at a time.

Writes report.md (the squares and flavours report: tables, each gate's figures, error and limit) and
report.json into --out, replaced whole when every gate has passed (ilbend.outdir.work_folder).
"""
from __future__ import annotations

import json
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import gates, tools
from .describe import Macro, check_macro
from .errors import DescriptionError
from .flow import resistor_stage
from .jobs import JobPool
from .line import LineModelErrors, line_model_limits_text, model_table
from .outdir import work_folder
from .pipeline import default_workers, layout_stage, ngspice_cache
from .spec import corner as spec_corner
from .spec import load_spec, spec_label
from .squares import convergence_table

def descriptions_in(paths: list[str | Path]) -> list[Path]:
    """The description files named, a folder standing for its *.yaml files (sorted)."""
    out = []
    for p in map(Path, paths):
        out += sorted(p.glob("*.yaml")) if p.is_dir() else [p]
    return out


def check_family(paths: list[str | Path], with_layout: bool = True) -> list[Macro]:
    """Every description checked as `ilbend check` does, before any tool runs; names must differ."""
    macros = [check_macro(p, with_layout) for p in descriptions_in(paths)]
    names = [m.name for m in macros]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise DescriptionError("name", f"two members are both named {dup[0]}", "give every member its own name")
    return macros


def cell_texts_for(macros: list[Macro], workdir: Path) -> dict:
    """The cells' subckt texts the members' far-end loads need: Magic-extracted where a member asks
    for extracted cells (each cell once), else none (the kit's netlist)."""
    from .layout.cell_extract import extracted_cell_dut
    texts = {}
    for m in macros:
        if m.cell_netlist != "extracted":
            continue
        for ref in (m.driver, m.receiver):
            if ref.cell not in texts:
                texts[ref.cell] = extracted_cell_dut(m.kit, ref.cell, workdir / "cells").text
    return texts


def member_layout(macro: Macro, outdir: Path) -> dict:
    """The layout stage of one member and its drawn body solved whole (tolerances.laplace_body_relative)."""
    lay = layout_stage(macro, outdir)
    ext, body = lay["extraction"], lay["body"]
    return {"stage": lay, "record": {
        "resistor_params": lay["layout"].resistor_params, "extracted_device": ext.resistor_device,
        "extracted_l_um": ext.resistor_l_um, "extracted_w_um": ext.resistor_w_um,
        "drc_errors": {r.tool: r.count for r in lay["drc"]}, "lvs": "match",
        "gds_measure": lay["gds_measure"].as_dict(), "body_squares": body.as_dict(),
        "magic_squares": ext.resistor_l_um / macro.resistor.width_um}}


def run_family(paths: list[str | Path], out: str | Path, workers: int | None = None,
               cache: str | Path | None = None, with_layout: bool = True) -> dict:
    """The resistor stages of every member (see the module); returns the report (also out/report.json)."""
    t_start = time.time()
    macros = check_family(paths, with_layout)
    spec = load_spec()
    out = Path(out).resolve()
    cache = Path(cache) if cache else out.parent / ".ilbend-cache"
    workers = workers or default_workers()
    report = {"members": {}, "settings": {"layout": "drawn, extracted and checked" if with_layout else
                                          "none (--no-layout)"}, "spec": spec_label()}
    with work_folder(out) as tmp:
        layouts = {}
        if with_layout:
            with ThreadPoolExecutor(max_workers=max(1, min(workers, len(macros))),
                                    initializer=tools.quiet_worker_thread) as ex:
                futures = {m.name: ex.submit(member_layout, m, tmp / m.name) for m in macros}
                layouts = {name: f.result() for name, f in futures.items()}
        texts = cell_texts_for(macros, tmp)
        with JobPool(ngspice_cache(cache), tmp / "run", workers=workers) as pool:
            def one(m: Macro) -> dict:
                corner = spec_corner(m.corner, spec)
                length = layouts[m.name]["record"]["extracted_l_um"] if with_layout else None
                _, _, _, rep = resistor_stage(pool, m, corner, spec, length, texts)
                return {"flavour": m.resistor.flavour, "description": str(m.source), "legs_um": list(m.resistor.legs_um),
                        "uturns": m.resistor.uturns, "gap_um": m.resistor.gap_um, "width_um": m.resistor.width_um,
                        "resistor": asdict(rep), **({"layout": layouts[m.name]["record"]} if with_layout else {})}
            with ThreadPoolExecutor(max_workers=max(1, min(workers, len(macros))),
                                    initializer=tools.quiet_worker_thread) as ex:
                futures = {m.name: ex.submit(one, m) for m in macros}
                report["members"] = {name: f.result() for name, f in futures.items()}
            started = pool.started
        (tmp / "report.json").write_text(json.dumps(report, indent=1, sort_keys=True, default=str) + "\n")
        (tmp / "report.md").write_text(family_markdown(report) + "\n" + convergence_table())
        (tmp / "run.json").write_text(json.dumps({"ngspice_runs_started": started, "workers": workers,
                                                  "cache": os.path.relpath(Path(cache).resolve(), out),
                                                  "seconds": round(time.time() - t_start, 1)}, indent=1) + "\n")
        shutil.rmtree(tmp / "run", ignore_errors=True)
    return report


def family_markdown(report: dict) -> str:
    """The squares and flavours report: tables of the members' figures, each gate's figures, error and
    limit, and the line's models."""
    members = report["members"]
    lines = ["# Ilbend: the fixed-width flavours", "",
             f"Layout: {report['settings']['layout']}. R and C of every line from ngspice of the kit device "
             f"at Magic's extracted length; predictions from Eq. 25.2 (Chapter 25 Resistors, 25.1 Sheet "
             f"resistance and the square count) with N_U from our Laplace solver. "
             f"Timing spec: {report.get('spec', 'not recorded')}.", "",
             "## Flavour figures (ngspice of the kit devices)", "",
             "| member | flavour | legs (um) | s/W | R_sq (ohm/sq) | dW (um) | R_h (ohm) | C (aF/um) | C heads (fF) "
             "| N_U |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, m in members.items():
        f, p = m["resistor"]["figures"], m["resistor"]["prediction"]
        lines.append(f"| {name} | {m['flavour'].replace('sky130_fd_pr__', '')} | "
                     f"{', '.join(f'{v:g}' for v in m['legs_um'])} | {m['gap_um'] / m['width_um']:.4f} | "
                     f"{f['sheet_ohm_sq']:.2f} | {f['width_bias_um']:+.4f} | {f['head_ohm']:.1f} | "
                     f"{f['cap_f_per_um'] * 1e18:.1f} | {f['cap_heads_f'] * 1e15:.3f} | {p['uturn_squares']:.5f} |")
    lines += ["", "## Prediction against ngspice of the kit device at Magic's length", "",
              "Each gate: predicted, ngspice, error (limit). R against the kit device at Magic's l; f3dB and the "
              "50 % step delay (far end loaded) against the 20-segment ladder.", "",
              "| member | Magic l (um) | R predicted (ohm) | R ngspice (ohm) | R error (limit) | f3dB predicted (GHz) "
              "| f3dB ladder (GHz) | f3dB error (limit) | step delay predicted (ps) | step delay ladder (ps) "
              "| step delay error (limit) |", "|---" * 11 + "|"]
    for name, m in members.items():
        r = m["resistor"]
        g, p, ln = r["gates"], r["prediction"], r["line"]
        lim = g["limits"]
        err = lambda k: f"{100 * g[k]:+.2f} % (+-{100 * lim[k]:.1f} %)"
        lines.append(f"| {name} | {ln['length_um']:.3f} | {p['r_ohm']:.1f} | {ln['r_kit_ohm']:.1f} | {err('resistance')} "
                     f"| {p['f3db_hz'] / 1e9:.4f} | {ln['f3db_ladder_hz'] / 1e9:.4f} | {err('bandwidth')} "
                     f"| {r['predicted_step_delay_s'] * 1e12:.2f} | {ln['step_delay_ladder_s'] * 1e12:.2f} "
                     f"| {err('step_delay')} |")
    if any("layout" in m for m in members.values()):
        body_tol = gates.tolerance("laplace_body_relative")
        lines += ["", "## Drawn body (our solver) against its parts and Magic", "",
                  f"| member | squares, solved whole | legs/W + n_U N_U | difference (limit +-{100 * body_tol:.1f} %) "
                  "| Magic's l/W | Magic against ours |",
                  "|---|---|---|---|---|---|"]
        for name, m in members.items():
            if "layout" not in m:
                continue
            b, magic = m["layout"]["body_squares"], m["layout"]["magic_squares"]
            lines.append(f"| {name} | {b['squares']:.5f} | {b['by_parts']:.5f} | {100 * b['relative_difference']:+.4f} % "
                         f"| {magic:.5f} | {100 * (magic / b['squares'] - 1):+.2f} % |")
    lines += ["", "## The line's models against the 20-segment ladder (far end loaded)", ""]
    rows = [LineModelErrors.from_dict(m["resistor"]["line_models"]) for m in members.values()]
    lines += [model_table(rows), line_model_limits_text()]
    return "\n".join(lines)
