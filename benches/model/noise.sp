front-end and comparator noise from .noise, with the clocked blocks held in one phase

vsupply vdd 0 {vdd}
.include ../include/enable.inc
vrefp refp_source 0 1.45
vrefn refn_source 0 0.95

.include ../include/loaded_preamp.inc

* track-and-hold in track, clk held low, loaded by sixteen preamplifiers
vclk_track clk_track_source 0 0
rclk_track clk_track_source clk_track 50
* the clock path without its enable logic, both gates enabled as with en high
xclock_track clk_track vdd vdd track track_b strobe_track vdd 0 lace_clock_path
* the input source named in a noise analysis needs an ac value, or ngspice aborts the analysis
vtrack_p track_source_p 0 dc 1.2 ac 0.5
vtrack_n track_source_n 0 dc 1.2 ac 0.5 180
rtrack_p track_source_p track_inp 100
rtrack_n track_source_n track_inn 100
xth_track track_inp track_inn track track_b sampled_p sampled_n vdd 0 lace_th
rrefp_track refp_source track_refp 10
rrefn_track refn_source track_refn 10
xladder_track track_refp track_refn track_tap16 track_tap15 track_tap14 track_tap13 track_tap12 track_tap11 track_tap10 track_tap9 track_tap8 track_tap7 track_tap6 track_tap5 track_tap4 track_tap3 track_tap2 track_tap1 0 lace_ladder
ibench_track vdd ibias_track 20u
rbench_track vdd ibias_track 1meg
xbias_track ibias_track en vbn_track vdd 0 lace_bias
xtrack_preamp1 sampled_p sampled_n track_tap1 track_tap16 vbn_track vdd 0 loaded_preamp
xtrack_preamp2 sampled_p sampled_n track_tap2 track_tap15 vbn_track vdd 0 loaded_preamp
xtrack_preamp3 sampled_p sampled_n track_tap3 track_tap14 vbn_track vdd 0 loaded_preamp
xtrack_preamp4 sampled_p sampled_n track_tap4 track_tap13 vbn_track vdd 0 loaded_preamp
xtrack_preamp5 sampled_p sampled_n track_tap5 track_tap12 vbn_track vdd 0 loaded_preamp
xtrack_preamp6 sampled_p sampled_n track_tap6 track_tap11 vbn_track vdd 0 loaded_preamp
xtrack_preamp7 sampled_p sampled_n track_tap7 track_tap10 vbn_track vdd 0 loaded_preamp
xtrack_preamp8 sampled_p sampled_n track_tap8 track_tap9 vbn_track vdd 0 loaded_preamp
xtrack_preamp9 sampled_p sampled_n track_tap9 track_tap8 vbn_track vdd 0 loaded_preamp
xtrack_preamp10 sampled_p sampled_n track_tap10 track_tap7 vbn_track vdd 0 loaded_preamp
xtrack_preamp11 sampled_p sampled_n track_tap11 track_tap6 vbn_track vdd 0 loaded_preamp
xtrack_preamp12 sampled_p sampled_n track_tap12 track_tap5 vbn_track vdd 0 loaded_preamp
xtrack_preamp13 sampled_p sampled_n track_tap13 track_tap4 vbn_track vdd 0 loaded_preamp
xtrack_preamp14 sampled_p sampled_n track_tap14 track_tap3 vbn_track vdd 0 loaded_preamp
xtrack_preamp15 sampled_p sampled_n track_tap15 track_tap2 vbn_track vdd 0 loaded_preamp
xtrack_preamp16 sampled_p sampled_n track_tap16 track_tap1 vbn_track vdd 0 loaded_preamp
cw_sampled_p sampled_p 0 40f
cw_sampled_n sampled_n 0 40f
cw_strobe_track strobe_track 0 40f
cw_track track 0 15f
cw_track_b track_b 0 15f

