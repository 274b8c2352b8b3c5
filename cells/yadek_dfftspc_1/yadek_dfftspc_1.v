// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_dfftspc_1 (Q, QN, CK, D);
  output reg Q;
  output QN;
  input CK, D;
  assign QN = !Q;
  always @(posedge CK) Q <= D;
  specify
    $width(posedge CK, 0.0965);
    $width(negedge CK, 0.0891);
    $setup(D, posedge CK, 0.0746);
    $hold(posedge CK, D, 0.0363);
    (posedge CK => (Q : D)) = (0.1053, 0.1278);
    (posedge CK => (QN : D)) = (0.2029, 0.1757);
  endspecify
endmodule
