"""How much the AC pin-capacitance sweep's refinement threshold (cell_checks.AC_OUTPUT_STEP) moves the
charge it integrates to: each input pin of each named kit cell (the kit's plain transistor netlist, tt)
once with the product's sweep (AC_POINTS first biases, intervals refined where the pin's output moves
by more than AC_OUTPUT_STEP of VDD) and once with a finer one (--points first biases, refined at
--step of VDD, --rounds rounds). The finer sweep sets the module's constants in this process only;
the product's own runs never read them from here. Prints each pin's two charges (pF) and their
difference in %, and writes the table to OUT/ac_step.txt.

    python scripts/ac_step_probe.py --out DIR [--cell NAME ...] [--points 181] [--step 0.01] [--rounds 6]

Runs go through the job pool and the cache of $ILBEND_CACHE (its ngspice folder), else OUT/cache.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np                                                              # noqa: E402

from ilbend.cells import read_header                                           # noqa: E402
from ilbend.decks import Models, kit_cell_dut                                   # noqa: E402
from ilbend.jobs import JobPool                                                 # noqa: E402
from ilbend.kit import open_kit                                                 # noqa: E402
from ilbend.pipeline import ngspice_cache                                       # noqa: E402
from ilbend.signoff import cell_checks as cc                                    # noqa: E402
from ilbend.spec import corner as spec_corner                                   # noqa: E402
from ilbend.spec import load_spec                                               # noqa: E402

CELLS = ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__lpflow_isobufsrc_8",
         "sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]


def charges(pool, models, corner, spec, dut, header) -> dict:
    setups = cc._pin_setups(header)
    curves = cc._ac_curves(pool, models, corner, dut, setups, spec["limits"]["min_load"])
    out = {}
    for pin, curve in curves.items():
        bias = np.array(sorted(curve))
        c = np.array([curve[b][0] for b in bias])
        out[pin] = (float(np.trapezoid(c, bias) / corner.vdd_v * 1e12), len(bias))
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--cell", nargs="*", default=CELLS)
    ap.add_argument("--points", type=int, default=181)
    ap.add_argument("--step", type=float, default=0.01)
    ap.add_argument("--rounds", type=int, default=6)
    a = ap.parse_args()
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    spec = load_spec()
    corner = spec_corner("tt", spec)
    kit = open_kit("sky130A")
    models = Models(kit, "legacy", corner.name)
    cache = Path(os.environ["ILBEND_CACHE"]) if os.environ.get("ILBEND_CACHE") else out / "cache"
    rows = [f"product: {cc.AC_POINTS} first biases, refined at {cc.AC_OUTPUT_STEP:g} of VDD; finer: {a.points} "
            f"first biases, refined at {a.step:g} of VDD, {a.rounds} rounds (plain netlists, tt)",
            "| cell | pin | product (pF) | biases | finer (pF) | biases | difference |", "|---|---|---|---|---|---|---|"]
    with JobPool(ngspice_cache(cache), out / "run") as pool:
        for cell in a.cell:
            dut, header = kit_cell_dut(kit, cell), read_header(kit, cell)
            base = charges(pool, models, corner, spec, dut, header)
            saved = (cc.AC_POINTS, cc.AC_OUTPUT_STEP, cc.AC_REFINE_ROUNDS)
            cc.AC_POINTS, cc.AC_OUTPUT_STEP, cc.AC_REFINE_ROUNDS = a.points, a.step, a.rounds
            try:
                fine = charges(pool, models, corner, spec, dut, header)
            finally:
                cc.AC_POINTS, cc.AC_OUTPUT_STEP, cc.AC_REFINE_ROUNDS = saved
            for pin in base:
                rows.append(f"| {cell} | {pin} | {base[pin][0]:.6g} | {base[pin][1]} | {fine[pin][0]:.6g} | "
                            f"{fine[pin][1]} | {100 * (base[pin][0] / fine[pin][0] - 1):+.3f} % |")
                print(rows[-1], flush=True)
    (out / "ac_step.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows[:1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
