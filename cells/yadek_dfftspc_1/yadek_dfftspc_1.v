// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_dfftspc_1 (Q, QN, CK, D);
  output reg Q;
  output QN;
  input CK, D;
  assign QN = !Q;
  always @(posedge CK) Q <= D;
  specify
    $width(posedge CK, 0.1151);
    $width(negedge CK, 0.0920);
    $setup(D, posedge CK, 0.0719);
    $hold(posedge CK, D, 0.0445);
    (posedge CK => (Q : D)) = (0.1170, 0.1366);
    (posedge CK => (QN : D)) = (0.1835, 0.1419);
  endspecify
endmodule
