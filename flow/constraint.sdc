current_design gs_phases

set clk_period 3.90625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# The inputs arrive through the top level's kit buffers and the outputs drive one inverter
# of the clock drivers each, with some wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {hold rst_n pd}]
set_load 0.01 [all_outputs]

# rst_n and pd are timed like hold, so that their release meets recovery and removal at the flops.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {hold rst_n pd}]
set_input_delay -clock clk -min 0.0 [get_ports {hold rst_n pd}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