* chain of comparator 8 with the track-and-hold in hold, clk held high
* the held level is set through 1 gohm without noise, in place of the held charge, so the output
* noise is that of the ladder, bias, preamplifiers and pair alone
vclk_hold clk_hold_source 0 {vdd}
rclk_hold clk_hold_source clk_hold 50
* the clock path without its enable logic, both gates enabled as with en high
xclock_hold clk_hold vdd vdd hold_track hold_track_b strobe vdd 0 lace_clock_path
vhold_inp hold_inp_source 0 1.2
vhold_inn hold_inn_source 0 1.2
rhold_inp hold_inp_source hold_inp 100
rhold_inn hold_inn_source hold_inn 100
xth_hold hold_inp hold_inn hold_track hold_track_b hold_p hold_n vdd 0 lace_th
vlevel_p level_p 0 dc 1.2 ac 0.5
vlevel_n level_n 0 dc 1.2 ac 0.5 180
rlevel_p level_p hold_p 1g noisy=0
rlevel_n level_n hold_n 1g noisy=0
rrefp refp_source refp 10
rrefn refn_source refn 10
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder
ibench vdd ibias 20u
rbench vdd ibias 1meg
xbias ibias en vbn vdd 0 lace_bias
xpre1 hold_p hold_n tap1 tap16 p1 n1 vbn vdd 0 lace_preamp
xpre2 hold_p hold_n tap2 tap15 p2 n2 vbn vdd 0 lace_preamp
xpre3 hold_p hold_n tap3 tap14 p3 n3 vbn vdd 0 lace_preamp
xpre4 hold_p hold_n tap4 tap13 p4 n4 vbn vdd 0 lace_preamp
xpre5 hold_p hold_n tap5 tap12 p5 n5 vbn vdd 0 lace_preamp
xpre6 hold_p hold_n tap6 tap11 p6 n6 vbn vdd 0 lace_preamp
xpre7 hold_p hold_n tap7 tap10 p7 n7 vbn vdd 0 lace_preamp
xpre8 hold_p hold_n tap8 tap9 p8 n8 vbn vdd 0 lace_preamp
xpre9 hold_p hold_n tap9 tap8 p9 n9 vbn vdd 0 lace_preamp
xpre10 hold_p hold_n tap10 tap7 p10 n10 vbn vdd 0 lace_preamp
xpre11 hold_p hold_n tap11 tap6 p11 n11 vbn vdd 0 lace_preamp
xpre12 hold_p hold_n tap12 tap5 p12 n12 vbn vdd 0 lace_preamp
xpre13 hold_p hold_n tap13 tap4 p13 n13 vbn vdd 0 lace_preamp
xpre14 hold_p hold_n tap14 tap3 p14 n14 vbn vdd 0 lace_preamp
xpre15 hold_p hold_n tap15 tap2 p15 n15 vbn vdd 0 lace_preamp
xpre16 hold_p hold_n tap16 tap1 p16 n16 vbn vdd 0 lace_preamp
xinterp7 p7 n8 c7p c7n vbn vdd 0 lace_interp
xinterp8 p8 n9 c8p c8n vbn vdd 0 lace_interp
xinterp9 p9 n10 c9p c9n vbn vdd 0 lace_interp
xcomparator8 c8p c8n strobe q8 qb8 vdd 0 lace_comparator

