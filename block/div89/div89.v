module yadek_div89 (CK, MODE, QPT, QHD);
  input CK;
  input MODE;
  output QPT;
  output QHD;

  wire ck_n, ck_buf;
  wire pt_q, pt_qa, pt_qa_n, pt_qb_n, pt_idle, pt_dc;
  wire hd_q, hd_qa, hd_qa_n, hd_qb_n, hd_idle, hd_mc;
  wire tie_hi, tie_lo, spare_y;

  yadek_inv_1 clock_inv (.Y(ck_n), .A(CK));
  yadek_buf_4 clock_buf (.X(ck_buf), .A(ck_n));

  yadek_div23pt_1 pt_div23 (.Q(pt_q), .CK(ck_buf), .DC(pt_dc));
  yadek_dffetspc_1 pt_stage_a (.Q(pt_qa), .QN(pt_qa_n), .CK(pt_q), .D(pt_qa_n));
  yadek_dffetspc_1 pt_stage_b (.Q(QPT), .QN(pt_qb_n), .CK(pt_qa), .D(pt_qb_n));
  yadek_nor2_1 pt_nor (.Y(pt_idle), .A(pt_qa), .B(QPT));
  yadek_nand2_1 pt_nand (.Y(pt_dc), .A(MODE), .B(pt_idle));

  yadek_div23hd_1 hd_div23 (.Q(hd_q), .CK(ck_buf), .MC(hd_mc));
  yadek_dfftspc_1 hd_stage_a (.Q(hd_qa), .QN(hd_qa_n), .CK(hd_q), .D(hd_qa_n));
  yadek_dfftspc_1 hd_stage_b (.Q(QHD), .QN(hd_qb_n), .CK(hd_qa), .D(hd_qb_n));
  yadek_nor2_1 hd_nor (.Y(hd_idle), .A(hd_qa), .B(QHD));
  yadek_nand2_1 hd_nand (.Y(hd_mc), .A(MODE), .B(hd_idle));

  // spare gate for a metal-only change of the mode logic, its inputs held by the tie cell so that none floats
  yadek_tie_1 tie (.HI(tie_hi), .LO(tie_lo));
  yadek_nand2_1 spare_nand (.Y(spare_y), .A(tie_hi), .B(tie_lo));
endmodule
