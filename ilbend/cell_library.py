"""The cell library: the spec's lpflow cells (or named ones) characterised without a macro.

    python -m ilbend cells [--cell NAME ...] [--netlist extracted|plain] --out DIR

One place for how a kit cell is characterised: `cell_duts` chooses the netlist (Magic-extracted
from the kit's layout, or the kit's plain transistor netlist), `characterise_cells` measures every
cell through the one job pool, and the macro flow (ilbend.pipeline) calls both for its driver and
receiver, so a macro run and a `cells` run that share a cache share every ngspice result.
`judge_cell` judges every gate of a cell before anything is written: a cell that misses one is left
out of the Liberty whole and reported (ilbend.verdict), and the command exits 3.
`run_cells` writes DIR: liberty/ilbend_cells_<corner>.lib (the cells that passed; none when no cell
did), models/cells.json (the fitted tables of every cell), models/held_out.json,
models/independent_checks.json, netlists/<cell>.spice (the netlists characterised; Magic's own output
and logs in extract/), report.json, report.md and run.json (what differs from run to run). DIR is
replaced whole, as `ilbend run` does. Times ns, capacitances pF.
"""
from __future__ import annotations

import json
import os
import shutil
import statistics
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import __version__, gates
from .cells import read_header
from .characterise import characterise
from .decks import Dut, Models, kit_cell_dut
from .errors import DescriptionError, GateError
from .jobs import JobPool
from .kit import Kit, open_kit
from .outdir import work_folder
from .reference import errors_against_kit, errors_at_kit_points
from .spec import check_built_corner
from .spec import corner as spec_corner
from .spec import load_spec, spec_label
from .tables import TABLE_NAMES, CellModel, Corner, Library
from .verdict import Miss, error_ns, of_limit, point_misses, report_section, worst_per_table

NETLISTS = ("extracted", "plain")
MODEL_LIBRARIES = ("legacy", "combined")


def library_name(corner: Corner) -> str:
    return f"ilbend_cells_{corner.name}"


def check_cells(kit: Kit, cells: list[str]) -> None:
    """Every named cell is a kit cell Ilbend can characterise (DescriptionError naming the cell)."""
    for cell in cells:
        if not kit.has_cell(cell):
            raise DescriptionError("--cell", f"{cell} is not a cell of {kit.name}",
                                   "give a cell of the kit's sky130_fd_sc_hd library, e.g. "
                                   "sky130_fd_sc_hd__lpflow_inputiso0p_1")
        try:
            h = read_header(kit, cell)
        except (KeyError, ValueError) as e:
            raise DescriptionError("--cell", f"{cell} cannot be characterised by Ilbend ({e})",
                                   "give a kit cell whose outputs are logic functions of its inputs (no flip-flop, latch or tri-state output)") from None
        if not h.outputs or not h.arcs:
            raise DescriptionError("--cell", f"{cell} has no timing arc", "give a combinational cell")


def cell_duts(kit: Kit, cells, netlist: str, workdir: Path) -> dict:
    """{cell: Dut}: the netlist each cell is characterised from ('extracted': Magic, from a copy of the
    kit's layout in `workdir`; 'plain': the kit's transistor netlist)."""
    if netlist == "plain":
        return {c: kit_cell_dut(kit, c) for c in cells}
    from .layout.cell_extract import extracted_cell_dut
    return {c: extracted_cell_dut(kit, c, workdir) for c in cells}


def netlist_note(netlist: str) -> str:
    return ("Magic-extracted from the kit's layout" if netlist == "extracted"
            else "the kit's transistor netlist (sky130_fd_sc_hd.spice)")


@dataclass
class CellsResult:
    models: list[CellModel]
    held: dict                       # cell -> held-out measurements (characterise)
    duts: dict                       # cell -> Dut
    netlist: str
    seconds: dict = field(default_factory=dict)


def each_at_once(fn, items: list) -> list:
    """[fn(item) for item in items], each in its own thread (their ngspice runs share the job pool).
    On Ctrl-C or any error the caller gets it at once, without waiting for the threads: they end as
    the tools they wait for are stopped (ilbend.tools.stop_all)."""
    import concurrent.futures as cf
    ex = cf.ThreadPoolExecutor(max_workers=max(1, len(items)), thread_name_prefix="cell")
    try:
        futures = [ex.submit(fn, item) for item in items]
        out = [f.result() for f in futures]
    except BaseException:
        ex.shutdown(wait=False, cancel_futures=True)
        raise
    ex.shutdown(wait=True)
    return out


