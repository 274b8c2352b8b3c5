# The netlist is placed as written: no buffering, sizing or removal of any instance or net. The signal nets
# are frozen before the supplies exist, and the supplies are joined before the instances are frozen, because
# global_connect and the power grid skip a dont_touch instance or net.
set_dont_touch [get_nets *]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
