"""Stage layout, LVS gate: netgen compares Magic's extracted netlist with the schematic.

    from ilbend.layout.lvs import compare, lvs_macro, run_lvs
    res = lvs_macro(macro, extraction, outdir)       # writes the schematic, runs netgen, raises
                                                     # GateError on any mismatch
    res = compare(schematic, extraction, outdir, check=False)   # a schematic file against the
                                                                # extraction: res.ok, res.reasons
    res = run_lvs(layout_spice, schematic_spice, cell, outdir)  # any two netlists

netgen runs in batch with the kit's sky130A_setup.tcl and exits 0 whether or not the netlists match,
so the decision is read from its JSON report (``lvs ... report.out -json`` writes report.json):
for every cell pair compared, the device counts per class, the net counts, unmatched nets and
devices, property errors (a resistor's l outside the tolerance of the kit's netgen setup, say: netgen's
figure, not a limit of the spec) and the pins must all agree; the text report's "Final result" is read
as well, and the top cell must have been compared.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import tools
from ..errors import GateError, RunError
from ..kit import Kit, open_kit
from ..outdir import relative
from .magic import TCL_DIR, fill_template

TEMPLATE = TCL_DIR / "lvs_netgen.tcl"
_NO_PIN = re.compile(r"^\(no .*\)$")


@dataclass(frozen=True)
class LvsResult:
    ok: bool
    cell: str
    reasons: tuple[str, ...]       # empty when ok; short, one per mismatch found
    report: Path                   # netgen's text report
    json_report: Path              # netgen's JSON report
    schematic: Path
    layout_netlist: Path
    devices: tuple = ()            # (layout {class: n}, schematic {class: n}) of the top cell
    nets: tuple = ()               # (layout, schematic) net counts of the top cell
    log: Path | None = None
    comparisons: list = field(default_factory=list, repr=False)   # the JSON entries

    def summary(self, most: int = 3) -> str:
        if self.ok:
            return f"LVS {self.cell}: clean"
        more = len(self.reasons) - most
        return f"LVS {self.cell}: " + "; ".join(self.reasons[:most]) + (f" (and {more} more)" if more > 0 else "")


def _counts(pairs) -> dict:
    out = {}
    for cls, n in pairs:
        if cls.startswith("(no matching"):
            continue
        out[cls] = out.get(cls, 0) + int(n)
    return out


def _short(x, n: int = 3) -> str:
    items = list(x)
    s = ", ".join(str(i) for i in items[:n])
    return s + (f" and {len(items) - n} more" if len(items) > n else "")


def judge(comparisons: list, cell: str, text_report: str = "") -> tuple[list[str], tuple, tuple]:
    """Reasons for a mismatch (empty if none) and the top cell's device and net counts."""
    reasons, devices, nets, seen_top = [], (), (), False
    for entry in comparisons:
        name = entry.get("name")
        where = "" if not name or name[0] == cell else f"cell {name[0]}: "
        if name and name[0] == cell and name[1] == cell:
            seen_top = True
        if "devices" in entry:
            lay, sch = (_counts(side) for side in entry["devices"])
            if name and name[0] == cell:
                devices = (lay, sch)
            if lay != sch:
                diff = sorted(set(lay) | set(sch))
                reasons.append(where + "device counts differ: " + ", ".join(
                    f"{k} {lay.get(k, 0)} in layout vs {sch.get(k, 0)} in schematic"
                    for k in diff if lay.get(k, 0) != sch.get(k, 0)))
        if "nets" in entry:
            n_lay, n_sch = entry["nets"]
            if name and name[0] == cell:
                nets = (n_lay, n_sch)
            if n_lay != n_sch:
                reasons.append(where + f"net counts differ: {n_lay} in layout vs {n_sch} in schematic")
        badnets = entry.get("badnets") or []
        if badnets:
            lay_nets = [n[0] for grp in badnets for n in grp[0] if not n[0].startswith("(no")]
            sch_nets = [n[0] for grp in badnets for n in grp[1] if not n[0].startswith("(no")]
            reasons.append(where + f"unmatched nets: layout {_short(lay_nets) or '-'}; "
                           f"schematic {_short(sch_nets) or '-'}")
        badel = entry.get("badelements") or []
        if badel:
            lay_el = [e[0] for grp in badel for e in grp[0] if not e[0].startswith("(no")]
            sch_el = [e[0] for grp in badel for e in grp[1] if not e[0].startswith("(no")]
            reasons.append(where + f"unmatched devices: layout {_short(lay_el) or '-'}; "
                           f"schematic {_short(sch_el) or '-'}")
        for pair in entry.get("properties") or []:
            try:
                (lay_dev, lay_props), (sch_dev, sch_props) = pair
                lp = ", ".join(f"{k}={v}" for k, v in lay_props)
                sp = ", ".join(f"{k}={v}" for k, v in sch_props)
                reasons.append(where + f"property error: {sch_dev.split(':')[-1]} {sp} in schematic "
                               f"vs {lp} in layout ({lay_dev.split('/')[-1].split(':')[0]})")
            except (TypeError, ValueError):
                reasons.append(where + f"property error: {pair}")
        pins = entry.get("pins")
        if pins and len(pins) == 2:
            lay_p, sch_p = (list(x) for x in pins)
            pairs = list(zip(lay_p, sch_p)) if len(lay_p) == len(sch_p) else []
            bad = [(a, b) for a, b in pairs if a != b or _NO_PIN.match(str(a))]
            if bad or sorted(lay_p) != sorted(sch_p):
                label = where or ("" if name else "device pins: ")
                shown = bad or [(", ".join(lay_p), ", ".join(sch_p))]
                reasons.append(label + "pins do not match: " + _short(
                    f"layout {a} / schematic {b}" for a, b in shown))
    if not seen_top:
        reasons.append(f"netgen compared no cell pair {cell}/{cell}: is {cell} the .subckt of both netlists?")
    final = re.findall(r"^Final result:\s*(.*)$", text_report, flags=re.M)
    if text_report and not final:
        reasons.append("netgen's report has no final result")
    for line in final:
        if not re.match(r"^Circuits match uniquely\.?\s*$", line.strip()) and not reasons:
            reasons.append(f"netgen: {line.strip()}")
    if "Property errors were found" in text_report and not any("property" in r for r in reasons):
        reasons.append("netgen: property errors were found")
    return reasons, devices, nets


