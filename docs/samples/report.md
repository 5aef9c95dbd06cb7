# Ilbend report: ilbend_spine (tt, 25.0 C, 1.8 V)

Model library: $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy)

Timing spec: ../shared/spec/timing.yaml beside the repository, sha256 ce97af7794f2

## Resistor

| figure | predicted | ngspice | error | limit |
|---|---|---|---|---|
| R (ohm) | 8151.9 | 8149.3 (kit device, l=15.780 um, extraction) | +0.03 % | +-2.0 % |
| C (fF) | 3.680 | | | |
| f3dB (GHz) | 12.892 | 12.891 (20-segment ladder) | +0.01 % | +-5.0 % |
| f3dB, one kit instance (GHz) | | 10.605 | -17.7 % vs ladder | reported, not gated |
| 50 % step delay, far end 8.20 fF (ps) | 58.26 | 58.25 | +0.02 % | +-5.0 % |

## Layout

DRC errors: magic 0, klayout 0; LVS: match; Magic's resistor l = 15.78 um, w = 0.69 um; wiring capacitance per net (fF, flat extraction, cells' own wiring included): A 0.490, SLEEP 1.240, VGND 7.162, VPWR 3.813, X 0.472, XDRV/a_265_297# 0.028, XDRV/a_74_47# 0.823, XRCV/a_207_413# 0.865, XRCV/a_27_413# 0.994, XRCV/a_297_47# 0.013, rfar 3.460, rnear 1.617.

Drawn body (poly under poly.res, our Laplace solver): 23.07917 squares solved whole (error estimate 1.1e-03); by parts legs/W + n_U N_U = 23.07906 (+0.0005 %, limit +-0.1 %); Magic's l/W = 22.86957 (-0.91 % against ours).

Device figures (ngspice of the kit device): R_sq 316.58 ohm/sq, dW -0.0439 um, R_h 213.4 ohm, C 180.9 aF/um + 0.827 fF; N_U 1.80040 squares (Laplace solver table data/uturn_squares.json, PCHIP at gap/W = 0.69565).

## The line's models against the 20-segment ladder (far end loaded)

| flavour | l (um) | R (kohm) | C (fF) | C_L/C | ladder 20 t50 (ps) | 10 vs 20 t50 | ladder 20 f3dB (GHz) | 10 vs 20 f3dB | Elmore T_D / t50 | Elmore ln2 T_D | Elmore f3dB | pi t50 | pi f3dB | kit t50 | kit f3dB | kit f3dB, far end open |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| res_high_po_0p69 | 15.78 | 8.15 | 3.68 | 2.228 | 58.25 | -0.016 % | 2.0602 | -0.048 % | 1.4054 | -2.6 % | -5.6 % | -8.4 % | +0.4 % | -2.7 % | -5.7 % | -17.7 % |

Limits: 10 vs 20 segments within +-0.5 % (tolerances.ladder_convergence); each model inside its closed-form band +- 0.005 (model / ladder - 1; Elmore T_D / t50 as a ratio): elmore_delay_ratio [1.3201, 1.4427]; elmore_f3db_error [-0.1778, +0.0000]; pi_t50_error [-0.2680, +0.0000]; pi_f3db_error [+0.0000, +0.0278]; kit_t50_error [-0.0849, +0.0000]; kit_f3db_error [-0.1778, +0.0000]; kit_open_f3db_error [-0.1778, -0.1778].

## A -> X at the SDC point (ns; rise and fall are the output's edges)

| run | rise | fall | rise error | fall error | limit |
|---|---|---|---|---|---|
| ngspice (transistor level) | 0.5515 | 0.5254 | | | |
| OpenSTA flat | 0.5499 | 0.5254 | -0.29 % | +0.01 % | +-10 % |
| OpenSTA hier_ladder | 0.5773 | 0.5149 | +4.67 % | -2.00 % | +-10 % |
| OpenSTA hier_pi | 0.5709 | 0.5073 | +3.52 % | -3.44 % | +-10 % |
| OpenSTA flat_sdf | 0.5515 | 0.5254 | -0.00 % | +0.00 % | +-10 % |
| OpenSTA hier_sdf | 0.5515 | 0.5254 | -0.00 % | -0.00 % | +-10 % |

## SLEEP -> X at the SDC point (ns; rise and fall are the output's edges)

| run | rise | fall | rise error | fall error | limit |
|---|---|---|---|---|---|
| ngspice (transistor level) | 0.5305 | 0.2229 | | | |
| OpenSTA flat | 0.5302 | 0.2218 | -0.07 % | -0.49 % | +-10 % |
| OpenSTA flat_sdf | 0.5305 | 0.2229 | +0.00 % | +0.00 % | +-10 % |

SDF of OpenSTA flat_sdf, read back: every IOPATH and INTERCONNECT on a timed path, each output edge; 12 pin arrivals equal to the ngspice stage times within 4e-06 ns.
SDF of OpenSTA hier_sdf, read back: every IOPATH and INTERCONNECT on a timed path, each output edge; 10 pin arrivals equal to the ngspice stage times within 5e-06 ns.

