// a disabled driver reads as `Z_LEVEL, so that a miter can compare tri-state outputs as logic
module \$_TBUF_ (A, E, Y);
  input A;
  input E;
  output Y;

  assign Y = E ? A : `Z_LEVEL;
endmodule
