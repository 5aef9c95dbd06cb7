# Figures not yet met

The one list of figures that Ilbend does not meet yet. CI prints it; a test of a figure listed here
is an expected failure that must still fail (strict), so a row that becomes met has to be removed.
No release is cut while this list holds a row.

| id | figure | measured | limit | why, as measured |
|---|---|---|---|---|
| `kit-median:sky130_fd_sc_hd__lpflow_inputiso0p_1` | inputiso0p_1 (Magic-extracted netlist) against the kit's shipped tt tables, median error per table | falling output faster than the kit's: fall_transition -14.0 % (A->X) and -14.7 % (SLEEP->X), SLEEP->X cell_fall -13.5 %; every other table of the two spine cells within 9.5 % | 10 % (extracted netlists) | the error grows with load (-6 % to -17 %) and not with input slew, so it is the output's drive, not the input waveform or the parasitic capacitance; the kit's own tables do not scale with transistor width (isobufsrc_1 to _8 pull-up 5.1x in the kit's tables, 8.0x in ours), which points at a different model or netlist behind the kit's tables. With the kit's other model library (combined) the same extracted netlists put the falling tables within 5 % but the rising ones 18-19 % slow (isobufsrc_1 too): neither library alone reproduces the kit's tables |
| `playback-pi:res_xhigh_po_5p73` | the resistor net's reduced model (the SPEF's O'Brien-Savarino pi, its moments with the MOS gate load, less the load's linear value: the load stays a device) played back in ngspice in place of the 20-segment ladder, A->X at the SDC point, on lines heavier than their load (C_L/C below about 0.5) | xhigh_po_5p73 (R 15.5 kohm, C_L/C 0.2): rise -84.5 ps, fall -91.2 ps; xhigh_po_2p85 (R 18.7 kohm): -44.3 / -51.9 ps; the other eight members and the spine pass (spine -6.6 / -7.5 ps against 27 / 25 ps) | max(5 %, 2 ps): 61 / 51 ps (5p73), 41 / 41 ps (2p85) | a pi has one far-end pole, R_pi C2, which falls short of the distributed line's delay as the line's own C takes over from the load: by closed form -26.8 % of the open line's t50 (line.model_bands), and the played-back error is always early, on both edges; held as one linear value in the pi instead of the device, the gate load's non-linear capacitance alone puts a 46 kohm line's falling edge 61 ps early, so the load stays a device |