## Against the independent deck (40-segment ladder, waveforms' crossings in Python; ilbend/signoff/stage_check.py)

| figure | written | independent | error | limit |
|---|---|---|---|---|
| ilbend_spine_flat.sdf IOPATH u_macro/A -> u_macro/X rise typ | 0.551544 | 0.551542 | +0.00 ps | +-27.58 ps |
| ilbend_spine_flat.sdf IOPATH u_macro/A -> u_macro/X fall typ | 0.525370 | 0.525363 | +0.01 ps | +-26.27 ps |
| ilbend_spine_flat.sdf IOPATH u_macro/SLEEP -> u_macro/X rise typ | 0.530518 | 0.532741 | -2.22 ps | +-26.64 ps |
| ilbend_spine_flat.sdf IOPATH u_macro/SLEEP -> u_macro/X fall typ | 0.222919 | 0.222919 | +0.00 ps | +-11.15 ps |
| ilbend_spine_hier.sdf INTERCONNECT u_drv/X -> u_rcv/A rise typ | 0.102556 | 0.102556 | +0.00 ps | +-5.13 ps |
| ilbend_spine_hier.sdf INTERCONNECT u_drv/X -> u_rcv/A fall typ | 0.092555 | 0.092559 | -0.00 ps | +-4.63 ps |
| ilbend_spine_hier.sdf IOPATH u_drv/A -> u_drv/X rise typ | 0.205443 | 0.205442 | +0.00 ps | +-10.27 ps |
| ilbend_spine_hier.sdf IOPATH u_drv/A -> u_drv/X fall typ | 0.162497 | 0.162493 | +0.00 ps | +-8.12 ps |
| ilbend_spine_hier.sdf IOPATH u_rcv/A -> u_rcv/X rise typ | 0.243545 | 0.243544 | +0.00 ps | +-12.18 ps |
| ilbend_spine_hier.sdf IOPATH u_rcv/A -> u_rcv/X fall typ | 0.270318 | 0.270312 | +0.01 ps | +-13.52 ps |
| A->X cell_fall at the SDC point (0.1 ns, 0.01 pF) | 0.525400 | 0.525363 | +0.04 ps | +-26.27 ps |
| A->X fall_transition at the SDC point (0.1 ns, 0.01 pF) | 0.067071 | 0.067036 | +0.04 ps | +-3.35 ps |
| A->X cell_rise at the SDC point (0.1 ns, 0.01 pF) | 0.549928 | 0.551542 | -1.61 ps | +-27.58 ps |
| A->X rise_transition at the SDC point (0.1 ns, 0.01 pF) | 0.115566 | 0.115285 | +0.28 ps | +-5.76 ps |
| SLEEP->X cell_rise at the SDC point (0.1 ns, 0.01 pF) | 0.530172 | 0.532741 | -2.57 ps | +-26.64 ps |
| SLEEP->X rise_transition at the SDC point (0.1 ns, 0.01 pF) | 0.115769 | 0.115361 | +0.41 ps | +-5.77 ps |
| SLEEP->X cell_fall at the SDC point (0.1 ns, 0.01 pF) | 0.221831 | 0.222919 | -1.09 ps | +-11.15 ps |
| SLEEP->X fall_transition at the SDC point (0.1 ns, 0.01 pF) | 0.062202 | 0.062143 | +0.06 ps | +-3.11 ps |

Stage times (path_stages_ns in report.json): 24 of 24 arrivals and transitions within their limits.

## Playback of the reduced net (ilbend_spine_pi.spice) in place of the ladder, A->X at the SDC point (ns)

| edge | transistor level | played back | error | limit |
|---|---|---|---|---|
| rise | 0.5515 | 0.5450 | -6.6 ps | +-27.6 ps |
| fall | 0.5254 | 0.5179 | -7.4 ps | +-26.3 ps |

Within tolerances.transistor_point_worst: yes.

## Held-out points (macro; worst |error|; each point's limit max(5 %, 2 ps))

- A->X cell_rise: 2.54 ps
- A->X cell_fall: 3.77 ps
- A->X rise_transition: 0.50 ps
- A->X fall_transition: 1.33 ps
- SLEEP->X cell_rise: 3.10 ps
- SLEEP->X cell_fall: 2.56 ps
- SLEEP->X rise_transition: 0.48 ps
- SLEEP->X fall_transition: 2.16 ps

## Cells against the kit's tables (median |error|, extracted netlists)

- sky130_fd_sc_hd__lpflow_isobufsrc_1: worst table median 5.5 % (limit 10 %)
- sky130_fd_sc_hd__lpflow_inputiso0p_1: worst table median 8.9 % (limit 10 %)

Settings: corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked.

The macro's files were written: ilbend_cells_tt.lib, ilbend_spine.sdc, ilbend_spine.v, ilbend_spine_flat.sdf, ilbend_spine_hier.sdf, ilbend_spine_ladder.spef, ilbend_spine_pi.spef, ilbend_spine_pi.spice, ilbend_spine_top.v, ilbend_spine_tt.lib.

## Left out

Nothing: every item passed every gate and was written.
