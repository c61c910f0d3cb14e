current_design column_ctrl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# the bench's clock and reset sources have 1 ns edges
set_input_transition 1.0 [get_ports {clk rst_n}]

# COMPARATOR INPUT
# comp moves only after the falling edge that latches a decision, and the output latch holds it
# through the next high half.
# 20 ns allows a slow decision and still leaves 30 ns before the rising edge that samples it
set_input_delay -clock clk -clock_fall -max 20 [get_ports comp]
# the hold check is against the rising edge half a period earlier, so any small value serves
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]
# DOUT comes from an inverter of 0.84/1.68 um, a little stronger than inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp]

# RESET
# rst_n is released with no relation to clk and only clears flops, so it has no hold check. The
# bound keeps every flop released within a tenth of the half period.
set_false_path -hold -from [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]

# OUTPUTS
set outputs [all_outputs]
# one sky130_fd_sc_hd__buf_2 input (1.8 fF) and up to 60 um of met2 to it
set_load 0.010 $outputs
# the analog blocks time their phases from both edges, so a line must reach its buffer within
# 10 ns of the edge that launched it
set_output_delay -clock clk -max 40 $outputs
set_output_delay -clock clk -clock_fall -max 40 -add_delay $outputs
# the analog side has no hold window, and 0 keeps each change after the edge that causes it
set_output_delay -clock clk -min 0 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $outputs
