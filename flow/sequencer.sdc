# the platform reads clk_period as the synthesis target
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# inputs settle 1 ns before the edge and may change at it
set inputs [list [get_ports req] [get_ports we] [get_ports rst_n]]
set_input_delay -clock clk -max [expr {$clk_period - 1.0}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# outputs settle within 1 ns of the edge, for the phase buffers
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [get_ports {pre_n wen rs busy}]
set_load 0.015 [get_ports {se wl_en}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
