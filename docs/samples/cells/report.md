# Cell library ilbend_cells_tt

Corner tt (25.0 C, 1.8 V), models /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy); netlists: Magic-extracted from the kit's layout. Every number is from our ngspice runs; the kit's Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib) is only compared against.

Written into ilbend_cells_tt.lib: lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_4, lpflow_clkinvkapwr_2; every other cell below missed a gate and is left out (see the end).

| cell | role | arc | table | held-out worst (ns) | median vs kit |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | isolation | A->X | cell_rise | 0.0023 | +5.2 % |
| lpflow_inputiso0p_1 | isolation | A->X | cell_fall | 0.0031 | +1.1 % |
| lpflow_inputiso0p_1 | isolation | A->X | rise_transition | 0.0003 | +8.4 % |
| lpflow_inputiso0p_1 | isolation | A->X | fall_transition | 0.0005 | -1.8 % |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | cell_rise | 0.0022 | +6.3 % |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | cell_fall | 0.0016 | +0.4 % |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | rise_transition | 0.0003 | +8.9 % |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | fall_transition | 0.0001 | -1.2 % |
| lpflow_inputiso1n_1 | isolation | A->X | cell_rise | 0.0022 | +6.5 % |
| lpflow_inputiso1n_1 | isolation | A->X | cell_fall | 0.0026 | +2.9 % |
| lpflow_inputiso1n_1 | isolation | A->X | rise_transition | 0.0004 | +7.3 % |
| lpflow_inputiso1n_1 | isolation | A->X | fall_transition | 0.0005 | +2.3 % |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | cell_rise | 0.0021 | +8.0 % |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | cell_fall | 0.0024 | +4.7 % |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | rise_transition | 0.0002 | +8.4 % |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | fall_transition | 0.0004 | +2.9 % |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | cell_rise | 0.0050 | +4.4 % |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | cell_fall | 0.0035 | +1.1 % |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | rise_transition | 0.0019 | +5.0 % |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | fall_transition | 0.0024 | -0.0 % |
| lpflow_isobufsrc_1 | isolation | A->X | cell_rise | 0.0026 | +4.4 % |
| lpflow_isobufsrc_1 | isolation | A->X | cell_fall | 0.0049 | +3.4 % |
| lpflow_isobufsrc_1 | isolation | A->X | rise_transition | 0.0006 | +5.4 % |
| lpflow_isobufsrc_1 | isolation | A->X | fall_transition | 0.0006 | +0.9 % |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | cell_rise | 0.0040 | -3.3 % |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | cell_fall | 0.0029 (OUT) | -2.8 % |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | rise_transition | 0.0030 | -7.9 % |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | fall_transition | 0.0016 | +2.8 % |
| lpflow_isobufsrc_8 | isolation | A->X | cell_rise | 0.0036 | -1.8 % |
| lpflow_isobufsrc_8 | isolation | A->X | cell_fall | 0.0050 | +2.9 % |
| lpflow_isobufsrc_8 | isolation | A->X | rise_transition | 0.0002 | -5.6 % |
| lpflow_isobufsrc_8 | isolation | A->X | fall_transition | 0.0006 | +1.5 % |
| lpflow_clkbufkapwr_4 | always_on | A->X | cell_rise | 0.0034 | +2.1 % |
| lpflow_clkbufkapwr_4 | always_on | A->X | cell_fall | 0.0036 | +4.5 % |
| lpflow_clkbufkapwr_4 | always_on | A->X | rise_transition | 0.0004 | +1.4 % |
| lpflow_clkbufkapwr_4 | always_on | A->X | fall_transition | 0.0008 | +0.6 % |
| lpflow_clkinvkapwr_2 | always_on | A->Y | cell_rise | 0.0056 | +5.0 % |
| lpflow_clkinvkapwr_2 | always_on | A->Y | cell_fall | 0.0051 | +0.2 % |
| lpflow_clkinvkapwr_2 | always_on | A->Y | rise_transition | 0.0036 | +3.4 % |
| lpflow_clkinvkapwr_2 | always_on | A->Y | fall_transition | 0.0034 | -0.0 % |

Independent checks (ilbend.signoff.cell_checks: another deck and method for each entry type):

