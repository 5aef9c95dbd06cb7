"""OpenSTA sign-off: read every Liberty, Verilog, SPEF and SDF we write, time the macro's path, judge it.

OpenSTA (3.1) is run as `sta -no_init -no_splash -exit ilbend_sta.tcl` in its work folder, on a
generated preamble that sets ilb_* variables (every file by its path relative to the work folder, so
no odd character of an absolute path reaches Tcl) followed by the text of tcl/run.tcl; its output is
kept in sta.log there (a temporary work folder is removed only when the run passes). A run fails
(RunError, naming sta.log) on any output line with "Error" or "Warning", when the path is not found,
or when a SPEF net is left unannotated. Path delays are read from `report_checks -rise_from/-fall_from
A -to X -path_delay max -digits 6` (text: the JSON form of 3.1 prints only 4 significant digits) as
arrival(X) - arrival(A), ns.

The spec's SDC is used as is, so the reported delays carry the late derate (cell and net);
`StaResult.nominal()` divides it out to compare with an underated reference.
"""
from __future__ import annotations

import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import tools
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


def compare_path(sta_rise: float, sta_fall: float, ref_rise: float, ref_fall: float, tol: float = 0.10) -> None:
    """Gate: each STA path delay (ns) within tol (relative) of its reference (ns); GateError otherwise,
    naming the edge, both values and the relative error."""
    bad = []
    for edge, s, r in (("rise", sta_rise, ref_rise), ("fall", sta_fall, ref_fall)):
        if not (r > 0):
            raise GateError(f"{edge}: reference path delay {r} ns is not positive")
        err = (s - r) / r
        if not abs(err) <= tol:
            bad.append(f"{edge}: STA {s:.6g} ns vs reference {r:.6g} ns, {100 * err:+.2f} % (limit {100 * tol:.1f} %)")
    if bad:
        raise GateError("path delay outside tolerance: " + "; ".join(bad))


def gate_sta(result: StaResult, ref_rise: float, ref_fall: float, tol: float = 0.10,
             unate: str = "positive_unate") -> tuple[float, float]:
    """Gate one STA run against reference path delays (ns, underated): the end edge must follow the
    arc's unateness, then compare_path on the derate-free delays. Returns the relative errors."""
    want = {"rise": "rise", "fall": "fall"} if unate == "positive_unate" else {"rise": "fall", "fall": "rise"}
    for start, end in want.items():
        if result.end_edges.get(start) != end:
            raise GateError(f"{start} at the start gives {result.end_edges.get(start)} at the end, "
                            f"a {unate} path gives {end}")
    r, f = result.nominal()
    compare_path(r, f, ref_rise, ref_fall, tol)
    return (r - ref_rise) / ref_rise, (f - ref_fall) / ref_fall


def signoff_macro(cells_liberty: list, macro_liberty, macro_verilog, macro: str, top_verilog, top: str, spef,
                  sdc, ref_rise: float, ref_fall: float, net: str, net_cap_pf: float | None = None,
                  sdf_flat=None, sdf_hier=None, tol: float = 0.10,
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
        if name == "hier" and net_cap_pf is not None and abs(r.wire_cap_pf[net] - net_cap_pf) > 1e-6 + 1e-4 * net_cap_pf:
            raise GateError(f"OpenSTA hier run: net {net} carries {r.wire_cap_pf[net]} pF, the SPEF says {net_cap_pf} pF")
        out[name] = r
    return out
