// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_div23pt_1 (Q, CK, DC);
  output Q;
  input CK, DC;
  reg q1, q2;
  assign Q = q2;
  // the power-up state of the sign-off's start nets
  initial begin
    q1 = 1'b0;
    q2 = 1'b0;
  end
  always @(posedge CK) begin
    q1 <= q2;
    q2 <= !q2 & (!q1 | DC);
  end
  specify
    $setup(DC, posedge CK, 0.1320);
    $hold(posedge CK, DC, -0.0020);
    (posedge CK => (Q : DC)) = (0.1112, 0.2602);
  endspecify
endmodule
