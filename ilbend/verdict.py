"""What is written and what is left out.

Every accuracy gate (points the fit never saw, the kit-table median, the played-back reduced model,
whole timed paths) and every independent check of a cell is judged per item (a cell of a library,
the macro, the reduced model of a net) before the item's files are written. An item that misses is
left out of the written files whole, and each of its misses is reported with its measured error and
its limit, on stderr and in the report; the command then exits EXIT_LEFT_OUT, never 0.

Each miss names the NOT_YET_MET.md row (its `row` id, the list's first column) that stands for it
until it passes: `held-out:<netlist>:<cell>:<arc>:<table>`, `kit-median:<netlist>:<cell>`,
`check:<netlist>:<cell>:<check>` for a cell; `held-out:<macro>:<arc>:<table>`,
`path:<macro>:<run>:<arc>`, `limit:<macro>:<pin>:<check>`, `playback:<macro>` and
`stage:<macro>:<arc>:<node>_<edge>` / `stage:<macro>:<view>_sdf:<from>-><to>` (the stage times and the
SDF entries against the independent deck, ilbend.signoff.stage_check) for a macro.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

EXIT_LEFT_OUT = 3        # the run wrote what passed and left out what missed (README: exit codes)


@dataclass(frozen=True)
class Miss:
    """One gate an item misses: `item` is left out of the files; `measured` and `limit` are text with
    their units; `row` is the NOT_YET_MET.md id that lists it."""
    item: str            # a cell, a macro, or "<macro> net <net> reduced model"
    gate: str            # "held-out points", "kit-table median", "playback", "timed path", or a check's name
    what: str            # the arc and table, the net, the run
    measured: str
    limit: str
    row: str

    def line(self) -> str:
        return (f"{self.item} left out: {self.gate}, {self.what}: {self.measured}, limit {self.limit} "
                f"(NOT_YET_MET.md {self.row})")

    def as_dict(self) -> dict:
        return asdict(self)


def left_out_lines(misses: list[Miss]) -> list[str]:
    """One line a miss, for stderr and the report."""
    return [m.line() for m in misses]


def report_section(misses: list[dict]) -> list[str]:
    """The report.md section of what was left out (misses as dicts, from a report)."""
    if not misses:
        return ["## Left out", "", "Nothing: every item passed every gate and was written.", ""]
    lines = ["## Left out (not written: each item missed a gate)", "",
             "| item | gate | where | measured | limit | NOT_YET_MET.md |", "|---|---|---|---|---|---|"]
    for m in misses:
        lines.append(f"| {m['item']} | {m['gate']} | {m['what']} | {m['measured']} | {m['limit']} | `{m['row']}` |")
    return lines + [""]


def worst_per_table(entries: list[dict], size) -> dict[tuple[str, str], dict]:
    """{(arc, table): the entry of `entries` (ilbend.signoff.cell_checks.arc_entries) of greatest
    size(entry)}, the first such in the entries' order on a tie: the one place a worst point per table
    is chosen (the cells' and the macro's held-out reports, the misses, the arc gate)."""
    worst: dict = {}
    for e in entries:
        key = (e["arc"], e["table"])
        if key not in worst or size(e) > size(worst[key]):
            worst[key] = e
    return worst


def error_ns(e: dict) -> float:
    """|value - reference| (ns) of an arc entry."""
    return abs(e["value_ns"] - e["reference_ns"])


def of_limit(e: dict) -> float:
    """|value - reference| of an arc entry in its point limits."""
    return error_ns(e) / e["limit_ns"]


def point_misses(item: str, entries: list[dict], row, gate: str) -> list[Miss]:
    """One Miss per arc and table that has a point outside its limit (the worst such point), from
    entries of ilbend.signoff.cell_checks.arc_entries (whose limit_ns is the spec's
    tolerances.transistor_point_worst at the point, named in the Miss); `row(arc, table)` gives the
    NOT_YET_MET.md id."""
    out = []
    for (arc, table), e in worst_per_table([e for e in entries if not e["within"]], of_limit).items():
        d, (s, c), over = e["value_ns"] - e["reference_ns"], e["point"], of_limit(e)
        out.append(Miss(item, gate, f"{arc} {table} at ({s:.4g} ns, {c:.4g} pF)",
                        f"{1e3 * d:+.2f} ps ({1e3 * e['value_ns']:.2f} ps from the table against "
                        f"{1e3 * e['reference_ns']:.2f} ps simulated; {over:.2f} of the limit)",
                        f"+-{1e3 * e['limit_ns']:.2f} ps (tolerances.transistor_point_worst)", row(arc, table)))
    return out
