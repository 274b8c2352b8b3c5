// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_nor2_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = !(A | B);
  specify
    (A -=> Y) = (0.0816, 0.0462);
    (B -=> Y) = (0.0778, 0.0440);
  endspecify
endmodule
