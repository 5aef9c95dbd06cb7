// ilbend_spine_top: one instance of the macro cell ilbend_spine (timed from the macro's own Liberty).
module ilbend_spine_top (A, SLEEP, X);
  input A;
  input SLEEP;
  output X;
  ilbend_spine u_macro (.A(A), .SLEEP(SLEEP), .X(X));
endmodule
