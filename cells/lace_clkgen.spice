.subckt lace_clkgen clk track track_b strobe vdd vss

* clock input
* 2 um drives the strobe and delay inputs, about 20 ff, in 58 ps, delay table ss
xin_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strobe buffer
* fanout of four, 4 um into 50 ff is 65 ps, delay table ss
xstrobe1_n clk_buffered clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstrobe1_p clk_buffered clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
* the pass gate matches the extra inverter of the track_b path so the two switch edges coincide
* half the width of that inverter leaves under 25 ps of skew at every corner
xmatch_n hold_pass vdd hold_early vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmatch_p hold_pass vss hold_early vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsplit_n track_early hold_early vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsplit_p track_early hold_early vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 90 ps into 150 ff of switch gates, the 4 um, 50 ff point scaled, delay table ss
xtrack_n track hold_pass vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrack_p track hold_pass vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 75 ps into 250 ff, the same point scaled
xtrack_b_n track_b track_early vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtrack_b_p track_b track_early vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* estimated wire loads
cw_strobe strobe vss 30f
cw_track track vss 10f
cw_track_b track_b vss 10f
cw_clk_b clk_b vss 2f

.ends lace_clkgen
