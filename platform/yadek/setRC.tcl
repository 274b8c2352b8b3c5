# wire resistance and capacitance from the technology LEF
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
