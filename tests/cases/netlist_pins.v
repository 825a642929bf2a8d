// Cell pins listed in another order than the kit's ports.
module pins(a, b, s, clk, rst_n, y, q);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  input s;
  input clk;
  input rst_n;
  output y;
  output q;
  wire _0_;
  wire _1_;
  sg13g2_o21ai_1 _2_ (
    .A1(a),
    .A2(b[1]),
    .B1(b[0]),
    .Y(_0_)
  );
  sg13g2_mux2_1 _3_ (
    .S(s),
    .A1(_0_),
    .A0(a),
    .X(_1_)
  );
  sg13g2_inv_1 _4_ (.A(_1_), .Y(y));
  sg13g2_dfrbpq_1 \q_reg[0]  (
    .RESET_B(rst_n),
    .D(_1_),
    .CLK(clk),
    .Q(q)
  );
endmodule
