/* Written for tests/block.test: two cells in Yosys's form, one output
   reached through an assign; a connection has lost its closing bracket */

module acc8_adder(a, b, y);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output [1:0] y;
  wire [1:0] y;
  wire _0_;
  ag_nand2_1 _1_ (
    .A(a[0]),
    .B(b,
    .Y(_0_)
  );
  ag_inv_1 _2_ (
    .A(_0_),
    .Y(y[1])
  );
  assign y[0] = _0_;
endmodule
