# Ilbend report: ilbend_spine (tt, 25.0 C, 1.8 V)

Model library: /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt

## Resistor

| figure | predicted | ngspice | error |
|---|---|---|---|
| R (ohm) | 8159.1 | 8149.3 (kit device, l=15.780 um, extraction) | +0.12 % |
| C (fF) | 3.683 | | |
| f3dB (GHz) | 12.872 | 12.856 (16-segment ladder) | +0.12 % |
| f3dB, one kit instance (GHz) | | 10.580 | -17.7 % vs ladder |
| 50 % step delay, far end 8.21 fF (ps) | 58.43 | 58.26 | +0.30 % |

## Layout

DRC errors: magic 0, klayout 0; LVS: match; Magic's resistor l = 15.78 um, w = 0.69 um; wiring capacitance per net (fF, flat extraction, cells' own wiring included): A 0.490, SLEEP 1.240, VGND 7.162, VPWR 3.813, X 0.472, XDRV/a_265_297# 0.028, XDRV/a_74_47# 0.823, XRCV/a_207_413# 0.865, XRCV/a_27_413# 0.994, XRCV/a_297_47# 0.013, rfar 3.460, rnear 1.617.

Device figures (ngspice of the kit device): R_sq 316.58 ohm/sq, dW -0.0439 um, R_h 213.4 ohm, C 180.9 aF/um + 0.827 fF; N_U 1.8117 squares.

## A -> X at the SDC point (ns)

| run | rise | fall | rise error | fall error |
|---|---|---|---|---|
| ngspice (transistor level) | 0.5437 | 0.4940 | | |
| OpenSTA flat | 0.5426 | 0.4937 | -0.22 % | -0.07 % |
| OpenSTA hier_ladder | 0.5708 | 0.4876 | +4.98 % | -1.30 % |
| OpenSTA hier_pi | 0.5646 | 0.4800 | +3.83 % | -2.84 % |
| OpenSTA flat_sdf | 0.5437 | 0.4940 | -0.00 % | -0.00 % |
| OpenSTA hier_sdf | 0.5437 | 0.4940 | -0.00 % | -0.00 % |

## Held-out points (macro; worst |error|, ns)

- A->X cell_rise: 1.69 ps
- A->X cell_fall: 2.74 ps
- A->X rise_transition: 0.67 ps
- A->X fall_transition: 0.24 ps
- SLEEP->X cell_rise: 2.34 ps
- SLEEP->X cell_fall: 2.34 ps
- SLEEP->X rise_transition: 0.70 ps
- SLEEP->X fall_transition: 0.23 ps

## Cells against the kit's tables (median |error|, extracted netlists)

- sky130_fd_sc_hd__lpflow_isobufsrc_1: worst table median 9.5 %
- sky130_fd_sc_hd__lpflow_inputiso0p_1: worst table median 14.7 %

Settings: corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked.
