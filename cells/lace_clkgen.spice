.subckt lace_clkgen clk en track track_b strobe vdd vss

* clock path
* the buffers, the track delay and the switch drivers, gated by track_enable and strobe_enable
xpath clk track_enable strobe_enable track track_b strobe vdd vss lace_clock_path

* enable synchroniser
* two rising-edge flip-flops of clocked-inverter latches, which pass no data while both
* clock phases overlap. the first resolves en in the half period before the strobe
* gate uses it. the latches take clk from the pin, so only sync_clk_b is charged from vdd
* each cycle, about 7 ff or 2.3 uw at 100 ms/s. minimum devices, with 0.42 um clock
* pfets, because each drives only its neighbours and every pfet leaks in standby.
xsync_clk_b_n sync_clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_clk_b_p sync_clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 1, master open while clk is low, slave while clk is high
xstage1_master_p1 stage1_master_up en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1_master_p2 stage1_master clk stage1_master_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_master_n2 stage1_master sync_clk_b stage1_master_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_master_n1 stage1_master_down en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_master_out_n stage1_master_out stage1_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_master_out_p stage1_master_out stage1_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1_master_keep_p1 stage1_master_keep_up stage1_master_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1_master_keep_p2 stage1_master sync_clk_b stage1_master_keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_master_keep_n2 stage1_master clk stage1_master_keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_master_keep_n1 stage1_master_keep_down stage1_master_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_slave_p1 stage1_slave_up stage1_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1_slave_p2 stage1_slave sync_clk_b stage1_slave_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_slave_n2 stage1_slave clk stage1_slave_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_slave_n1 stage1_slave_down stage1_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_slave_out_n stage1_slave_out stage1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_slave_out_p stage1_slave_out stage1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1_slave_keep_p1 stage1_slave_keep_up stage1_slave_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1_slave_keep_p2 stage1_slave clk stage1_slave_keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_slave_keep_n2 stage1_slave sync_clk_b stage1_slave_keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage1_slave_keep_n1 stage1_slave_keep_down stage1_slave_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2, master open while clk is low, slave while clk is high
xstage2_master_p1 stage2_master_up stage1_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage2_master_p2 stage2_master clk stage2_master_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_master_n2 stage2_master sync_clk_b stage2_master_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_master_n1 stage2_master_down stage1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_master_out_n stage2_master_out stage2_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_master_out_p stage2_master_out stage2_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage2_master_keep_p1 stage2_master_keep_up stage2_master_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage2_master_keep_p2 stage2_master sync_clk_b stage2_master_keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_master_keep_n2 stage2_master clk stage2_master_keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_master_keep_n1 stage2_master_keep_down stage2_master_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_slave_p1 stage2_slave_up stage2_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage2_slave_p2 stage2_slave sync_clk_b stage2_slave_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_slave_n2 stage2_slave clk stage2_slave_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_slave_n1 stage2_slave_down stage2_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_slave_out_n stage2_slave_out stage2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_slave_out_p stage2_slave_out stage2_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage2_slave_keep_p1 stage2_slave_keep_up stage2_slave_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage2_slave_keep_p2 stage2_slave clk stage2_slave_keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_slave_keep_n2 stage2_slave sync_clk_b stage2_slave_keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_slave_keep_n1 stage2_slave_keep_down stage2_slave_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* standby clear
* a latch keeps either state while clk is still, so after en falls with clk stopped the
* synchroniser alone could leave strobe high or the track-and-hold in hold. while en is low, each
* timer charges as long as clk stays at its own level and empties at the other, and the clear
* forces both stages to standby once either has run out. that takes longer than any phase of a
* 10 mhz clk, so the clear only ends a phase that clk has already held for too long. every
* device but the timers' is minimum, because each drives only its neighbours and every pfet
* leaks in standby.
* clk for the high timer, apart from the synchroniser's
xstill_clk_b_n still_clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstill_clk_b_p still_clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 215 um of res_high_po_0p35 charges the gate of a w 12, l 6 pfet. that gate grows at the fast
* corner, where the resistor is low, so each timer runs out 60 to 81 ns after the last clk edge
* at tt, ss and ff at -40 and 85 c (enable bench). a mim capacitor would follow the resistor.
xlow_enable low_supply en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_switch low_feed clk low_supply vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_r low_feed low_timer vss sky130_fd_pr__res_high_po_0p35 l=215
xlow_c vdd low_timer vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlow_empty low_timer clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_hold low_timer en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_sense_n low_running low_timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_sense_p low_running low_timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_enable high_supply en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_switch high_feed still_clk_b high_supply vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_r high_feed high_timer vss sky130_fd_pr__res_high_po_0p35 l=215
xhigh_c vdd high_timer vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhigh_empty high_timer still_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_hold high_timer en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_sense_n high_running high_timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_sense_p high_running high_timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clear is high while en is low and either timer has run out, and falls with en at once
xclear_n1 clear en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_n2 clear low_running clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_n3 clear_mid high_running vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_p1 clear_up en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_p2 clear low_running clear_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_p3 clear high_running clear_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_b_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_b_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the second stage's master is cleared only once strobe_enable is low. with clk stopped high,
* clk_b then rises after the strobe gate has closed and no strobe starts.
xstrobe_off_n strobe_off strobe_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_off_p strobe_off strobe_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_late_n1 clear_late_b clear clear_late_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_late_n2 clear_late_mid strobe_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_late_p1 clear_late_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_late_p2 clear_late_b strobe_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the nfets outdrive the pull-up of a 0.84 um and a 0.42 um pfet in series, and the pfets
* the pull-down of two 0.42 um nfets in series
xstage1_master_clear stage1_master clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage1_slave_clear stage1_slave clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstage2_master_clear stage2_master clear_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstage2_slave_clear stage2_slave clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate enables
* track_enable follows the second stage's master, which moves only while clk is low.
* strobe_enable is high only while both stages are high, so it falls with the first and
* rises with the second, each time while clk is high and strobe low. tracking is so
* released before the strobe on the way in and held after it on the way out.
xtrack_enable_n track_enable stage2_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_enable_p track_enable stage2_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.68 um series pfets drive the 21 um of the strobe foot and hold gates, about 30 ff, in
* about 0.3 ns, delay table ss, well inside the high phase
xstrobe_enable_n1 strobe_enable stage1_slave_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_enable_n2 strobe_enable stage2_slave_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_enable_p1 strobe_enable_mid stage1_slave_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstrobe_enable_p2 strobe_enable stage2_slave_out strobe_enable_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* with en high the operating point could take either state of each latch, so a transient starts
* from the enabled one and converts from the first clk edge, as the chip does once clk has run
* two cycles. with en low from the start, the clear takes over in the first nanoseconds.
.ic v(stage1_master)=0 v(stage1_slave_out)=0 v(stage2_master)=0 v(stage2_slave_out)=0

.ends lace_clkgen
