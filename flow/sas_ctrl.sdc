# Timing of sas_ctrl, 10 MHz, both clock edges used
current_design sas_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The reset's release is timed against the rising edge, which gives it recovery and
# removal checks at the flops of both edges.
set_input_delay -max 20.0 -clock clk [get_ports {start rst_n}]
set_input_delay -min 1.0 -clock clk [get_ports {start rst_n}]

# The comparator's latch resolves after the strobe, which rises on the falling edge,
# so cmp counts from that edge and has half a clock to reach the rising-edge flop.
set_input_delay -max 30.0 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 1.0 -clock clk -clock_fall [get_ports cmp]

set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
