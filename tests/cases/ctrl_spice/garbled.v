module tiny(clk, a, b, y);
  input clk;
  input a;
  input b;
  output y;
  tst__inv_1 _3_ (
    .A(a)
    .Y(y)
  );
endmodule
