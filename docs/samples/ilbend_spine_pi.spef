*SPEF "IEEE 1481-1998"
*DESIGN "ilbend_spine"
*DATE "Thu Jan 01 00:00:00 1970"
*VENDOR "Ilbend"
*PROGRAM "ilbend 0.1.0: ngspice, $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy); corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET rfar 0.0124436582
*CONN
*I u_drv:X O *D sky130_fd_sc_hd__lpflow_isobufsrc_1
*I u_rcv:A I *D sky130_fd_sc_hd__lpflow_inputiso0p_1
*CAP
1 u_drv:X 0.0017011279
2 u_rcv:A 0.0107425303
*RES
1 u_drv:X u_rcv:A 7.11411667
*END
