"""Stage "Layout", DRC gates: Magic's drc(full) and KLayout's sky130A_mr.drc must both find 0 errors.

* ``magic_drc(source, top, outdir)``: a Magic process of its own (never the extraction one),
  style ``drc(full)``, on the macro flattened (each kit cell alone shows tap faults that the
  row's tap cells cure). ``source`` is the GDS or the mag folder that draw_macro wrote.
* ``klayout_drc(gds, top, outdir)``: ``klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
  -rd input=... -rd report=... -rd top_cell=... -rd feol=1 -rd beol=1``; the lyrdb report is
  parsed and its items counted per rule.
* Both tools run in ``outdir``; Magic is given the layout by its path relative to it.
* ``drc_gate(layout, outdir)`` runs both on the written GDS and raises GateError, with the count
  and the first rules, when either finds an error.
"""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import tools
from ..errors import GateError, RunError
from ..kit import Kit, open_kit
from ..outdir import relative
from .draw import LayoutResult
from .magic import TCL_DIR, fill_template, run_magic

MAGIC_UNIT_UM = 0.005     # Magic internal unit for sky130A (magscale 1 2)


@dataclass
class DrcResult:
    tool: str                       # "magic" or "klayout"
    count: int
    rules: dict = field(default_factory=dict)     # rule -> number of errors, in report order
    first: dict = field(default_factory=dict)     # rule -> first error location (um), when known
    report: Path | None = None
    log: Path | None = None

    def summary(self, n: int = 5) -> str:
        rules = list(self.rules.items())[:n]
        more = "" if len(self.rules) <= n else f", ... ({len(self.rules) - n} more rules)"
        return ", ".join(f"{r} x{c}" for r, c in rules) + more


def _kit(kit: Kit | None) -> Kit:
    return kit or open_kit("sky130A")


def magic_drc(source: str | Path, top: str, outdir: str | Path, kit: Kit | None = None,
              tag: str = "magic_drc", gate: bool = True) -> DrcResult:
    """Magic drc(full) of `top` read from a GDS file or a mag folder.

    Returns the result; with `gate` (the default) raises GateError, with the count and the first
    rules, if there is any error."""
    kit = _kit(kit)
    source = Path(source).resolve()
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    if source.is_dir():
        read = f"addpath {{{relative(source, outdir)}}}"
    elif source.is_file():
        read = f"gds read {{{relative(source, outdir)}}}"
    else:
        raise RunError(f"no layout at {source}; run draw_macro first")
    script = outdir / f"{tag}.tcl"
    script.write_text(fill_template(TCL_DIR / "drc.tcl", read=read, top=top, flat=f"{top}__drc_flat"))
    log = outdir / f"{tag}.log"
    # run in outdir: Magic writes nothing here, but if it ever did it would land in outdir
    out = run_magic(script, outdir, kit, log)
    m = re.search(r"^ILBEND_DRC_TOTAL (\d+)", out, flags=re.M)
    if not m:
        raise RunError(f"Magic DRC printed no total; see {log}")
    rules, first = {}, {}
    for n, rule, coords in re.findall(r"^ILBEND_DRC_RULE (\d+) (\{.*\}|\S+) ?(.*)$", out, flags=re.M):
        rule = rule.strip("{}")
        rules[rule] = rules.get(rule, 0) + int(n)
        nums = [int(v) for v in re.findall(r"-?\d+", coords)]
        if len(nums) == 4:
            first.setdefault(rule, tuple(round(v * MAGIC_UNIT_UM, 3) for v in nums))
    result = DrcResult(tool="magic", count=int(m.group(1)), rules=rules, first=first, report=log, log=log)
    return check_drc(result, str(source)) if gate else result


def klayout_drc(gds: str | Path, top: str, outdir: str | Path, kit: Kit | None = None,
                feol: bool = True, beol: bool = True, threads: int | None = None,
                tag: str = "klayout_drc", gate: bool = True) -> DrcResult:
    """KLayout's sky130A_mr.drc deck in batch on `gds`, its lyrdb report counted per rule.

    With `gate` (the default) raises GateError, with the count and the first rules, on any error."""
    kit = _kit(kit)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RunError(f"no GDS at {gds}; run draw_macro first")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    report = outdir / f"{tag}.lyrdb"
    log = outdir / f"{tag}.log"
    if report.exists():
        report.unlink()
    from ..cores import usable_cores
    threads = threads or min(4, usable_cores())
    # -rd values reach the deck as Ruby strings, never as code: absolute paths with any character are
    # safe (and needed: the deck reads a relative report path against the layout's folder)
    proc = tools.run("klayout", ["-b", "-r", kit.klayout_drc, "-rd", f"input={gds}", "-rd", f"report={report}",
                                 "-rd", f"top_cell={top}", "-rd", f"feol={int(feol)}", "-rd", f"beol={int(beol)}",
                                 "-rd", f"thr={threads}"], outdir, log=log)
    if proc.returncode != 0 or not report.is_file():
        raise RunError(f"KLayout DRC exited {proc.returncode} and wrote {'no' if not report.is_file() else 'a'} "
                       f"report; see {log}")
    result = parse_lyrdb(report, log)
    return check_drc(result, str(gds)) if gate else result


def parse_lyrdb(report: Path, log: Path | None = None) -> DrcResult:
    """Count the items of a KLayout report database per category."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise RunError(f"cannot read KLayout report {report}: {exc}") from None
    counts: Counter = Counter()
    first = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'\"")
        counts[cat] += 1
        if cat not in first:
            value = item.find("values/value")
            if value is not None and value.text:
                first[cat] = value.text.strip()
    top = (root.findtext("top-cell") or "").strip()
    if not top:
        raise RunError(f"KLayout report {report} names no top cell: the deck did not run on the layout")
    return DrcResult(tool="klayout", count=sum(counts.values()), rules=dict(counts), first=first,
                     report=report, log=log)


def check_drc(result: DrcResult, what: str = "") -> DrcResult:
    """Raise GateError if the DRC run found any error."""
    if result.count:
        raise GateError(f"layout DRC ({result.tool}{', ' + what if what else ''}): {result.count} error(s); "
                        f"first rules: {result.summary()}; report {result.report}")
    return result


def run_both(gds: str | Path, top: str, outdir: str | Path, kit: Kit | None = None,
             prefix: str = "") -> tuple[DrcResult, DrcResult]:
    """Magic and KLayout DRC of one GDS, side by side (two processes); no gate."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=2, initializer=tools.quiet_worker_thread) as pool:
        m = pool.submit(magic_drc, gds, top, outdir, kit, tag=f"{prefix}magic_drc", gate=False)
        k = pool.submit(klayout_drc, gds, top, outdir, kit, tag=f"{prefix}klayout_drc", gate=False)
        return m.result(), k.result()


def drc_gate(layout: LayoutResult, outdir: str | Path | None = None, kit: Kit | None = None,
             gds: str | Path | None = None) -> tuple[DrcResult, DrcResult]:
    """Both DRCs on the layout's GDS (or `gds`); GateError naming the tool, the count and the rules."""
    outdir = Path(outdir or layout.outdir)
    gds = Path(gds or layout.gds)
    results = run_both(gds, layout.top, outdir, kit)
    failed = [r for r in results if r.count]
    if failed:
        raise GateError("layout DRC of " + str(gds) + ": " + "; ".join(
            f"{r.tool} {r.count} error(s), first rules {r.summary()}" for r in failed))
    return results

