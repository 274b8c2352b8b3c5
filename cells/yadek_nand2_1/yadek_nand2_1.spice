* yadek_nand2_1 two-input NAND, Y = !(A & B)
.subckt yadek_nand2_1 Y A B VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMP2 Y B VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMN1 Y A n1 VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
