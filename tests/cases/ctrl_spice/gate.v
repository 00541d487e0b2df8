// a hand-written gate netlist in Yosys's form
module tiny(clk, a, b, y);
  input clk;
  wire clk;
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  wire [1:0] state;
  wire \odd.name ;
  wire [2:0] alias;
  /* the register's input */
  tst__nand2_1 _1_ (
    .A(a),
    .B(state[1]),
    .Y(_0_)
  );
  tst__reg_1 _2_ (.CLK(clk), .D(_0_), .Q(state[0]));
  tst__inv_1 _3_ (
    .A(\odd.name ),
    .Y(y)
  );
  tst__conb_1 _4_ (
    .HI(state[1])
  );
  tst__nand2_1 _5_ (.A(b), .B(alias[0]), .Y(\odd.name ));
  assign { alias[2:1], alias[0] } = { state, b };
endmodule
