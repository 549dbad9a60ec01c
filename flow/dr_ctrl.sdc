# dr_ctrl: timing constraints for the OpenROAD flow

current_design dr_ctrl

# clock
set clk_period 5.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# derates, 5% early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_load 0.010 [all_outputs]

# port budgets, a fifth of the period on each side
# VMAX_OK and VMAX_GOOD are asynchronous; their budget only bounds the wire
# to the first synchroniser stage. RST_N is released by the chip's reset
# synchroniser on CLK, so it is timed for recovery and removal.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay -clock CLK -max $io_delay $inputs
set_input_delay -clock CLK -min 0.1 $inputs
set_output_delay -clock CLK -max $io_delay [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
