"""OpenSTA sign-off: read every Liberty, Verilog, SPEF and SDF we write, time the macro's path, judge it.

OpenSTA (3.1) is run as `sta -no_init -no_splash -exit ilbend_sta.tcl` in its work folder, on a
generated preamble that sets ilb_* variables (every file by its path relative to the work folder, so
no odd character of an absolute path reaches Tcl) followed by the text of tcl/run.tcl; its output is
kept in sta.log there (a temporary work folder is removed only when the run passes). A run fails
(RunError, naming sta.log) on any output line with "Error" or "Warning", when the path is not found,
or when a SPEF net is left unannotated. Path delays are read from `report_checks -rise_from/-fall_from
A -to X -path_delay max -digits 6 -fields {input_pins}` (text: the JSON form of 3.1 prints only 4
significant digits; every pin of the path, cell inputs included, with its arrival) as arrival(X) -
arrival(A), ns.

The spec's SDC is used as is, so the reported delays carry the late derate (cell and net);
`StaResult.nominal()` divides it out to compare with an underated reference.
"""
from __future__ import annotations

import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import gates, tools
from ..errors import GateError, RunError
from ..outdir import relative
from ..spec import load_spec

TCL_DIR = Path(__file__).resolve().parent / "tcl"
DEFAULT_DCALC = "arnoldi"    # measured closer to the ladder reference than dmp_ceff_elmore (see report)
ISSUE = re.compile(r"\b(Error|Warning)\b")
ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((.*)\)\s*$")


@dataclass
class PathPoint:
    pin: str
    kind: str          # 'in', 'out' or the cell name
    edge: str          # 'rise' | 'fall'
    incr_ns: float
    time_ns: float


@dataclass
class StaResult:
    """One OpenSTA run. rise_ns/fall_ns: path delay from_port -> to_port for a rising/falling start,
    ns, as timed (late derate included); end_edges: the edge at to_port for each."""
    rise_ns: float
    fall_ns: float
    end_edges: dict
    points: dict                      # 'rise'|'fall' -> [PathPoint]
    derate_late: float
    log: str
    script: str
    unannotated: list[str] = field(default_factory=list)
    sdf_report: str = ""
    check_report: str = ""
    wire_cap_pf: dict = field(default_factory=dict)   # net -> report_net wire capacitance, pF

    @property
    def violations(self) -> list[str]:
        """report_check_types -max_slew -max_capacitance lines that say VIOLATED."""
        return [l.strip() for l in self.check_report.splitlines() if "VIOLATED" in l]

    def limit_violations(self) -> list[dict]:
        """The VIOLATED rows of report_check_types, each {"check": "max slew" | "max capacitance",
        "pin", "limit", "value"} (ns or pF, as printed). RunError on a VIOLATED row under no check
        heading or not of the form pin, limit, value, slack (an unparsed line never passes)."""
        out, check = [], None
        for line in self.check_report.splitlines():
            text = line.strip()
            if text in ("max slew", "max capacitance", "max fanout", "min slew", "min capacitance"):
                check = text
            elif "VIOLATED" in text:
                f = text.replace("(VIOLATED)", "").split()
                if check is None or len(f) != 4:
                    raise RunError(f"OpenSTA check report: cannot read the violation {text!r}")
                try:
                    limit, value = float(f[1]), float(f[2])
                except ValueError:
                    raise RunError(f"OpenSTA check report: cannot read the violation {text!r}") from None
                out.append({"check": check, "pin": f[0], "limit": limit, "value": value})
        return out

    def nominal(self) -> tuple[float, float]:
        """(rise, fall) path delays with the late derate divided out, ns."""
        return self.rise_ns / self.derate_late, self.fall_ns / self.derate_late


def _tcl_list(items) -> str:
    return "[list " + " ".join("{" + str(i) + "}" for i in items) + "]"


def _section(log: str, name: str) -> str:
    m = re.search(rf"^ILB-BEGIN {re.escape(name)}\n(.*?)^ILB-END {re.escape(name)}$", log, flags=re.S | re.M)
    return m.group(1) if m else ""


def issues(log: str) -> list[str]:
    """Every line of STA output that says Error or Warning."""
    return [l for l in log.splitlines() if ISSUE.search(l)]


