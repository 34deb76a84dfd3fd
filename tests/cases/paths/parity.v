module parity (start, b, c, out);
  input start;
  input b;
  input c;
  output out;

  sky130_fd_sc_hd__xnor3_1 u1 (.A(start), .B(b), .C(c), .X(out));
endmodule
