# rubec_trim, 1 MHz trim clock

current_design rubec_trim

set clk_period 1000.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# Delays count from the mean clock arrival at the registers once the tree is
# built (before it, from the clock). win, clr and rst_n reach int_rst and
# int_hold through gates alone, so those paths get what the two budgets leave
# of the period.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_delay [expr {$clk_period * $io_fraction}]
set inputs [all_inputs -no_clocks]

set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
