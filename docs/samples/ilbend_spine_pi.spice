* Ilbend: net rfar, 1 resistor(s); near = u_drv:X, far = u_rcv:A; units ohm, F
* the SPEF pi of rfar (C1 with the near wiring, C2 with the far wiring), less the MOS gate load's 6.3319 fF, which a netlist holds as a device; ilbend 0.1.0: ngspice, $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy); corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked
.subckt ilbend_line near far gnd
R0 near far 7.114116674e+03
C0 near gnd 1.701127904e-15
C1 far gnd 4.410595296e-15
.ends ilbend_line
