# jinreq_logic: the logic clock, the flash's decisions in and the DAC selects out

set period 781.25
create_clock -name lclk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {therm[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
# a dac_switch input and its route
set_load 0.015 [all_outputs]

# thermometer and reset
# The comparators decide at least 30 ns before lclk rises at every corner (row clk_logic_window,
# clkgen bench), which bounds setup. The longest window, 64 ns at ss_1v62_m40 rounded up, bounds
# the next decision for hold.
set window_short 30
set window_long 64
set_input_delay -clock lclk -max [expr {$period - $window_short}] $inputs
set_input_delay -clock lclk -min [expr {$period - $window_long}] $inputs
# rst_n is timed as the thermometer is. A release that splits across registers leaves the
# ReQ error and the pointers in states that the loop takes anyway.

# selects and code
# The registers and their route get 10 ns after lclk; the DAC drivers' 20 ns and 50 ns of
# margin before phase 2 are held by the row clk_sel_margin.
set output_budget 10
set_output_delay -clock lclk -max [expr {$period - $output_budget}] [all_outputs]
# The DAC reads the selects only until phase 2 ends, before lclk rises, so 0 is the safe side.
set_output_delay -clock lclk -min 0 [all_outputs]