def characterise_cells(pool: JobPool, models: Models, corner: Corner, spec: dict, duts: dict, netlist: str,
                       progress=None) -> CellsResult:
    """Characterise every cell of `duts` at once (their ngspice runs share the pool's workers, so a
    cell waiting on its max_capacitance search leaves the cores to the others); `progress(text)` is
    told as each cell is done. The result keeps the order of `duts`."""
    import threading
    out = CellsResult(models=[], held={}, duts=duts, netlist=netlist)
    lock, done = threading.Lock(), []

    def one(cell):
        t0 = time.time()
        model, held = characterise(pool, models, corner, spec, duts[cell], read_header(models.kit, cell), name=cell,
                                   kit_cell=True)
        model.provenance["netlist"] = netlist_note(netlist)
        with lock:
            done.append(cell)
            out.seconds[cell] = round(time.time() - t0, 1)
            if progress:
                progress(f"[{len(done)}/{len(duts)}] {cell}: {len(model.arcs)} arc(s) in {out.seconds[cell]} s "
                         f"({pool.started} ngspice runs started so far)")
        return model, held

    results = each_at_once(one, list(duts))
    for cell, (model, held) in zip(duts, results):
        out.models.append(model)
        out.held[cell] = held
    return out


def held_out_report(model: CellModel, held: dict, spec: dict) -> dict:
    """Worst |error| (ns), that error in point limits, and whether every point is inside
    tolerances.transistor_point_worst,
    per arc table, at the held-out points of `held` (a table without held-out points raises:
    cell_checks.arc_entries). The worst is the point of largest |error| / limit."""
    from .signoff.cell_checks import arc_entries
    entries = arc_entries(model, held, spec)
    return {f"{arc} {table}": {"worst_ns": error_ns(e), "worst_of_limit": of_limit(e),
                               "within": all(x["within"] for x in entries if (x["arc"], x["table"]) == (arc, table))}
            for (arc, table), e in worst_per_table(entries, of_limit).items()}


def unseen_point_rows(model: CellModel, measured: dict, spec: dict) -> list[dict]:
    """Each unseen point of each arc with the error of each table there (ns, and in point limits):
    [{"arc", "slew_ns", "load_pf", "<table>_ns", "<table>_of_limit", ...}], from `measured` (the
    independent deck's arcs, cell_checks.measure_arcs)."""
    from .signoff.cell_checks import arc_entries
    rows: dict = {}
    for e in arc_entries(model, measured, spec):
        r = rows.setdefault((e["arc"], *e["point"]), {"arc": e["arc"], "slew_ns": e["point"][0], "load_pf": e["point"][1]})
        r[f"{e['table']}_ns"] = e["value_ns"] - e["reference_ns"]
        r[f"{e['table']}_of_limit"] = abs(e["value_ns"] - e["reference_ns"]) / e["limit_ns"]
    return list(rows.values())


def placement_rows(model: CellModel, measured: dict | None) -> dict:
    """Per arc: the placed index, its predicted worst on the pre-scan's surface and the transients it
    took (characterise's provenance "index_placement", with the independent deck's unseen points of
    `measured`, cell_checks.measure_arcs: 0 when it did not run), beside the transients of the rule it
    replaced (BEFORE_TRANSIENTS)."""
    return {k: {**v, "transients": {**v["transients"],
                                    "unseen_independent_deck": len(measured[k]["points"]) if measured else 0},
                "transients_before": BEFORE_TRANSIENTS}
            for k, v in model.provenance.get("index_placement", {}).items()}


# The transients per arc of the placement rule this one replaced (commit d1a6fe4): 25 slews at 3 loads
# and 25 loads at 3 slews, each axis placed alone; the 7 x 7 grid; 2 held-out points in each deck.
BEFORE_TRANSIENTS = {"prescan": 150, "grid": 49, "unseen_characterisation_deck": 2, "unseen_independent_deck": 2}


INDEPENDENT_CHECKS = ("timing_sense", "pin_caps", "max_capacitance")   # cell_checks' gates besides the arcs


