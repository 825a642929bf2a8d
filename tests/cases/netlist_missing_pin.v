module missing_pin(a, y);
  input a;
  output y;
  sg13g2_o21ai_1 u0 (
    .A1(a),
    .B1(a),
    .Y(y)
  );
endmodule
