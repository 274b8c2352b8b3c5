* yadek_inv_1 inverter, Y = !A
.subckt yadek_inv_1 Y A VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
