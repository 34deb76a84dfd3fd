module small (
  input a,
  input b,
  input c,
  input d,
  input select,
  input other_select,
  input carry_in,
  input enable_n,
  output mux,
  output mux_n,
  output sum,
  output carry,
  output parity,
  output bus
);
  assign mux = select ? b : a;
  assign mux_n = ~(other_select ? d : c);
  assign {carry, sum} = a + b + carry_in;
  assign parity = ~(b ^ c ^ d);
  assign bus = enable_n ? 1'bz : mux;
endmodule
