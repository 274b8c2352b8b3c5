* yadek_dffetspc_1 rising-edge E-TSPC D flip-flop
.subckt yadek_dffetspc_1 Q QN CK D VDD VSS
XMP1 A CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN1 A D VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMP2 B CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 B A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN3 n1 CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3 C B VDD VDD sg13_lv_pmos w=0.86u l=0.13u ng=1 m=1
XMN4 C CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP4 Q C VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMN5 Q C VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMP5 QI C VDD VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN6 QI C VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP6 QN QI VDD VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN7 QN QI VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ends
