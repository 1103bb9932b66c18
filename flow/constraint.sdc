current_design lace_encoder

set clk_period 6.67

# the power report reads this file at 10 ns
if {[info exists ::env(LACE_CLOCK_PERIOD_NS)]} {
    set clk_period $::env(LACE_CLOCK_PERIOD_NS)
}

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator outputs
# therm changes 0.3 to 2.5 ns after the strobe at the clk fall, which spans the fastest and the
# slowest decision, so a code taken at a rising edge arrives half a period plus 2.5 ns after the
# edge before it and holds until half a period plus 0.3 ns after its own edge
set half_period [expr {$clk_period / 2.0}]
set_input_delay -clock clk -max [expr {$half_period + 2.5}] [get_ports {therm[*]}]
set_input_delay -clock clk -min [expr {$half_period + 0.3}] [get_ports {therm[*]}]

# reset and code
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.3 [get_ports rst_n]
set_output_delay -clock clk -max 1.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# enable and ready
# en is asynchronous to clk. It clears the wake-up count at once and is released through two
# flip-flops, so no path from it is timed.
set_false_path -from [get_ports en]
set_output_delay -clock clk -max 1.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
