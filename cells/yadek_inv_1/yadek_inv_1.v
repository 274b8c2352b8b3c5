// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_inv_1 (Y, A);
  output Y;
  input A;
  assign Y = !A;
  specify
    (A -=> Y) = (0.0455, 0.0418);
  endspecify
endmodule
