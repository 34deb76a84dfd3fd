module chain (a, b, c, d, e, select, carry_in, enable_n, sum, z);
  input a;
  input b;
  input c;
  input d;
  input e;
  input select;
  input carry_in;
  input enable_n;
  output sum;
  output z;
  wire mux_n;
  wire parity;
  wire carry;
  wire half;
  wire and_or_n;
  wire selected;

  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a), .A1(b), .S(select), .Y(mux_n));
  sky130_fd_sc_hd__xnor3_1 u2 (.A(mux_n), .B(c), .C(d), .X(parity));
  sky130_fd_sc_hd__fa_2 u3 (.A(parity), .B(e), .CIN(carry_in), .COUT(carry), .SUM(sum));
  sky130_fd_sc_hd__a311oi_1 u4 (.A1(carry), .A2(a), .A3(b), .B1(c), .C1(d), .Y(and_or_n));
  sky130_fd_sc_hd__mux4_2 u5 (.A0(and_or_n), .A1(a), .A2(b), .A3(c), .S0(select), .S1(e), .X(selected));
  sky130_fd_sc_hd__ebufn_4 u6 (.A(selected), .TE_B(enable_n), .Z(z));
endmodule
