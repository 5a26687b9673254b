current_design cal_sar

# CLOCK
set clock_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# INPUTS AND OUTPUTS
# rst_n and recal pass through their own synchronisers. The latch output changes one cycle before it is sampled.
set_input_delay [expr {0.2 * $clock_period}] -clock clk [list [get_ports rst_n] [get_ports recal] [get_ports decision]]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
