// ebufn_4 drives Z while TE_B is low, the opposite sense of the enable of $_TBUF_
module \$_TBUF_ (A, E, Y);
  input A;
  input E;
  output Y;

  sky130_fd_sc_hd__ebufn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
