module paths (data, other_data, adder_b, carry_in, select, unselected_a1, unselected_a3, enable_n, tie_low, tie_high,
              sum, data_out, select_out, enabled_high, enabled_low);
  input data;
  input other_data;
  input adder_b;
  input carry_in;
  input select;
  input unselected_a1;
  input unselected_a3;
  input enable_n;
  input tie_low;
  input tie_high;
  output sum;
  output data_out;
  output select_out;
  output enabled_high;
  output enabled_low;
  wire data_n;
  wire parity;
  wire carry;
  wire and_or_n;
  wire chosen;
  wire selected;

  // chain through all six cells
  sky130_fd_sc_hd__mux2i_1 u1 (.A0(data), .A1(other_data), .S(tie_low), .Y(data_n));
  sky130_fd_sc_hd__xnor3_1 u2 (.A(data_n), .B(tie_low), .C(tie_low), .X(parity));
  sky130_fd_sc_hd__fa_2 u3 (.A(parity), .B(adder_b), .CIN(carry_in), .COUT(carry), .SUM(sum));
  sky130_fd_sc_hd__a311oi_1 u4 (.A1(carry), .A2(tie_high), .A3(tie_high), .B1(tie_low), .C1(tie_low), .Y(and_or_n));
  sky130_fd_sc_hd__mux4_2 u5 (.A0(and_or_n), .A1(tie_low), .A2(tie_low), .A3(tie_low), .S0(tie_low), .S1(tie_low),
                              .X(chosen));
  sky130_fd_sc_hd__ebufn_4 u6 (.A(chosen), .TE_B(tie_low), .Z(data_out));

  // select pins
  sky130_fd_sc_hd__mux4_2 u7 (.A0(tie_low), .A1(unselected_a1), .A2(tie_high), .A3(unselected_a3), .S0(tie_low),
                              .S1(select), .X(selected));
  sky130_fd_sc_hd__mux2i_1 u8 (.A0(tie_low), .A1(tie_high), .S(selected), .Y(select_out));

  // enable, one buffer for each rail that Z is driven to
  sky130_fd_sc_hd__ebufn_4 u9 (.A(tie_high), .TE_B(enable_n), .Z(enabled_high));
  sky130_fd_sc_hd__ebufn_4 u10 (.A(tie_low), .TE_B(enable_n), .Z(enabled_low));
endmodule
