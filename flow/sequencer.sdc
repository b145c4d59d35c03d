# heskim sequencer constraints

set period 1000.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Port budgets
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports test]
set_input_delay -clock clk -min 0 [get_ports test]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Asynchronous enable
set_input_delay -clock clk 0 [get_ports en]
# EN is released without regard to CLK and passes two flops, so its path keeps
# only a bound of half a period and no hold check.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
