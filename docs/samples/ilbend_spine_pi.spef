*SPEF "IEEE 1481-1998"
*DESIGN "ilbend_spine"
*DATE "Wed Dec 16 17:48:47 2026"
*VENDOR "Ilbend"
*PROGRAM "ilbend"
*VERSION "0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET rfar 0.0124437132
*CONN
*I u_drv:X O *D sky130_fd_sc_hd__lpflow_isobufsrc_1
*I u_rcv:A I *D sky130_fd_sc_hd__lpflow_inputiso0p_1
*CAP
1 u_drv:X 0.00170116812
2 u_rcv:A 0.0107425451
*RES
1 u_drv:X u_rcv:A 7.11411824
*END
