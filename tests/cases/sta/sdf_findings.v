module sdf_findings (a0, a1, select, a, b, c, data, enable_n, y, x, z);
  input a0;
  input a1;
  input select;
  input a;
  input b;
  input c;
  input data;
  input enable_n;
  output y;
  output x;
  output z;

  sky130_fd_sc_hd__mux2i_1 mux (.A0(a0), .A1(a1), .S(select), .Y(y));
  sky130_fd_sc_hd__xnor3_1 parity (.A(a), .B(b), .C(c), .X(x));
  sky130_fd_sc_hd__ebufn_4 buffer (.A(data), .TE_B(enable_n), .Z(z));
endmodule
