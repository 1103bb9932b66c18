lace_comparator decision time and the clock generator delays, loaded as in the quantizer

vsupply vdd 0 {vdd}
.include ../include/enable.inc
* the clock starts high so the operating point is found with the comparator in precharge
vclk clk_source 0 pulse({vdd} 0 10n 100p 100p 4.9n 10n)
rclk clk_source clk 50
* the clock path without its enable logic, both gates enabled as with en high
xclock clk vdd vdd track track_b strobe vdd 0 lace_clock_path

* track-and-hold switches on the track lines, inputs at mid-scale
vcm cm 0 1.2
rinp cm inp 100
rinn cm inn 100
xth inp inn track track_b hold_p hold_n vdd 0 lace_th

.include driven_comparator.inc
.include ../include/strobe_load.inc

* the comparator and the strobe gates of the other fourteen
xdut source_p source_n strobe q qb vdd 0 driven_comparator
xload1 strobe vdd 0 strobe_load
xload2 strobe vdd 0 strobe_load
xload3 strobe vdd 0 strobe_load
xload4 strobe vdd 0 strobe_load
xload5 strobe vdd 0 strobe_load
xload6 strobe vdd 0 strobe_load
xload7 strobe vdd 0 strobe_load
xload8 strobe vdd 0 strobe_load
xload9 strobe vdd 0 strobe_load
xload10 strobe vdd 0 strobe_load
xload11 strobe vdd 0 strobe_load
xload12 strobe vdd 0 strobe_load
xload13 strobe vdd 0 strobe_load
xload14 strobe vdd 0 strobe_load

* array wiring
cw_strobe strobe 0 40f
cw_track track 0 15f
cw_track_b track_b 0 15f
cw_hold_p hold_p 0 40f
cw_hold_n hold_n 0 40f

* inputs of alternating sign, each moved in while the comparator precharges
{{instances}}

.ic v(xdut.xcomparator.held)=0 v(xdut.xcomparator.held_b)={vdd}
.save v(clk) v(strobe) v(track) v(q) v(source_p) v(source_n) v(xdut.xcomparator.latch_n) v(xdut.xcomparator.latch_p)

.control
tran 0.1n $&stop_time
wrdata comparator_decision.txt v(clk) v(strobe) v(track) v(q) v(source_p)-v(source_n) v(xdut.xcomparator.latch_n) v(xdut.xcomparator.latch_p)
.endc
.end
