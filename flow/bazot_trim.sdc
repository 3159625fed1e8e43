current_design bazot_trim

# CLOCK
# Budgets count from CLK at the block's clk port, where the macro's CLK arrives, so the clock gate and
# tree are part of every path of the block.
create_clock -name CLK -period 6.0 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set data_inputs [get_ports {reset_n cal code_shift code_load code_si ready accepted}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
# DOUT comes from the gates beside the output latches.
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports {dout[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]
# HALF reaches all sixteen slices across the tile, and CAL_BUSY the DOUT gates beside the sixteen output latches.
set_load 0.050 [get_ports half]
set_load 0.045 [get_ports cal_busy]

# INPUTS
set_input_delay -clock CLK -max 3.0 [get_ports {dout[*]}]
set_input_delay -clock CLK -min 1.0 [get_ports {dout[*]}]
set_input_delay -clock CLK -max 1.5 [get_ports accepted]
set_input_delay -clock CLK -min 0.2 [get_ports accepted]

# READY also rises at wake without reference to CLK, which the single flop ready_seen absorbs. These
# figures bound its fall after an edge.
set_input_delay -clock CLK -max 1.0 [get_ports ready]
set_input_delay -clock CLK -min 0.1 [get_ports ready]

set chip_inputs [get_ports {cal code_shift code_load code_si}]
set_input_delay -clock CLK -max 2.0 $chip_inputs
set_input_delay -clock CLK -min 0.2 $chip_inputs

# RESET_N is asynchronous, and only the release synchroniser sees it. Giving it the chip inputs' budget
# times the synchroniser's recovery and removal, which a release away from the edge does not need.
set_input_delay -clock CLK -max 2.0 [get_ports reset_n]
set_input_delay -clock CLK -min 0.2 [get_ports reset_n]

# OUTPUTS
# The control's latches close up to 0.3 ns after CLK rises, so CAL_FIRE and CAL_BUSY must hold that long.
set_output_delay -clock CLK -max 0.5 [get_ports {cal_fire cal_busy}]
set_output_delay -clock CLK -min -0.3 [get_ports {cal_fire cal_busy}]

set slice_and_chip [get_ports {code[*] half cal_fail code_so}]
set_output_delay -clock CLK -max 2.0 $slice_and_chip
set_output_delay -clock CLK -min 0.0 $slice_and_chip
