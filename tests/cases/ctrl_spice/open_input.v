module tiny(clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  tst__nand2_1 _1_ (.A(a), .Y(y));
  tst__nand2_1 _2_ (.A(clk), .B(b), .Y());
endmodule