* one gate on every preamplifier output without a pair, and the inputs of comparators 7 and 9
xdummy_p1 0 p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n1 0 n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p2 0 p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n2 0 n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p3 0 p3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n3 0 n3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p4 0 p4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n4 0 n4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p5 0 p5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n5 0 n5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p6 0 p6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n6 0 n6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n7 0 n7 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p10 0 p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p11 0 p11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n11 0 n11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p12 0 p12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n12 0 n12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p13 0 p13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n13 0 n13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p14 0 p14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n14 0 n14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p15 0 p15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n15 0 n15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p16 0 p16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n16 0 n16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_c7p 0 c7p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_c7n 0 c7n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_c9p 0 c9p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_c9n 0 c9n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* array wiring
cw_hold_p hold_p 0 40f
cw_hold_n hold_n 0 40f
cw_strobe strobe 0 40f
cw_vbn vbn 0 40f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f
cw_tap8 tap8 0 10f
cw_tap9 tap9 0 10f
cw_tap10 tap10 0 10f
cw_tap11 tap11 0 10f
cw_tap12 tap12 0 10f
cw_tap13 tap13 0 10f
cw_tap14 tap14 0 10f
cw_tap15 tap15 0 10f
cw_tap16 tap16 0 10f
cw_p1 p1 0 8f
cw_n1 n1 0 8f
cw_p2 p2 0 8f
cw_n2 n2 0 8f
cw_p3 p3 0 8f
cw_n3 n3 0 8f
cw_p4 p4 0 8f
cw_n4 n4 0 8f
cw_p5 p5 0 8f
cw_n5 n5 0 8f
cw_p6 p6 0 8f
cw_n6 n6 0 8f
cw_p7 p7 0 8f
cw_n7 n7 0 8f
cw_p8 p8 0 8f
cw_n8 n8 0 8f
cw_p9 p9 0 8f
cw_n9 n9 0 8f
cw_p10 p10 0 8f
cw_n10 n10 0 8f
cw_p11 p11 0 8f
cw_n11 n11 0 8f
cw_p12 p12 0 8f
cw_n12 n12 0 8f
cw_p13 p13 0 8f
cw_n13 n13 0 8f
cw_p14 p14 0 8f
cw_n14 n14 0 8f
cw_p15 p15 0 8f
cw_n15 n15 0 8f
cw_p16 p16 0 8f
cw_n16 n16 0 8f
cw_c7p c7p 0 5f
cw_c7n c7n 0 5f
cw_c8p c8p 0 5f
cw_c8n c8n 0 5f
cw_c9p c9p 0 5f
cw_c9n c9n 0 5f

* input pair and tail of lace_comparator as the strobe rises: tail on, drains held near vdd by
* 100 ohm without noise, inputs at the interpolating pair's output common mode. its white
* input-referred density is taken over the noise bandwidth of the integration phase, 1 / (2 t_int),
* with t_int from the strobe rise to the latch nodes 10 % below vdd in the decision run.
vreplica_p replica_inp 0 dc {comparator_cm} ac 0.5
vreplica_n replica_inn 0 dc {comparator_cm} ac 0.5 180
rreplica_p vdd replica_drain_p 100 noisy=0
rreplica_n vdd replica_drain_n 100 noisy=0
xreplica_inp replica_drain_p replica_inp replica_common 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_inn replica_drain_n replica_inn replica_common 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_tail_l replica_common vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_tail_r replica_common vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one load segment on 1 ua, to show that the kit's poly resistors make noise
iprobe 0 probe 1u
xprobe probe 0 0 sky130_fd_pr__res_high_po_1p41 l=13.27

.control
op
wrdata noise_probe_op.txt v(probe)

* each noise analysis makes a spectrum plot and an integrated one, noise1 and noise2 first. the
* sweeps start at 10 khz, so the flicker noise over a record of 4096 samples at 100 ms/s is in.
noise v(sampled_p, sampled_n) vtrack_p dec 20 10k 100g
wrdata noise_sampled.txt noise2.onoise_total
noise v(c8p, c8n) vlevel_p dec 20 10k 100g
wrdata noise_chain.txt noise4.onoise_total
noise v(replica_drain_p, replica_drain_n) vreplica_p dec 20 10k 100g
wrdata noise_replica.txt noise5.onoise_spectrum
noise v(probe) vlevel_p dec 1 1meg 1meg
wrdata noise_probe.txt noise7.onoise_spectrum

ac dec 20 10k 100g
wrdata noise_gain.txt mag(v(c8p) - v(c8n)) mag(v(hold_p) - v(hold_n)) mag(v(replica_drain_p) - v(replica_drain_n))
.endc
.end
