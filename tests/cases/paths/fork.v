module fork (start, low, high, out);
  input start;
  input low;
  input high;
  output out;
  wire first;
  wire second;

  sky130_fd_sc_hd__mux2i_1 u1 (.A0(start), .A1(low), .S(low), .Y(first));
  sky130_fd_sc_hd__mux2i_1 u2 (.A0(start), .A1(low), .S(low), .Y(second));
  sky130_fd_sc_hd__mux2i_1 u3 (.A0(first), .A1(second), .S(high), .Y(out));
endmodule
