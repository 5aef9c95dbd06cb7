# Figures not yet met

The one list of figures that Ilbend does not meet yet. CI prints it; a test of a figure listed here
is an expected failure that must still fail (strict), so a row that becomes met has to be removed.
No release is cut while this list holds a row.

| id | figure | measured | limit | why, as measured |
|---|---|---|---|---|
| `kit-median:sky130_fd_sc_hd__lpflow_inputiso0p_1` | inputiso0p_1 (Magic-extracted netlist) against the kit's shipped tt tables, median error per table | falling output faster than the kit's: fall_transition -14.0 % (A->X) and -14.7 % (SLEEP->X), SLEEP->X cell_fall -13.5 %; every other table of the two spine cells within 9.5 % | 10 % (extracted netlists) | the error grows with load (-6 % to -17 %) and not with input slew, so it is the output's drive, not the input waveform or the parasitic capacitance; the kit's own tables do not scale with transistor width (isobufsrc_1 to _8 pull-up 5.1x in the kit's tables, 8.0x in ours), which points at a different model or netlist behind the kit's tables. With the kit's other model library (combined) the same extracted netlists put the falling tables within 5 % but the rising ones 18-19 % slow (isobufsrc_1 too): neither library alone reproduces the kit's tables |
| `playback-pi:res_xhigh_po_0p69` | the SPEF pi of the resistor net played back in ngspice in place of the ladder, A->X at the SDC point, for the spine's drawing in res_xhigh_po_0p69 (R 46.3 kohm, C 3.5 fF) | falling edge -98 ps (-9.0 %), rising +5.7 ps | max(5 %, 2 ps): 54 ps | the MOS gate load's capacitance is non-linear (large above Vth) and a SPEF, so the pi, holds it as one linear value from the charge of a full swing: the exact 20-segment ladder with that linear value is already -61 ps on the falling edge; the pi's own far-end error (R_pi C2 below Elmore, -8 % of the line's delay at C_L/C = 2.3) adds the rest. The spine (R 8.1 kohm) passes: +11.2 / -8.8 ps against 27.2 / 24.7 ps |
