.subckt lace_clock_path clk track_enable strobe_enable track track_b strobe vdd vss

* clock input
* 2 um drives the strobe and delay inputs, about 20 ff, in 58 ps, delay table ss
* the nand with track_enable holds clk_b high in standby, so the track path rests in tracking.
* w 2.5 over a w 10 foot pulls down as the former 2 um inverter did.
xin_n clk_b clk in_foot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin_foot in_foot track_enable vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* holds clk_b against the charge of in_foot when clk rises in standby
xin_hold clk_b track_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe buffer
* fanout of four, 4 um into 50 ff is 65 ps, delay table ss
* the nand with strobe_enable holds strobe low in standby. w 5 over a w 20 foot pulls down as
* the former 4 um inverter did and adds only 1 um of gate to clk_b.
xstrobe1_n clk_buffered clk_b strobe_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstrobe1_foot strobe_foot strobe_enable vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstrobe1_p clk_buffered clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds clk_buffered against the charge of strobe_foot when clk_b rises in standby
xstrobe1_hold clk_buffered strobe_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 um into 15 comparators and wiring, about 200 ff, scales the same point
xstrobe2_n strobe clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstrobe2_p strobe clk_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* track delay
* two minimum inverters on 26 ff each, 0.2 to 0.47 ns per stage at 20 to 50 ff, delay table ss
xdelay1_n delay_1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1_p delay_1 clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1_c delay_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xdelay2_n clk_b_late delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p clk_b_late delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2_c clk_b_late vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
* squares up the slow ramp before the gate, 1 um into 5 ff is 43 ps, delay table ss
xsquare1_n delay_3 clk_b_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsquare1_p delay_3 clk_b_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsquare2_n delay_4 delay_3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsquare2_p delay_4 delay_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* track gate
* hold_early rises with clk at once and falls only after the delay
* 4 um into the 20 ff of both driver paths is 41 ps, delay table ss
xgate_n1 gate_mid clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n2 hold_early delay_4 gate_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p1 hold_early clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_p2 hold_early delay_4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* track and track_b drivers
* the pass gate matches the extra inverter of the track_b path so the two switch edges coincide.
* 4/8 um, because 2/4 um spread the skew over 28 ps of the corners against 18 ps, backend_th
xmatch_n hold_pass vdd hold_early vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmatch_p hold_pass vss hold_early vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 um into about 150 ff of track_b driver gates, the 4 um, 50 ff point scaled, delay table ss.
* 8 um put the skew at 22 ps at fast_hot_low_res_high and 11 um at -23 ps at ss, backend_th
xsplit_n track_early hold_early vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsplit_p track_early hold_early vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 70 ff of nfet switch gates, the nfet dummy inverter and wiring, the 2 um, 50 ff point scaled,
* delay table ss
xtrack_n track hold_pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_p track hold_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 450 ff of pfet switch gates, wiring and the pfet dummy inverter, at twice the width that the
* delay table asks for, because the gain follows the rising edge. a slower edge sends more of the
* switch charge back to the source, and 16/32 um spread the gain from 0.989 to 1.011 over the crossings.
* l 0.18 on the pfet, which is off in standby, where l 0.15 leaks 44 na/um at ff. 72 um at l 0.18
* drives as 64 um at l 0.15
xtrack_b_n track_b track_early vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtrack_b_p track_b track_early vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58

* estimated wire loads
cw_strobe strobe vss 30f
cw_track track vss 10f
cw_track_b track_b vss 10f
cw_clk_b clk_b vss 2f

.ends lace_clock_path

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
