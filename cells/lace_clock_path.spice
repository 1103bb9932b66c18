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
