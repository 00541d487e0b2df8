module tiny(clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  tst__nand2_1 _1_ (.A(a), .B(1'h1), .Y(y));
  tst__reg_1 _2_ (.CLK(clk), .D(b), .Q());
endmodule
