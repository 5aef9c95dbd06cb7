# Not yet met

The one list of what Ilbend does not meet or has not built yet: every figure that misses its limit
(the item is left out of the files it would be written to), and every item of the request
(../shared/reference/REQUEST.md) and the spec (../shared/spec/timing.yaml) not yet built. CI prints
it. The tests hold it both ways: a run that leaves an item out must find its row here, and a row whose
item passes or is found built fails them (tests/test_checklist.py, tests/cases/checklist.yaml). No
release is cut while this list holds a row.

Figures name the run that measured them: RUN-CELLS is `python -m ilbend cells --out OUT` and
RUN-PLAIN `python -m ilbend cells --netlist plain --out OUT` (the spec's six cells, tt, legacy models),
RUN-PLAYBACK `pytest tests/test_playback.py -k every_family_member` (each family member's pi played
back in place of its 20-segment ladder, the spine's wiring), RUN-2P85 `python -m ilbend run
tests/cases/macros/family/xhigh_po_2p85.yaml --out OUT`, RUN-FAMILY `python -m ilbend family
tests/cases/macros/family --out OUT`. RUN-CELLS, RUN-PLAIN and RUN-2P85 ran the code of commit 3e8475a;
RUN-PLAYBACK's figures were printed by a script calling that test module's own functions on the same
code, and `.ci/run` at 3e8475a ran the test itself (five cores, 1043 passed) with the same verdicts;
RUN-FAMILY is docs/samples/flavours.md, commit ca96121 (the fault figures are unchanged since: the
resistor stage's code did not change but for reading its limits from the spec, the same values).

## Figures not met: the item is left out of the files

| id | item | measured | limit | why, as measured |
|---|---|---|---|---|
| `held-out:extracted:sky130_fd_sc_hd__lpflow_isobufsrc_8:SLEEP->X:cell_fall` | isobufsrc_8 (extracted R+C+stress netlist): left out of `ilbend cells`' Liberty | RUN-CELLS: -2.86 ps at (0.7223 ns, 0.01316 pF), 44.38 ps from the table against 47.24 ps from the characterisation's held-out deck (1.21 of the limit); the independent deck of cell_checks gives 47.24 ps too; every other table of the six cells within its limit | max(5 %, 2 ps) | the table's bilinear interpolation, not the measurement: the characterisation's held-out deck and the independent deck of cell_checks agree on the point within 0.01 ps; this strong output falls through its 50 % point before a slow input reaches its own, so delay against slew bends most between the index points 0.43 and 1.5 ns, and 7 points placed one axis at a time (characterise.fit_index_points) do not follow the bend in two dimensions |
| `kit-median:plain:sky130_fd_sc_hd__lpflow_inputiso0p_1` | inputiso0p_1 from the kit's plain transistor netlist: left out of `ilbend cells --netlist plain`'s Liberty | RUN-PLAIN: median \|error\| SLEEP->X cell_fall 37.8 %, fall_transition 27.9 % | 25 % (plain) | the plain netlist has no layout parasitics, so the cell is fast against the kit's tables; with the layout's capacitance, series resistance and diffusion-length stress (`--netlist extracted`, the default) this cell is written, every table within 10 % |
| `kit-median:plain:sky130_fd_sc_hd__lpflow_inputiso1n_1` | inputiso1n_1, plain netlist: left out | RUN-PLAIN: median \|error\| SLEEP_B->X cell_fall 25.2 % | 25 % (plain) | as above |
| `kit-median:plain:sky130_fd_sc_hd__lpflow_isobufsrc_8` | isobufsrc_8, plain netlist: left out | RUN-PLAIN: median \|error\| A->X rise_transition 37.4 %, fall_transition 37.3 %, cell_rise 28.1 %; SLEEP->X rise_transition 32.9 %, cell_rise 25.5 %, cell_fall 25.5 % | 25 % (plain) | as above: eight output fingers in parallel make this the cell whose drive the layout's series resistance cuts most |
| `held-out:plain:sky130_fd_sc_hd__lpflow_isobufsrc_8:SLEEP->X:cell_fall` | isobufsrc_8, plain netlist: left out (also for the medians above) | RUN-PLAIN: -3.17 ps at (0.7223 ns, 0.01529 pF), 26.75 ps from the table against 29.92 ps (1.59 of the limit), both decks | max(5 %, 2 ps) = 2 ps | the table's interpolation, as for the extracted netlist |
| `playback:ilbend_xhigh_po_5p73` | the pi SPEF and SPICE subckt of the net rfar of a res_xhigh_po_5p73 macro (R 15.5 kohm, C_L/C 0.2): left out by `ilbend run`, the ladder SPEF stands | RUN-PLAYBACK: rise -83.2 ps against +-59.3 ps, fall -89.9 ps against +-51.2 ps | max(5 %, 2 ps) per edge | a pi has one far-end pole, R_pi C2, which falls short of the distributed line's delay as the line's own C takes over from the load: by closed form up to -26.8 % of the open line's t50 (line.model_bands); the played-back error is early on both edges |
| `playback:ilbend_xhigh_po_2p85` | the pi SPEF and SPICE subckt of the net rfar of a res_xhigh_po_2p85 macro (R 18.7 kohm): left out by `ilbend run` (tests/test_family_flow.py runs it whole), the ladder SPEF stands | RUN-PLAYBACK: rise -44.4 ps against +-40.5 ps, fall -52.1 ps against +-41.5 ps; RUN-2P85 (its own wiring): rise -44.2 ps against +-41.3 ps, fall -51.8 ps against +-42.4 ps; the other eight members pass (worst xhigh_po_1p41, -33.8 ps against +-40.9 ps on the fall edge) | max(5 %, 2 ps) per edge | as above |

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
| `pin-cap:macro-wiring` | the macro's input pin capacitances with its own wiring | the sums of its cells' own pins | the spec's `pin_capacitance` (5 %) | the macro's top-level wiring on its inputs is not added; an independent extraction puts SLEEP 9.8 % and A 4.1 % above the written values (measured in the issue that reported it, not re-run here) |
| `fault:heads_dropped` | the planted fault "heads dropped" exercised on every family member | RUN-FAMILY: passes its gate on the four res_xhigh_po members 0p69 (R -1.24 %), 1p41 (-0.95 %), 2p85 (-0.70 %), 5p73 (-0.50 %); caught on the other six | a fault counts where it moves R past planted_fault_margin x resistance_prediction (4 %) | the heads are a small part of a res_xhigh_po line's R; no member of the family is short enough |
| `fault:corner_full_square` | the planted fault "a corner counted as a full square" exercised on every family member | RUN-FAMILY: passes its gate on high_po_0p35 (R +1.79 %); caught on the other nine | 4 % (as above) | res_high_po_0p35's device is a separately fitted 388 ohm/sq film while the layout equation counts its turns at the generic sheet resistance |
| `fault:pin-caps-swapped` | rise_capacitance and fall_capacitance swapped, caught on a real cell | RUN-CELLS: the two edges' charges through 20 kohm differ by 0.6 % at most (inputiso0p_1 A), far inside the planted-fault margin (10 %), on every pin of the six cells | planted_fault_margin x pin_capacitance | a settled edge's charge is a state function; caught only on a constructed case (tests/test_cell_checks.py) |
| `fault:max-capacitance-fastest-slew` | max_capacitance taken at the fastest slew (min for max), caught on a real cell | moves max_capacitance by 0.06-1.8 % on the six cells (tests/test_cell_checks.py's fault runs, figures from the run at commit 9620930, not printed again here); a direct run at that load stays within max_capacitance_check | planted_fault_margin x max_capacitance_check (4 %) | a heavy load's output transition hardly depends on the input slew |
| `gates:past-limit-cases` | every gate with a case just past its limit on each side and kind, a just-inside case, and a garbled-input case, listed in one table | not complete: the DRC gate's sliver is half the rule (no case just past it), the LVS length gate has one side; no table of the gates and their cases | the request's rule | not built |