def parse_path(text: str, from_port: str, to_port: str) -> tuple[float, str, list[PathPoint]]:
    """(delay ns, end edge, points) of one report_checks text path: time(to_port) - time(from_port)."""
    if "No paths found" in text or not text.strip():
        raise RunError(f"OpenSTA found no path {from_port} -> {to_port}")
    pts = []
    for line in text.splitlines():
        m = ROW.match(line)
        if m:
            pts.append(PathPoint(m.group(4), m.group(5), "rise" if m.group(3) == "^" else "fall",
                                 float(m.group(1)), float(m.group(2))))
        if "data arrival time" in line and pts:
            break
    start = [p for p in pts if p.pin == from_port and p.kind == "in"]
    end = [p for p in pts if p.pin == to_port and p.kind == "out"]
    if not start or not end:
        raise RunError(f"OpenSTA path report has no {from_port} (in) -> {to_port} (out) points:\n{text}")
    return end[-1].time_ns - start[0].time_ns, end[-1].edge, pts


def run_sta_script(script: str, workdir: Path) -> str:
    """Run OpenSTA on a script text in workdir (ilbend_sta.tcl; output kept in sta.log); return
    stdout+stderr. RunError if it exits non-zero."""
    wd = Path(workdir)
    (wd / "ilbend_sta.tcl").write_text(script)
    p = tools.run("sta", ["-no_init", "-no_splash", "-exit", "ilbend_sta.tcl"], wd, log=wd / "sta.log")
    log = p.stdout + p.stderr
    if p.returncode != 0:
        raise RunError(f"OpenSTA exited {p.returncode} (log {wd / 'sta.log'}):\n{log}")
    return log


def run_sta(liberty: list, verilog: list, top: str, sdc, workdir=None, spef=None, sdf=None,
            delay_calculator: str | None = DEFAULT_DCALC, from_port: str = "A", to_port: str = "X",
            spec: dict | None = None, allow_issues: bool = False, nets: list[str] | None = None) -> StaResult:
    """Time from_port -> to_port of `top` with OpenSTA and return a StaResult (ns).

    Fails (RunError) on any Error/Warning line (unless allow_issues), a missing path, or an
    unannotated driver of a SPEF net (any driver pin inside the design, i.e. not a top port and not
    driving a top output port's net). `nets`: nets to `report_net`; their total wire capacitance (pF)
    is returned in StaResult.wire_cap_pf."""
    spec = spec or load_spec()
    own = workdir is None
    wd = Path(tempfile.mkdtemp(prefix="ilbend_sta_")) if own else Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    rel = lambda f: relative(f, wd) if f else ""
    pre = [f"set ilb_liberty {_tcl_list(rel(l) for l in liberty)}",
           f"set ilb_verilog {_tcl_list(rel(v) for v in verilog)}",
           f"set ilb_top {{{top}}}", f"set ilb_sdc {{{rel(sdc)}}}",
           f"set ilb_dcalc {{{delay_calculator or ''}}}",
           f"set ilb_spef {{{rel(spef)}}}", f"set ilb_sdf {{{rel(sdf)}}}",
           f"set ilb_from {{{from_port}}}", f"set ilb_to {{{to_port}}}", "set ilb_out .",
           f"set ilb_nets {_tcl_list(nets or [])}"]
    script = "\n".join(pre) + "\n" + (TCL_DIR / "run.tcl").read_text()
    log = run_sta_script(script, wd)
    log_file = wd / "sta.log"
    bad = issues(log)
    if bad and not allow_issues:
        raise RunError(f"OpenSTA reported {len(bad)} error/warning line(s) (log {log_file}):\n" + "\n".join(bad))
    res = {}
    for edge in ("rise", "fall"):
        try:
            res[edge] = parse_path(_section(log, f"path {edge}"), from_port, to_port)
        except RunError as e:
            raise RunError(f"{e} (log {log_file})") from None
    ann = _section(log, "annotation")
    unann = [l.strip() for l in ann.splitlines()
             if l.startswith(" ") and l.strip() and not l.strip().startswith("Found")]
    inner = [u for u in unann if "/" in u and not _drives_port(u, res)]
    if spef and inner:
        raise RunError(f"OpenSTA left SPEF net driver(s) unannotated: {', '.join(inner)} (log {log_file})")
    wire = {}
    for n in nets or []:
        m = re.search(r"Wire capacitance:\s*([0-9.]+(?:[eE][+-]?\d+)?)", _section(log, f"net {n}"))
        if not m:
            raise RunError(f"OpenSTA report_net {n} gave no wire capacitance (log {log_file})")
        wire[n] = float(m.group(1))
    if own:                         # a failed run keeps its folder: the messages name its log
        shutil.rmtree(wd, ignore_errors=True)
    return StaResult(res["rise"][0], res["fall"][0], {e: res[e][1] for e in res}, {e: res[e][2] for e in res},
                     float(spec["derates"]["late"]), log, script, unann, _section(log, "sdf"),
                     _section(log, "checks"), wire)


