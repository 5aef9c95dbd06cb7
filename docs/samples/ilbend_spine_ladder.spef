*SPEF "IEEE 1481-1998"
*DESIGN "ilbend_spine"
*DATE "Thu Jan 01 00:00:00 1970"
*VENDOR "Ilbend"
*PROGRAM "ilbend 0.1.0: ngspice, /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt; corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET rfar 0.0124436782
*CONN
*I u_drv:X O *D sky130_fd_sc_hd__lpflow_isobufsrc_1
*I u_rcv:A I *D sky130_fd_sc_hd__lpflow_inputiso0p_1
*CAP
1 u_drv:X 0.0007369726
2 rfar:1 0.0002301452
3 rfar:2 0.0002301452
4 rfar:3 0.0002301452
5 rfar:4 0.0002301452
6 rfar:5 0.0002301452
7 rfar:6 0.0002301452
8 rfar:7 0.0002301452
9 rfar:8 0.0002301452
10 rfar:9 0.0002301452
11 rfar:10 0.0002301452
12 rfar:11 0.0002301452
13 rfar:12 0.0002301452
14 rfar:13 0.0002301452
15 rfar:14 0.0002301452
16 rfar:15 0.0002301452
17 u_rcv:A 0.0082545276
*RES
1 u_drv:X rfar:1 0.50933375
2 rfar:1 rfar:2 0.50933375
3 rfar:2 rfar:3 0.50933375
4 rfar:3 rfar:4 0.50933375
5 rfar:4 rfar:5 0.50933375
6 rfar:5 rfar:6 0.50933375
7 rfar:6 rfar:7 0.50933375
8 rfar:7 rfar:8 0.50933375
9 rfar:8 rfar:9 0.50933375
10 rfar:9 rfar:10 0.50933375
11 rfar:10 rfar:11 0.50933375
12 rfar:11 rfar:12 0.50933375
13 rfar:12 rfar:13 0.50933375
14 rfar:13 rfar:14 0.50933375
15 rfar:14 rfar:15 0.50933375
16 rfar:15 u_rcv:A 0.50933375
*END