def judge_cell(model: CellModel, held: dict, checks: dict | None, netlist: str, kit: Kit, corner: Corner,
               spec: dict) -> list[Miss]:
    """Every gate of one characterised cell, before anything is written: the held-out points of the
    characterisation's own deck and of the independent deck (tolerances.transistor_point_worst), the independent checks
    of timing sense, pin capacitance and max_capacitance, and the median error per table per arc
    against the kit's tables of the corner (tolerances.kit_table_median of the netlist). Returns the
    misses ([] when the cell may be written); a gate that cannot be judged (no measurement, no kit
    table to compare with) is a miss."""
    from .signoff.cell_checks import SETTLED_FRACTION, arc_entries
    name = model.name
    row = lambda arc, table: f"held-out:{netlist}:{name}:{arc}:{table}"
    pin_field, cap_field = (gates.tolerance_field(k, spec) for k in ("pin_capacitance", "max_capacitance_check"))
    limits = {"timing_sense": f"each level within {100 * SETTLED_FRACTION:g} % of VDD of its rail",
              "pin_caps": f"+-{100 * gates.spec_value(pin_field, spec):g} % ({pin_field})",
              "max_capacitance": f"+-{100 * gates.spec_value(cap_field, spec):g} % of max_transition ({cap_field})"}
    misses = point_misses(name, arc_entries(model, held, spec), row, "held-out points (characterisation's deck)")
    if checks is None:
        return misses + [Miss(name, "independent checks", "every entry type", "not run", "run", f"check:{netlist}:{name}:all")]
    measured_arcs = checks["measured"].get("arcs")
    if measured_arcs is not None:
        misses += point_misses(name, arc_entries(model, measured_arcs, spec), row,
                               "held-out points (independent deck, cell_checks)")
    else:                              # the independent deck could not measure the arcs (MeasureError)
        misses.append(Miss(name, "held-out points (independent deck, cell_checks)", "every arc",
                           checks["gates"]["arcs"]["error"].splitlines()[0][:400], "measured",
                           f"check:{netlist}:{name}:arcs"))
    for check in INDEPENDENT_CHECKS:
        g = checks["gates"].get(check)
        if g is None or not g["passed"]:
            misses.append(Miss(name, f"independent check {check}", "every pin and arc",
                               g["error"].splitlines()[0][:400] if g else "not run", limits[check],
                               f"check:{netlist}:{name}:{check}"))
    kit_name = spec["corners"][corner.name].get("kit_liberty")
    if kit_name:
        field = gates.kit_median_field(netlist)
        tol = gates.spec_value(field, spec)
        kc = kit_comparison(model, kit, corner, spec)
        for where, k in (("our index points", kc), ("the kit's index points", kc["at_kit_points"])):
            for arc in model.arcs:
                for table in TABLE_NAMES:
                    key = f"{arc.key} {table}"
                    med = k["median_abs"].get(key)
                    if med is not None and _median_within(key, med, netlist, spec):
                        continue
                    misses.append(Miss(name, f"kit-table median at {where}", f"{key} against {kit_name}",
                                       f"median |error| {100 * med:.1f} % (signed median "
                                       f"{100 * k['median_signed'][key]:+.1f} %, {k['points'][key]} points)"
                                       if med is not None else "no kit table to compare with",
                                       f"{100 * tol:.4g} % ({field})", f"kit-median:{netlist}:{name}"))
    return misses


def _median_within(what: str, median_abs: float, netlist: str, spec: dict) -> bool:
    """True when gates.check_median passes (tolerances.kit_table_median.<netlist>)."""
    try:
        gates.check_median(what, median_abs, netlist, spec)
    except GateError:
        return False
    return True


def kit_comparison(model: CellModel, kit: Kit, corner: Corner, spec: dict) -> dict:
    """Median |error| and median signed error of each table of each arc against the kit's shipped table
    of the corner (a reference, never a source), at our index points ("median_abs", "median_signed",
    "points": how many) and at the kit's own index points inside our range ("at_kit_points": the same
    three); empty where the spec names no kit Liberty (hh, ll)."""
    kit_name = spec["corners"][corner.name].get("kit_liberty")
    if not kit_name:
        return {"median_abs": {}, "median_signed": {}, "points": {},
                "at_kit_points": {"median_abs": {}, "median_signed": {}, "points": {}}}
    path = kit.kit_liberty(kit_name)

    def medians(errs):
        return {"median_abs": {k: statistics.median(abs(e) for e in v) for k, v in errs.items() if v},
                "median_signed": {k: statistics.median(v) for k, v in errs.items() if v},
                "points": {k: len(v) for k, v in errs.items() if v}}
    return {**medians(errors_against_kit(model, path)), "at_kit_points": medians(errors_at_kit_points(model, path))}


