# Ilbend report: ilbend_spine (tt, 25.0 C, 1.8 V)

Model library: /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt

## Resistor

| figure | predicted | ngspice | error |
|---|---|---|---|
| R (ohm) | 8159.1 | 8149.3 (kit device, l=15.780 um, extraction) | +0.12 % |
| C (fF) | 3.683 | | |
| f3dB (GHz) | 12.872 | 12.856 (16-segment ladder) | +0.12 % |
| f3dB, one kit instance (GHz) | | 10.580 | -17.7 % vs ladder |
| 50 % step delay, far end 7.44 fF (ps) | 54.07 | 53.90 | +0.30 % |

Device figures (ngspice of the kit device): R_sq 316.58 ohm/sq, dW -0.0439 um, R_h 213.4 ohm, C 180.9 aF/um + 0.827 fF; N_U 1.8117 squares.

## A -> X at the SDC point (ns)

| run | rise | fall | rise error | fall error |
|---|---|---|---|---|
| ngspice (transistor level) | 0.4589 | 0.4134 | | |
| OpenSTA flat | 0.4579 | 0.4132 | -0.20 % | -0.07 % |
| OpenSTA hier_ladder | 0.4847 | 0.4223 | +5.64 % | +2.15 % |
| OpenSTA hier_pi | 0.4790 | 0.4157 | +4.39 % | +0.56 % |
| OpenSTA flat_sdf | 0.4589 | 0.4134 | +0.00 % | +0.00 % |
| OpenSTA hier_sdf | 0.4589 | 0.4134 | +0.00 % | +0.00 % |

## Held-out points (macro; worst |error|, ns)

- A->X cell_rise: 3.36 ps
- A->X cell_fall: 5.34 ps
- A->X rise_transition: 0.53 ps
- A->X fall_transition: 0.36 ps
- SLEEP->X cell_rise: 2.26 ps
- SLEEP->X cell_fall: 2.68 ps
- SLEEP->X rise_transition: 0.55 ps
- SLEEP->X fall_transition: 0.29 ps

## Cells against the kit's tables (median |error|, plain netlists)

- sky130_fd_sc_hd__lpflow_isobufsrc_1: worst table median 22.7 %
- sky130_fd_sc_hd__lpflow_inputiso0p_1: worst table median 36.4 %

ngspice runs started: 0; wall time 12.0 s
