module garbled(a, y);
  input a;
  output y;
  sg13g2_inv_1 u0 (.A(a), .Y(y);
endmodule
