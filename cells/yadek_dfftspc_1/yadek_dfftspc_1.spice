* yadek_dfftspc_1 rising-edge TSPC D flip-flop
.subckt yadek_dfftspc_1 Q QN CK D VDD VSS
XMP1 n1 D VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMP2 X CK n1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMN1 X D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 Y CK VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
XMN2 Y X n2 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN3 n2 CK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMP4 Z Y VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMN5 Z Y n3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN4 n3 CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP5 Q Z VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMN6 Q Z VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMP6 QI Z VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
XMN7 QI Z VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP7 QN QI VDD VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN8 QN QI VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ends
