* yadek_tap_1 has no devices: its ties are wires to the wells
.subckt yadek_tap_1 VDD VSS
.ends