def _drives_port(pin: str, res: dict) -> bool:
    """True if `pin` is the last cell pin before the output port on the timed paths (its net is a port net,
    which our SPEF does not carry)."""
    for _, _, pts in res.values():
        cells = [p for p in pts if p.kind not in ("in", "out")]
        if cells and cells[-1].pin == pin:
            return True
    return False


def compare_path(sta_rise: float, sta_fall: float, ref_rise: float, ref_fall: float, tol: float | None = None,
                 spec: dict | None = None) -> None:
    """Gate: each STA path delay (ns) within tol (relative; unless given, the spec's
    tolerances.transistor_path_worst, named in the message) of its reference (ns); GateError otherwise,
    naming the edge, both values and the relative error."""
    field = gates.tolerance_field("transistor_path_worst", spec) if tol is None else "given"
    tol = gates.tolerance("transistor_path_worst", spec) if tol is None else tol
    bad = []
    for edge, s, r in (("rise", sta_rise, ref_rise), ("fall", sta_fall, ref_fall)):
        if not (r > 0):
            raise GateError(f"{edge}: reference path delay {r} ns is not positive")
        err = (s - r) / r
        if not abs(err) <= tol:
            bad.append(f"{edge}: STA {s:.6g} ns vs reference {r:.6g} ns, {100 * err:+.2f} % "
                       f"(limit {100 * tol:.4g} %, {field})")
    if bad:
        raise GateError("path delay outside tolerance: " + "; ".join(bad))


def gate_sta(result: StaResult, ref_rise: float, ref_fall: float, tol: float | None = None,
             unate: str = "positive_unate", spec: dict | None = None) -> tuple[float, float]:
    """Gate one STA run against reference path delays (ns, underated): the end edge must follow the
    arc's unateness, then compare_path on the derate-free delays. Returns the relative errors."""
    want = {"rise": "rise", "fall": "fall"} if unate == "positive_unate" else {"rise": "fall", "fall": "rise"}
    for start, end in want.items():
        if result.end_edges.get(start) != end:
            raise GateError(f"{start} at the start gives {result.end_edges.get(start)} at the end, "
                            f"a {unate} path gives {end}")
    r, f = result.nominal()
    compare_path(r, f, ref_rise, ref_fall, tol, spec)
    return (r - ref_rise) / ref_rise, (f - ref_fall) / ref_fall


def signoff_macro(cells_liberty: list, macro_liberty, macro_verilog, macro: str, top_verilog, top: str, spef,
                  sdc, ref_rise: float, ref_fall: float, net: str, net_cap_pf: float | None = None,
                  sdf_flat=None, sdf_hier=None, tol: float | None = None,
                  delay_calculator: str = DEFAULT_DCALC) -> dict[str, StaResult]:
    """All OpenSTA sign-off runs of one macro, each gated against the reference A->X delays (ns):
    'flat' (macro Liberty under `top`), 'hier' (cell Liberties + macro Verilog + SPEF of `net`),
    and 'flat_sdf' / 'hier_sdf' when SDF files are given. Raises RunError (STA error/warning, no path,
    SPEF not annotated) or GateError (delay outside tol, max_slew/max_capacitance violation, SPEF net
    capacitance not net_cap_pf)."""
    runs = {"flat": dict(liberty=[macro_liberty], verilog=[top_verilog], top=top),
            "hier": dict(liberty=list(cells_liberty), verilog=[macro_verilog], top=macro, spef=spef,
                         nets=[net], delay_calculator=delay_calculator)}
    if sdf_flat:
        runs["flat_sdf"] = dict(liberty=[macro_liberty], verilog=[top_verilog], top=top, sdf=sdf_flat)
    if sdf_hier:
        runs["hier_sdf"] = dict(liberty=list(cells_liberty), verilog=[macro_verilog], top=macro, sdf=sdf_hier)
    out = {}
    for name, kw in runs.items():
        r = run_sta(sdc=sdc, **kw)
        try:
            gate_sta(r, ref_rise, ref_fall, tol)
        except GateError as e:
            raise GateError(f"OpenSTA {name} run: {e}") from e
        if r.violations:
            raise GateError(f"OpenSTA {name} run: limit violations: " + "; ".join(r.violations))
        # the SPEF's net capacitance read back from report_net: equal to its printed digits (not a spec limit)
        if name == "hier" and net_cap_pf is not None and abs(r.wire_cap_pf[net] - net_cap_pf) > 1e-6 + 1e-4 * net_cap_pf:
            raise GateError(f"OpenSTA hier run: net {net} carries {r.wire_cap_pf[net]} pF, the SPEF says {net_cap_pf} pF")
        out[name] = r
    return out


