export TIEHI_CELL_AND_PORT = yadek_tie_1 HI
export TIELO_CELL_AND_PORT = yadek_tie_1 LO
export MIN_BUF_CELL_AND_PORTS = yadek_buf_4 A X
export ABC_DRIVER_CELL = yadek_buf_4
export ABC_LOAD_IN_FF = 2.0
export CTS_BUF_LIST = yadek_buf_4
export TAP_CELL_NAME = yadek_tap_1
export FILL_CELLS = yadek_fill_1

# the dynamic flip-flops and dividers are placed only where a netlist names them
export DONT_USE_CELLS += yadek_dfftspc_1 yadek_dffetspc_1 yadek_div23pt_1 yadek_div23hd_1
