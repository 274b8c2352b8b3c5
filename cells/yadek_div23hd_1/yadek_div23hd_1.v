// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_div23hd_1 (Q, CK, MC);
  output Q;
  input CK, MC;
  reg q1, q2;
  assign Q = q2;
  // the power-up state of the sign-off's start nets
  initial begin
    q1 = 1'b0;
    q2 = 1'b0;
  end
  // DFF1 holds 1 while MC = 1, because its first stage is off and its output node is clamped
  always @(posedge CK) begin
    q1 <= q2 | MC;
    q2 <= !q2 & (!q1 | MC);
  end
  specify
    $setup(MC, posedge CK, 0.1238);
    $hold(posedge CK, MC, -0.0102);
    (posedge CK => (Q : MC)) = (0.1483, 0.1426);
  endspecify
endmodule
