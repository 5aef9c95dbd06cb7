// ilbend_spine: sky130_fd_sc_hd__lpflow_isobufsrc_1 -> resistor net 'rfar' (parasitics in SPEF only) -> sky130_fd_sc_hd__lpflow_inputiso0p_1. Written by ilbend.netlist.verilog_writer.
module ilbend_spine (A, SLEEP, X);
  input A;
  input SLEEP;
  output X;
  wire rfar;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 u_drv (.A(A), .SLEEP(SLEEP), .X(rfar));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 u_rcv (.SLEEP(SLEEP), .X(X), .A(rfar));
endmodule
