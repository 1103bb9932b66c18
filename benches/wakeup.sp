lace wake-up of every preamplifier and interpolating tail after en rises
.param period=10n
.include include/sources.inc

* en falls, and rises again 300 ns later a fraction phase of a period after a clk rise
.param phase=0
.param en_fall={35.05n+phase*period} en_rise={en_fall+300n}

* the tails never see clk, so it runs only from 30 ns before en rises until four cycles after,
* with its edges where a clk from 5 ns would have them. the settling that follows then takes
* large steps, and en falls with clk stopped low, where the clock generator's clear takes it to
* standby.
.param clk_start=305n clk_pulses=8

* inputs and references at the common mode
.param refp_volts=1.2 refn_volts=1.2
vinp inp_source 0 1.2
vinn inn_source 0 1.2

* front end, bias and clock
xth inp inn track track_b hold_p hold_n vdd 0 lace_th
xbias ibias en vbn vdd 0 lace_bias
xclock clk en track track_b strobe vdd 0 lace_clkgen

* sixteen preamplifiers, each returning through its own 0 V source
xpre1 hold_p hold_n refp refn p1 n1 vbn vdd return_pre1 lace_preamp
vpre1 return_pre1 0 0
xpre2 hold_p hold_n refp refn p2 n2 vbn vdd return_pre2 lace_preamp
vpre2 return_pre2 0 0
xpre3 hold_p hold_n refp refn p3 n3 vbn vdd return_pre3 lace_preamp
vpre3 return_pre3 0 0
xpre4 hold_p hold_n refp refn p4 n4 vbn vdd return_pre4 lace_preamp
vpre4 return_pre4 0 0
xpre5 hold_p hold_n refp refn p5 n5 vbn vdd return_pre5 lace_preamp
vpre5 return_pre5 0 0
xpre6 hold_p hold_n refp refn p6 n6 vbn vdd return_pre6 lace_preamp
vpre6 return_pre6 0 0
xpre7 hold_p hold_n refp refn p7 n7 vbn vdd return_pre7 lace_preamp
vpre7 return_pre7 0 0
xpre8 hold_p hold_n refp refn p8 n8 vbn vdd return_pre8 lace_preamp
vpre8 return_pre8 0 0
xpre9 hold_p hold_n refp refn p9 n9 vbn vdd return_pre9 lace_preamp
vpre9 return_pre9 0 0
xpre10 hold_p hold_n refp refn p10 n10 vbn vdd return_pre10 lace_preamp
vpre10 return_pre10 0 0
xpre11 hold_p hold_n refp refn p11 n11 vbn vdd return_pre11 lace_preamp
vpre11 return_pre11 0 0
xpre12 hold_p hold_n refp refn p12 n12 vbn vdd return_pre12 lace_preamp
vpre12 return_pre12 0 0
xpre13 hold_p hold_n refp refn p13 n13 vbn vdd return_pre13 lace_preamp
vpre13 return_pre13 0 0
xpre14 hold_p hold_n refp refn p14 n14 vbn vdd return_pre14 lace_preamp
vpre14 return_pre14 0 0
xpre15 hold_p hold_n refp refn p15 n15 vbn vdd return_pre15 lace_preamp
vpre15 return_pre15 0 0
xpre16 hold_p hold_n refp refn p16 n16 vbn vdd return_pre16 lace_preamp
vpre16 return_pre16 0 0

* fifteen interpolating pairs, each on the outputs of two preamplifiers as in the quantizer
xinterp1 p1 n2 c1p c1n vbn vdd return_interp1 lace_interp
vinterp1 return_interp1 0 0
xinterp2 p2 n3 c2p c2n vbn vdd return_interp2 lace_interp
vinterp2 return_interp2 0 0
xinterp3 p3 n4 c3p c3n vbn vdd return_interp3 lace_interp
vinterp3 return_interp3 0 0
xinterp4 p4 n5 c4p c4n vbn vdd return_interp4 lace_interp
vinterp4 return_interp4 0 0
xinterp5 p5 n6 c5p c5n vbn vdd return_interp5 lace_interp
vinterp5 return_interp5 0 0
xinterp6 p6 n7 c6p c6n vbn vdd return_interp6 lace_interp
vinterp6 return_interp6 0 0
xinterp7 p7 n8 c7p c7n vbn vdd return_interp7 lace_interp
vinterp7 return_interp7 0 0
xinterp8 p8 n9 c8p c8n vbn vdd return_interp8 lace_interp
vinterp8 return_interp8 0 0
xinterp9 p9 n10 c9p c9n vbn vdd return_interp9 lace_interp
vinterp9 return_interp9 0 0
xinterp10 p10 n11 c10p c10n vbn vdd return_interp10 lace_interp
vinterp10 return_interp10 0 0
xinterp11 p11 n12 c11p c11n vbn vdd return_interp11 lace_interp
vinterp11 return_interp11 0 0
xinterp12 p12 n13 c12p c12n vbn vdd return_interp12 lace_interp
vinterp12 return_interp12 0 0
xinterp13 p13 n14 c13p c13n vbn vdd return_interp13 lace_interp
vinterp13 return_interp13 0 0
xinterp14 p14 n15 c14p c14n vbn vdd return_interp14 lace_interp
vinterp14 return_interp14 0 0
xinterp15 p15 n16 c15p c15n vbn vdd return_interp15 lace_interp
vinterp15 return_interp15 0 0

