# CHEP post-processor constraints

set period 125.0
set clock_port [get_ports clk]
create_clock -name clk_core -period $period $clock_port
set_clock_uncertainty -setup 0.5 [get_clocks clk_core]
set_clock_uncertainty -hold 0.1 [get_clocks clk_core]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports like level shifters and core logic
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] $clock_port]
set_load 0.01 [all_outputs]

# Bits launched when ph1 falls
# raw_a and run change when ph1 falls, about half a period before they are captured. Each passes its
# own level shifter, and the one of clk_core can be up to 10 ns faster or slower.
set_input_delay -clock clk_core -clock_fall -max 15.0 [get_ports {raw_a run}]
set_input_delay -clock clk_core -clock_fall -min -10.0 [get_ports {raw_a run}]

# Bit launched when ph2 falls
# raw_b changes 5.5 ns before ph1 rises and is captured on the falling edge of clk, a half-cycle path
set_input_delay -clock clk_core -max 10.0 [get_ports raw_b]
set_input_delay -clock clk_core -min -15.0 [get_ports raw_b]

# Core side of the block
set_input_delay -clock clk_core -max [expr {0.4 * $period}] [get_ports {ack rst_n}]
set_input_delay -clock clk_core -min 0.0 [get_ports {ack rst_n}]
set_output_delay -clock clk_core -max [expr {0.4 * $period}] [all_outputs]
set_output_delay -clock clk_core -min 0.0 [all_outputs]