def independent_checks(pool: JobPool, models: Models, corner: Corner, spec: dict, result: CellsResult) -> dict:
    """ilbend.signoff.cell_checks.check_cell on every cell at once (their runs share the pool): each
    entry type against another deck and method. {cell: {"measured", "gates"}}."""
    from .signoff.cell_checks import check_cell

    def one(m):
        return check_cell(pool, models, corner, spec, result.duts[m.name], read_header(models.kit, m.name), m)
    return dict(zip([m.name for m in result.models], each_at_once(one, result.models)))


def check_summary(gate: dict, name: str = "") -> str:
    """One line of an independent check's outcome (cell_checks.check_cell's gate record `name`)."""
    if not gate["passed"]:
        return "FAILED: " + gate["error"].splitlines()[0][:300]
    rep = gate["report"]
    vals = [v for v in rep.values() if isinstance(v, (int, float))]
    worst = [v.get("worst_of_limit") for v in rep.values() if isinstance(v, dict) and "worst_of_limit" in v]
    if worst:
        return f"passed, worst {max(worst):.2f} of the limit"
    if vals and name == "pin_caps":
        return f"passed, worst {100 * max(vals, key=abs):+.2f} %"
    if vals and name == "max_capacitance":
        return f"passed, worst {1e3 * max(vals, key=abs):+.2f} ps"
    if vals:
        return f"passed, worst {max(vals, key=abs):+.4g}"
    return "passed: " + ", ".join(f"{k} {v}" for k, v in rep.items())


def cells_report(result: CellsResult, kit: Kit, corner: Corner, spec: dict, checks: dict | None = None,
                 misses: dict | None = None) -> dict:
    """Per cell: whether it was written (every gate passed: judge_cell; `misses` {cell: [Miss]}), the
    held-out worst errors, medians against the kit's tables, the independent checks, roles and pins."""
    out = {}
    for m in result.models:
        kc = kit_comparison(m, kit, corner, spec)
        measured = (checks or {}).get(m.name, {}).get("measured", {}).get("arcs")   # the independent deck's
        out[m.name] = {
            "written": not (misses or {}).get(m.name),
            "independent_checks": {k: check_summary(g, k) for k, g in (checks or {}).get(m.name, {}).get("gates", {}).items()},
            "netlist": result.netlist,
            "held_out_worst_ns": held_out_report(m, result.held[m.name], spec),
            "unseen_worst_ns": held_out_report(m, measured, spec) if measured else {},
            "unseen_points": unseen_point_rows(m, measured, spec) if measured else [],
            "index_placement": placement_rows(m, measured),
            "kit_median_error": kc["median_abs"], "kit_median_signed": kc["median_signed"],
            "kit_median_at_kit_points": kc["at_kit_points"]["median_abs"],
            "kit_median_signed_at_kit_points": kc["at_kit_points"]["median_signed"],
            "kit_points_compared": kc["at_kit_points"]["points"],
            "is_isolation_cell": m.is_isolation_cell, "always_on": m.always_on,
            "cell_footprint": m.cell_footprint, "area_um2": m.area_um2,
            "arcs": [f"{a.key} {a.timing_sense}" for a in m.arcs],
            "pins": {p.name: {k: v for k, v in asdict(p).items() if v not in (None, False)} for p in m.pins},
        }
    return out


def _pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


