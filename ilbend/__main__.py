"""Command line: `python -m ilbend run DESCRIPTION --out DIR` runs the main job on one macro."""
from __future__ import annotations

import argparse
import sys

from .errors import IlbendError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="ilbend", description="Characterise an RC-filter macro on SKY130.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="description -> layout, models, sign-off, report")
    r.add_argument("description", help="macro description (YAML), e.g. tests/cases/macros/spine.yaml")
    r.add_argument("--out", required=True, help="output folder (replaced whole when every gate passes)")
    r.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: cores)")
    r.add_argument("--cache", default=None, help="result cache folder (default: beside --out)")
    r.add_argument("--no-layout", action="store_true", help="skip Magic/KLayout/netgen (length from prediction)")
    c = sub.add_parser("check", help="load and validate a description only")
    c.add_argument("description")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "check":
            from .describe import load_macro
            m = load_macro(args.description)
            print(f"{m.name}: ok ({m.resistor.flavour}, {len(m.resistor.legs_um)} legs)")
            return 0
        from .pipeline import run
        run(args.description, args.out, workers=args.workers, cache=args.cache,
                  with_layout=not args.no_layout)
        from pathlib import Path
        print((Path(args.out) / "report.md").read_text())
        return 0
    except IlbendError as e:
        print(f"ilbend: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
