module unknown(a, y);
  input a;
  output y;
  wire n;
  sg13g2_inv_1 u0 (.A(a), .Y(n));
  sg13g2_nand2_1 u1 (.A(a), .B(n), .Y(y));
endmodule
