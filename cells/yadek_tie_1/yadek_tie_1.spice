* yadek_tie_1 tie cell, HI = 1 and LO = 0, each output holding the other device's gate
.subckt yadek_tie_1 HI LO VDD VSS
XMP1 HI LO VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMN1 LO HI VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
.ends
