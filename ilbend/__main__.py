"""Command line: `ilbend` once installed (pip install .), or `python -m ilbend` from the checkout.

    python -m ilbend check DESCRIPTION            validate a description (everything `run` would reject)
    python -m ilbend run DESCRIPTION --out DIR    the main job on one macro
    python -m ilbend family DESCRIPTIONS... --out DIR
                                                  the resistor stages of several macros (e.g. the flavours)
    python -m ilbend cells [--cell NAME ...] --out DIR
                                                  the spec's cells (or the named ones) as one Liberty
    python -m ilbend squares FILE.json | --corner | --uturn --gap-over-width S
                                                  squares of a film polygon (our Laplace solver), JSON

Every command takes --version ("ilbend <version>"); every one that reads the timing spec (all but
squares) takes --spec FILE (ilbend.spec says where it is looked for otherwise).

Exit codes: 0 done, every item written; 3 done, but an item (a cell, the macro, a reduced model)
missed an accuracy gate and was left out of the files (each named on stderr and in the report);
2 bad input (description, spec, --out, --workers, a missing tool or kit, a corner not yet built),
found before any tool runs; 1 a run or check failed (the work folder is kept as OUT.failed/);
130 stopped by Ctrl-C, 143 by SIGTERM (every child process is ended first).
"""
from __future__ import annotations

import argparse
import os
import signal
import sys

from . import __version__
from .cores import usable_cores
from .errors import IlbendError
from .verdict import EXIT_LEFT_OUT, left_out_lines

EXIT_BAD_INPUT, EXIT_FAILED = 2, 1


class _Signalled(BaseException):
    """Raised in the main thread by the SIGTERM handler (SIGINT raises KeyboardInterrupt)."""

    def __init__(self, signum: int):
        self.signum = signum


def max_workers() -> int:
    """The largest --workers accepted: four times the cores this process may use (ilbend.cores)."""
    return 4 * usable_cores()


def workers_arg(text: str) -> int:
    """--workers: a whole number from 1 to four times the cores this process may use."""
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number; give 1 to {max_workers()}") from None
    if not 1 <= n <= max_workers():
        raise argparse.ArgumentTypeError(f"{n} is outside 1 to {max_workers()} (four times the {usable_cores()} "
                                         f"cores this process may use); give a number in that range")
    return n


def _common(p: argparse.ArgumentParser, spec: bool = True) -> None:
    """--version on every command; --spec on every command that reads the timing spec."""
    p.add_argument("--version", action="version", version=f"ilbend {__version__}")
    if spec:
        p.add_argument("--spec", metavar="FILE", default=None,
                       help="the timing spec (default: $ILBEND_SPEC, else ../shared/spec/timing.yaml beside the "
                            "repository, else the copy in the package)")


def _parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="ilbend", description="Characterise an RC-filter macro on SKY130.")
    _common(ap, spec=False)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="description -> layout, models, sign-off, report")
    r.add_argument("description", help="macro description (YAML), e.g. tests/cases/macros/spine.yaml")
    r.add_argument("--out", required=True, help="output folder: new, or one Ilbend wrote before (replaced whole "
                                                "when every gate passes; a failed run is kept as OUT.failed/)")
    r.add_argument("--workers", type=workers_arg, default=None,
                   help="ngspice runs at once, 1 to 4 x the cores this process may use (default: "
                        "$ILBEND_WORKERS, else those cores)")
    r.add_argument("--cache", default=None,
                   help="ngspice result cache folder (default: $ILBEND_CACHE, else .ilbend-cache beside --out)")
    r.add_argument("--no-layout", action="store_true",
                   help="skip Magic/KLayout/netgen (length from the prediction; the same geometry rules apply)")
    c = sub.add_parser("check", help="validate a description: everything `run` would reject from it alone")
    c.add_argument("description")
    c.add_argument("--no-layout", action="store_true", help="check as `run --no-layout` would")
    f = sub.add_parser("family", help="the resistor stages of several macros (layout, R, line models and their gates)")
    f.add_argument("descriptions", nargs="+", help="description files, or folders of them (*.yaml), e.g. "
                                                   "tests/cases/macros/family")
    f.add_argument("--out", required=True, help="output folder (as for run): report.md, report.json, one folder a member")
    f.add_argument("--workers", type=workers_arg, default=None, help="as for run")
    f.add_argument("--cache", default=None, help="as for run")
    f.add_argument("--no-layout", action="store_true", help="skip Magic/KLayout/netgen (lengths from the prediction)")
    k = sub.add_parser("cells", help="characterise the spec's cells (or --cell ones) into one Liberty library")
    k.add_argument("--cell", action="append", default=None, metavar="NAME",
                   help="a kit cell to characterise (repeat for more; default: the spec's cells)")
    k.add_argument("--out", required=True, help="output folder (as for run): liberty/, models/, netlists/, report.md")
    k.add_argument("--netlist", choices=("extracted", "plain"), default="extracted",
                   help="extracted: Magic, from the kit's layout (default); plain: the kit's transistor netlist")
    k.add_argument("--corner", default="tt", help="a corner of the spec (default tt)")
    k.add_argument("--model-library", choices=("legacy", "combined"), default="legacy",
                   help="the kit's model library (default legacy: libs.tech/ngspice)")
    k.add_argument("--workers", type=workers_arg, default=None, help="as for run")
    k.add_argument("--cache", default=None, help="as for run")
    q = sub.add_parser("squares", help="squares of a film polygon between two terminal edges (Laplace solver)")
    q.add_argument("polygon", nargs="?", help='JSON file: {"polygon": [[x, y], ...], "terminals": [[p1, p2], [p3, p4]]} (um)')
    q.add_argument("--corner", action="store_true", help="the equal-width right-angle corner (its own squares)")
    q.add_argument("--uturn", action="store_true", help="the U-turn of --gap-over-width (its own squares)")
    q.add_argument("--gap-over-width", type=float, default=None, help="s/W of --uturn")
    q.add_argument("--write-table", metavar="FILE", nargs="?", const="", default=None,
                   help="solve and write the U-turn table (default: ilbend/data/uturn_squares.json)")
    for p in (r, c, f, k):
        _common(p)
    _common(q, spec=False)              # the squares solver reads no spec
    return ap


