* a made-up header divide-by-2/3 stage for the bench's netlist surgery
.subckt case Q CK MC VDD VSS
X0 vv MC VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X1 n1 Q vv VDD sg13_lv_pmos w=0.6u l=0.13u
X2 x1 CK n1 VDD sg13_lv_pmos w=0.6u l=0.13u
X3 VSS MC x1 VSS sg13_lv_nmos w=0.3u l=0.13u
X4 x1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 x1 VSS 0.5f
.ends