def report_markdown(rep: dict) -> str:
    written = [c.split("__")[-1] for c, r in rep["cells"].items() if r["written"]]
    short = lambda c: c.split("__")[-1]
    lines = [f"# Cell library {rep['library']}", "",
             f"Corner {rep['corner']['name']} ({rep['corner']['temperature_c']} C, {rep['corner']['vdd_v']} V), "
             f"models {rep['model_library']}; netlists: {netlist_note(rep['netlist'])}. Every number is from "
             f"our ngspice runs; the kit's Liberty ({rep['kit_liberty'] or 'none at this corner'}) is only "
             f"compared against. Timing spec: {rep.get('spec', 'not recorded')}.", "",
             f"Written into {rep['files'].get('liberty') and rep['library'] + '.lib' or 'no Liberty (no cell passed)'}: "
             f"{', '.join(written) or 'none'}; every other cell below missed a gate and is left out (see the end).", "",
             "Unseen points: points no fit or index choice saw (characterise.unseen_points), simulated by the "
             "characterisation's deck and by the independent deck of the checks; the worst of each table in "
             "point limits (tolerances.transistor_point_worst). The kit median: median |error| of our table against the kit's (the gated "
             "figure; the signed median in brackets), at our index points (the kit's table interpolated there) and at "
             "the kit's own index points inside our range (our table interpolated there).", "",
             "| cell | role | arc | table | unseen worst, characterisation deck | unseen worst, independent deck "
             "| median \\|error\\| vs kit (our points) | median \\|error\\| vs kit (kit's points) |", "|---|---|---|---|---|---|---|---|"]
    signoff = ["", "Sign-off: " + "; ".join(f"{k}: {v}" for k, v in rep.get("signoff", {}).items()) + "."]

    def worst(h):
        return f"{1e3 * h['worst_ns']:.2f} ps ({h['worst_of_limit']:.2f}){'' if h['within'] else ' OUT'}" if h else "-"
    for cell, r in rep["cells"].items():
        role = "isolation" if r["is_isolation_cell"] else ("always_on" if r["always_on"] else "")
        for key, h in r["held_out_worst_ns"].items():
            arc, table = key.rsplit(" ", 1)
            kit, kit_s = r["kit_median_error"].get(key), r["kit_median_signed"].get(key)
            kit2, kit2_s = (r.get("kit_median_at_kit_points", {}).get(key),
                            r.get("kit_median_signed_at_kit_points", {}).get(key))
            lines.append(f"| {short(cell)} | {role} | {arc} | {table} | {worst(h)} | "
                         f"{worst(r.get('unseen_worst_ns', {}).get(key))} | "
                         f"{f'{100 * kit:.1f} % ({_pct(kit_s)})' if kit is not None else '-'} | "
                         f"{f'{100 * kit2:.1f} % ({_pct(kit2_s)}, ' + str(r['kit_points_compared'][key]) + ' points)' if kit2 is not None else '-'} |")
    lines += ["", "## Index placement and its cost", "",
              "Per arc, the 7 x 7 index placed on a smooth surface through a 13 x 13 pre-scan so that bilinear "
              "interpolation misses it by the least over the whole table (characterise.place_index_2d); the "
              "predicted worst is against that surface, in point limits, beside the geometric index's. "
              "Transients (one input rise and one fall each): now, and by the rule this one replaced (commit "
              "d1a6fe4: 25 points along each axis at three points of the other, placed one axis at a time, "
              "2 held-out points in each deck); max_capacitance's probes, shared by an output's arcs, are "
              "in neither.", "",
              "| cell | arc | slews (ns) | loads (pF) | predicted worst | geometric index's | transients now "
              "(pre-scan + grid + unseen x 2 decks) | before |", "|---|---|---|---|---|---|---|---|"]
    for cell, r in rep["cells"].items():
        for arc, p in r.get("index_placement", {}).items():
            t, b = p["transients"], p["transients_before"]
            now = t["prescan"] + t["grid"] + t["unseen_characterisation_deck"] + t["unseen_independent_deck"]
            before = sum(b.values())
            lines.append(f"| {short(cell)} | {arc} | {', '.join(f'{v:g}' for v in p['slews'])} | "
                         f"{', '.join(f'{v:g}' for v in p['loads'])} | {p['predicted_worst_of_limit']:.2f} | "
                         f"{p['geometric_worst_of_limit']:.2f} | {now} ({t['prescan']} + {t['grid']} + "
                         f"{t['unseen_characterisation_deck']} + {t['unseen_independent_deck']}) | {before} "
                         f"({b['prescan']} + {b['grid']} + {b['unseen_characterisation_deck']} + "
                         f"{b['unseen_independent_deck']}) |")
    lines += ["", "## Unseen points, each (independent deck)", "",
              "Table minus simulation at each point, ps (in point limits).", "",
              "| cell | arc | slew (ns) | load (pF) | " + " | ".join(TABLE_NAMES) + " |",
              "|---|---|---|---|" + "---|" * len(TABLE_NAMES)]
    for cell, r in rep["cells"].items():
        for u in r.get("unseen_points", []):
            lines.append(f"| {short(cell)} | {u['arc']} | {u['slew_ns']:g} | {u['load_pf']:g} | " + " | ".join(
                f"{1e3 * u[t + '_ns']:+.2f} ({u[t + '_of_limit']:.2f}){' OUT' if u[t + '_of_limit'] > 1 else ''}"
                for t in TABLE_NAMES) + " |")
    lines += ["", "Independent checks (ilbend.signoff.cell_checks: another deck and method for each entry type):", "",
              "| cell | delays and transitions at unseen points | timing sense | pin capacitance (AC; by edge) | max_capacitance (direct run: transition off max_transition) |",
              "|---|---|---|---|---|"]
    for cell, r in rep["cells"].items():
        ic = r.get("independent_checks", {})
        lines.append(f"| {short(cell)} | {ic.get('arcs', '-')} | {ic.get('timing_sense', '-')} | "
                     f"{ic.get('pin_caps', '-')} | {ic.get('max_capacitance', '-')} |")
    lines += ["", "| cell | pin | capacitance rise / fall (pF) | max_capacitance (pF) | role |", "|---|---|---|---|---|"]
    for cell, r in rep["cells"].items():
        for pin, p in r["pins"].items():
            caps = (f"{p['rise_capacitance_pf']:.5f} / {p['fall_capacitance_pf']:.5f}"
                    if "rise_capacitance_pf" in p else "")
            role = ("enable" if p.get("isolation_cell_enable_pin") else
                    "data" if p.get("isolation_cell_data_pin") else "")
            lines.append(f"| {short(cell)} | {pin} | {caps} | {p.get('max_capacitance_pf', '')} | {role} |")
    lines += signoff + [""] + report_section(rep["left_out"])
    return "\n".join(lines)


