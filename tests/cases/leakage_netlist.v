module leakage_test (a, clk, y);
  input a;
  input clk;
  output y;
  wire n1;
  wire n2;
  wire n3;
  test_inv_1 _1_ (
    .A(a),
    .Y(n1)
  );
  test_inv_1 _2_ (
    .A(n1),
    .Y(n2)
  );
  test_nand2_1 _3_ (
    .A(n1),
    .B(n2),
    .Y(n3)
  );
  test_dff_1 \state[0]$_DFF_P_  (
    .CLK(clk),
    .D(n3),
    .Q(y)
  );
endmodule
