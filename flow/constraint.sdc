source /opt/signoff/sdc.tcl

current_design band_control

# CLOCK
# A 10 ns clock (100 MHz). The band code comes from and goes to logic on the same clock,
# so every port gets a maximum delay of 30 % of the period (3 ns) and a minimum of 0.
set clk_period 10.0
set io_max [expr {0.3 * $clk_period}]
set io_min 0.0

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]    ;# pF, the code pin's series resistor and its wire

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_max $inputs
set_input_delay {*}$outside -min $io_min $inputs
set_output_delay {*}$outside -max $io_max [all_outputs]
set_output_delay {*}$outside -min $io_min [all_outputs]
