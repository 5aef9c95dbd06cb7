# Not yet met

The one list of what Ilbend does not meet or has not built yet: every figure that misses its limit
(the item is left out of the files it would be written to), and every item of the request
(../shared/reference/REQUEST.md) and the spec (../shared/spec/timing.yaml) not yet built. CI prints
it. The tests hold it both ways: a run that leaves an item out must find its row here, and a row whose
item passes or is found built fails them (tests/test_checklist.py, tests/cases/checklist.yaml). No
release is cut while this list holds a row.

Figures name the run that measured them: RUN-CELLS is `python -m ilbend cells --out OUT` and
RUN-PLAIN `python -m ilbend cells --netlist plain --out OUT` (the spec's six cells, tt, legacy models),
RUN-PLAYBACK `pytest tests/test_playback.py -k every_family_member -s` (each family member's pi played
back in place of its 20-segment ladder, the spine's wiring; the test prints each member's played-back
error and limit per output edge), RUN-2P85 `python -m ilbend run
tests/cases/macros/family/xhigh_po_2p85.yaml --out OUT`, RUN-FAMILY `python -m ilbend family
tests/cases/macros/family --out OUT`, RUN-STEP `python scripts/step_limit_probe.py --out OUT` (one table
of a cell on the decks of `ilbend cells` and on a copy of them with the step cut to 1/20 and reltol
1e-6). RUN-CELLS and RUN-PLAIN ran the code of commit 1d28d3d (`--workers
6`); RUN-2P85 ran the code of commit 3e8475a; RUN-PLAYBACK ran at commit e742cef (ILBEND_WORKERS=2, 10
passed; its ngspice results came from the shared test cache, entries keyed by the whole deck text);
RUN-STEP ran at commit 4ff7718 (ILBEND_WORKERS=2, $ILBEND_CACHE the shared test cache, from which the
max_capacitance search came; the table's decks ran fresh) and printed the same table at 03b44c2 (which
adds only the script's errors for a bad --cell or --arc) from the cache;
RUN-FAMILY ran the code of commit ca96121 (docs/samples/flavours.md, the same command at 0b659a5, holds the
same figures). RUN-CASE16 is `python -m ilbend run
tests/fixtures/c-squares-self-check/macros/xhigh_po_0p69_two_legs_16p51.yaml --out OUT` at commit 4e0d2ef
(a two-leg res_xhigh_po_0p69 serpentine of 34.19 um, R 99.8 kohm; CI runs the same macro through
`ilbend family` and the whole `ilbend run`, tests/test_squares_cases.py, which fails unless its misses
are exactly this list's rows of the macro). RUN-CASE12 is `python -m ilbend run
tests/fixtures/c-squares-self-check/macros/xhigh_po_0p69_two_legs_12.yaml --out OUT` at commit 5926a3e
(ILBEND_WORKERS=4, cores 4-7; the macro case_xhigh_po_0p69_two_legs_12, a two-leg res_xhigh_po_0p69
serpentine of 25.19 um, drawn body 36.61213 squares, R 73.8 kohm predicted; exit 3, its one miss the
row below; not in CI); the same command on the case's high_po_0p69_two_legs_16p51.yaml at 5926a3e
exits 0 (every item written).
RUN-FAULTS is `pytest tests/test_family_layout.py`
at d584d7e: the three resistor faults, each a patch of tests/cases/faults/ applied to a copy of
ilbend/predict.py, run through the resistor gates on every member of the family run (`fault_row`); its
figures equal RUN-FAMILY's.

## Figures not met: the item is left out of the files

| id | item | measured | limit | why, as measured |
|---|---|---|---|---|
| `kit-median:extracted:sky130_fd_sc_hd__lpflow_isobufsrc_8` | isobufsrc_8 (extracted R+C+stress netlist): left out of `ilbend cells`' Liberty | RUN-CELLS: at the kit's own index points (our table interpolated there, 49 points) median \|error\| A->X fall_transition 10.4 % (signed +3.6 %) and SLEEP->X cell_fall 10.0 % (10.02 %; signed -9.7 %); at our index points every table within 7.7 %; every other table of the six cells within 9.9 % at the kit's points; every unseen point of the cell within its limit (worst SLEEP->X cell_fall 0.93 of it) | 10 % (extracted) | the netlist against the kit's table, not the interpolation: A->X fall_transition runs from +12 % at the kit's smallest load to -15 % at its largest at every slew (the extracted output edge slower into a small load and faster into a large one than the kit's), so half the kit's points sit beyond 10 % on one side or the other; SLEEP->X cell_fall is 9-17 % fast at slews up to 0.28 ns. Our own points are placed where interpolation needs them (few at the smallest loads), so their median is lower. Of the A->X fall_transition offset at the smallest load, +0.13 to +0.44 ps (+0.20 to +1.39 %; +1.02 to +1.39 % at slews up to 0.122 ns) is our decks' 5 ps step limit (RUN-STEP, `decks:step-limit`) |
| `watch:extracted:sky130_fd_sc_hd__lpflow_isobufsrc_8:SLEEP->X:fall_transition` | a grid value planted x1/2 in isobufsrc_8's SLEEP->X fall_transition that no gate catches (tests/test_cells.py::test_every_grid_value_is_watched) | RUN-CELLS: (0,0) x1/2 (6.9 ps to 3.45 ps) and (0,3) x1/2 (24.7 ps to 12.35 ps) pass the unseen points; every other plant (x2 and x1/2 at the four corners, (0,3) and (3,3) of every table of the six cells) fails the held-out gate by value | max(5 %, 2 ps) at the unseen points | the table already reads 1.2 ps (corner-watch point (0.0173 ns, 0.00189 pF)) and 1.8 ps (unseen point (0.0296 ns, 0.0242 pF)) above the runs there, across the fast-slew interval where fall_transition doubles; halving the node moves the interpolated value 2.3 ps and 3.7 ps down, which leaves both points inside the 2 ps floor on the other side. The cell is left out (kit median, above) |
| `kit-median:plain:sky130_fd_sc_hd__lpflow_inputiso0p_1` | inputiso0p_1 from the kit's plain transistor netlist: left out of `ilbend cells --netlist plain`'s Liberty | RUN-PLAIN: median \|error\| at our index points SLEEP->X cell_fall 38.6 %, fall_transition 32.8 %; at the kit's index points 37.9 % and 30.6 % | 25 % (plain) | the plain netlist has no layout parasitics, so the cell is fast against the kit's tables; with the layout's capacitance, series resistance and diffusion-length stress (`--netlist extracted`, the default) this cell is written, every table within 10 % at both sets of points |
| `kit-median:plain:sky130_fd_sc_hd__lpflow_inputiso1n_1` | inputiso1n_1, plain netlist: left out | RUN-PLAIN: median \|error\| at our index points SLEEP_B->X cell_fall 25.2 %; at the kit's index points every table within 25.0 % | 25 % (plain) | as above |
| `kit-median:plain:sky130_fd_sc_hd__lpflow_isobufsrc_8` | isobufsrc_8, plain netlist: left out | RUN-PLAIN: median \|error\| at the kit's index points A->X fall_transition 38.5 %, rise_transition 37.5 %, cell_rise 29.3 %; SLEEP->X rise_transition 33.8 %, cell_fall 33.3 %, cell_rise 30.3 %; at our index points A->X rise_transition 36.8 %, fall_transition 36.7 %, cell_rise 26.8 %, SLEEP->X rise_transition 30.6 %, cell_fall 28.3 % | 25 % (plain) | as above: eight output fingers in parallel make this the cell whose drive the layout's series resistance cuts most |
| `held-out:plain:sky130_fd_sc_hd__lpflow_isobufsrc_8:SLEEP->X:cell_fall` | isobufsrc_8, plain netlist: left out (also for the medians above) | RUN-PLAIN: -27.3 ps at (1.298 ns, 0.4104 pF), the corner-watch point of the last interval of both axes: 466.3 ps from the table against 493.6 ps (1.11 of the limit), both decks | max(5 %, 2 ps) = 24.7 ps | the table's interpolation: placed against the 2-D error on the pre-scan's surface, the best 7 x 7 index of this arc still misses that surface by 1.24 limits (the report's predicted worst); the extracted netlist's arc (0.93 at its worst unseen point) passes |
| `held-out:plain:sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y:cell_fall` | clkinvkapwr_2, plain netlist: left out of `ilbend cells --netlist plain`'s Liberty | RUN-PLAIN: -2.12 ps at (0.8737 ns, 0.001289 pF), 32.43 ps from the table against 34.54 ps (1.06 of the limit), both decks; every other table of the cell within its limit | max(5 %, 2 ps) = 2 ps | the table's interpolation: the best placed 7 x 7 index misses the pre-scan's surface by 1.06 limits (predicted worst); the extracted netlist's arc passes (0.82 predicted) |
| `playback:ilbend_xhigh_po_5p73` | the pi SPEF and SPICE subckt of the net rfar of a res_xhigh_po_5p73 macro (R 15.5 kohm, C_L/C 0.2): left out by `ilbend run`, the ladder SPEF stands | RUN-PLAYBACK: rise -83.2 ps against +-59.3 ps, fall -89.9 ps against +-51.2 ps | max(5 %, 2 ps) per edge | a pi has one far-end pole, R_pi C2, which falls short of the distributed line's delay as the line's own C takes over from the load: by closed form up to -26.8 % of the open line's t50 (line.model_bands); the played-back error is early on both edges |
| `playback:ilbend_xhigh_po_2p85` | the pi SPEF and SPICE subckt of the net rfar of a res_xhigh_po_2p85 macro (R 18.7 kohm): left out by `ilbend run` (tests/test_family_flow.py runs it whole), the ladder SPEF stands | RUN-PLAYBACK: rise -44.4 ps against +-40.5 ps, fall -52.1 ps against +-41.5 ps; RUN-2P85 (its own wiring): rise -44.2 ps against +-41.3 ps, fall -51.8 ps against +-42.4 ps; the other eight members pass (worst xhigh_po_1p41, -33.8 ps against +-40.9 ps on the fall edge, 0.83 of the limit; next high_po_0p35, fall -33.5 ps against +-44.2 ps) | max(5 %, 2 ps) per edge | as above |
| `playback:case_xhigh_po_0p69_two_legs_12` | the pi SPEF and SPICE subckt of the net rfar of the two-leg res_xhigh_po_0p69 macro of tests/fixtures/c-squares-self-check with legs of 12.01 um (R 73.8 kohm): left out by `ilbend run`, the ladder SPEF stands | RUN-CASE12: rise -70.0 ps (1.0245 ns against 1.0945 ns) against +-54.7 ps, fall -101.5 ps (1.4162 ns against 1.5177 ns) against +-75.9 ps | max(5 %, 2 ps) per edge | as for the other res_xhigh_po members above: the pi's one far-end pole falls short of the distributed line's delay |
| `playback:case_xhigh_po_0p69_two_legs_16p51` | the pi SPEF and SPICE subckt of the net rfar of the two-leg res_xhigh_po_0p69 macro of tests/fixtures/c-squares-self-check (R 99.8 kohm): left out by `ilbend run`, the ladder SPEF stands | RUN-CASE16: rise -119.2 ps against +-69.0 ps, fall -168.9 ps against +-97.2 ps | max(5 %, 2 ps) per edge | as for the other res_xhigh_po members above: the pi's one far-end pole falls short of the distributed line's delay |
| `limit:case_xhigh_po_0p69_two_legs_16p51:u_rcv/A:max_slew` | the two-leg res_xhigh_po_0p69 macro of tests/fixtures/c-squares-self-check: left out whole by `ilbend run` (no Liberty, SPEF, SDF, Verilog or SDC of it; the cells' Liberty is written) | RUN-CASE16: OpenSTA hier_ladder, slew at the receiver's input u_rcv/A 1.8967 ns; the transistor-level run's 20-80 % transition at the line's far end (rfar) 1.967 ns rising and 1.714 ns falling, A->X at the SDC point | 1.5 ns (limits.max_transition, every pin) | a 99.8 kohm line into the MOS gate and the receiver's pin: the far end's edge is slower than any input slew the cells are characterised for, so the receiver runs outside its tables and the spec's limit |

## Items not built yet

| id | item | measured | limit | why |
|---|---|---|---|---|
| `corner:ss` | the ss corner (ss transistors with rc high, 100 C, 1.60 V): cells and macro | not built; `corner: ss` and `--corner ss` are refused (exit 2) | the spec's `corners.ss` | the kit's ss section loads the typical RC files; the corner must be composed from the ss transistor files and the spec's `rc_corner_files.<library>.high` |
| `corner:ff` | the ff corner (ff transistors with rc low, -40 C, 1.95 V) | not built; refused | `corners.ff` | as ss, with rc low |
| `corner:hh` | the hh corner (tt transistors with rc high, 25 C, 1.80 V), a request item of the next release | not built; refused | `corners.hh` | composed tt transistor files with the high RC files: not built |
| `corner:ll` | the ll corner (tt transistors with rc low), a request item of the next release | not built; refused | `corners.ll` | as hh, with rc low |
| `corner:rc-files` | the spec's `rc_corner_files`, composed into each corner, and a test that compares the corner-RC pairs we load with the spec's | not read by any code | `rc_corner_files` | no composed corner exists yet; tt's pair (typical) is the kit's tt section, checked in the Liberty header (tests/test_spec.py) |
| `sta:multi-corner` | OpenSTA timing the macro at the slow and the fast corner at once, with the spec's derates | not built | `derates`, `corners` | needs the composed corners |
| `tc-vc:resistors` | temperature and voltage coefficients of the ten resistor flavours over -40 to 125 C, a request item of the next release | not built | `temperature_range` [-40, 125] | not started |
| `power:cells` | leakage_power per state and internal_power per arc of the six cells, each against a second method | not built: no power group is written | `units.leakage_power` (nW) | not started |
| `power:macro` | the macro's leakage and internal power | not built | `units.leakage_power` | needs the cells' power |
| `lef:macro` | a LEF of each macro that OpenROAD links | not written | | not started |
| `verilog-model:macro` | a Verilog simulation model of the macro with a `specify` block that takes our SDF | not written | | the macro Verilog is a structural netlist only |
| `sdf:hier-sleep` | the hierarchical SDF's SLEEP->X IOPATHs of the driver and the receiver | not written (only the A->X data path and the INTERCONNECT) | | not built |
| `fault:heads_dropped` | the planted fault "heads dropped" exercised on every family member | RUN-FAULTS: passes its gate on the four res_xhigh_po members 0p69 (R -1.24 %), 1p41 (-0.95 %), 2p85 (-0.70 %), 5p73 (-0.50 %); caught on the other six | a fault counts where it moves R past planted_fault_margin x resistance_prediction (4 %) | the heads are a small part of a res_xhigh_po line's R; no member of the family is short enough |
| `fault:corner_full_square` | the planted fault "a corner counted as a full square" exercised on every family member | RUN-FAULTS: passes its gate on high_po_0p35 (R +1.79 %); caught on the other nine | 4 % (as above) | res_high_po_0p35's device is a separately fitted 388 ohm/sq film while the layout equation counts its turns at the generic sheet resistance |
| `fault:pin-caps-swapped` | rise_capacitance and fall_capacitance swapped, caught on a real cell | RUN-CELLS: the two edges' charges through 20 kohm differ by 0.6 % at most (inputiso0p_1 A), far inside the planted-fault margin (10 %), on every pin of the six cells | planted_fault_margin x pin_capacitance | a settled edge's charge is a state function; caught only on a constructed case (tests/test_cell_checks.py) |
| `fault:max-capacitance-fastest-slew` | max_capacitance taken at the fastest slew (min for max), caught on a real cell | moves max_capacitance by 0.06-1.8 % on the six cells (`pytest tests/test_cell_checks.py -k "min_for_max and fastest_slew"` at commit 9620930; the test does not print the figures); a direct run at that load stays within max_capacitance_check | planted_fault_margin x max_capacitance_check (4 %) | a heavy load's output transition hardly depends on the input slew |
| `decks:step-limit` | a transient step limit that resolves the fastest output edges, and an independent deck that does not share the characterisation deck's step | not built: every deck limits the step to min(T/1000, 5 ps) (`decks.step_limit`). RUN-STEP on isobufsrc_8 A->X fall_transition (extracted netlist, as `ilbend cells` extracts it) at the kit's seven slews (0.01-1.5 ns): our value is above a run of the same decks with the step cut to 1/20 and reltol 1e-6 by +0.13 to +0.44 ps (+0.20 to +1.39 %) at 0.0005 pF, where the four slews up to 0.122 ns give a 31.7-31.8 ps edge +0.32 to +0.44 ps (+1.02 to +1.39 %) slow; by +0.13 to +0.42 ps (+0.18 to +1.21 %) at 0.00472 pF; by +0.00 to +0.02 ps (at most +0.01 %) at 0.420 pF. The independent deck has the same limit, so it cannot show this | max(5 %, 2 ps) holds at every point; the bias is inside it | RUN-STEP changes nothing in the product's decks but each `tran`'s step and step limit (to 1/20) and reltol, so the offset is theirs; its figures are printed by `python scripts/step_limit_probe.py --out OUT` (its defaults: that cell, arc, table and netlist, and the loads 0.0005, 0.0047, 0.42 pF, each replaced by the kit's index load nearest) at commits 4ff7718 and 03b44c2. A finer step limit has not been tried on the whole library or in CI |
| `ci:two-core-time` | `.ci/run` ending within 60 minutes on two cores (`taskset -c 0,1`, ILBEND_WORKERS=2, a clean clone, empty HOME, CI=true) | not held: three clean-clone runs of the same tests took 50 min 56 s (5926a3e), 54 min 1 s (c98978f) and 60 min 47 s (0f3af32, pytest's own count 60 min 9 s; 1408 passed, 0 failed; the machine otherwise idle in the last two) | 60 minutes | the six cells characterised twice (extracted and plain netlists, 12-13 and 9 min) and the whole runs of the spine, two family members and the squares case's macro take most of it; the same tests vary by up to 19 % from run to run on this machine, and no run was cut to fit |
| `independent:unchecked-figures` | every figure the runs report or write compared with a simulation that shares neither its deck nor its measurement | not built for these (found by a reading of the code): the macro's tables away from the SDC point (compared only with the characterisation's own deck, at the held-out points); the far end's MOS gate load (`resistor.cload_f` and the SPEF's load on rfar: one charge deck, the same value on both sides of every gate that uses it); the SPEF's wiring capacitances (Magic's extraction only); the device figures R□, ΔW and R_h (one deck, judged only through their sum R) and `fit_residual`; reported without a gate: `kit_instance_vs_ladder`, `magic_squares`, `f3db_lumped_pi_hz`, `elmore_delay_s`, `macro_area_um2` (with `--no-layout` the two cells' areas), the cells' areas (the kit's LEF, read back) and their `index_placement` predictions | the request: each reported figure and Liberty entry type against an independent simulation | checked against the independent deck (ilbend/signoff/stage_check.py): the stage times, both SDF files, the macro's four tables of each arc and its timing senses at the SDC point, its max_capacitance and the played-back pi; the macro's pin capacitances against its flat extraction; the figures of this row have no second method yet |
| `gates:past-limit-cases` | every gate with a case just past its limit on each side and kind, a just-inside case, and a garbled-input case, listed in one table | not complete: the DRC gate's sliver is half the rule (no case just past it), the LVS length gate has one side; no table of the gates and their cases | the request's rule | not built |
