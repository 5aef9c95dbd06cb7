# Figures not yet met

The one list of figures that Ilbend does not meet yet. CI prints it; a test of a figure listed here
is an expected failure that must still fail (strict), so a row that becomes met has to be removed.
No release is cut while this list holds a row.

| id | figure | measured | limit | why, as measured |
|---|---|---|---|---|
| `held-out:sky130_fd_sc_hd__lpflow_isobufsrc_1:SLEEP->X:cell_fall` | isobufsrc_1 SLEEP->X cell_fall, Liberty-interpolated at a held-out point vs a direct ngspice run | -3.2 ps (-5.3 %) at (0.4286 ns, 0.00177 pF) | max(5 %, 2 ps) | the delay is not monotonic in input slew (0.0497 ns at 0.282 ns, 0.0600 ns at 0.4286 ns, 0.0483 ns at 0.651 ns, load 0.00116 pF): bilinear interpolation on the spec's 7-point slew index misses the hump; the kit's own tables use the same index |
| `kit-median:sky130_fd_sc_hd__lpflow_inputiso0p_1` | inputiso0p_1 tables against the kit's shipped tt tables, median error per table | 36.4 % (SLEEP->X cell_fall), 27.9 % (SLEEP->X fall_transition) | 25 % (plain netlists) | ours are faster: the kit's transistor netlist carries no parasitic capacitance; the kit's tables were made from extracted netlists (to be met by characterising Magic-extracted netlists against the 10 % bound) |