def signoff_cells(lib_path: Path, lib: Library, workdir: Path) -> dict:
    """OpenSTA and OpenROAD read `lib_path` with no warning and report_lib_cell gives our values
    (ilbend.signoff.sta.check_lib_cells); Yosys maps a small design with `abc -liberty` given this
    library alone when it holds a buffer, an inverter and three functions or more (ABC's least: without
    a buffer it crashes, with fewer classes it refuses), else with the kit's hd cells for the logic, and `stat`
    counts our areas. Raises on any failure; returns what each reported."""
    from .cells import evaluate
    from .signoff.sta import check_lib_cells
    from .signoff.yosys import check_liberty, check_only_ours, map_only_ours
    out = {}
    for tool in ("sta", "openroad"):
        check_lib_cells(lib_path, lib, tool, workdir=workdir / tool)
        out[tool] = f"read with 0 warnings; report_lib_cell agrees on {len(lib.cells)} cell(s)"
    functions = {p.function for c in lib.cells for p in c.pins if p.direction == "output"}
    one_input = {p.function for c in lib.cells if len(c.pins) == 2 for p in c.pins if p.direction == "output"}
    inverter = any(f == f"(!{c.pins[0].name})" for c in lib.cells if len(c.pins) == 2 for f in one_input)
    buffer = any(f == f"({c.pins[0].name})" for c in lib.cells if len(c.pins) == 2 for f in one_input)
    alone = inverter and buffer and len(functions) >= 3   # ABC's least: it crashes (status B) without a buffer
    if alone:
        res = map_only_ours(lib_path, workdir / "yosys")
        area = check_only_ours(res, {c.name: c.area_um2 for c in lib.cells})
        out["yosys"] = (f"abc -liberty with this library alone: {sum(n for n, _ in res.cells.values())} cells "
                        f"({', '.join(f'{n} x {c}' for c, (n, _) in sorted(res.cells.items()))}), "
                        f"stat area {area:.4f} um^2 = the sum of our areas")
    else:
        res = check_liberty(lib_path, workdir / "yosys")
        out["yosys"] = "mapped a design instantiating every cell (logic on the kit's hd cells); stat counts our areas"
    return out


