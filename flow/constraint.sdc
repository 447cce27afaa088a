# -----------------------------------------------------------------------------------------------------
# constraint.sdc: fp_cal timing, 50 MHz macro clock
# -----------------------------------------------------------------------------------------------------

current_design fp_cal

# Clock
create_clock -name clk -period 20.0 -waveform {0.0 10.0} [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs
# Inputs move after the CLK rise and fp_cal samples them at the fall, so each
# gets half a cycle. rep_q lands within the 5 ns access limit. rst_n asserts
# asynchronously, and its bound keeps a recovery check on every flop.
set pins [get_ports {rst_n tm_en tm_code[*]}]
set_input_delay -clock clk -max 2.0 $pins
set_input_delay -clock clk -min 0.1 $pins
set_input_delay -clock clk -max 5.0 [get_ports rep_q]
set_input_delay -clock clk -min 0.1 [get_ports rep_q]

# Outputs
# Kit flops retime every output at the next CLK rise, half a cycle after the
# fall. The 1 ns covers their setup and the clock gate ahead of fp_cal.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
