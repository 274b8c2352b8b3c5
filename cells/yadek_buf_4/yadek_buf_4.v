// the specify block is written by `python3 -m yadek.views specify` from the typical Liberty
`timescale 1ns/1ps
module yadek_buf_4 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A +=> X) = (0.0660, 0.0650);
  endspecify
endmodule
