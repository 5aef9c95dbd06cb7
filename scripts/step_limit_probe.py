"""How much the decks' transient step limit (decks.step_limit: min(T/1000, 5 ps)) moves one table of a
kit cell: the arc's table at the kit's seven input slews (index_1 of the kit's table, a reference to
compare with) and three loads (the kit's index_2 loads nearest to --loads), once on the decks of
`ilbend cells` (decks.arc_points_job, 7 points a job as characterise.submit_points builds them, with the
cell's settle from its max_capacitance search) and once on a copy of the same deck text whose every
`tran` has its step and step limit cut to 1/20 and `.option reltol=1e-6` added (nothing else changed).
Prints both, and their difference in ps and %; writes the table to OUT/step_limit.txt too.

    python scripts/step_limit_probe.py --out DIR [--cell NAME] [--arc 'A->X'] [--table fall_transition]
                                       [--netlist extracted|plain] [--loads 0.0005 0.0047 0.42]

The netlist is the one `ilbend cells` characterises from (--netlist extracted, the default: Magic's
R+C+stress extraction of the kit's layout, into OUT/extract). Runs go through the job pool and the
cache of $ILBEND_CACHE (its ngspice folder, as `ilbend cells` uses it), else OUT/cache; the finer decks
are new deck texts, so they never share an entry with the product's.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilbend.cell_library import cell_duts, check_cells                         # noqa: E402
from ilbend.cells import read_header, timing_arcs                               # noqa: E402
from ilbend.characterise import _decode, cell_settle, find_max_capacitance      # noqa: E402
from ilbend.decks import ArcSpec, Models, arc_points_job, fmt                   # noqa: E402
from ilbend.errors import DescriptionError, IlbendError                         # noqa: E402
from ilbend.jobs import JobPool                                                 # noqa: E402
from ilbend.kit import open_kit                                                 # noqa: E402
from ilbend.pipeline import ngspice_cache                                       # noqa: E402
from ilbend.reference import kit_arc, kit_tables                                # noqa: E402
from ilbend.spec import corner as spec_corner                                   # noqa: E402
from ilbend.spec import load_spec                                               # noqa: E402

STEP_CUT = 20          # the finer run's step and step limit: the product's / 20
FINE_RELTOL = 1e-6     # and ngspice's reltol (its default, which the product's decks keep, is 1e-3)
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


def finer(deck: str) -> str:
    """The same deck with every `tran` step and step limit cut to 1/STEP_CUT and reltol FINE_RELTOL."""
    count = len(TRAN.findall(deck))
    if not count or ".option scale=1e-6\n" not in deck:
        raise SystemExit("step_limit_probe: the arc deck no longer has the `tran` lines or the .option line "
                         "this probe edits; update finer()")
    deck = TRAN.sub(lambda m: f"tran {fmt(float(m[1]) / STEP_CUT)} {m[2]} 0 {fmt(float(m[3]) / STEP_CUT)}", deck)
    return deck.replace(".option scale=1e-6\n", f".option scale=1e-6\n.option reltol={fmt(FINE_RELTOL)}\n", 1)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", required=True, help="work folder (extraction, run folders, step_limit.txt)")
    ap.add_argument("--cell", default="sky130_fd_sc_hd__lpflow_isobufsrc_8")
    ap.add_argument("--arc", default="A->X", help="related_pin->pin (quoted in a shell)")
    ap.add_argument("--table", default="fall_transition",
                    choices=("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    ap.add_argument("--netlist", default="extracted", choices=("extracted", "plain"))
    ap.add_argument("--loads", type=float, nargs="+", default=[0.0005, 0.0047, 0.42],
                    help="pF; each is replaced by the kit's index_2 load nearest to it")
    ap.add_argument("--workers", type=int, default=int(os.environ.get("ILBEND_WORKERS", "2")))
    args = ap.parse_args(argv)
    out = Path(args.out).resolve()
    spec = load_spec()
    kit = open_kit(spec["kit"])
    corner = spec_corner("tt", spec)
    models = Models(kit, "legacy", corner.name)
    check_cells(kit, [args.cell])
    related, _, pin = args.arc.partition("->")
    header = read_header(kit, args.cell)
    arcs = [ArcSpec(a.related_pin, a.pin, a.timing_sense, a.static, a.when) for a in timing_arcs(header)]
    arc = next((a for a in arcs if (a.related_pin, a.pin) == (related, pin)), None)
    if arc is None:
        raise DescriptionError("--arc", f"{args.arc}: {args.cell} has no such arc",
                               f"give one of {', '.join(a.key for a in arcs)}")
    slews, kit_loads, _ = kit_arc(kit_tables(kit.kit_liberty(spec["corners"]["tt"]["kit_liberty"]), args.cell),
                                  arc)[args.table]
    loads = [min(kit_loads, key=lambda c: abs(c - want)) for want in args.loads]
    points = [(s, c) for c in loads for s in slews]
    out.mkdir(parents=True, exist_ok=True)
    cache = ngspice_cache(Path(os.environ["ILBEND_CACHE"])) if os.environ.get("ILBEND_CACHE") else out / "cache"
    with JobPool(cache, out / "run", workers=args.workers) as pool:
        dut = cell_duts(kit, [args.cell], args.netlist, out / "extract")[args.cell]
        # the settle `ilbend cells` gives this output's edges (characterise: kit_cell=True)
        max_cap = find_max_capacitance(pool, models, corner, dut, [a for a in arcs if a.pin == pin], spec)
        settle = cell_settle(spec, max_cap)
        groups = [points[i:i + 7] for i in range(0, len(points), 7)]     # characterise.submit_points' jobs
        jobs = [arc_points_job(models, corner, dut, arc, g, tag=f":steplimit#{i}", settle=settle)
                for i, g in enumerate(groups)]
        fine_jobs = [replace(j, name=j.name + ":fine", deck=finer(j.deck)) for j in jobs]
        runs = [[pool.submit(j) for j in js] for js in (jobs, fine_jobs)]
        ours, fine = ([v for g, f, j in zip(groups, fs, js)
                       for v in getattr(_decode(f.result().values, arc, g, corner.vdd_v, j.name), args.table)]
                      for fs, js in zip(runs, (jobs, fine_jobs)))
    lines = [f"{args.cell} {arc.key} {args.table}, {args.netlist} netlist, corner {corner.name}; "
             f"max_capacitance {max_cap:.4g} pF",
             f"ours: decks.step_limit (min(T/1000, 5 ps)), reltol 1e-3; fine: step / {STEP_CUT}, "
             f"reltol {FINE_RELTOL:g}",
             f"{'slew ns':>9} {'load pF':>10} {'ours ps':>9} {'fine ps':>9} {'ours-fine ps':>13} {'%':>7}"]
    for (s, c), a, b in zip(points, ours, fine):
        lines.append(f"{s:9.5g} {c:10.5g} {a * 1e3:9.2f} {b * 1e3:9.2f} {(a - b) * 1e3:+13.2f} "
                     f"{(a - b) / b * 100:+7.2f}")
    for c in loads:
        d = [(a - b) * 1e3 for (s, cc), a, b in zip(points, ours, fine) if cc == c]
        p = [(a - b) / b * 100 for (s, cc), a, b in zip(points, ours, fine) if cc == c]
        lines.append(f"load {c:.5g} pF: ours - fine {min(d):+.2f} to {max(d):+.2f} ps "
                     f"({min(p):+.2f} to {max(p):+.2f} %) at the {len(d)} slews")
    text = "\n".join(lines) + "\n"
    (out / "step_limit.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DescriptionError as e:           # bad input, found before any tool runs
        print(f"step_limit_probe: {e}", file=sys.stderr)
        sys.exit(2)
    except IlbendError as e:
        sys.exit(f"step_limit_probe: {e}")
