# tsc_phase_gen timing
current_design tsc_phase_gen

# 4 MHz master clock
create_clock -name clk -period 250.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs
# width and rst_n come from flops on clk outside the block. A zero minimum delay leaves
# every hold check to the flow's own repair.
set inputs [list [get_ports rst_n] [get_ports {width[*]}]]
set_input_delay -clock clk -max 50.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Outputs into the analog clock buffers
set_output_delay -clock clk -max 50.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
