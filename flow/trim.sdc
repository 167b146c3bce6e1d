set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# bench-side ports, a fifth of the period each
set bench_inputs [get_ports {rst_n start target[*]}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $bench_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# osc is the oscillator's comparator output, asynchronous to clk; the
# two-flop synchroniser takes it, so no path from it is timed
set_false_path -from [get_ports osc]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