def _workers_from_env() -> int | None:
    text = os.environ.get("ILBEND_WORKERS")
    if not text:
        return None
    try:
        return workers_arg(text)
    except argparse.ArgumentTypeError as e:
        raise IlbendError(f"ILBEND_WORKERS: {e}") from None


def main(argv=None) -> int:
    args = _parser().parse_args(argv)
    try:
        from .spec import choose_spec
        choose_spec(getattr(args, "spec", None))
        if args.cmd == "check":
            from .describe import check_macro
            m = check_macro(args.description, with_layout=not args.no_layout)
            from .spec import spec_label
            print(f"{m.name}: ok ({m.resistor.flavour}, {len(m.resistor.legs_um)} legs; spec {spec_label()})")
            return 0
        if args.cmd == "squares":
            return _squares(args)
        if args.cmd == "family":
            return _family(args)
        if args.cmd == "cells":
            return _cells(args)
        return _run(args)
    except IlbendError as e:
        print(f"ilbend: error: {e}", file=sys.stderr)
        return EXIT_BAD_INPUT if e.bad_input else EXIT_FAILED
    except OSError as e:              # the machine said no (disk full, permissions): one line, no traceback
        print(f"ilbend: error: {e.strerror or e}{': ' + str(e.filename) if e.filename else ''}", file=sys.stderr)
        return EXIT_FAILED


def _squares(args) -> int:
    """`squares`: exactly one of FILE.json, --corner, --uturn (with --gap-over-width), --write-table."""
    import json
    from . import squares as sq
    chosen = [x for x, on in (("FILE.json", args.polygon is not None), ("--corner", args.corner),
                               ("--uturn", args.uturn), ("--write-table", args.write_table is not None)) if on]
    if len(chosen) != 1:
        raise IlbendError(f"squares: give exactly one of FILE.json, --corner, --uturn, --write-table "
                          f"(got {', '.join(chosen) or 'none'})")
    if (args.gap_over_width is not None) != args.uturn:
        raise IlbendError("squares: --gap-over-width S goes with --uturn (and --uturn needs it)")
    if args.write_table is not None:
        path = args.write_table or sq.TABLE_PATH
        data = sq.write_uturn_table(path)
        print(f"wrote {path}: corner {data['corner']['squares']:.5f}, {len(data['uturn'])} U-turn rows")
        return 0
    if args.corner:
        result = sq.solve_shape(sq.corner_shape())
    elif args.uturn:
        result = sq.solve_shape(sq.uturn_shape(args.gap_over_width))
    else:
        result = sq.solve_squares(*sq.read_polygon_file(args.polygon))
    print(json.dumps(result.as_dict()))
    return 0


def check_cache(path, out) -> None:
    """--cache: outside --out (replacing OUT would delete it), and a cache that can be made and
    written (jobs.Cache checks that); before any tool runs."""
    from pathlib import Path
    from .jobs import Cache
    from .pipeline import ngspice_cache
    p = Path(path).resolve()
    if p == out or out in p.parents:
        raise IlbendError(f"--cache {path}: is inside --out {out}, which a run replaces whole; put the cache "
                          f"elsewhere (or leave --cache out: it then lies beside --out)")
    Cache(ngspice_cache(p))


