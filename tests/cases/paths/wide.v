module wide (start, a2, a3, b1, c1, other_a0, other_a1, out);
  input start;
  input a2;
  input a3;
  input b1;
  input c1;
  input other_a0;
  input other_a1;
  output out;
  wire and_or_n;

  sky130_fd_sc_hd__a311oi_1 u1 (.A1(start), .A2(a2), .A3(a3), .B1(b1), .C1(c1), .Y(and_or_n));
  sky130_fd_sc_hd__mux2i_1 u2 (.A0(other_a0), .A1(other_a1), .S(and_or_n), .Y(out));
endmodule