# --- report_lib_cell: what OpenSTA and OpenROAD read of our cell Liberty -----------------------
LIB_CELLS_TCL = TCL_DIR / "lib_cells.tcl"
CONSUMERS = ("sta", "openroad")
# report_lib_cell's type of a pg_pin, by the Liberty pg_type (OpenSTA 3.1 prints power, ground or bias)
PG_TYPE_REPORTED = {"primary_power": "power", "backup_power": "power", "primary_ground": "ground",
                    "backup_ground": "ground", "nwell": "bias", "pwell": "bias"}
EDGES = {"^": "rise", "v": "fall"}
SENSE_EDGES = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
               "negative_unate": {("rise", "fall"), ("fall", "rise")}}
SENSE_EDGES["non_unate"] = SENSE_EDGES["positive_unate"] | SENSE_EDGES["negative_unate"]
RANGE_TOL_FF = 0.005          # report_lib_cell prints capacitances with two decimals (fF): its print
                              # resolution, not a spec limit (what OpenSTA read must equal what we wrote)
PROPERTY_ABS, PROPERTY_REL = 5e-7, 1.2e-7  # get_property prints six decimals of a float32 (area um^2, cap fF):
                                           # print resolution, not a spec limit
_CAP_UNIT_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}    # a capacitance unit in pF


@dataclass
class LibCellReport:
    """One cell as a tool reports it. pins: name -> {'direction', 'cap_ff': (lo, hi) or None (the
    report's range), 'function': str or None, 'capacitance_ff': get_property capacitance (OpenSTA's
    rise capacitance) or None}; arcs: (from, to) -> {'roles': set, 'edges': {(from_edge, to_edge)}}."""
    name: str
    area: float | None = None
    pg_pins: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)


def parse_lib_cell(text: str) -> LibCellReport:
    """A LibCellReport from one ILB cell section of tcl/lib_cells.tcl (report_lib_cell, area, pin lines)."""
    rep, arc, in_arcs = None, None, False
    for line in text.splitlines():
        if line.startswith("Cell "):
            rep = LibCellReport(line.split()[1])
            continue
        if rep is None or line.startswith(("Library ", "File ")) or not line.strip():
            continue
        if line.startswith("Timing arcs"):
            in_arcs = True
            continue
        f = line.split()
        if line.startswith("area "):
            rep.area, in_arcs = float(f[1]), False
        elif line.startswith("pin "):
            rep.pins.setdefault(f[1], {"direction": f[2], "cap_ff": None, "function": None})
            rep.pins[f[1]]["capacitance_ff"] = float(f[3])
        elif in_arcs and len(f) == 3 and f[1] == "->" and line.startswith(" ") and not line.startswith("  "):
            arc = rep.arcs.setdefault((f[0], f[2]), {"roles": set(), "edges": set()})
        elif in_arcs and arc is not None and len(f) == 3 and f[1] == "->":
            arc["edges"].add((EDGES[f[0]], EDGES[f[2]]))
        elif in_arcs and arc is not None and len(f) == 1:
            arc["roles"].add(f[0])
        elif not in_arcs and len(f) == 2 and f[1] in ("power", "ground", "bias", "well", "pwell", "nwell"):
            rep.pg_pins[f[0]] = f[1]
        elif not in_arcs and len(f) >= 2:
            pin = rep.pins.setdefault(f[0], {"direction": f[1], "cap_ff": None, "function": None,
                                             "capacitance_ff": None})
            pin["direction"] = f[1]
            for x in f[2:]:
                if x.startswith("function="):
                    pin["function"] = x[len("function="):]
                elif re.fullmatch(r"-?\d+(\.\d+)?(--?\d+(\.\d+)?)?", x):
                    lo, _, hi = x.partition("-") if not x.startswith("-") else (x, "", "")
                    pin["cap_ff"] = (float(lo), float(hi or lo))
    if rep is None:
        raise RunError(f"no report_lib_cell output in:\n{text}")
    return rep


