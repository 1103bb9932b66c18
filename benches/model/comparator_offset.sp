lace_comparator offsets from slow input ramps, one strobe group of the quantizer

vsupply vdd 0 {vdd}
.include ../include/enable.inc
* the clock starts high so the operating point is found with the comparators in precharge
vclk clk_source 0 pulse({vdd} 0 10n 100p 100p 4.9n 10n)
rclk clk_source clk 50
* the clock path without its enable logic, both gates enabled as with en high
xclock clk vdd vdd track track_b strobe vdd 0 lace_clock_path
cw_strobe strobe 0 40f
cw_track track 0 15f
cw_track_b track_b 0 15f

.include driven_comparator.inc
.include ../include/strobe_load.inc

* comparators on their own ramps, and strobe loads up to fifteen
{{instances}}

.option klu

.control
tran 0.5n $&stop_time
linearize
wrdata comparator_offset.txt v(clk_source) {{vectors}}
.endc
.end