* dummy gates on the two preamplifier outputs that drive no pair
xdummy_n1 0 n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p16 0 p16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* comparator input gates on every pair output
xgate_1p 0 c1p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_1n 0 c1n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_2p 0 c2p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_2n 0 c2n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_3p 0 c3p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_3n 0 c3n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_4p 0 c4p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_4n 0 c4n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_5p 0 c5p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_5n 0 c5n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_6p 0 c6p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_6n 0 c6n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_7p 0 c7p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_7n 0 c7n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_8p 0 c8p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_8n 0 c8n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_9p 0 c9p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_9n 0 c9n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_10p 0 c10p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_10n 0 c10n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_11p 0 c11p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_11n 0 c11n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_12p 0 c12p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_12n 0 c12n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_13p 0 c13p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_13n 0 c13n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_14p 0 c14p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_14n 0 c14n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_15p 0 c15p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_15n 0 c15n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strobe gates of the fifteen comparators
.include include/strobe_load.inc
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
xload15 strobe vdd 0 strobe_load

* estimated wiring of the array
cw_hold_p hold_p 0 40f
cw_hold_n hold_n 0 40f
cw_strobe strobe 0 40f
cw_track track 0 15f
cw_track_b track_b 0 15f
cw_vbn vbn 0 40f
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
cw_c1p c1p 0 5f
cw_c1n c1n 0 5f
cw_c2p c2p 0 5f
cw_c2n c2n 0 5f
cw_c3p c3p 0 5f
cw_c3n c3n 0 5f
cw_c4p c4p 0 5f
cw_c4n c4n 0 5f
cw_c5p c5p 0 5f
cw_c5n c5n 0 5f
cw_c6p c6p 0 5f
cw_c6n c6n 0 5f
cw_c7p c7p 0 5f
cw_c7n c7n 0 5f
cw_c8p c8p 0 5f
cw_c8n c8n 0 5f
cw_c9p c9p 0 5f
cw_c9n c9n 0 5f
cw_c10p c10p 0 5f
cw_c10n c10n 0 5f
cw_c11p c11p 0 5f
cw_c11n c11n 0 5f
cw_c12p c12p 0 5f
cw_c12n c12n 0 5f
cw_c13p c13p 0 5f
cw_c13n c13n 0 5f
cw_c14p c14p 0 5f
cw_c14n c14n 0 5f
cw_c15p c15p 0 5f
cw_c15n c15n 0 5f

.save v(en) i(vpre1) i(vpre2) i(vpre3) i(vpre4) i(vpre5) i(vpre6) i(vpre7) i(vpre8) i(vpre9) i(vpre10) i(vpre11) i(vpre12) i(vpre13) i(vpre14) i(vpre15) i(vpre16) i(vinterp1) i(vinterp2) i(vinterp3) i(vinterp4) i(vinterp5) i(vinterp6) i(vinterp7) i(vinterp8) i(vinterp9) i(vinterp10) i(vinterp11) i(vinterp12) i(vinterp13) i(vinterp14) i(vinterp15)
* the currents settle over hundreds of ns, so a 10 ns largest step is enough once clk stops.
* the run ends on the 1 ns grid that linearize reads, at least 2.4 us after en rises.
.option klu
.tran 1n 2.8u 0 10n
.control
run
* charge through each return, read on a 1 ns grid, so the post can average over clk periods
let charge_pre1 = integ(i(vpre1))
let charge_pre2 = integ(i(vpre2))
let charge_pre3 = integ(i(vpre3))
let charge_pre4 = integ(i(vpre4))
let charge_pre5 = integ(i(vpre5))
let charge_pre6 = integ(i(vpre6))
let charge_pre7 = integ(i(vpre7))
let charge_pre8 = integ(i(vpre8))
let charge_pre9 = integ(i(vpre9))
let charge_pre10 = integ(i(vpre10))
let charge_pre11 = integ(i(vpre11))
let charge_pre12 = integ(i(vpre12))
let charge_pre13 = integ(i(vpre13))
let charge_pre14 = integ(i(vpre14))
let charge_pre15 = integ(i(vpre15))
let charge_pre16 = integ(i(vpre16))
let charge_interp1 = integ(i(vinterp1))
let charge_interp2 = integ(i(vinterp2))
let charge_interp3 = integ(i(vinterp3))
let charge_interp4 = integ(i(vinterp4))
let charge_interp5 = integ(i(vinterp5))
let charge_interp6 = integ(i(vinterp6))
let charge_interp7 = integ(i(vinterp7))
let charge_interp8 = integ(i(vinterp8))
let charge_interp9 = integ(i(vinterp9))
let charge_interp10 = integ(i(vinterp10))
let charge_interp11 = integ(i(vinterp11))
let charge_interp12 = integ(i(vinterp12))
let charge_interp13 = integ(i(vinterp13))
let charge_interp14 = integ(i(vinterp14))
let charge_interp15 = integ(i(vinterp15))
linearize v(en) charge_pre1 charge_pre2 charge_pre3 charge_pre4 charge_pre5 charge_pre6 charge_pre7 charge_pre8 charge_pre9 charge_pre10 charge_pre11 charge_pre12 charge_pre13 charge_pre14 charge_pre15 charge_pre16 charge_interp1 charge_interp2 charge_interp3 charge_interp4 charge_interp5 charge_interp6 charge_interp7 charge_interp8 charge_interp9 charge_interp10 charge_interp11 charge_interp12 charge_interp13 charge_interp14 charge_interp15
wrdata tails.txt v(en) charge_pre1 charge_pre2 charge_pre3 charge_pre4 charge_pre5 charge_pre6 charge_pre7 charge_pre8 charge_pre9 charge_pre10 charge_pre11 charge_pre12 charge_pre13 charge_pre14 charge_pre15 charge_pre16 charge_interp1 charge_interp2 charge_interp3 charge_interp4 charge_interp5 charge_interp6 charge_interp7 charge_interp8 charge_interp9 charge_interp10 charge_interp11 charge_interp12 charge_interp13 charge_interp14 charge_interp15
.endc