| cell | delays and transitions at held-out points | timing sense | pin capacitance (AC; by edge) | max_capacitance (direct run: transition off max_transition) |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | passed, worst 0.21 of the limit | passed: A->X positive_unate, SLEEP->X negative_unate | passed, worst -0.79 % | passed, worst +0.04 ps |
| lpflow_inputiso1n_1 | passed, worst 0.22 of the limit | passed: A->X positive_unate, SLEEP_B->X negative_unate | passed, worst -0.24 % | passed, worst +0.03 ps |
| lpflow_isobufsrc_1 | passed, worst 0.62 of the limit | passed: SLEEP->X negative_unate, A->X positive_unate | passed, worst -0.48 % | passed, worst -0.27 ps |
| lpflow_isobufsrc_8 | FAILED: sky130_fd_sc_hd__lpflow_isobufsrc_8: 1 held-out point(s) outside the tolerance: sky130_fd_sc_hd__lpflow_isobufsrc_8 SLEEP->X cell_fall at (0.72234 ns, 0.013163 pF): 0.0443753 ns against 0.0472415 ns differs by -0.002866 ns, outside +-0.002362 ns (max(5 %, 0.002 ns)) | passed: SLEEP->X negative_unate, A->X positive_unate | passed, worst -0.06 % | passed, worst -0.15 ps |
| lpflow_clkbufkapwr_4 | passed, worst 0.26 of the limit | passed: A->X positive_unate | passed, worst +0.16 % | passed, worst -0.00 ps |
| lpflow_clkinvkapwr_2 | passed, worst 0.77 of the limit | passed: A->Y negative_unate | passed, worst +0.02 % | passed, worst -0.27 ps |

| cell | pin | capacitance rise / fall (pF) | max_capacitance (pF) | role |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | 0.00188 / 0.00187 |  | data |
| lpflow_inputiso0p_1 | SLEEP | 0.00185 / 0.00185 |  | enable |
| lpflow_inputiso0p_1 | X |  | 0.15624 |  |
| lpflow_inputiso1n_1 | A | 0.00197 / 0.00197 |  | data |
| lpflow_inputiso1n_1 | SLEEP_B | 0.00160 / 0.00160 |  | enable |
| lpflow_inputiso1n_1 | X |  | 0.15827 |  |
| lpflow_isobufsrc_1 | SLEEP | 0.00254 / 0.00254 |  | enable |
| lpflow_isobufsrc_1 | A | 0.00165 / 0.00165 |  | data |
| lpflow_isobufsrc_1 | X |  | 0.078525 |  |
| lpflow_isobufsrc_8 | SLEEP | 0.02000 / 0.01999 |  | enable |
| lpflow_isobufsrc_8 | A | 0.00521 / 0.00522 |  | data |
| lpflow_isobufsrc_8 | X |  | 0.4605 |  |
| lpflow_clkbufkapwr_4 | A | 0.00244 / 0.00244 |  |  |
| lpflow_clkbufkapwr_4 | X |  | 0.51681 |  |
| lpflow_clkinvkapwr_2 | A | 0.00591 / 0.00590 |  |  |
| lpflow_clkinvkapwr_2 | Y |  | 0.41055 |  |

Sign-off: sta: read with 0 warnings; report_lib_cell agrees on 5 cell(s); openroad: read with 0 warnings; report_lib_cell agrees on 5 cell(s); yosys: abc -liberty with this library alone: 11 cells (2 x sky130_fd_sc_hd__lpflow_clkinvkapwr_2, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 5 x sky130_fd_sc_hd__lpflow_isobufsrc_1), stat area 71.3184 um^2 = the sum of our areas.

## Left out (not written: each item missed a gate)

| item | gate | where | measured | limit | NOT_YET_MET.md |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | held-out points (characterisation's deck) | SLEEP->X cell_fall at (0.7223 ns, 0.01316 pF) | -2.86 ps (44.38 ps from the table against 47.24 ps simulated; 1.21 of the limit) | +-2.36 ps | `held-out:extracted:sky130_fd_sc_hd__lpflow_isobufsrc_8:SLEEP->X:cell_fall` |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | held-out points (independent deck, cell_checks) | SLEEP->X cell_fall at (0.7223 ns, 0.01316 pF) | -2.87 ps (44.38 ps from the table against 47.24 ps simulated; 1.21 of the limit) | +-2.36 ps | `held-out:extracted:sky130_fd_sc_hd__lpflow_isobufsrc_8:SLEEP->X:cell_fall` |
