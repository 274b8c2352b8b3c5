* yadek_div23hd_1 TSPC divide-by-2 (MC = 1) or 3 (MC = 0), header on DFF1's first stage
.subckt yadek_div23hd_1 Q CK MC VDD VSS
* DFF1, D = Q; stage 1 on the virtual supply VV, X1 clamped to VSS while MC = 1
XMH VV MC VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMP1 n1 Q VV VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMP2 X1 CK n1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN1 X1 Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMC X1 MC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 Y1 CK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN2 Y1 X1 n2 VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
XMN3 n2 CK VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
XMP4 Q1B Y1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN5 Q1B Y1 n3 VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
XMN4 n3 CK VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
* DFF2, D = !Q2 & (Q1B | MC) merged into stage 1; Z2 = !Q2
XMP5 n4 Z2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMP6 n5 MC VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMP7 n4 Q1B n5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMP8 X2 CK n4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN6 X2 Z2 n6 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN7 n6 Q1B VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN8 n6 MC VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMP9 Y2 CK VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
XMN9 Y2 X2 n7 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN10 n7 CK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMP10 Z2 Y2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
XMN11 Z2 Y2 n8 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN12 n8 CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* output
XMP11 Q Z2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
XMN13 Q Z2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
.ends
