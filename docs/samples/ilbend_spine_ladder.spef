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
1 u_drv:X 0.00071395808
2 rfar:1 0.00018411616
3 rfar:2 0.00018411616
4 rfar:3 0.00018411616
5 rfar:4 0.00018411616
6 rfar:5 0.00018411616
7 rfar:6 0.00018411616
8 rfar:7 0.00018411616
9 rfar:8 0.00018411616
10 rfar:9 0.00018411616
11 rfar:10 0.00018411616
12 rfar:11 0.00018411616
13 rfar:12 0.00018411616
14 rfar:13 0.00018411616
15 rfar:14 0.00018411616
16 rfar:15 0.00018411616
17 rfar:16 0.00018411616
18 rfar:17 0.00018411616
19 rfar:18 0.00018411616
20 rfar:19 0.00018411616
21 u_rcv:A 0.00823149308
*RES
1 u_drv:X rfar:1 0.407467
2 rfar:1 rfar:2 0.407467
3 rfar:2 rfar:3 0.407467
4 rfar:3 rfar:4 0.407467
5 rfar:4 rfar:5 0.407467
6 rfar:5 rfar:6 0.407467
7 rfar:6 rfar:7 0.407467
8 rfar:7 rfar:8 0.407467
9 rfar:8 rfar:9 0.407467
10 rfar:9 rfar:10 0.407467
11 rfar:10 rfar:11 0.407467
12 rfar:11 rfar:12 0.407467
13 rfar:12 rfar:13 0.407467
14 rfar:13 rfar:14 0.407467
15 rfar:14 rfar:15 0.407467
16 rfar:15 rfar:16 0.407467
17 rfar:16 rfar:17 0.407467
18 rfar:17 rfar:18 0.407467
19 rfar:18 rfar:19 0.407467
20 rfar:19 u_rcv:A 0.407467
*END
