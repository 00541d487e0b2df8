module tiny(clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  wire out;
  tst__nand2_1 _1_ (.A(a), .B(b), .Y(out));
  tst__nand2_1 _2_ (.A(clk), .B(out), .Y(y));
endmodule
