module yadek_dfftspc_1 (Q, QN, CK, D);
  output reg Q;
  output QN;
  input CK, D;
  assign QN = !Q;
  always @(posedge CK) Q <= D;
endmodule
