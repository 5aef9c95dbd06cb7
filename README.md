# Ilbend

Characterisation of single-event-transient filter macros on SKY130: an lpflow driver cell, a
serpentine poly resistor (res_high_po / res_xhigh_po, fixed-width flavours) loaded by a MOS gate
capacitance, and an lpflow receiver cell. From a macro description Ilbend predicts R, C, bandwidth
and delay with the layout equation, draws and checks the layout, measures everything with its own
ngspice runs, and writes Liberty, SPEF, SDF, Verilog and SDC that OpenSTA and Yosys read.

## Two commands on a fresh machine

Set up and run the main job on the bundled example (the spine macro, tt corner):

    bash scripts/setup.sh && .venv/bin/python -m ilbend run tests/cases/macros/spine.yaml --out build/spine

Run the tests (this is what `.ci/run` calls, after printing `NOT_YET_MET.md`):

    bash scripts/setup.sh && .venv/bin/python -m pytest -q -p no:cacheprovider

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`), used read-only. The timing spec is read
from `../shared/spec/timing.yaml` beside the repository (or `$ILBEND_SPEC`). `--workers N` (or
`$ILBEND_WORKERS`) sets how many single-threaded ngspice runs go at once (default: the cores).

## What the main job does (one module a stage; data flows one way)

| stage | module | what |
|---|---|---|
| description | `ilbend/describe.py`, `ilbend/kit.py` | load and validate the YAML; a W or L with a `u` suffix, an unknown material, a width that is not a flavour's, a zero or negative length, a U-turn count that does not fit the legs, and an unknown kit (`nokit`) are errors that name the field |
| prediction | `ilbend/predict.py` | R = R□·(L/(W+ΔW) + n_U·N_U) + 2R_h with R□, ΔW, R_h and C per length measured by ngspice of the kit device (four lengths; R□ and ΔW from the width-parametrised device at two widths); N_U = 2 × 0.558 + gap/W; f3dB = 2.43/(2πRC); 50 % step delay of the distributed line from its modes |
| layout | `ilbend/layout/` | Magic's device generators and the kit's cells draw the macro (`draw.py`); Magic and KLayout (`sky130A_mr.drc`) DRC (`drc.py`); legs and gap measured on the GDS (`gds_measure.py`); extraction in its own Magic process (`extract.py`); netgen LVS read from its JSON report (`lvs.py`) against the schematic written from the description (`ilbend/schematic.py`) |
| decks | `ilbend/decks/` | SPICE deck templates (`templates/*.sp`) rendered per job; one-section model wrappers (same results as `.lib FILE tt`, 6x faster to load) |
| job pool | `ilbend/jobs.py` | one `concurrent.futures` pool; one run folder per worker; `set num_threads=1`; a transient step limit of min(T/1000, 5 ps); results cached by the SHA-256 of the deck and every model file it reads; a failed run or a missing `.meas` raises |
| measurement and fitting | `ilbend/line.py`, `ilbend/characterise.py`, `ilbend/cells.py` | the resistor line (kit device R, ≥10-segment ladder, single instance), 7 x 7 NLDM tables (slew 0.01–1.5 ns x load 0.0005 pF–max_capacitance), max_capacitance by the spec's rule, pin capacitances, held-out points; pins, functions, timing senses and pg_pin data from the kit's Verilog and LEF headers |
| writers | `ilbend/liberty/`, `ilbend/parasitics/`, `ilbend/sdf/`, `ilbend/netlist/`, `ilbend/sdc/` | Liberty (macro; cells), SPEF *D_NET (ladder and moment-matched pi), SDF (flat and hierarchical, from our stage timings), Verilog, SDC from the spec |
| sign-off | `ilbend/signoff/`, `ilbend/gates.py`, `ilbend/reference.py` | OpenSTA (Tcl in `ilbend/signoff/tcl/`): flat, hierarchical with SPEF, with SDF, 0 errors and 0 warnings, A→X within 10 % of the transistor-level path; Yosys maps a design with every Liberty; the kit's shipped tables as a reference to compare against (never a source) |
| orchestration | `ilbend/pipeline.py`, `ilbend/__main__.py` | runs the stages; writes `out/` whole or not at all (a temporary folder renamed into place) |

Outputs in `--out`: `liberty/`, `spef/`, `sdf/`, `verilog/`, `sdc/`, `layout/`, `drc/`, `extract/`,
`lvs/`, `models/` (the fitted tables as JSON and the held-out measurements), `report.md`,
`report.json`. A short sample is in `docs/samples/`.

## Packages we use, and why

| package | why |
|---|---|
| numpy | the fits (R and C against length), table arithmetic |
| scipy | the RC line's modes (`scipy.linalg.eigh`) and the 50 % crossing (`scipy.optimize.brentq`) |
| PyYAML | macro descriptions and the spec |
| liberty-parser | reads Liberty back: the kit's shipped tables (reference) and our own output in tests |
| klayout | reads the GDS to measure the legs and gap, plants the DRC sliver fault |
| pytest, pytest-xdist | the tests |

Every package named is served by PyPI here; none had to be replaced. The EDA tools (ngspice 45,
Magic 8.3, Netgen 1.5, KLayout 0.30, OpenSTA 3.1, Yosys 0.69) come with the machine.

## Facts this code relies on (measured here)

- ngspice must run single-threaded and with a step limit (243 ps off without it on a 7 x 7 table).
- The legacy library (`libs.tech/ngspice/sky130.lib.spice`) is the default; every output's header
  names the library and section that produced it; `model_library: combined` selects the other.
- Magic credits each U-turn with (W + gap)/W squares: the extracted `l` is
  `sum(legs) + uturns × (W + gap)` = 15.78 µm for the spine.
- OpenSTA 3.1 needs `delay_model : table_lookup` before the cells, `*DESIGN_FLOW` in SPEF, and
  *D_NET (not *R_NET); the delay calculator is set before the first timing update.
- The kit's cell netlist has no parasitic capacitance, so against the kit's tables ("plain") our
  cells are faster; see `NOT_YET_MET.md`.

## Figures not yet met

`NOT_YET_MET.md` is the one list; CI prints it. No release is cut while it holds a row.