def run_cells(cells: list[str] | None, out: str | Path, workers: int | None = None, cache: str | Path | None = None,
              netlist: str = "extracted", corner_name: str = "tt", model_library: str = "legacy",
              progress=None) -> dict:
    """Characterise `cells` (default: the spec's) and write the library to `out` (see the module)."""
    from .liberty.writer import write_liberty
    from .pipeline import default_cache, default_workers, ngspice_cache
    t_start = time.time()
    spec = load_spec()
    kit = open_kit(spec["kit"])
    cells = list(cells or spec["cells"])
    check_cells(kit, cells)
    corner = spec_corner(corner_name, spec)
    check_built_corner(corner.name)
    models = Models(kit, model_library, corner.name)
    out = Path(out).resolve()
    cache = Path(cache) if cache else default_cache(out)
    workers = workers or default_workers()
    say = progress or (lambda text: print(f"ilbend cells: {text}", file=sys.stderr, flush=True))
    with work_folder(out) as tmp:
        with JobPool(ngspice_cache(cache), tmp / "run", workers=workers) as pool:
            duts = cell_duts(kit, cells, netlist, tmp / "extract")
            result = characterise_cells(pool, models, corner, spec, duts, netlist, progress=say)
            say("independent checks: unseen points by another deck, timing senses, pin capacitance by AC "
                "and by edge, max_capacitance by a direct run")
            checks = independent_checks(pool, models, corner, spec, result)
            started = pool.started
        misses = {m.name: judge_cell(m, result.held[m.name], checks.get(m.name), netlist, kit, corner, spec)
                  for m in result.models}
        left_out = [x for m in result.models for x in misses[m.name]]
        passed = [m for m in result.models if not misses[m.name]]
        (tmp / "netlists").mkdir(exist_ok=True)
        for cell, dut in duts.items():
            (tmp / "netlists" / f"{cell}.spice").write_text(dut.text)
        prov = {"model_library": models.shown, "generator": f"ilbend {__version__}",
                "source": "ngspice runs of the project (no shipped table copied)",
                "netlist": netlist_note(netlist),
                "settings": f"corner {corner.name}, model_library {model_library}, netlist {netlist}"}
        lib = Library(library_name(corner), corner, passed, prov)
        (tmp / "models").mkdir()
        # the fitted tables and measurements of every cell, written or left out (report.json says
        # which), for re-checking without ngspice; the Liberty holds the written cells only
        Library(lib.name, corner, result.models, prov).to_json(tmp / "models" / "cells.json")
        (tmp / "models" / "held_out.json").write_text(json.dumps(result.held, indent=1))
        (tmp / "models" / "independent_checks.json").write_text(json.dumps(checks, indent=1, default=str))
        files, signoff = {}, {}
        if passed:
            (tmp / "liberty").mkdir()
            lib_path = write_liberty(lib, tmp / "liberty" / f"{lib.name}.lib", spec)
            files["liberty"] = lib_path.relative_to(tmp).as_posix()      # relative to OUT
            say("sign-off: OpenSTA and OpenROAD read the library and report our values; Yosys maps with it")
            signoff = signoff_cells(lib_path, lib, tmp / "signoff")
        rep = {"library": lib.name, "signoff": signoff, "corner": asdict(corner), "model_library": models.shown, "netlist": netlist,
               "kit_liberty": spec["corners"][corner.name].get("kit_liberty"), "spec": spec_label(),
               "cells": cells_report(result, kit, corner, spec, checks, misses),
               "left_out": [x.as_dict() for x in left_out], "files": files}
        (tmp / "report.json").write_text(json.dumps(rep, indent=1, sort_keys=True, default=str) + "\n")
        (tmp / "report.md").write_text(report_markdown(rep))
        (tmp / "run.json").write_text(json.dumps({"ngspice_runs_started": started, "workers": workers,
                                                  "cache": os.path.relpath(Path(cache).resolve(), out), "seconds": round(time.time() - t_start, 1),
                                                  "cell_seconds": result.seconds}, indent=1, sort_keys=True) + "\n")
        shutil.rmtree(tmp / "run", ignore_errors=True)
    return rep
