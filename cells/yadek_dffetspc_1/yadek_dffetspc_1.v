// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_dffetspc_1 (Q, QN, CK, D);
  output reg Q;
  output QN;
  input CK, D;
  assign QN = !Q;
  always @(posedge CK) Q <= D;
  specify
    $width(posedge CK, 0.1114);
    $width(negedge CK, 0.0905);
    $setup(D, posedge CK, 0.0500);
    $hold(posedge CK, D, 0.0500);
    (posedge CK => (Q : D)) = (0.1011, 0.2171);
    (posedge CK => (QN : D)) = (0.2370, 0.1370);
  endspecify
endmodule
