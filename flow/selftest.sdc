# Self-test sequencer constraints

# Clock, top of the rated range
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
set data_inputs [get_ports {rst_n test w_en[*] w_sgn[*]}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $data_inputs
set_input_delay -clock clk -min [expr {0.1 * $clk_period}] $data_inputs

# cmp is launched by the edge that starts the latch cycle, through LATCH, the
# comparator and its SR latch, and is sampled at the next edge, so it is given
# most of the period.
set_input_delay -clock clk -max [expr {0.6 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min [expr {0.1 * $clk_period}] [get_ports cmp]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n test w_en[*] w_sgn[*] cmp}]

# Outputs into the analog blocks' buffer cells, with their routes
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.005 [all_outputs]