def render_script(layout_netlist: Path, cell: str, schematic: Path, schematic_cell: str,
                  setup: Path, report: Path, cwd: Path) -> str:
    """The script for a netgen that runs in `cwd` (every path in it relative to `cwd`)."""
    return fill_template(TEMPLATE, layout=relative(layout_netlist, cwd), cell=cell,
                         schematic=relative(schematic, cwd), schematic_cell=schematic_cell,
                         setup=relative(setup, cwd), report=relative(report, cwd))


def run_lvs(layout_netlist: str | Path, schematic: str | Path, cell: str, outdir: str | Path,
            schematic_cell: str | None = None, kit: Kit | None = None, check: bool = True) -> LvsResult:
    """Compare `layout_netlist` with `schematic` (both with .subckt `cell`) in netgen, in `outdir`
    (one comparison per folder: the files are lvs.tcl, lvs.log, lvs.out and lvs.json).

    Raise GateError on a mismatch when `check` (the default); otherwise return it in the result."""
    kit = kit or open_kit("sky130A")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    layout_netlist, schematic = Path(layout_netlist).resolve(), Path(schematic).resolve()
    for f in (layout_netlist, schematic):
        if not f.is_file():
            raise RunError(f"LVS: netlist {f} not found")
    report = outdir / "lvs.out"       # not named after the cell: netgen writes no report whose name holds "nolog"
    jreport = report.with_suffix(".json")
    for f in (report, jreport):
        f.unlink(missing_ok=True)
    script = outdir / "lvs.tcl"
    script.write_text(render_script(layout_netlist, cell, schematic, schematic_cell or cell,
                                    kit.netgen_setup, report, outdir))
    log = outdir / "lvs.log"
    p = tools.run("netgen", ["-batch", "source", script.name], outdir, log=log)
    if not jreport.is_file() or not report.is_file():
        raise RunError(f"netgen wrote no report for {cell} (exit {p.returncode}, log {log})")
    try:
        comparisons = json.loads(jreport.read_text())
    except json.JSONDecodeError as e:
        raise RunError(f"netgen's JSON report {jreport} does not parse: {e} (log {log})")
    reasons, devices, nets = judge(comparisons, cell, report.read_text())
    result = LvsResult(ok=not reasons, cell=cell, reasons=tuple(reasons), report=report, json_report=jreport,
                       schematic=schematic, layout_netlist=layout_netlist, devices=devices, nets=nets,
                       log=log, comparisons=comparisons)
    if check and not result.ok:
        raise GateError(f"{result.summary()} (report {report})")
    return result


def compare(schematic: str | Path, extraction, outdir: str | Path, cell: str | None = None,
            kit: Kit | None = None, check: bool = True) -> LvsResult:
    """Compare the SPICE file `schematic` (.subckt `cell`, default the extraction's top cell) with the
    extraction's LVS netlist, in netgen in `outdir` (see run_lvs); GateError on a mismatch when `check`."""
    return run_lvs(extraction.lvs_netlist, schematic, cell or extraction.top, outdir, kit=kit, check=check)


def lvs_macro(macro, extraction, outdir: str | Path, check: bool = True) -> LvsResult:
    """Write the macro's schematic (ilbend.schematic) to `outdir`/<name>_schematic.spice and compare it
    with the extraction's LVS netlist in `outdir`/clean; GateError on a mismatch when `check`."""
    from ..schematic import write_schematic
    if extraction.top != macro.name:
        raise GateError(f"LVS {macro.name}: the layout's top cell is {extraction.top}, not {macro.name}")
    outdir = Path(outdir)
    sch = write_schematic(macro, outdir / f"{macro.name}_schematic.spice")
    return compare(sch, extraction, outdir / "clean", cell=macro.name, kit=macro.kit, check=check)
