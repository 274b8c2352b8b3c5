module block_kept (CK,
    Y);
 input CK;
 output Y;

 wire ck_n;
 wire tie_hi;
 wire tie_lo;

 yadek_tap_1 TAP_0 ();
 yadek_fill_1 FILLER_0_0 ();
 yadek_buf_4 clock_buf (.X(Y),
    .A(ck_n));
 yadek_inv_1 clock_inv (.Y(ck_n),
    .A(CK));
 yadek_nand2_1 \spare_nand  (.Y(),
    .A(tie_hi),
    .B(tie_lo));
 yadek_tie_1 tie (.HI(tie_hi),
    .LO(tie_lo));
endmodule
