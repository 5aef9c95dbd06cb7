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

Both work on a clone without `../shared` beside it: the spec is then the package's copy
(`ilbend/data/timing.yaml`). One test needs `../shared` beside the clone and fails without it
(`tests/test_install.py::test_package_spec_copy_equals_shared`, which keeps the copy equal to
`../shared/spec/timing.yaml`; a check that can't run fails). `python -m ilbend` from the checkout
runs the checkout's code. `scripts/setup.sh` also puts the `ilbend` command into `.venv/bin`: `pip
install .` (into any venv) installs a copy of the package, templates, Tcl, the Yosys script and data
with it, and the command works from any folder; the build runs on a temporary copy of the sources,
so it leaves no `build/` or `ilbend.egg-info/` in the checkout (`build_backend/out_of_tree.py`;
setuptools 70.1 or later; rerun it after a change, there is no editable install). `ilbend
--version`, and `--version` after any command, prints `ilbend 0.1.0`.

The cell-library tests characterise all six of the spec's cells, with the extracted and with the
plain netlists, and the macro tests run the whole flow on the spine and on two res_xhigh_po members of
the family. CI does not hold its 60 minutes on two cores every time (row `ci:two-core-time` of
`NOT_YET_MET.md`): clean clones of the same tests (`taskset -c 0,1`, ILBEND_WORKERS=2, empty HOME,
CI=true, 1408 passed, 0 failed each) took 60 min 47 s at 0f3af32 (pytest's own count 60 min 9 s),
54 min 1 s at c98978f (53 min 25 s) and 50 min 56 s at 5926a3e (50 min 8 s; for its first 5 minutes
two `ilbend run`s ran on cores 4-7; nothing else ran during the other two). The slowest setups: the
six cells with the extracted netlists 12 min, with the plain netlists 9 min, the squares case's whole
run 3 min.
At 644ab8f, without that whole run, it took 47 min 45 s (1407 passed). Before the table points ran 13
to a ngspice run (cf00c8b), clean clones of b67f32e and 0b659a5 took 60 min 17 s (1408 passed) and
61 min 4 s (one failure), both over the limit.

Only what passes is written. Every accuracy gate (points the fit never saw, the kit-table median,
the played-back reduced model, whole timed paths) and every independent check of a cell is judged
per cell, arc, table and net before the files are written (`ilbend/verdict.py`): a cell that misses
is left out of the Liberty whole; a macro whose own tables, cells or timed paths miss is left out
whole (its report is still written); a reduced model (the pi SPEF and its SPICE subckt) that misses
its playback is left out and the ladder SPEF stands. Each item left out is printed on stderr and in
`report.md` with its measured error, its limit and its `NOT_YET_MET.md` row, and the command exits 3.
The tests fail when a written item misses a gate, when a miss has no row on the list, and when a row
names an item that passed.

Not every figure is compared with an independent simulation yet (row `independent:unchecked-figures`
of `NOT_YET_MET.md`, from a reading of the code): the macro's tables away from the SDC point are
compared only with the characterisation's own deck (its held-out points); the far end's MOS gate load,
the SPEF's wiring capacitances (Magic's extraction only) and the resistor's device figures (R□, ΔW
and R_h, judged only through their sum R) have no second method; `kit_instance_vs_ladder`,
`magic_squares`, `f3db_lumped_pi_hz`, `elmore_delay_s`, the macro's area and the cells' index-placement
predictions are reported without a gate.

Only the tt corner is built: `corner:` in a description and `--corner` take tt and refuse ss, ff, hh
and ll (exit 2, naming the row `corner:<name>`) until the transistor corner's files are composed with
the spec's RC corner files (the kit's ss and ff sections hold the typical RC files).

The kit is sky130A under `$PDK_ROOT` (when it is unset, the install folder of this machine kind: `ilbend.kit.pdk_root`), used read-only. The timing spec is read
from `--spec FILE` (every command that reads it takes it), else `$ILBEND_SPEC`, else
`../shared/spec/timing.yaml` beside the repository, else the package's copy
`ilbend/data/timing.yaml`, the spec this version was built against (an installed `ilbend` has no
repository beside it). Every report names the file it read (`report.md`, `spec` in `report.json`,
the line `check` prints): relative, or as the package copy, with its sha256. Every limit a gate
applies is the spec's (`tolerances`, read through `ilbend.gates`; no constant in the code repeats one). `--workers N` (or
`$ILBEND_WORKERS`) sets how many single-threaded ngspice runs go at once: 1 to 4 x the cores this
process may use, its CPU affinity (`ilbend/cores.py`: under `taskset -c 0,1` that is 2 on any
machine; default: those cores); KLayout's DRC takes up to 4 of them as threads. `--cache DIR` (or
`$ILBEND_CACHE`) is the ngspice result cache (default: `.ilbend-cache` beside `--out`); runs may
share it.

`python -m ilbend squares FILE.json` prints, as JSON, the squares of a film polygon between two
terminal edges (`{"polygon": [[x, y], ...], "terminals": [[p1, p2], [p3, p4]]}`, um) from our own
finite-volume Laplace solver (`ilbend/squares.py`): `{"squares": N, "error": e, "meshes": [...]}`;
`--corner` and `--uturn --gap-over-width S` do the standard shapes (their own squares, N minus the
straight squares); `--write-table` rewrites the U-turn table `ilbend/data/uturn_squares.json` that the
prediction reads. A bad polygon exits 2 with one line. tests/test_squares_cases.py runs the asymmetric L, U and
serpentine polygons and the two-leg serpentine macros of `tests/fixtures/c-squares-self-check/` (a copy
of the shared case of that name) through `squares` and `family` against that case's expected squares
and kit resistances, and its 34.19 um res_xhigh_po_0p69 macro through the whole `ilbend run` (exit 3:
its pi misses playback and its far end's slew is past max_transition, both rows of `NOT_YET_MET.md`;
RUN-CASE16 there ran the command at 4e0d2ef with the same two misses). `ilbend run` of the case's other
two macros ran at 5926a3e, not in CI: the 25.19 um res_xhigh_po_0p69 macro exits 3, its pi missing
playback (RUN-CASE12 in `NOT_YET_MET.md`), the res_high_po_0p69 macro exits 0.

`python -m ilbend family DESCRIPTION|FOLDER ... --out DIR` runs the resistor stages of several macros
(layout, DRC, the drawn body solved by our Laplace solver, extraction, LVS, the flavour's figures, the
prediction against the kit device at Magic's length, Elmore and the pi against the 10- and 20-segment
ladders and one kit instance, each a gate that stops the run outside its limit) and writes the
squares and flavours report (`report.md`: each gate's figures, error and limit);
`tests/cases/macros/family/` holds one member per
fixed-width flavour (res_high_po and res_xhigh_po at 0.35, 0.69, 1.41, 2.85, 5.73 µm).

`python -m ilbend cells [--cell NAME ...] [--netlist extracted|plain] [--corner tt] --out DIR`
characterises the spec's six lpflow cells (or the named kit cells) without a macro and writes one
Liberty library, `DIR/liberty/ilbend_cells_<corner>.lib`, with the fitted tables (`models/`), the
netlists it characterised (`netlists/`) and a report of every figure (`report.md`). Arcs and timing
senses come from each cell's function in the kit's Verilog (a non-unate arc is split into one arc per
sensitising state, each with its `when`): its gate primitives and the combinational user-defined
primitives of the kit's `primitives.v` (their tables, e.g. `udp_mux_2to1` of the mux2, mux2i and mux4
cells, turned into a sum of products); a cell whose Verilog uses a sequential primitive (a flip-flop or
latch: the dff, dlatch and similar cells) or a tri-state, switch or pull primitive (ebufn, einvn,
einvp, conb and similar) is refused before any tool runs (exit 2), the message naming that primitive.
Only the six cells are characterised whole in CI; a mux is not (its header and arcs are tested against
the kit's Liberty, `tests/test_cell_headers.py`); pg_pin data (pg_type, related_bias_pin,
physical_connection, voltage_map, related_power_pin, power_down_function) from the Verilog and LEF
headers; roles (is_isolation_cell with isolation_cell_enable_pin / isolation_cell_data_pin, always_on)
from the function and the header; cell_footprint from the name. `--netlist extracted` (the default)
extracts each cell with Magic from a copy of the kit's layout; `plain` uses the kit's transistor
netlist. `ilbend run` characterises its driver and receiver with the same code and decks, so a macro
run and a `cells` run that share a cache share every ngspice result. The run checks each entry type
against another deck and method (`ilbend/signoff/cell_checks.py`: delays and transitions at the
arc's unseen points from their own deck, with the crossings computed in Python; the timing sense from the
simulated levels; pin capacitance by AC over bias (the charge the small-signal C(V) integrates to from 0 to VDD, the sweep of 91 first biases refined wherever the pin's own output moves by more than 5 % of VDD between two biases (`cell_checks.AC_POINTS`, `AC_OUTPUT_STEP`; against 181 first biases refined at 1 % of VDD the charge moves by at most 0.107 % on every pin of xor2_1, isobufsrc_8, inputiso0p_1 and clkinvkapwr_2, plain netlists: RUN-ACSTEP below); C(V) itself may be negative where the cell's gain is large, as on xor2_1's B near 0.78 V, and only the charge is judged) and by each edge through a resistor;
max_capacitance by a direct run at that load) and signs the library off in OpenSTA, OpenROAD and
Yosys; the report lists each figure against the kit's tables and its check. A measurement that a cell
does not allow (an output that does not toggle or settle, a pin that never crosses VDD/2, an AC sweep
that does not resolve) fails that cell's check and leaves the cell out by name
(`check:<netlist>:<cell>:<check>`, exit 3); the other cells are written. A when-split arc is compared
with the kit's timing group of its own timing_sense (and `when`, where the kit writes one). No CI test
characterises a non-unate cell whole (the AC check runs on xor2_1 in tests/test_pin_cap_ac.py, its
headers in tests/test_cell_headers.py); at 8691c60 `python -m ilbend cells --cell
sky130_fd_sc_hd__nand2_1 --cell sky130_fd_sc_hd__xor2_1 --cell sky130_fd_sc_hd__inv_2 --netlist plain
--out OUT` exited 3: xor2_1's four when-split arcs passed every independent check (pin capacitance
within -0.31 %) and missed the plain kit-table median (its A->X when !B and B->X when !A tables 27-32 %
fast against the kit's), nand2_1 and inv_2 one held-out point each (A->Y cell_fall, 1.06 and 1.24 of
the 2 ps limit); `python -m ilbend cells --cell sky130_fd_sc_hd__xor2_1 --out OUT` (extracted) exited 3
with every check passed and one median past its limit (A->X when !B rise_transition, 10.2 % at the
kit's index points, limit 10 %).

How a table's index points are chosen and watched (`ilbend/characterise.py`): per arc a pre-scan of
13 x 13 slews x loads (for the spec's 7 x 7), a bicubic spline surface through it (scipy), and the 7
slews and 7 loads placed on that surface so that bilinear interpolation misses it by the least over
the whole table, judged in two dimensions (`place_index_2d`: exact one-axis min-max placements in
turn, each judged on the other axis' interpolation). The table is then simulated at those points.
Each arc has 22 unseen points that no fit or index choice saw (`unseen_points`, a fixed rule): one in
each of 18 index cells chosen so that every slew and load interval is used and every index point is
a corner of a chosen cell, the last interval of both axes included, plus one near each of the
table's four corners (the corner weighs 0.7 there); they are off the index and the pre-scan in both
axes, simulated by the characterisation's deck and by the independent deck, and every table must
meet max(5 %, 2 ps) at each. The kit-table median is judged twice per table: at our index points (the
kit's table interpolated) and at the kit's own index points inside our range (our table
interpolated, as STA reads it). The report (`report.md`) lists the placement and its cost in
transients per arc beside the rule it replaced, each unseen point with its error, and both medians.

`python -m ilbend check DESCRIPTION [--no-layout]` rejects everything that `run` would reject from
the description alone (schema, kit, cells, ports and pin plan, the resistor's geometry rules, the
layout's restrictions, the spec) and runs no tool.

### Errors, exit codes and what is kept

| exit | when |
|---|---|
| 0 | every gate passed; `--out` was replaced whole |
| 3 | the run ended, but an item (a cell, the macro, a reduced model) missed an accuracy gate or check, or OpenSTA found one of the macro's pins past a limit (a slew past max_transition, a load past max_capacitance, row `limit:<macro>:<pin>:<check>`): it is left out of the files, everything else is written and `--out` was replaced whole; stderr and `report.md` name each item with its measured error, its limit and its `NOT_YET_MET.md` row |
| 2 | bad input, found before any tool runs: the description or the spec (one line: file, line and column, the field, the fix), `--out`, `--cache`, `--workers`, a corner not yet built, a missing tool (named with the command that installs it), an unknown or partial kit (`nokit`, naming the missing file) |
| 1 | a tool or a check that is not an accuracy gate failed (DRC, LVS, the resistor prediction, a written SDF that does not read back as the stage times it was written from, Yosys, the spec check): `--out` is unchanged, the work folder with every log is kept as `OUT.failed/`, and the message names the file to read there |
| 130, 143 | stopped by Ctrl-C or SIGTERM: every child process is ended (within 2 s), one line is printed, the work folder is kept as `OUT.failed/` |

`--out` must be new, empty, or a folder that Ilbend wrote (it holds the marker `.ilbend-output`
listing its files, and nothing else); `""`, `.`, `/`, the home or current folder, a folder holding
one of them, the kit, or a file are refused. The new tree is written beside OUT and swapped in
(old OUT renamed aside, new one renamed in, old one removed); work folders of killed runs are
removed on the next run; folders get the user's umask. Any path works, spaces, `[`, `$` and
"nolog" included: the tools run in their work folders with plain relative paths.

SPEF and SDF carry no wall-clock date (`$SOURCE_DATE_EPOCH` sets one), `report.json` has sorted
keys, and both it and `report.md` hold only what the inputs determine: two runs give the same bytes,
on any number of cores. On a processor of another model two figures of `report.json` may differ in
their last digits (`resistor.predicted_step_delay_s` and `resistor.gates.step_delay`: the line's 50 %
step delay from LAPACK's eigenvalues, whose kernel the processor picks); every other figure, and
every written file, is computed in a fixed order (tests/test_reproducible.py runs the spine again
under one pinned core, one worker and another BLAS kernel, and compares). ngspice's results are taken
from the cache or a run as printed; a run of ngspice on another processor model has not been tried.
What differs from run to run (wall time, ngspice runs started, cache) is in `run.json`.

## What the main job does (one module a stage; data flows one way)

| stage | module | what |
|---|---|---|
| description | `ilbend/describe.py`, `ilbend/schema.py`, `ilbend/yamlio.py`, `ilbend/spec.py`, `ilbend/kit.py` | strict YAML (duplicated keys, syntax and decoding errors are one line with file, line and column) and a strict pydantic schema of the description and of the spec: unknown keys (with the nearest known name), types, NaN and inf, ranges and sizes; a W or L with a `u` suffix is rejected; `check_macro` adds the kit (`nokit`, partial kits), the cells' pins and the pin plan from the kit's headers, and the layout's geometry rules (also with `--no-layout`); defaults a description leaves out are recorded and written into the report and every output's header |
| prediction | `ilbend/predict.py` | R = R□·(L/(W+ΔW) + n_U·N_U) + 2R_h with R□, ΔW, R_h and C per length measured by ngspice of the kit device (four lengths; R□ and ΔW from the width-parametrised device at two widths); N_U from our Laplace solver's table at the macro's gap/W (`ilbend/squares.py`); f3dB = 2.43/(2πRC); 50 % step delay of the distributed line from its modes |
| squares | `ilbend/squares.py`, `ilbend/data/uturn_squares.json` | our finite-volume Laplace solver: any rectilinear polygon, two terminal edges, a graded tensor mesh, sparse conjugate gradients iterated until every cell's current balances (the cells' net currents sum to at most 1e-7 of the terminal current, so the two terminal currents agree to that, whatever the polygon's symmetry; a count of iterations, not a time, bounds it), every sum in numpy's fixed order, never a BLAS dot (the same bits on any machine and core count), a fixed ladder of 5 nested meshes and Richardson extrapolation; gates: a strip L/W within 1e-4, the corner within 0.558 ± 0.005 and the U-turn at gap = W within 2.11 ± 0.005 (the values of Chapter 25 Resistors, 25.1; ours 0.55873 and 2.11266, RUN-FAMILY below), a drawn body within 0.1 % of legs/W + n_U·N_U; the U-turn table N_U(s/W) that the prediction reads |
| layout | `ilbend/layout/` | Magic's device generators and the kit's cells draw the macro (`draw.py`); Magic and KLayout (`sky130A_mr.drc`) DRC (`drc.py`); legs and gap measured on the GDS, and the drawn body (poly under poly.res) read as one polygon for the solver (`gds_measure.py`); extraction in its own Magic process (`extract.py`); netgen LVS read from its JSON report (`lvs.py`) against the schematic written from the description (`ilbend/schematic.py`) |
| decks | `ilbend/decks/` | SPICE deck templates (`templates/*.sp`) rendered per job; one-section model wrappers (same results as `.lib FILE tt`, about 7x faster to load: RUN-WRAPPER below) |
| job pool | `ilbend/jobs.py` | one `concurrent.futures` pool; one run folder per worker; `set num_threads=1`; a transient step limit of min(T/1000, 5 ps); results cached by the SHA-256 of the deck and every model file it reads. The cache checks itself: each entry (`<cache>/ngspice/<kk>/<key>/`) holds a `manifest.json`, written last, with the SHA-256 of its result and log; an entry that does not match (edited, truncated, partial) is named on stderr, moved to `<cache>/ngspice/corrupt/` and simulated again; a lock per key (`locks/`) keeps two runs sharing a cache from simulating the same deck at once; `started.log` lists every ngspice run started. A failed run or a missing `.meas` raises, and the first failure cancels the queued runs |
| measurement and fitting | `ilbend/line.py`, `ilbend/characterise.py`, `ilbend/cells.py` | the resistor line (kit device R, 10- and 20-segment ladders that must agree within 0.5 %, single kit instance, loaded and open): Elmore and the moment-matched (O'Brien–Savarino) pi against the ladder, each inside its closed-form band (`line.model_bands`: Elmore T_D/t50 in 1.320–1.443, pi t50 −26.8–0 %, …); 7 x 7 NLDM tables (slew 0.01–1.5 ns x load 0.0005 pF–max_capacitance, the index placed against the 2-D interpolation error), max_capacitance by the spec's rule, pin capacitances, unseen points; pins, functions, timing senses and pg_pin data from the kit's Verilog and LEF headers |
| writers | `ilbend/liberty/`, `ilbend/parasitics/`, `ilbend/sdf/`, `ilbend/netlist/`, `ilbend/sdc/` | Liberty (macro; cells), SPEF *D_NET (ladder and moment-matched pi), the pi as a SPICE subckt (`spice/`, `parasitics/spice_writer.py`), SDF (flat and hierarchical, from our stage timings), Verilog, SDC from the spec |
| sign-off | `ilbend/signoff/`, `ilbend/gates.py`, `ilbend/reference.py` | OpenSTA (Tcl in `ilbend/signoff/tcl/`), 0 errors and 0 warnings: every arc of the macro (A→X and SLEEP→X) timed flat from the macro's Liberty and with the flat SDF, A→X through the cells' Liberty with the ladder SPEF, the pi SPEF and the hierarchical SDF (which holds the data path only; SLEEP→X through the cells is not timed: `sdf:hier-sleep`), each path within 10 % of the transistor-level path at the SDC point, both output edges (`pipeline.sta_runs`, `time_run`); every IOPATH and INTERCONNECT of both SDF files read back (`signoff/sdf_check.py`, `sdf/reader.py`): at each pin of a timed path that stands for a node of the transistor-level run (the line's near and far ends, the output) the arrival OpenSTA reads equals ngspice's for that edge to the printed resolution (1e-6 ns a figure), and an entry no timed path reaches is an error; each transistor-level stage node is measured on its own edge (`characterise.line_node_senses`: SLEEP rising takes the line down); against a deck that shares neither the stage run's ladder nor its measurement (`signoff/stage_check.py`: the line as a 40-segment ladder of the same R and C, each input edge from its DC operating point, every node's waveform printed and its crossings found in Python, a node's edge the way it moves), each within max(5 %, 2 ps): every arrival and transition of the stage run (both arcs, rnear, rfar and the output), the min, typ and max of both edges of every IOPATH and INTERCONNECT of both SDF files (a hierarchical entry is the difference of the arrivals at its two pins' nodes on the input edge that gives its edge), and each of the macro Liberty's four tables of each arc at the SDC point, with its timing sense; the macro's max_capacitance against a direct run (as a cell's: `cell_checks.measure_max_capacitance`); the macro's input pin capacitances (capacitance, rise_capacitance, fall_capacitance; the transistor-level macro they are measured on holds the top-level wiring of its inputs, rnear and rfar from the flat extraction, as `Cwire_<net>`) against each edge's charge through 20 kohm on the macro's own flat extraction (`extract/<macro>_pex.spice`; without a layout, the transistor-level macro itself), within 5 % (`pipeline.macro_pin_caps`, `cell_checks.step_pin_cap_gate`, row `check:<macro>:pin_caps`); a miss leaves the macro out (rows `stage:`, `held-out:`, `check:`); Yosys maps a design with every Liberty; the pi subckt, which neither reads, played back in ngspice in place of the ladder (`signoff/playback.py`: A→X at the SDC point within max(5 %, 2 ps), and the played-back A→X and far-end arrival each within max(5 %, 2 ps) of the same pi on the independent deck; a miss leaves the pi out); the kit's shipped tables as a reference to compare against (never a source) |
| pictures | `ilbend/pictures.py` | matplotlib (Agg, PNG): the potential and equipotentials of a film; the Bode magnitude of ladder, pi and one kit instance (`docs/samples/`) |
| orchestration | `ilbend/pipeline.py`, `ilbend/family.py`, `ilbend/outdir.py`, `ilbend/tools.py`, `ilbend/__main__.py` | runs the stages; `outdir` checks `--out` and replaces it atomically or keeps a failed run as `OUT.failed/`; `tools` is the one place that finds and runs Magic, netgen, KLayout, OpenSTA, Yosys and ngspice (each in its own process group, so a stop ends them all; no run has a time limit) |

Outputs in `--out`: `liberty/`, `spef/`, `spice/`, `sdf/`, `verilog/`, `sdc/`, `layout/`, `drc/`, `extract/`,
`lvs/`, `models/` (the fitted tables as JSON and the unseen-point measurements), `report.md`,
`report.json`, `run.json`, and the marker `.ilbend-output`. A short sample is in `docs/samples/`, with
the squares and flavours report (`docs/samples/flavours.md`) and its pictures, and the cell library
with its report of every figure and its independent check (`docs/samples/cells/`: the five cells that
pass; isobufsrc_8 is left out and listed). `docs/samples/README.md` names the command and commit
that wrote each sample.

## Packages we use, and why

| package | why |
|---|---|
| numpy | the fits (R and C against length), table arithmetic |
| scipy | the RC line's modes (`scipy.linalg.eigh`) and the 50 % crossing (`scipy.optimize.brentq`); the squares solver's sparse matrix (`scipy.sparse`; the conjugate gradients are ours, in `squares.py`, so that they stop on the film's current balance and sum in a fixed order), the U-turn table's PCHIP; the pre-scan surface that places a table's index (`RectBivariateSpline`) |
| matplotlib | pictures for the report (Agg backend, PNG): the potential maps of the U-turn and the spine's body, the Bode magnitude of ladder, pi and one kit instance (`ilbend/pictures.py`) |
| PyYAML | macro descriptions and the spec (a loader that rejects duplicated keys and keeps line and column) |
| pydantic | the strict schemas of the description and the spec: unknown keys, types, finiteness, ranges |
| liberty-parser | reads Liberty back: the kit's shipped tables (reference) and our own output in tests |
| (none new for the cells) | OpenROAD (UPF isolation insertion, report_lib_cell) is a tool of the machine, like OpenSTA |
| klayout | reads the GDS to measure the legs and gap; the tests add a met1 sliver to a copy of the GDS with it |
| setuptools (70.1 or later) | builds the package for `pip install .` (`build_backend/out_of_tree.py` runs its hooks on a temporary copy, so no `build/` or `ilbend.egg-info/` is left in the checkout) |
| pytest, pytest-xdist | the tests; the planted bugs (`tests/cases/faults/*.patch`) are applied to copies by GNU patch, a tool of the machine |

Every package named is served by PyPI here; none had to be replaced. The EDA tools (ngspice 45,
Magic 8.3, Netgen 1.5, KLayout 0.30, OpenSTA 3.1, Yosys 0.69) come with the machine.

## Facts this code relies on (measured here)

Each figure names its run. RUN-SPINE is `python -m ilbend run tests/cases/macros/spine.yaml --out OUT`
at 3e8475a (run again at a218e88, 02bcd27 and 0b659a5, `docs/samples/report.md`, with the same resistor and
layout figures); RUN-FAMILY `python -m ilbend family tests/cases/macros/family --out OUT` at ca96121
(run again at 02bcd27 and 0b659a5, `docs/samples/flavours.md`, with the same figures); RUN-CELLS `python -m ilbend cells --out OUT` and RUN-PLAIN
`python -m ilbend cells --netlist plain --out OUT` at 1d28d3d (`--workers 6`, as in `NOT_YET_MET.md`);
RUN-WRAPPER `ngspice -b` of one res_high_po_0p69's operating point, once with
`.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt` and once with the wrapper of
`Kit.model_wrapper("legacy", "tt")`, twice each, at a218e88 beside one other run; RUN-ACSTEP
`python scripts/ac_step_probe.py --out OUT` at faf006d (ILBEND_WORKERS=4, its defaults: the four cells'
plain netlists, tt, 181 first biases refined at 1 % of VDD in up to 6 rounds against the product's 91
and 5 % in 3; each pin's charge differs by -0.107 % to +0.099 %).

- An ngspice run spends 1.1-1.2 s loading the models and about 0.08 s on a table point (inputiso0p_1,
  plain netlist, one core), and each point's transient is its own analysis: 24 points in runs of 1, 7
  and 24 points printed the same figures to the digit. So a run loops over 13 points
  (`characterise.POINTS_PER_DECK`; 4 loads in the max_capacitance search): `ilbend run
  tests/cases/macros/spine.yaml` at cf00c8b with a fresh cache wrote the Liberty, SPEF, SDF and report.md
  of `docs/samples/` (7-point runs) byte for byte.
- ngspice must run single-threaded and with a step limit (`ilbend/jobs.py`, `decks.step_limit`).
- The step limit, min(T/1000, 5 ps), leaves the fastest output edges' transitions slightly slow: a
  31.7-31.8 ps fall 0.32-0.44 ps (1.0-1.4 %) above a run with the step cut to 1/20 and reltol 1e-6
  (`python scripts/step_limit_probe.py --out OUT`); both decks share it (`NOT_YET_MET.md`,
  decks:step-limit, with the commit it ran at).
- A one-section model wrapper loads in 2.1-2.2 s where `.lib FILE tt` takes 15.8-16.2 s, with the
  same operating point to the printed digit (RUN-WRAPPER).
- The legacy library (`libs.tech/ngspice/sky130.lib.spice`) is the default; every output's header
  names the library and section that produced it, as `$PDK_ROOT/sky130A/...` (no machine's path);
  `model_library: combined` selects the other.
- Magic credits each U-turn with (W + gap)/W squares: the extracted `l` is
  `sum(legs) + uturns × (W + gap)` = 15.78 µm for the spine (RUN-SPINE); this holds on all ten
  flavours (every one's generator draws a gap of 0.48 µm and a 2.08 µm head; RUN-FAMILY). Our solver
  puts the spine's drawn body at 23.07917 squares, so Magic's 22.86957 is 0.91 % low (RUN-SPINE;
  Chapter 25 Resistors, Worked example 25.1: 0.9 %); over the ten family members Magic is 0.18 % to
  1.84 % low (short legs and wide gaps most), always low (RUN-FAMILY).
- res_high_po_0p35's generator paints its heads inside the legs (`mask_clearance` −2.16 in
  sky130A.tcl): its end legs read l − w − 2.08; every other flavour uses 0.52.
- Each of the ten kit devices is a symmetric pi (C/2 at each terminal), so one instance, far end
  open, is low on bandwidth by the closed form's 2 / 2.432 - 1 = -17.8 % for every flavour, xhigh_po
  too: measured -17.7 % on nine flavours and -17.8 % on res_high_po_0p35 (RUN-FAMILY), -17.7 % on the
  spine (RUN-SPINE). Chapter 25 Resistors, Worked example 25.2, gives 20 % and 13 % low for its two
  resistors (13 % for its res_xhigh_po_0p69).
- BLAS's dot product splits its sum over threads and picks its kernel by the processor: with it, the
  solver's output changed with the cores (`python -m ilbend squares` of the Worked example 25.1
  serpentine at 09c2159 printed other bits under `taskset -c 0` than on 8 cores), and so did the drawn
  body's squares in `report.json`. The solver now uses no BLAS (`squares._dot`, numpy's pairwise sum),
  nor do the device figures' straight-line fits (`predict._line_fit`, the normal equations by numpy's
  sums, where `np.polyfit`'s LAPACK moved their last digits with the kernel: `OPENBLAS_CORETYPE=Sandybridge`
  against the default on this machine, at 96336cb); tests/test_squares_cases.py holds one polygon to the
  same bits under one pinned core and under all, and the U-turn table regenerates bit for bit.
- OpenSTA 3.1 needs `delay_model : table_lookup` before the cells, `*DESIGN_FLOW` in SPEF, and
  *D_NET (not *R_NET); the delay calculator is set before the first timing update.
- Odd paths: netgen's `lvs` writes no text report when the report's path contains "nolog"
  (`string first nolog` in its netgen.tcl); Magic's `save` into a folder whose path holds a space or
  `[` writes into the current folder instead, and `addpath` splits at spaces; KLayout's DRC deck
  reads a relative report path against the layout's folder; Yosys hands absolute paths to ABC, which
  fails to rename its files in such a folder. Hence the fixed file names and relative paths.
- The kit's cell netlist has no parasitics, so against the kit's tables ("plain") our cells are
  faster (median |error| up to 38.6 %, inputiso0p_1 SLEEP->X cell_fall at our index points; three of
  the six cells miss 25 %: RUN-PLAIN, `NOT_YET_MET.md`). What reproduces the kit's tables (every
  table median of the six cells within 8.9 % at our index points, and within 9.9 % at the kit's own
  points but for isobufsrc_8's 10.4 % and 10.0 %: RUN-CELLS) is the layout's series resistance
  together with its diffusion-length stress: `--netlist extracted` takes Magic's R+C extraction (`extresist`) with the
  capacitors of the C-only run (extresist doubles them) and every internal net labelled so that
  extresist does not skip it, and writes sa/sb on each device from the layout
  (`ilbend/layout/cell_extract.py`, `ilbend/layout/stress.py`). Either alone misses (no run of that
  comparison is kept, so no figure is given).
- A model wrapper holding only the MOS devices a deck instantiates (the corner file's model files of
  those devices, all.spice's scale, LOD and dlc parameters) gives the same results to the last printed
  digit and loads in a fraction of the time (`Kit.model_wrapper(..., devices)`, `Models.for_netlist`;
  tests/test_kit.py compares them); a deck with a resistor device gets the whole section.
- A kit cell's edges settle within 3 ns plus 5 max_transitions in proportion to the load
  (`characterise.cell_settle`): the same delays and transitions as the decks' 6 ns + 40 ns/pF, to the
  printed digit, in fewer time steps.
- OpenROAD (26Q2) picks an isolation cell by `isolation_cell_enable_pin` / `isolation_cell_data_pin`
  and the output function; it does not read `is_isolation_cell` (without the pin flags it reports
  UPF-0025 "can't find any in the lib"). Its UPF is applied at `initialize_floorplan`. OpenSTA's and
  OpenROAD's `report_lib_cell` print pin capacitance to two decimals of fF; `get_property` gives the
  rise capacitance to six.
- ABC (`abc -liberty` with our six cells alone) maps with the isolation cells as and-not / or-not
  gates and the kapwr inverter; it needs three cell classes or more.

## Figures not yet met

`NOT_YET_MET.md` is the one list; CI prints it. No release is cut while it holds a row.
