// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_nand2_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = !(A & B);
  specify
    (A -=> Y) = (0.0482, 0.0633);
    (B -=> Y) = (0.0508, 0.0672);
  endspecify
endmodule
