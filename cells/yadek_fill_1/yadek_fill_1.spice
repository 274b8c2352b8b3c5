* yadek_fill_1 has no devices
.subckt yadek_fill_1 VDD VSS
.ends
