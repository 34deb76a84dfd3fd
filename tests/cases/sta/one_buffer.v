module one_buffer (a, en_b, z);
  input a;
  input en_b;
  output z;

  buf3 driver (.A(a), .EN_B(en_b), .Z(z));
endmodule
