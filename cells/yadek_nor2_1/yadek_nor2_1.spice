* yadek_nor2_1 two-input NOR, Y = !(A | B)
.subckt yadek_nor2_1 Y A B VDD VSS
XMP1 n1 A VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMP2 Y B n1 VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
