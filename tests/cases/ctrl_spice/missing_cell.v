module tiny(clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  tst__xor2_1 _1_ (.A(a), .B(b), .X(y));
  tst__reg_1 _2_ (.CLK(clk), .D(a), .Q());
endmodule