def _function_ok(reported: str, ours: str, inputs) -> bool:
    """True if the tool's function (OpenSTA's ! * + ^) has the truth table of ours (Liberty's)."""
    from ..cells import evaluate
    theirs = reported.replace("*", "&").replace("+", "|")
    names = sorted(inputs)
    for code in range(2 ** len(names)):
        vals = {p: (code >> k) & 1 for k, p in enumerate(names)}
        try:
            if evaluate(theirs, vals) != evaluate(ours, vals):
                return False
        except (KeyError, SyntaxError, NameError):
            return False
    return True


def _close(a: float, b: float, abs_tol: float, rel_tol: float = 0.0) -> bool:
    return abs(a - b) <= abs_tol + rel_tol * abs(b) + 1e-12


def compare_lib_cell(rep: LibCellReport, cell, unit_ff: float = 1000.0) -> list[str]:
    """Differences between a tool's report of a cell and the cell as we characterised it (a CellModel
    of ilbend.tables, capacitances in units of unit_ff fF: the spec's 1 pF by default): area,
    pg_pin types, pins and directions, input capacitance (the report's min-max within RANGE_TOL_FF,
    its rise capacitance within PROPERTY_ABS/REL), functions (by truth table), arcs and their edges
    (from timing_sense). Empty when they agree."""
    bad = []
    name = rep.name
    if rep.area is None or not _close(rep.area, cell.area_um2, PROPERTY_ABS, PROPERTY_REL):
        bad.append(f"{name}: area {rep.area}, ours {cell.area_um2}")
    want_pg = {pg.name: PG_TYPE_REPORTED.get(pg.pg_type, pg.pg_type) for pg in cell.pg_pins}
    if rep.pg_pins != want_pg:
        bad.append(f"{name}: pg pins {rep.pg_pins}, ours {want_pg}")
    if set(rep.pins) != {p.name for p in cell.pins}:
        bad.append(f"{name}: pins {sorted(rep.pins)}, ours {sorted(p.name for p in cell.pins)}")
    inputs = [p.name for p in cell.pins if p.direction == "input"]
    for p in cell.pins:
        r = rep.pins.get(p.name)
        if r is None:
            continue
        if r["direction"] != p.direction:
            bad.append(f"{name}/{p.name}: direction {r['direction']}, ours {p.direction}")
        if p.direction == "input":
            rise = p.rise_capacitance_pf if p.rise_capacitance_pf is not None else p.capacitance_pf
            fall = p.fall_capacitance_pf if p.fall_capacitance_pf is not None else p.capacitance_pf
            if rise is None or fall is None:
                bad.append(f"{name}/{p.name}: we have no capacitance")
                continue
            lo, hi = sorted((rise * unit_ff, fall * unit_ff))
            if r["cap_ff"] is None or not (_close(r["cap_ff"][0], lo, RANGE_TOL_FF) and _close(r["cap_ff"][1], hi, RANGE_TOL_FF)):
                bad.append(f"{name}/{p.name}: capacitance {r['cap_ff']} fF, ours {lo:.6g}-{hi:.6g} fF")
            if r.get("capacitance_ff") is None or not _close(r["capacitance_ff"], rise * unit_ff, PROPERTY_ABS, PROPERTY_REL):
                bad.append(f"{name}/{p.name}: rise capacitance {r.get('capacitance_ff')} fF, ours {rise * unit_ff:.9g} fF")
        if p.function or r["function"]:
            if not (p.function and r["function"] and _function_ok(r["function"], p.function, inputs)):
                bad.append(f"{name}/{p.name}: function {r['function']}, ours {p.function}")
    want_arcs = {}
    for a in cell.arcs:
        w = want_arcs.setdefault((a.related_pin, a.pin), {"roles": set(), "edges": set()})
        w["roles"].add(a.timing_type)
        w["edges"] |= SENSE_EDGES.get(a.timing_sense, set())
    if rep.arcs != want_arcs:
        bad.append(f"{name}: arcs {_arcs_text(rep.arcs)}, ours {_arcs_text(want_arcs)}")
    return bad