def _stoppable(work, out) -> int:
    """Run `work()` so that Ctrl-C and SIGTERM end every child and keep the work folder; 0 when done."""
    from . import tools
    from .outdir import failed_path

    def on_term(signum, frame):
        raise _Signalled(signum)
    old = signal.signal(signal.SIGTERM, on_term)
    try:
        work()
    except (KeyboardInterrupt, _Signalled) as e:
        signum = getattr(e, "signum", signal.SIGINT)
        n = tools.stop_all()
        print(f"ilbend: stopped by {signal.Signals(signum).name}: {n} tool run(s) ended; {out} is unchanged; "
              f"the run's files are kept in {failed_path(out)}", file=sys.stderr)
        return 128 + signum
    except tools.Stopped as e:
        print(f"ilbend: stopped: {e}", file=sys.stderr)
        return 130
    except IlbendError as e:
        tools.stop_all()
        print(f"ilbend: error: {e}", file=sys.stderr)
        return EXIT_FAILED
    finally:
        signal.signal(signal.SIGTERM, old)
    return 0


def left_out_status(report: dict) -> int:
    """EXIT_LEFT_OUT, after one line a miss on stderr, when the report left anything out; else 0."""
    from .verdict import Miss
    misses = [Miss(**m) for m in report.get("left_out", [])]
    for line in left_out_lines(misses):
        print(f"ilbend: {line}", file=sys.stderr)
    if misses:
        print(f"ilbend: {len({m.item for m in misses})} item(s) left out of the files; every other item was "
              f"written (see report.md)", file=sys.stderr)
    return EXIT_LEFT_OUT if misses else 0


def _family(args) -> int:
    """`family`: every description checked first (exit 2), then the resistor stages of each member."""
    from . import tools
    from .family import check_family, run_family
    from .outdir import check_out
    from .pipeline import default_cache, tools_needed
    workers = args.workers or _workers_from_env()
    check_family(args.descriptions, with_layout=not args.no_layout)
    out = check_out(args.out)
    gone = tools.missing(tools_needed(with_layout=not args.no_layout, with_signoff=False))
    if gone:
        raise IlbendError("; ".join(gone))
    cache = args.cache or os.environ.get("ILBEND_CACHE") or default_cache(out)
    check_cache(cache, out)
    rc = _stoppable(lambda: run_family(args.descriptions, out, workers=workers, cache=cache,
                                       with_layout=not args.no_layout), out)
    if rc == 0:
        import json
        print((out / "report.md").read_text())
        rc = left_out_status(json.loads((out / "report.json").read_text()))
    return rc


def _cells(args) -> int:
    """`cells`: the cells, the corner and the tools checked first (exit 2), then the characterisation."""
    from . import tools
    from .cell_library import check_cells, run_cells
    from .kit import open_kit
    from .outdir import check_out
    from .pipeline import default_cache
    from .spec import check_built_corner
    from .spec import corner as spec_corner
    from .spec import load_spec
    workers = args.workers or _workers_from_env()
    spec = load_spec()
    if args.corner not in spec["corners"]:
        raise IlbendError(f"--corner {args.corner}: not a corner of the spec; give one of "
                          f"{', '.join(spec['corners'])}")
    spec_corner(args.corner, spec)
    check_built_corner(args.corner)
    kit = open_kit(spec["kit"])
    check_cells(kit, args.cell or spec["cells"])
    if kit.missing_model_file(args.model_library, args.corner):
        raise IlbendError(f"--model-library {args.model_library}: the kit lacks "
                          f"{kit.missing_model_file(args.model_library, args.corner)}")
    out = check_out(args.out)
    gone = tools.missing(["ngspice", "sta", "openroad", "yosys"] + (["magic"] if args.netlist == "extracted" else []))
    if gone:
        raise IlbendError("; ".join(gone))
    cache = args.cache or os.environ.get("ILBEND_CACHE") or default_cache(out)
    check_cache(cache, out)
    rc = _stoppable(lambda: run_cells(args.cell, out, workers=workers, cache=cache, netlist=args.netlist,
                                      corner_name=args.corner, model_library=args.model_library), out)
    if rc == 0:
        import json
        print((out / "report.md").read_text())
        rc = left_out_status(json.loads((out / "report.json").read_text()))
    return rc


def _run(args) -> int:
    """Everything that can be checked is checked before any tool runs; then the run, stoppable."""
    from . import tools
    from .describe import check_macro
    from .outdir import check_out
    from .pipeline import default_cache, run, tools_needed
    workers = args.workers or _workers_from_env()
    macro = check_macro(args.description, with_layout=not args.no_layout)     # the spec too
    out = check_out(args.out)
    gone = tools.missing(tools_needed(with_layout=not args.no_layout, cell_netlist=macro.cell_netlist))
    if gone:
        raise IlbendError("; ".join(gone))
    cache = args.cache or os.environ.get("ILBEND_CACHE") or default_cache(out)
    check_cache(cache, out)

    rc = _stoppable(lambda: run(macro, out, workers=workers, cache=cache, with_layout=not args.no_layout), out)
    if rc:
        return rc
    import json
    this_run = json.loads((out / "run.json").read_text())
    print((out / "report.md").read_text())
    print(f"ngspice runs started: {this_run['ngspice_runs_started']} (the rest from the cache {this_run['cache']}); "
          f"wall time {this_run['seconds']} s")
    return left_out_status(json.loads((out / "report.json").read_text()))


if __name__ == "__main__":
    sys.exit(main())
