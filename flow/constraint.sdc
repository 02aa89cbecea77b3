source /opt/signoff/sdc.tcl

# clocks
# strobe leaves the block as the comparator's clock, so it is a clock forwarded through the
# strobe gate and has no output budget. Its latency carries the gate's and the port's delay.
create_clock -name clk -period 50 [get_ports clk]
create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports strobe]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set inputs [get_ports {rst_n start cal mode[*]}]
set decision [get_ports comp]
set outputs [get_ports {reset integrate deintegrate valid overflow mode_stale code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $decision
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# port budgets
# Every other input, the asynchronous reset included, comes from logic on the same
# clock, so a fifth of the period is left outside at each end.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs

# The comparator decides while strobe is low, so comp counts from the falling edge of strobe
# at its port, after the gate's and the port's delay. Its latch and set-reset stage take
# 0.80 ns at ss_cold under the column's ramp; 2 ns leaves room for the strobe's wiring to the
# comparator and a slow decision.
set_input_delay -clock strobe -clock_fall -max 2.0 $decision
set_input_delay -clock strobe -clock_fall -min 0.0 $decision
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