def _arcs_text(arcs: dict) -> str:
    return "; ".join(f"{a}->{b} {'/'.join(sorted(v['roles']))} {sorted(v['edges'])}" for (a, b), v in sorted(arcs.items()))


def cap_unit_ff(spec: dict | None = None) -> float:
    """The spec's capacitive_load unit in fF (1pF -> 1000)."""
    from ..liberty.writer import _unit
    n, unit = _unit((spec or load_spec())["units"]["capacitive_load"])
    if unit.lower() not in _CAP_UNIT_PF:
        raise RunError(f"spec units.capacitive_load {n}{unit} is not in fF, pF or nF")
    return float(n) * _CAP_UNIT_PF[unit.lower()] * 1e3


def tool_issues(log: str) -> list[str]:
    """Warning and error lines of an OpenSTA or OpenROAD run, any case ([WARNING STA-...], Error:),
    less report_lib_cell's `File <path>` lines (a path is not a message)."""
    return [l for l in log.splitlines() if re.search(r"\b(error|warning)\b", l, flags=re.I)
            and not l.startswith("File ")]


def report_lib_cells(liberty: list, cells: list, tool: str = "sta", workdir=None) -> tuple[dict, str]:
    """({cell: LibCellReport}, log) of `tool` ('sta' or 'openroad') reading the `liberty` files and
    running tcl/lib_cells.tcl on `cells`. RunError on a non-zero exit or a missing cell section."""
    if tool not in CONSUMERS:
        raise ValueError(f"tool {tool!r}: give one of {CONSUMERS}")
    own = workdir is None
    wd = Path(tempfile.mkdtemp(prefix=f"ilbend_{tool}_cells_")) if own else Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    script = (f"set ilb_liberty {_tcl_list(relative(l, wd) for l in liberty)}\n"
              f"set ilb_cells {_tcl_list(cells)}\n" + LIB_CELLS_TCL.read_text())
    (wd / "ilbend_lib_cells.tcl").write_text(script)
    p = tools.run(tool, ["-no_init", "-no_splash", "-exit", "ilbend_lib_cells.tcl"], wd, log=wd / f"{tool}.log")
    log = p.stdout + p.stderr
    if p.returncode != 0:
        raise RunError(f"{tool} exited {p.returncode} (log {wd / f'{tool}.log'}):\n{log[-3000:]}")
    out = {}
    for c in cells:
        sec = _section(log, f"cell {c}")
        if not sec:
            raise RunError(f"{tool} printed no report of cell {c} (log {wd / f'{tool}.log'})")
        out[c] = parse_lib_cell(sec)
    if own:
        shutil.rmtree(wd, ignore_errors=True)
    return out, log


def check_lib_cells(liberty, library, tool: str = "sta", workdir=None, spec: dict | None = None) -> dict:
    """Gate: `tool` ('sta' or 'openroad') reads our `liberty` file with no warning or error (RunError
    listing them), and its report of every cell of `library` (the ilbend.tables.Library the file was
    written from) agrees with it (GateError listing each difference, see compare_lib_cell).
    Returns {cell: LibCellReport}."""
    cells = [c.name for c in library.cells]
    reps, log = report_lib_cells([liberty], cells, tool, workdir)
    bad = tool_issues(log)
    if bad:
        raise RunError(f"{tool} reading {liberty}: {len(bad)} warning/error line(s):\n" + "\n".join(bad))
    unit = cap_unit_ff(spec)
    diffs = [d for c in library.cells for d in compare_lib_cell(reps[c.name], c, unit)]
    if diffs:
        raise GateError(f"{tool} report_lib_cell differs from our library ({liberty}):\n" + "\n".join(diffs))
    return reps
