source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set inputs [get_ports {rst_n start cal}]
set decision [get_ports comp]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $decision
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# port budgets
# Every other input, the asynchronous reset included, comes from logic on the same
# clock, so a fifth of the period is left outside at each end.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs

# The comparator decides while clk is low, so comp counts from the falling edge. Its
# latch and set-reset stage take 0.80 ns at ss_cold under the column's ramp; 2 ns leaves
# room for the clock's wiring and a slow decision.
set_input_delay {*}$outside -clock_fall -max 2.0 $decision
set_input_delay {*}$outside -clock_fall -min 0.0 $decision
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
