# 2.5 GHz at CK, the typical row of the divide-by-8/9
create_clock -name ck -period 0.400 [get_ports CK]
set_clock_transition 0.040 [get_clocks ck]

# the divider outputs clock the ripple stages
create_generated_clock -name pt_q -source [get_ports CK] -divide_by 2 [get_pins pt_div23/Q]
create_generated_clock -name pt_qa -source [get_pins pt_div23/Q] -divide_by 2 [get_pins pt_stage_a/Q]
create_generated_clock -name hd_q -source [get_ports CK] -divide_by 2 [get_pins hd_div23/Q]
create_generated_clock -name hd_qa -source [get_pins hd_div23/Q] -divide_by 2 [get_pins hd_stage_a/Q]

# MODE changes once an output period, out of phase with CK
set_input_delay 0.0 -clock ck [get_ports MODE]
set_input_transition 0.040 [get_ports {CK MODE}]
set_output_delay 0.0 -clock ck [get_ports {QPT QHD}]
set_load 0.005 [get_ports {QPT QHD}]
