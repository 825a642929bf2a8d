/* Nets joined by assigns, with escaped names, a bus and constants. */
module alias_case(a, y, z);
  input [1:0] a;
  output [1:0] y;
  output z;
  wire \u.v[3] ;
  wire [1:0] mid;
  wire \r.s[0] ;
  wire w1, w2;
  sg13g2_inv_1 i0 (.A(a[1]), .Y(\u.v[3] ));
  sg13g2_inv_1 i1 (.A(w2), .Y(mid[0]));
  sg13g2_inv_1 i2 (.A(a[0]), .Y(\r.s[0] ));
  sg13g2_mux2_1 m0 (.A0(\r.s[0] ), .A1(w1), .S(1'b1), .X(z));
  assign mid[1] = \u.v[3] ;
  assign w2 = a[0];
  assign { y[1], y[0] } = mid;
  assign w1 = 1'h0;
endmodule
