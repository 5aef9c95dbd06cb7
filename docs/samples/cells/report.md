# Cell library ilbend_cells_tt

Corner tt (25.0 C, 1.8 V), models $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy); netlists: Magic-extracted from the kit's layout. Every number is from our ngspice runs; the kit's Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib) is only compared against. Timing spec: ../shared/spec/timing.yaml beside the repository, sha256 ce97af7794f2.

Written into ilbend_cells_tt.lib: lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_4, lpflow_clkinvkapwr_2; every other cell below missed a gate and is left out (see the end).

Unseen points: points no fit or index choice saw (characterise.unseen_points), simulated by the characterisation's deck and by the independent deck of the checks; the worst of each table in point limits (tolerances.transistor_point_worst). The kit median: median |error| of our table against the kit's (the gated figure; the signed median in brackets), at our index points (the kit's table interpolated there) and at the kit's own index points inside our range (our table interpolated there).

| cell | role | arc | table | unseen worst, characterisation deck | unseen worst, independent deck | median \|error\| vs kit (our points) | median \|error\| vs kit (kit's points) |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | isolation | A->X | cell_rise | 2.57 ps (0.22) | 2.57 ps (0.22) | 5.4 % (+5.4 %) | 3.5 % (+3.5 %, 42 points) |
| lpflow_inputiso0p_1 | isolation | A->X | cell_fall | 4.03 ps (0.20) | 4.02 ps (0.20) | 1.3 % (+1.1 %) | 0.7 % (+0.6 %, 42 points) |
| lpflow_inputiso0p_1 | isolation | A->X | rise_transition | 1.32 ps (0.15) | 1.32 ps (0.15) | 8.3 % (+8.3 %) | 8.9 % (+8.9 %, 42 points) |
| lpflow_inputiso0p_1 | isolation | A->X | fall_transition | 0.38 ps (0.17) | 0.38 ps (0.17) | 2.9 % (-1.2 %) | 2.0 % (-0.2 %, 42 points) |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | cell_rise | 2.27 ps (0.17) | 2.27 ps (0.17) | 6.2 % (+6.2 %) | 6.2 % (+6.2 %, 42 points) |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | cell_fall | 2.15 ps (0.16) | 2.15 ps (0.16) | 1.4 % (+1.0 %) | 0.9 % (-0.2 %, 42 points) |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | rise_transition | 0.12 ps (0.06) | 0.12 ps (0.06) | 8.9 % (+8.9 %) | 9.4 % (+9.4 %, 42 points) |
| lpflow_inputiso0p_1 | isolation | SLEEP->X | fall_transition | 2.21 ps (0.12) | 2.21 ps (0.12) | 2.9 % (-0.1 %) | 1.8 % (-0.8 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | A->X | cell_rise | 2.75 ps (0.27) | 2.75 ps (0.27) | 6.4 % (+6.4 %) | 4.8 % (+4.8 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | A->X | cell_fall | 7.76 ps (0.26) | 9.76 ps (0.32) | 3.3 % (+3.3 %) | 2.5 % (+2.5 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | A->X | rise_transition | 1.27 ps (0.22) | 1.27 ps (0.22) | 7.3 % (+7.3 %) | 8.5 % (+8.5 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | A->X | fall_transition | 4.41 ps (0.21) | 4.46 ps (0.21) | 4.6 % (+4.6 %) | 2.7 % (+2.7 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | cell_rise | 2.61 ps (0.15) | 2.61 ps (0.15) | 8.2 % (+8.2 %) | 7.7 % (+7.7 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | cell_fall | 2.71 ps (0.17) | 2.71 ps (0.17) | 4.8 % (+4.8 %) | 4.4 % (+4.4 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | rise_transition | 0.28 ps (0.11) | 0.28 ps (0.11) | 8.4 % (+8.4 %) | 9.9 % (+9.9 %, 42 points) |
| lpflow_inputiso1n_1 | isolation | SLEEP_B->X | fall_transition | 0.41 ps (0.15) | 0.41 ps (0.15) | 3.3 % (+2.9 %) | 3.5 % (+3.5 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | cell_rise | 2.01 ps (0.32) | 4.56 ps (0.72) | 4.4 % (+4.4 %) | 3.4 % (+3.4 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | cell_fall | 2.27 ps (0.65) | 2.27 ps (0.65) | 1.4 % (+1.2 %) | 1.5 % (-1.5 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | rise_transition | 1.62 ps (0.33) | 1.99 ps (0.60) | 5.2 % (+5.2 %) | 6.0 % (+6.0 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | SLEEP->X | fall_transition | 1.15 ps (0.57) | 1.15 ps (0.58) | 1.4 % (+0.1 %) | 1.8 % (-0.2 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | A->X | cell_rise | 1.97 ps (0.21) | 1.97 ps (0.21) | 4.0 % (+4.0 %) | 3.2 % (+3.2 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | A->X | cell_fall | 2.44 ps (0.22) | 2.44 ps (0.22) | 3.5 % (+3.5 %) | 2.8 % (+2.8 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | A->X | rise_transition | 1.09 ps (0.11) | 1.09 ps (0.11) | 5.5 % (+5.5 %) | 6.5 % (+6.5 %, 42 points) |
| lpflow_isobufsrc_1 | isolation | A->X | fall_transition | 0.63 ps (0.22) | 0.63 ps (0.22) | 1.9 % (+1.9 %) | 2.4 % (+2.4 %, 42 points) |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | cell_rise | 1.58 ps (0.59) | 1.58 ps (0.59) | 2.3 % (-2.3 %) | 7.3 % (-7.3 %, 49 points) |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | cell_fall | 4.48 ps (0.93) | 4.48 ps (0.93) | 7.6 % (-2.3 %) | 10.0 % (-9.7 %, 49 points) |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | rise_transition | 2.50 ps (0.58) | 2.50 ps (0.58) | 6.8 % (-6.8 %) | 7.7 % (-7.7 %, 49 points) |
| lpflow_isobufsrc_8 | isolation | SLEEP->X | fall_transition | 1.83 ps (0.92) | 1.83 ps (0.92) | 7.3 % (+3.7 %) | 6.1 % (+0.3 %, 49 points) |
| lpflow_isobufsrc_8 | isolation | A->X | cell_rise | 1.63 ps (0.15) | 1.63 ps (0.15) | 1.6 % (-0.9 %) | 3.7 % (-3.7 %, 49 points) |
| lpflow_isobufsrc_8 | isolation | A->X | cell_fall | 2.91 ps (0.19) | 2.91 ps (0.19) | 3.2 % (+3.0 %) | 2.9 % (+2.3 %, 49 points) |
| lpflow_isobufsrc_8 | isolation | A->X | rise_transition | 0.79 ps (0.09) | 0.79 ps (0.09) | 4.7 % (-4.7 %) | 4.4 % (-4.4 %, 49 points) |
| lpflow_isobufsrc_8 | isolation | A->X | fall_transition | 0.83 ps (0.18) | 0.83 ps (0.18) | 7.7 % (+5.2 %) | 10.4 % (+3.6 %, 49 points) |
| lpflow_clkbufkapwr_4 | always_on | A->X | cell_rise | 3.61 ps (0.24) | 3.61 ps (0.24) | 2.6 % (+2.6 %) | 1.5 % (+1.5 %, 42 points) |
| lpflow_clkbufkapwr_4 | always_on | A->X | cell_fall | 4.15 ps (0.22) | 4.15 ps (0.22) | 4.8 % (+4.8 %) | 4.3 % (+4.3 %, 42 points) |
| lpflow_clkbufkapwr_4 | always_on | A->X | rise_transition | 1.80 ps (0.23) | 1.80 ps (0.23) | 1.6 % (+1.6 %) | 3.1 % (+3.1 %, 42 points) |
| lpflow_clkbufkapwr_4 | always_on | A->X | fall_transition | 0.74 ps (0.22) | 0.74 ps (0.22) | 1.7 % (+1.7 %) | 4.1 % (+4.1 %, 42 points) |
| lpflow_clkinvkapwr_2 | always_on | A->Y | cell_rise | 3.20 ps (0.73) | 3.20 ps (0.73) | 5.5 % (+5.5 %) | 3.0 % (+3.0 %, 49 points) |
| lpflow_clkinvkapwr_2 | always_on | A->Y | cell_fall | 2.99 ps (0.76) | 2.99 ps (0.76) | 2.1 % (+0.4 %) | 2.1 % (-2.1 %, 49 points) |
| lpflow_clkinvkapwr_2 | always_on | A->Y | rise_transition | 34.70 ps (0.70) | 34.69 ps (0.70) | 3.4 % (+3.4 %) | 3.2 % (+3.2 %, 49 points) |
| lpflow_clkinvkapwr_2 | always_on | A->Y | fall_transition | 35.20 ps (0.69) | 35.19 ps (0.69) | 2.8 % (-0.3 %) | 2.6 % (-2.3 %, 49 points) |

## Index placement and its cost

Per arc, the 7 x 7 index placed on a smooth surface through a 13 x 13 pre-scan so that bilinear interpolation misses it by the least over the whole table (characterise.place_index_2d); the predicted worst is against that surface, in point limits, beside the geometric index's. Transients (one input rise and one fall each): now, and by the rule this one replaced (commit d1a6fe4: 25 points along each axis at three points of the other, placed one axis at a time, 2 held-out points in each deck); max_capacitance's probes, shared by an output's arcs, are in neither.

| cell | arc | slews (ns) | loads (pF) | predicted worst | geometric index's | transients now (pre-scan + grid + unseen x 2 decks) | before |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A->X | 0.01, 0.11033, 0.25433, 0.42862, 0.72234, 1.0967, 1.5 | 0.0005, 0.0014681, 0.0033929, 0.0088386, 0.020427, 0.04721, 0.15624 | 0.24 | 0.67 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5 | 0.0005, 0.0014681, 0.0033929, 0.0069571, 0.014265, 0.032969, 0.15624 | 0.17 | 0.41 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_inputiso1n_1 | A->X | 0.01, 0.11033, 0.20641, 0.34785, 0.58624, 0.98798, 1.5 | 0.0005, 0.0011578, 0.0023778, 0.0055057, 0.012749, 0.047695, 0.15827 | 0.27 | 0.74 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.01, 0.080669, 0.18595, 0.31337, 0.52813, 0.89005, 1.5 | 0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.053773, 0.15827 | 0.17 | 0.34 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.01, 0.043121, 0.099397, 0.22912, 0.47578, 0.89005, 1.5 | 0.0005, 0.00177, 0.0041114, 0.0085949, 0.017968, 0.037562, 0.078525 | 0.68 | 1.27 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_isobufsrc_1 | A->X | 0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5 | 0.0005, 0.00068584, 0.0021851, 0.0050756, 0.013099, 0.033807, 0.078525 | 0.23 | 0.62 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.01, 0.058979, 0.16751, 0.38613, 0.72234, 1.0967, 1.5 | 0.0005, 0.0074529, 0.017493, 0.030894, 0.072512, 0.17019, 0.4605 | 1.01 | 2.81 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_isobufsrc_8 | A->X | 0.01, 0.15091, 0.25433, 0.42862, 0.65074, 0.98798, 1.5 | 0.0005, 0.0048647, 0.0099045, 0.023247, 0.072512, 0.1962, 0.4605 | 0.19 | 0.52 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_clkbufkapwr_4 | A->X | 0.01, 0.15091, 0.25433, 0.42862, 0.72234, 1.0967, 1.5 | 0.0005, 0.0032761, 0.0090148, 0.024806, 0.059067, 0.14065, 0.51681 | 0.25 | 0.63 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |
| lpflow_clkinvkapwr_2 | A->Y | 0.01, 0.038847, 0.099397, 0.22912, 0.47578, 0.89005, 1.5 | 0.0005, 0.0026765, 0.0081903, 0.021793, 0.050422, 0.13416, 0.41055 | 0.82 | 1.26 | 262 (169 + 49 + 22 + 22) | 203 (150 + 49 + 2 + 2) |

## Unseen points, each (independent deck)

Table minus simulation at each point, ps (in point limits).

| cell | arc | slew (ns) | load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A->X | 0.060165 | 0.00098405 | -1.04 (0.20) | +0.64 (0.09) | +0.18 (0.09) | -0.03 (0.01) |
| lpflow_inputiso0p_1 | A->X | 0.060165 | 0.0061157 | -1.26 (0.17) | -0.01 (0.00) | +0.28 (0.07) | -0.25 (0.10) |
| lpflow_inputiso0p_1 | A->X | 0.060165 | 0.033819 | -0.86 (0.05) | +0.23 (0.02) | +0.15 (0.01) | +0.67 (0.08) |
| lpflow_inputiso0p_1 | A->X | 0.060165 | 0.090822 | -0.76 (0.02) | +0.66 (0.03) | -0.00 (0.00) | +1.12 (0.06) |
| lpflow_inputiso0p_1 | A->X | 0.16793 | 0.033819 | -1.42 (0.08) | -0.47 (0.03) | +0.24 (0.01) | +0.69 (0.09) |
| lpflow_inputiso0p_1 | A->X | 0.34147 | 0.00098405 | -1.42 (0.17) | -2.19 (0.16) | -0.09 (0.05) | +0.20 (0.10) |
| lpflow_inputiso0p_1 | A->X | 0.34147 | 0.0024305 | -1.52 (0.17) | -2.28 (0.16) | +0.01 (0.00) | +0.25 (0.13) |
| lpflow_inputiso0p_1 | A->X | 0.34147 | 0.015792 | -1.52 (0.11) | -2.19 (0.13) | +0.33 (0.04) | +0.71 (0.16) |
| lpflow_inputiso0p_1 | A->X | 0.34147 | 0.090822 | -1.29 (0.03) | -1.45 (0.05) | +0.18 (0.00) | +1.24 (0.06) |
| lpflow_inputiso0p_1 | A->X | 0.57548 | 0.0061157 | -2.57 (0.22) | -4.02 (0.20) | +0.51 (0.12) | -0.18 (0.06) |
| lpflow_inputiso0p_1 | A->X | 0.90952 | 0.00098405 | -2.01 (0.19) | -2.64 (0.11) | -0.21 (0.09) | -0.38 (0.17) |
| lpflow_inputiso0p_1 | A->X | 0.90952 | 0.0061157 | -2.66 (0.21) | -3.98 (0.16) | +0.62 (0.14) | -0.40 (0.12) |
| lpflow_inputiso0p_1 | A->X | 0.90952 | 0.033819 | -1.66 (0.07) | -3.63 (0.12) | +0.64 (0.04) | +1.21 (0.14) |
| lpflow_inputiso0p_1 | A->X | 0.90952 | 0.090822 | -2.02 (0.05) | -3.15 (0.08) | +0.05 (0.00) | +2.51 (0.12) |
| lpflow_inputiso0p_1 | A->X | 1.2984 | 0.00098405 | -1.58 (0.14) | -1.89 (0.07) | -0.38 (0.14) | -0.34 (0.13) |
| lpflow_inputiso0p_1 | A->X | 1.2984 | 0.0024305 | -1.91 (0.16) | -2.25 (0.08) | -0.31 (0.10) | -0.50 (0.16) |
| lpflow_inputiso0p_1 | A->X | 1.2984 | 0.015792 | -1.73 (0.10) | -3.45 (0.10) | +1.32 (0.15) | +0.19 (0.03) |
| lpflow_inputiso0p_1 | A->X | 1.2984 | 0.090822 | -1.32 (0.03) | -2.30 (0.05) | +0.01 (0.00) | +3.18 (0.16) |
| lpflow_inputiso0p_1 | A->X | 0.02505 | 0.00064521 | -0.99 (0.21) | +0.47 (0.07) | +0.03 (0.01) | -0.05 (0.02) |
| lpflow_inputiso0p_1 | A->X | 0.02505 | 0.13989 | -0.85 (0.02) | +0.50 (0.02) | -0.01 (0.00) | +0.36 (0.01) |
| lpflow_inputiso0p_1 | A->X | 1.4193 | 0.00064521 | -0.93 (0.08) | -1.11 (0.04) | -0.21 (0.08) | -0.22 (0.08) |
| lpflow_inputiso0p_1 | A->X | 1.4193 | 0.13989 | -0.84 (0.01) | -1.26 (0.02) | -0.02 (0.00) | +1.22 (0.04) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.049773 | 0.00098405 | +0.93 (0.10) | -0.99 (0.12) | +0.00 (0.00) | -0.04 (0.02) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.049773 | 0.0048186 | +0.86 (0.08) | -1.24 (0.14) | +0.12 (0.04) | -0.07 (0.03) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.049773 | 0.025487 | +1.00 (0.06) | -1.49 (0.11) | +0.22 (0.02) | +0.38 (0.06) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.049773 | 0.082277 | +1.05 (0.03) | -1.26 (0.06) | +0.07 (0.00) | +2.11 (0.12) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.13775 | 0.025487 | -0.39 (0.02) | -1.86 (0.13) | +0.21 (0.02) | +0.38 (0.06) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.2669 | 0.00098405 | -2.27 (0.17) | -1.44 (0.14) | +0.09 (0.05) | -0.11 (0.05) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.2669 | 0.0024305 | -2.34 (0.16) | -1.61 (0.15) | +0.11 (0.05) | -0.21 (0.11) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.2669 | 0.010611 | -2.24 (0.13) | -1.94 (0.15) | +0.26 (0.04) | -0.11 (0.03) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.2669 | 0.082277 | -2.14 (0.05) | -1.79 (0.07) | +0.08 (0.00) | +2.13 (0.12) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.46704 | 0.0048186 | -2.26 (0.12) | -1.68 (0.13) | +0.10 (0.03) | -0.08 (0.03) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.78711 | 0.00098405 | -2.93 (0.14) | -1.91 (0.15) | +0.02 (0.01) | -0.01 (0.01) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.78711 | 0.0048186 | -3.00 (0.13) | -2.15 (0.16) | +0.12 (0.04) | -0.14 (0.06) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.78711 | 0.025487 | -2.86 (0.10) | -2.43 (0.14) | +0.27 (0.02) | +0.41 (0.07) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.78711 | 0.082277 | -2.89 (0.06) | -2.20 (0.08) | +0.16 (0.00) | +2.17 (0.12) |
| lpflow_inputiso0p_1 | SLEEP->X | 1.244 | 0.00098405 | -2.40 (0.09) | -1.65 (0.12) | +0.12 (0.06) | +0.03 (0.01) |
| lpflow_inputiso0p_1 | SLEEP->X | 1.244 | 0.0024305 | -2.49 (0.09) | -1.79 (0.13) | +0.12 (0.05) | -0.14 (0.07) |
| lpflow_inputiso0p_1 | SLEEP->X | 1.244 | 0.010611 | -2.43 (0.08) | -2.07 (0.13) | +0.25 (0.04) | -0.04 (0.01) |
| lpflow_inputiso0p_1 | SLEEP->X | 1.244 | 0.082277 | -2.37 (0.04) | -1.95 (0.07) | +0.28 (0.01) | +2.21 (0.12) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.025909 | 0.00064521 | +0.96 (0.12) | -0.56 (0.07) | -0.07 (0.03) | -0.01 (0.00) |
| lpflow_inputiso0p_1 | SLEEP->X | 0.025909 | 0.13775 | +1.07 (0.02) | -0.57 (0.02) | +0.02 (0.00) | +0.65 (0.02) |
| lpflow_inputiso0p_1 | SLEEP->X | 1.4232 | 0.00064521 | -1.15 (0.04) | -0.79 (0.06) | -0.08 (0.04) | +0.05 (0.03) |
| lpflow_inputiso0p_1 | SLEEP->X | 1.4232 | 0.13775 | -1.11 (0.02) | -0.83 (0.02) | +0.06 (0.00) | +0.69 (0.02) |
| lpflow_inputiso1n_1 | A->X | 0.060165 | 0.00089468 | -0.91 (0.22) | -1.44 (0.13) | +0.32 (0.16) | -0.06 (0.03) |
| lpflow_inputiso1n_1 | A->X | 0.060165 | 0.0039417 | -0.94 (0.18) | -2.01 (0.17) | +0.19 (0.07) | -0.34 (0.12) |
| lpflow_inputiso1n_1 | A->X | 0.060165 | 0.030222 | -0.95 (0.07) | -5.18 (0.29) | +0.05 (0.00) | +0.25 (0.03) |
| lpflow_inputiso1n_1 | A->X | 0.060165 | 0.091925 | -0.85 (0.02) | -2.32 (0.08) | +0.01 (0.00) | +3.16 (0.15) |
| lpflow_inputiso1n_1 | A->X | 0.15837 | 0.030222 | -1.36 (0.09) | -6.04 (0.31) | +0.16 (0.01) | +0.24 (0.03) |
| lpflow_inputiso1n_1 | A->X | 0.26299 | 0.00089468 | -1.24 (0.19) | -2.51 (0.17) | +0.16 (0.08) | +0.17 (0.08) |
| lpflow_inputiso1n_1 | A->X | 0.26299 | 0.0017678 | -1.28 (0.18) | -2.61 (0.17) | +0.12 (0.06) | +0.08 (0.04) |
| lpflow_inputiso1n_1 | A->X | 0.26299 | 0.0098517 | -1.27 (0.13) | -3.44 (0.20) | +0.19 (0.04) | -0.26 (0.06) |
| lpflow_inputiso1n_1 | A->X | 0.26299 | 0.091925 | -1.23 (0.03) | -3.35 (0.10) | +0.07 (0.00) | +3.16 (0.15) |
| lpflow_inputiso1n_1 | A->X | 0.46704 | 0.0039417 | -1.90 (0.21) | -4.91 (0.25) | +0.41 (0.14) | -0.40 (0.14) |
| lpflow_inputiso1n_1 | A->X | 0.78711 | 0.00089468 | -2.38 (0.27) | -4.70 (0.21) | -0.29 (0.14) | +0.04 (0.02) |
| lpflow_inputiso1n_1 | A->X | 0.78711 | 0.0039417 | -2.75 (0.27) | -5.42 (0.22) | +0.47 (0.15) | -0.25 (0.08) |
| lpflow_inputiso1n_1 | A->X | 0.78711 | 0.030222 | -2.20 (0.12) | -9.76 (0.32) | +0.79 (0.05) | +0.14 (0.02) |
| lpflow_inputiso1n_1 | A->X | 0.78711 | 0.091925 | -2.38 (0.06) | -6.41 (0.16) | +0.04 (0.00) | +4.38 (0.21) |
| lpflow_inputiso1n_1 | A->X | 1.244 | 0.00089468 | -2.05 (0.22) | -3.82 (0.13) | -0.37 (0.15) | +0.01 (0.01) |
| lpflow_inputiso1n_1 | A->X | 1.244 | 0.0017678 | -2.29 (0.23) | -3.99 (0.14) | -0.17 (0.06) | -0.11 (0.04) |
| lpflow_inputiso1n_1 | A->X | 1.244 | 0.0098517 | -2.35 (0.18) | -5.26 (0.17) | +1.27 (0.22) | -0.50 (0.10) |
| lpflow_inputiso1n_1 | A->X | 1.244 | 0.091925 | -1.93 (0.05) | -6.35 (0.13) | -0.07 (0.00) | +4.46 (0.21) |
| lpflow_inputiso1n_1 | A->X | 0.02505 | 0.00059867 | -0.25 (0.08) | -0.97 (0.10) | +0.09 (0.05) | -0.03 (0.01) |
| lpflow_inputiso1n_1 | A->X | 0.02505 | 0.14168 | -0.16 (0.00) | -0.84 (0.02) | +0.02 (0.00) | +1.21 (0.04) |
| lpflow_inputiso1n_1 | A->X | 1.4232 | 0.00059867 | -1.02 (0.11) | -2.38 (0.08) | -0.29 (0.12) | +0.04 (0.01) |
| lpflow_inputiso1n_1 | A->X | 1.4232 | 0.14168 | -0.92 (0.02) | -3.07 (0.05) | -0.04 (0.00) | +1.89 (0.06) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.045335 | 0.0011436 | +0.62 (0.09) | -1.56 (0.14) | +0.11 (0.06) | -0.26 (0.13) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.045335 | 0.0078266 | +0.70 (0.07) | -1.88 (0.14) | +0.05 (0.01) | -0.33 (0.09) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.045335 | 0.041553 | +0.75 (0.04) | -2.48 (0.13) | +0.01 (0.00) | +0.53 (0.05) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.045335 | 0.10602 | +0.75 (0.02) | -1.89 (0.06) | -0.00 (0.00) | +2.51 (0.11) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.13331 | 0.041553 | -0.79 (0.03) | -2.79 (0.13) | +0.01 (0.00) | +0.54 (0.05) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.24966 | 0.0011436 | -1.62 (0.14) | -1.42 (0.11) | +0.04 (0.02) | -0.29 (0.14) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.24966 | 0.0038074 | -1.56 (0.12) | -1.74 (0.13) | +0.21 (0.08) | -0.34 (0.12) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.24966 | 0.017265 | -1.48 (0.09) | -2.03 (0.12) | +0.05 (0.01) | -0.20 (0.04) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.24966 | 0.10602 | -1.46 (0.03) | -1.74 (0.05) | +0.00 (0.00) | +2.52 (0.11) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.39927 | 0.0078266 | -1.86 (0.11) | -1.89 (0.12) | +0.14 (0.03) | -0.31 (0.09) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.70909 | 0.0011436 | -2.61 (0.15) | -1.93 (0.14) | +0.16 (0.08) | -0.24 (0.12) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.70909 | 0.0078266 | -2.43 (0.12) | -2.27 (0.14) | +0.15 (0.03) | -0.34 (0.09) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.70909 | 0.041553 | -2.45 (0.08) | -2.89 (0.12) | +0.04 (0.00) | +0.54 (0.05) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.70909 | 0.10602 | -2.46 (0.05) | -2.31 (0.07) | -0.00 (0.00) | +2.52 (0.11) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 1.195 | 0.0011436 | -3.11 (0.14) | -2.38 (0.16) | +0.16 (0.08) | -0.22 (0.11) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 1.195 | 0.0038074 | -3.02 (0.13) | -2.71 (0.17) | +0.28 (0.11) | -0.41 (0.15) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 1.195 | 0.017265 | -2.90 (0.10) | -3.04 (0.16) | +0.09 (0.01) | -0.22 (0.04) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 1.195 | 0.10602 | -2.93 (0.05) | -2.75 (0.08) | +0.01 (0.00) | +2.53 (0.11) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.0206 | 0.00074135 | +0.54 (0.08) | -0.72 (0.07) | +0.09 (0.05) | -0.16 (0.08) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 0.0206 | 0.1426 | +0.61 (0.01) | -0.67 (0.02) | -0.01 (0.00) | +1.01 (0.03) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 1.4085 | 0.00074135 | -1.50 (0.06) | -1.17 (0.08) | +0.20 (0.10) | -0.16 (0.08) |
| lpflow_inputiso1n_1 | SLEEP_B->X | 1.4085 | 0.1426 | -1.32 (0.02) | -1.17 (0.03) | -0.00 (0.00) | +1.02 (0.03) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.026561 | 0.001008 | -1.67 (0.44) | -0.14 (0.07) | +0.01 (0.00) | +1.15 (0.58) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.026561 | 0.0059048 | -1.87 (0.26) | -0.00 (0.00) | -0.02 (0.00) | +0.34 (0.17) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.026561 | 0.027765 | -1.94 (0.09) | -0.03 (0.01) | -0.02 (0.00) | +0.03 (0.00) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.026561 | 0.058043 | -1.78 (0.04) | -0.01 (0.00) | -0.01 (0.00) | +0.02 (0.00) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.071259 | 0.027765 | -2.09 (0.09) | -0.03 (0.01) | -0.02 (0.00) | +0.51 (0.08) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.16426 | 0.001008 | -4.56 (0.72) | -1.82 (0.65) | +1.99 (0.60) | -0.78 (0.39) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.16426 | 0.0029407 | -3.45 (0.44) | -2.22 (0.64) | +2.29 (0.47) | -1.00 (0.41) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.16426 | 0.013281 | -1.99 (0.13) | -3.29 (0.56) | +0.77 (0.05) | +1.48 (0.36) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.16426 | 0.058043 | -1.86 (0.04) | +0.03 (0.00) | -0.01 (0.00) | +2.39 (0.19) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.35245 | 0.0059048 | -5.89 (0.45) | -3.54 (0.61) | +3.27 (0.39) | -1.87 (0.40) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.72434 | 0.001008 | -6.21 (0.50) | -2.17 (0.56) | +1.28 (0.19) | -1.23 (0.25) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.72434 | 0.0059048 | -7.71 (0.42) | -3.98 (0.56) | +0.26 (0.02) | -2.39 (0.33) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.72434 | 0.027765 | -4.26 (0.12) | -9.09 (0.59) | +7.50 (0.26) | -5.04 (0.40) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.72434 | 0.058043 | -1.67 (0.03) | -12.63 (0.56) | +5.47 (0.10) | +0.08 (0.00) |
| lpflow_isobufsrc_1 | SLEEP->X | 1.195 | 0.001008 | -4.18 (0.26) | -2.27 (0.65) | -0.51 (0.06) | -1.46 (0.21) |
| lpflow_isobufsrc_1 | SLEEP->X | 1.195 | 0.0029407 | -6.17 (0.32) | -3.15 (0.58) | -1.17 (0.10) | -2.06 (0.25) |
| lpflow_isobufsrc_1 | SLEEP->X | 1.195 | 0.013281 | -10.97 (0.35) | -7.10 (0.58) | -1.65 (0.08) | -4.34 (0.34) |
| lpflow_isobufsrc_1 | SLEEP->X | 1.195 | 0.058043 | -3.11 (0.05) | -15.66 (0.56) | +12.04 (0.21) | -8.47 (0.37) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.016624 | 0.0006905 | -1.60 (0.47) | -0.05 (0.03) | -0.01 (0.00) | +0.88 (0.44) |
| lpflow_isobufsrc_1 | SLEEP->X | 0.016624 | 0.072381 | -1.55 (0.03) | +0.01 (0.00) | -0.01 (0.00) | +0.01 (0.00) |
| lpflow_isobufsrc_1 | SLEEP->X | 1.4085 | 0.0006905 | -2.23 (0.13) | -1.11 (0.40) | +0.03 (0.00) | -0.77 (0.10) |
| lpflow_isobufsrc_1 | SLEEP->X | 1.4085 | 0.072381 | -2.14 (0.03) | -7.94 (0.23) | +6.17 (0.09) | -4.29 (0.16) |
| lpflow_isobufsrc_1 | A->X | 0.049773 | 0.00059292 | -0.82 (0.18) | +0.75 (0.13) | +0.01 (0.01) | +0.02 (0.01) |
| lpflow_isobufsrc_1 | A->X | 0.049773 | 0.0036304 | -0.90 (0.13) | +0.35 (0.05) | -0.01 (0.00) | -0.05 (0.03) |
| lpflow_isobufsrc_1 | A->X | 0.049773 | 0.023453 | -1.10 (0.05) | -0.01 (0.00) | -0.03 (0.00) | +0.51 (0.08) |
| lpflow_isobufsrc_1 | A->X | 0.049773 | 0.056166 | -0.91 (0.02) | +0.58 (0.04) | -0.02 (0.00) | +0.59 (0.05) |
| lpflow_isobufsrc_1 | A->X | 0.13775 | 0.023453 | -1.59 (0.07) | -0.77 (0.06) | -0.03 (0.00) | +0.51 (0.08) |
| lpflow_isobufsrc_1 | A->X | 0.2669 | 0.00059292 | -1.39 (0.20) | -2.20 (0.20) | +0.12 (0.05) | +0.18 (0.09) |
| lpflow_isobufsrc_1 | A->X | 0.2669 | 0.0014355 | -1.42 (0.18) | -2.44 (0.22) | +0.17 (0.05) | +0.18 (0.09) |
| lpflow_isobufsrc_1 | A->X | 0.2669 | 0.008285 | -1.62 (0.13) | -2.69 (0.21) | -0.08 (0.01) | +0.63 (0.22) |
| lpflow_isobufsrc_1 | A->X | 0.2669 | 0.056166 | -1.64 (0.04) | -1.70 (0.08) | -0.02 (0.00) | +0.76 (0.06) |
| lpflow_isobufsrc_1 | A->X | 0.46704 | 0.0036304 | -1.37 (0.13) | -2.79 (0.18) | +0.26 (0.05) | -0.14 (0.06) |
| lpflow_isobufsrc_1 | A->X | 0.78711 | 0.00059292 | -1.97 (0.21) | -2.92 (0.16) | +0.08 (0.03) | -0.37 (0.17) |
| lpflow_isobufsrc_1 | A->X | 0.78711 | 0.0036304 | -1.89 (0.17) | -3.76 (0.19) | +0.59 (0.11) | -0.48 (0.17) |
| lpflow_isobufsrc_1 | A->X | 0.78711 | 0.023453 | -1.99 (0.08) | -4.69 (0.19) | -0.07 (0.00) | +1.02 (0.16) |
| lpflow_isobufsrc_1 | A->X | 0.78711 | 0.056166 | -2.07 (0.04) | -3.65 (0.12) | +0.04 (0.00) | +1.24 (0.09) |
| lpflow_isobufsrc_1 | A->X | 1.244 | 0.00059292 | -1.71 (0.17) | -2.24 (0.09) | -0.10 (0.03) | -0.32 (0.12) |
| lpflow_isobufsrc_1 | A->X | 1.244 | 0.0014355 | -2.14 (0.20) | -2.77 (0.12) | +0.20 (0.05) | -0.59 (0.20) |
| lpflow_isobufsrc_1 | A->X | 1.244 | 0.008285 | -1.46 (0.10) | -4.55 (0.17) | +1.09 (0.11) | -0.55 (0.13) |
| lpflow_isobufsrc_1 | A->X | 1.244 | 0.056166 | -1.75 (0.04) | -3.22 (0.09) | +0.01 (0.00) | +2.03 (0.15) |
| lpflow_isobufsrc_1 | A->X | 0.025909 | 0.00052788 | -0.40 (0.10) | +0.68 (0.13) | -0.04 (0.02) | +0.19 (0.09) |
| lpflow_isobufsrc_1 | A->X | 0.025909 | 0.071817 | -0.40 (0.01) | +0.57 (0.03) | -0.01 (0.00) | +0.24 (0.01) |
| lpflow_isobufsrc_1 | A->X | 1.4232 | 0.00052788 | -0.82 (0.08) | -1.07 (0.04) | -0.10 (0.03) | -0.15 (0.05) |
| lpflow_isobufsrc_1 | A->X | 1.4232 | 0.071817 | -0.83 (0.01) | -1.48 (0.04) | +0.03 (0.00) | +0.97 (0.06) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.029592 | 0.0039764 | +1.58 (0.59) | -1.70 (0.85) | +0.44 (0.19) | +0.93 (0.47) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.029592 | 0.024193 | +1.59 (0.31) | -0.45 (0.23) | -0.05 (0.01) | +1.83 (0.92) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.029592 | 0.12135 | +0.13 (0.01) | -0.02 (0.01) | -0.58 (0.03) | +0.29 (0.07) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.029592 | 0.31534 | -0.05 (0.00) | +0.02 (0.00) | -0.25 (0.00) | -0.09 (0.01) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.11324 | 0.12135 | -0.06 (0.00) | -1.71 (0.33) | -0.70 (0.03) | +3.32 (0.77) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.25496 | 0.0039764 | -3.23 (0.47) | -1.83 (0.91) | -2.50 (0.58) | -0.95 (0.41) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.25496 | 0.012473 | -4.08 (0.49) | -2.17 (0.87) | -2.57 (0.47) | -1.10 (0.40) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.25496 | 0.051703 | -0.71 (0.05) | -4.48 (0.93) | +5.73 (0.55) | -2.03 (0.49) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.25496 | 0.31534 | -0.27 (0.01) | -3.80 (0.32) | -0.46 (0.01) | +7.13 (0.68) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.55424 | 0.024193 | -4.24 (0.28) | -2.52 (0.67) | -2.85 (0.30) | -1.36 (0.25) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.90952 | 0.0039764 | -1.77 (0.13) | -1.69 (0.85) | -1.39 (0.17) | -0.93 (0.16) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.90952 | 0.024193 | -3.00 (0.15) | -2.03 (0.58) | -2.22 (0.18) | -1.11 (0.15) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.90952 | 0.12135 | -11.83 (0.34) | -8.27 (0.72) | +6.44 (0.26) | -4.10 (0.34) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.90952 | 0.31534 | +0.82 (0.01) | -16.64 (0.81) | +18.10 (0.35) | -7.51 (0.42) |
| lpflow_isobufsrc_8 | SLEEP->X | 1.2984 | 0.0039764 | -1.49 (0.08) | -1.61 (0.81) | -0.97 (0.10) | -0.90 (0.12) |
| lpflow_isobufsrc_8 | SLEEP->X | 1.2984 | 0.012473 | -1.97 (0.10) | -1.80 (0.90) | -1.65 (0.14) | -1.02 (0.12) |
| lpflow_isobufsrc_8 | SLEEP->X | 1.2984 | 0.051703 | -8.57 (0.28) | -5.34 (0.85) | -6.21 (0.32) | -2.86 (0.25) |
| lpflow_isobufsrc_8 | SLEEP->X | 1.2984 | 0.31534 | -2.73 (0.04) | -18.91 (0.81) | +23.60 (0.44) | -8.95 (0.41) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.017347 | 0.0018906 | +1.18 (0.53) | -0.88 (0.44) | +0.36 (0.18) | +1.17 (0.58) |
| lpflow_isobufsrc_8 | SLEEP->X | 0.017347 | 0.41695 | +0.14 (0.00) | -0.01 (0.00) | -0.07 (0.00) | -0.04 (0.00) |
| lpflow_isobufsrc_8 | SLEEP->X | 1.4193 | 0.0018906 | -0.95 (0.05) | -1.07 (0.52) | -0.55 (0.06) | -0.59 (0.08) |
| lpflow_isobufsrc_8 | SLEEP->X | 1.4193 | 0.41695 | -1.34 (0.02) | -9.19 (0.32) | +11.50 (0.17) | -4.33 (0.17) |
| lpflow_isobufsrc_8 | A->X | 0.066364 | 0.0022459 | -0.90 (0.13) | +0.56 (0.08) | +0.10 (0.04) | -0.04 (0.02) |
| lpflow_isobufsrc_8 | A->X | 0.066364 | 0.016576 | -1.00 (0.11) | +0.48 (0.06) | -0.05 (0.01) | -0.08 (0.04) |
| lpflow_isobufsrc_8 | A->X | 0.066364 | 0.13436 | -1.20 (0.05) | -0.49 (0.04) | -0.04 (0.00) | +0.26 (0.04) |
| lpflow_isobufsrc_8 | A->X | 0.066364 | 0.32835 | -0.94 (0.02) | +0.08 (0.01) | -0.07 (0.00) | +0.67 (0.05) |
| lpflow_isobufsrc_8 | A->X | 0.20262 | 0.13436 | -1.53 (0.06) | -1.38 (0.09) | -0.03 (0.00) | +0.32 (0.05) |
| lpflow_isobufsrc_8 | A->X | 0.34147 | 0.0022459 | -1.63 (0.15) | -2.07 (0.15) | -0.01 (0.01) | +0.09 (0.04) |
| lpflow_isobufsrc_8 | A->X | 0.34147 | 0.0073846 | -1.59 (0.14) | -2.01 (0.15) | +0.07 (0.02) | +0.18 (0.09) |
| lpflow_isobufsrc_8 | A->X | 0.34147 | 0.042953 | -2.14 (0.14) | -2.91 (0.19) | +0.08 (0.01) | +0.37 (0.11) |
| lpflow_isobufsrc_8 | A->X | 0.34147 | 0.32835 | -1.78 (0.04) | -2.07 (0.09) | -0.07 (0.00) | +0.99 (0.08) |
| lpflow_isobufsrc_8 | A->X | 0.53968 | 0.016576 | -1.54 (0.11) | -2.07 (0.12) | +0.03 (0.01) | -0.24 (0.09) |
| lpflow_isobufsrc_8 | A->X | 0.81936 | 0.0022459 | -1.77 (0.13) | -2.25 (0.11) | +0.03 (0.01) | -0.32 (0.12) |
| lpflow_isobufsrc_8 | A->X | 0.81936 | 0.016576 | -1.91 (0.13) | -2.60 (0.12) | +0.10 (0.02) | -0.41 (0.13) |
| lpflow_isobufsrc_8 | A->X | 0.81936 | 0.13436 | -1.91 (0.07) | -4.12 (0.16) | +0.13 (0.01) | +0.72 (0.11) |
| lpflow_isobufsrc_8 | A->X | 0.81936 | 0.32835 | -1.83 (0.04) | -3.26 (0.11) | -0.06 (0.00) | +1.30 (0.10) |
| lpflow_isobufsrc_8 | A->X | 1.244 | 0.0022459 | -2.17 (0.15) | -2.66 (0.10) | +0.02 (0.00) | -0.41 (0.13) |
| lpflow_isobufsrc_8 | A->X | 1.244 | 0.0073846 | -2.12 (0.14) | -2.69 (0.10) | +0.03 (0.01) | -0.42 (0.12) |
| lpflow_isobufsrc_8 | A->X | 1.244 | 0.042953 | -2.77 (0.14) | -4.77 (0.17) | +0.79 (0.09) | -0.83 (0.18) |
| lpflow_isobufsrc_8 | A->X | 1.244 | 0.32835 | -2.17 (0.04) | -4.14 (0.12) | -0.03 (0.00) | +1.80 (0.13) |
| lpflow_isobufsrc_8 | A->X | 0.031136 | 0.0011547 | -0.25 (0.04) | +0.51 (0.08) | +0.05 (0.02) | +0.01 (0.00) |
| lpflow_isobufsrc_8 | A->X | 0.031136 | 0.42085 | -0.27 (0.01) | +0.23 (0.01) | -0.01 (0.00) | +0.29 (0.02) |
| lpflow_isobufsrc_8 | A->X | 1.4232 | 0.0011547 | -1.05 (0.07) | -1.27 (0.05) | -0.02 (0.01) | -0.18 (0.06) |
| lpflow_isobufsrc_8 | A->X | 1.4232 | 0.42085 | -1.05 (0.02) | -1.92 (0.05) | +0.01 (0.00) | +0.89 (0.05) |
| lpflow_clkbufkapwr_4 | A->X | 0.066364 | 0.0018881 | +0.06 (0.01) | +0.12 (0.02) | +0.09 (0.04) | -0.08 (0.04) |
| lpflow_clkbufkapwr_4 | A->X | 0.066364 | 0.01849 | -0.32 (0.04) | -0.54 (0.06) | +0.20 (0.05) | -0.13 (0.05) |
| lpflow_clkbufkapwr_4 | A->X | 0.066364 | 0.099858 | +0.19 (0.01) | -0.15 (0.01) | +0.30 (0.02) | +0.73 (0.08) |
| lpflow_clkbufkapwr_4 | A->X | 0.066364 | 0.32873 | +0.27 (0.01) | +0.25 (0.01) | -0.00 (0.00) | +0.75 (0.02) |
| lpflow_clkbufkapwr_4 | A->X | 0.20262 | 0.099858 | -1.07 (0.06) | -0.73 (0.04) | +0.35 (0.02) | +0.75 (0.08) |
| lpflow_clkbufkapwr_4 | A->X | 0.34147 | 0.0018881 | -2.24 (0.21) | -2.40 (0.18) | -0.22 (0.11) | -0.24 (0.12) |
| lpflow_clkbufkapwr_4 | A->X | 0.34147 | 0.0061455 | -2.39 (0.21) | -2.56 (0.19) | -0.05 (0.02) | -0.07 (0.04) |
| lpflow_clkbufkapwr_4 | A->X | 0.34147 | 0.041937 | -2.31 (0.15) | -2.63 (0.16) | +0.76 (0.11) | +0.85 (0.18) |
| lpflow_clkbufkapwr_4 | A->X | 0.34147 | 0.32873 | -1.88 (0.04) | -1.74 (0.05) | +0.08 (0.00) | +0.88 (0.03) |
| lpflow_clkbufkapwr_4 | A->X | 0.57548 | 0.01849 | -3.61 (0.24) | -4.15 (0.22) | +0.46 (0.11) | -0.11 (0.03) |
| lpflow_clkbufkapwr_4 | A->X | 0.90952 | 0.0018881 | -2.58 (0.17) | -2.82 (0.13) | -0.56 (0.21) | -0.52 (0.21) |
| lpflow_clkbufkapwr_4 | A->X | 0.90952 | 0.01849 | -3.75 (0.21) | -4.19 (0.18) | +0.39 (0.08) | -0.38 (0.10) |
| lpflow_clkbufkapwr_4 | A->X | 0.90952 | 0.099858 | -2.15 (0.08) | -3.59 (0.12) | +1.39 (0.09) | +1.58 (0.16) |
| lpflow_clkbufkapwr_4 | A->X | 0.90952 | 0.32873 | -2.18 (0.04) | -2.81 (0.06) | +0.47 (0.01) | +2.48 (0.08) |
| lpflow_clkbufkapwr_4 | A->X | 1.2984 | 0.0018881 | -1.97 (0.12) | -2.07 (0.08) | -0.48 (0.16) | -0.43 (0.15) |
| lpflow_clkbufkapwr_4 | A->X | 1.2984 | 0.0061455 | -2.57 (0.14) | -2.57 (0.10) | -0.69 (0.19) | -0.74 (0.22) |
| lpflow_clkbufkapwr_4 | A->X | 1.2984 | 0.041937 | -2.93 (0.13) | -3.96 (0.13) | +1.80 (0.23) | +0.47 (0.08) |
| lpflow_clkbufkapwr_4 | A->X | 1.2984 | 0.32873 | -1.56 (0.03) | -2.14 (0.04) | +0.74 (0.02) | +3.40 (0.11) |
| lpflow_clkbufkapwr_4 | A->X | 0.031136 | 0.0010552 | +0.00 (0.00) | +0.04 (0.01) | +0.26 (0.13) | +0.05 (0.02) |
| lpflow_clkbufkapwr_4 | A->X | 0.031136 | 0.46039 | +0.21 (0.00) | +0.15 (0.00) | +0.00 (0.00) | +0.25 (0.01) |
| lpflow_clkbufkapwr_4 | A->X | 1.4193 | 0.0010552 | -1.26 (0.08) | -1.29 (0.05) | -0.37 (0.12) | -0.26 (0.09) |
| lpflow_clkbufkapwr_4 | A->X | 1.4193 | 0.46039 | -0.92 (0.01) | -1.28 (0.02) | +0.28 (0.00) | +1.33 (0.03) |
| lpflow_clkinvkapwr_2 | A->Y | 0.024424 | 0.0013706 | -0.06 (0.03) | +0.15 (0.08) | +1.25 (0.63) | +0.89 (0.44) |
| lpflow_clkinvkapwr_2 | A->Y | 0.024424 | 0.016352 | -0.09 (0.03) | -0.10 (0.03) | +0.04 (0.01) | +0.01 (0.00) |
| lpflow_clkinvkapwr_2 | A->Y | 0.024424 | 0.092291 | -0.09 (0.01) | -0.08 (0.01) | -0.00 (0.00) | +0.00 (0.00) |
| lpflow_clkinvkapwr_2 | A->Y | 0.024424 | 0.27236 | -0.07 (0.00) | -0.07 (0.00) | +0.00 (0.00) | +0.01 (0.00) |
| lpflow_clkinvkapwr_2 | A->Y | 0.069122 | 0.092291 | -0.06 (0.00) | -0.10 (0.01) | -0.01 (0.00) | -0.00 (0.00) |
| lpflow_clkinvkapwr_2 | A->Y | 0.16426 | 0.0013706 | -2.00 (0.61) | -1.83 (0.66) | -1.02 (0.50) | -1.00 (0.50) |
| lpflow_clkinvkapwr_2 | A->Y | 0.16426 | 0.0054334 | -3.20 (0.73) | -2.99 (0.76) | -1.53 (0.56) | -1.60 (0.60) |
| lpflow_clkinvkapwr_2 | A->Y | 0.16426 | 0.036108 | -0.54 (0.06) | -0.69 (0.08) | +4.14 (0.60) | +4.23 (0.60) |
| lpflow_clkinvkapwr_2 | A->Y | 0.16426 | 0.27236 | -0.07 (0.00) | -0.10 (0.00) | -0.00 (0.00) | +0.01 (0.00) |
| lpflow_clkinvkapwr_2 | A->Y | 0.35245 | 0.016352 | -6.62 (0.69) | -6.24 (0.74) | -2.96 (0.48) | -3.38 (0.55) |
| lpflow_clkinvkapwr_2 | A->Y | 0.72434 | 0.0013706 | -2.38 (0.36) | -2.27 (0.55) | -1.72 (0.33) | -1.56 (0.33) |
| lpflow_clkinvkapwr_2 | A->Y | 0.72434 | 0.016352 | -8.40 (0.60) | -7.64 (0.68) | -4.81 (0.51) | -4.82 (0.52) |
| lpflow_clkinvkapwr_2 | A->Y | 0.72434 | 0.092291 | -15.31 (0.54) | -16.51 (0.61) | +10.69 (0.55) | +8.71 (0.43) |
| lpflow_clkinvkapwr_2 | A->Y | 0.72434 | 0.27236 | +0.14 (0.00) | +0.27 (0.01) | +17.86 (0.37) | +19.89 (0.41) |
| lpflow_clkinvkapwr_2 | A->Y | 1.195 | 0.0013706 | -2.49 (0.29) | -2.44 (0.57) | -1.71 (0.24) | -1.69 (0.26) |
| lpflow_clkinvkapwr_2 | A->Y | 1.195 | 0.0054334 | -5.37 (0.45) | -5.01 (0.66) | -3.91 (0.42) | -3.57 (0.41) |
| lpflow_clkinvkapwr_2 | A->Y | 1.195 | 0.036108 | -14.18 (0.57) | -13.04 (0.63) | -7.75 (0.45) | -7.96 (0.47) |
| lpflow_clkinvkapwr_2 | A->Y | 1.195 | 0.27236 | -7.91 (0.13) | -10.17 (0.17) | +34.69 (0.70) | +35.19 (0.69) |
| lpflow_clkinvkapwr_2 | A->Y | 0.014327 | 0.00071765 | +0.09 (0.05) | +0.12 (0.06) | +0.42 (0.21) | +0.30 (0.15) |
| lpflow_clkinvkapwr_2 | A->Y | 0.014327 | 0.36909 | -0.03 (0.00) | -0.02 (0.00) | +0.01 (0.00) | +0.02 (0.00) |
| lpflow_clkinvkapwr_2 | A->Y | 1.4085 | 0.00071765 | -1.06 (0.13) | -1.05 (0.29) | -0.69 (0.09) | -0.72 (0.11) |
| lpflow_clkinvkapwr_2 | A->Y | 1.4085 | 0.36909 | -4.02 (0.05) | -5.15 (0.07) | +16.86 (0.26) | +17.13 (0.25) |

Independent checks (ilbend.signoff.cell_checks: another deck and method for each entry type):

| cell | delays and transitions at unseen points | timing sense | pin capacitance (AC; by edge) | max_capacitance (direct run: transition off max_transition) |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | passed, worst 0.22 of the limit | passed: A->X positive_unate, SLEEP->X negative_unate | passed, worst +0.20 % | passed, worst +0.04 ps |
| lpflow_inputiso1n_1 | passed, worst 0.32 of the limit | passed: A->X positive_unate, SLEEP_B->X negative_unate | passed, worst -0.27 % | passed, worst +0.03 ps |
| lpflow_isobufsrc_1 | passed, worst 0.72 of the limit | passed: SLEEP->X negative_unate, A->X positive_unate | passed, worst -0.48 % | passed, worst -0.27 ps |
| lpflow_isobufsrc_8 | passed, worst 0.93 of the limit | passed: SLEEP->X negative_unate, A->X positive_unate | passed, worst -0.09 % | passed, worst -0.15 ps |
| lpflow_clkbufkapwr_4 | passed, worst 0.24 of the limit | passed: A->X positive_unate | passed, worst -0.16 % | passed, worst -0.00 ps |
| lpflow_clkinvkapwr_2 | passed, worst 0.76 of the limit | passed: A->Y negative_unate | passed, worst -0.08 % | passed, worst -0.27 ps |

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
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | kit-table median at the kit's index points | SLEEP->X cell_fall against sky130_fd_sc_hd__tt_025C_1v80.lib | median |error| 10.0 % (signed median -9.7 %, 49 points) | 10 % (tolerances.kit_table_median.extracted) | `kit-median:extracted:sky130_fd_sc_hd__lpflow_isobufsrc_8` |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | kit-table median at the kit's index points | A->X fall_transition against sky130_fd_sc_hd__tt_025C_1v80.lib | median |error| 10.4 % (signed median +3.6 %, 49 points) | 10 % (tolerances.kit_table_median.extracted) | `kit-median:extracted:sky130_fd_sc_hd__lpflow_isobufsrc_8` |
