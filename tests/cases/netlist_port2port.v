// Outputs driven straight from an input, another output or a constant.
module p2p(a, b, x, y, z, k);
  input a;
  input b;
  output x;
  output y;
  output z;
  output k;
  sg13g2_inv_1 u0 (.A(b), .Y(y));
  assign x = a;
  assign z = y;
  assign k = 1'b0;
endmodule
