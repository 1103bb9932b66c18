lace_th settling, time constant and pedestal at a full-scale step

vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clk_source clk 50
xclkgen clk track track_b strobe vdd 0 lace_clkgen

* full scale, then the low end on inp, then mid scale
vinp inp_source 0 pwl(0 1.45 16n 1.45 16.1n 0.95 46n 0.95 46.1n 1.2)
vinn inn_source 0 pwl(0 0.95 16n 0.95 16.1n 1.45 46n 1.45 46.1n 1.2)
rinp inp_source inp 100
rinn inn_source inn 100
xth inp inn track track_b hold_p hold_n vdd 0 lace_th

* sixteen preamplifier pairs on each hold node, 25 ua tails and 18 kohm loads
vtap_p1 tap_p1 0 0.96562
xload_p1a drain_p1a hold_p tail_p1 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p1b drain_p1b tap_p1 tail_p1 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p1a vdd drain_p1a 18k
rload_p1b vdd drain_p1b 18k
itail_p1 tail_p1 0 25u
vtap_n1 tap_n1 0 1.43437
xload_n1a drain_n1a hold_n tail_n1 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n1b drain_n1b tap_n1 tail_n1 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n1a vdd drain_n1a 18k
rload_n1b vdd drain_n1b 18k
itail_n1 tail_n1 0 25u
vtap_p2 tap_p2 0 0.99687
xload_p2a drain_p2a hold_p tail_p2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p2b drain_p2b tap_p2 tail_p2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p2a vdd drain_p2a 18k
rload_p2b vdd drain_p2b 18k
itail_p2 tail_p2 0 25u
vtap_n2 tap_n2 0 1.40312
xload_n2a drain_n2a hold_n tail_n2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n2b drain_n2b tap_n2 tail_n2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n2a vdd drain_n2a 18k
rload_n2b vdd drain_n2b 18k
itail_n2 tail_n2 0 25u
vtap_p3 tap_p3 0 1.02812
xload_p3a drain_p3a hold_p tail_p3 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p3b drain_p3b tap_p3 tail_p3 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p3a vdd drain_p3a 18k
rload_p3b vdd drain_p3b 18k
itail_p3 tail_p3 0 25u
vtap_n3 tap_n3 0 1.37187
xload_n3a drain_n3a hold_n tail_n3 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n3b drain_n3b tap_n3 tail_n3 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n3a vdd drain_n3a 18k
rload_n3b vdd drain_n3b 18k
itail_n3 tail_n3 0 25u
vtap_p4 tap_p4 0 1.05937
xload_p4a drain_p4a hold_p tail_p4 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p4b drain_p4b tap_p4 tail_p4 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p4a vdd drain_p4a 18k
rload_p4b vdd drain_p4b 18k
itail_p4 tail_p4 0 25u
vtap_n4 tap_n4 0 1.34062
xload_n4a drain_n4a hold_n tail_n4 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n4b drain_n4b tap_n4 tail_n4 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n4a vdd drain_n4a 18k
rload_n4b vdd drain_n4b 18k
itail_n4 tail_n4 0 25u
vtap_p5 tap_p5 0 1.09062
xload_p5a drain_p5a hold_p tail_p5 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p5b drain_p5b tap_p5 tail_p5 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p5a vdd drain_p5a 18k
rload_p5b vdd drain_p5b 18k
itail_p5 tail_p5 0 25u
vtap_n5 tap_n5 0 1.30937
xload_n5a drain_n5a hold_n tail_n5 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n5b drain_n5b tap_n5 tail_n5 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n5a vdd drain_n5a 18k
rload_n5b vdd drain_n5b 18k
itail_n5 tail_n5 0 25u
vtap_p6 tap_p6 0 1.12187
xload_p6a drain_p6a hold_p tail_p6 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p6b drain_p6b tap_p6 tail_p6 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p6a vdd drain_p6a 18k
rload_p6b vdd drain_p6b 18k
itail_p6 tail_p6 0 25u
vtap_n6 tap_n6 0 1.27812
xload_n6a drain_n6a hold_n tail_n6 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n6b drain_n6b tap_n6 tail_n6 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n6a vdd drain_n6a 18k
rload_n6b vdd drain_n6b 18k
itail_n6 tail_n6 0 25u
vtap_p7 tap_p7 0 1.15312
xload_p7a drain_p7a hold_p tail_p7 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p7b drain_p7b tap_p7 tail_p7 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p7a vdd drain_p7a 18k
rload_p7b vdd drain_p7b 18k
itail_p7 tail_p7 0 25u
vtap_n7 tap_n7 0 1.24687
xload_n7a drain_n7a hold_n tail_n7 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n7b drain_n7b tap_n7 tail_n7 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n7a vdd drain_n7a 18k
rload_n7b vdd drain_n7b 18k
itail_n7 tail_n7 0 25u
vtap_p8 tap_p8 0 1.18437
xload_p8a drain_p8a hold_p tail_p8 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p8b drain_p8b tap_p8 tail_p8 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p8a vdd drain_p8a 18k
rload_p8b vdd drain_p8b 18k
itail_p8 tail_p8 0 25u
vtap_n8 tap_n8 0 1.21562
xload_n8a drain_n8a hold_n tail_n8 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n8b drain_n8b tap_n8 tail_n8 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n8a vdd drain_n8a 18k
rload_n8b vdd drain_n8b 18k
itail_n8 tail_n8 0 25u
vtap_p9 tap_p9 0 1.21562
xload_p9a drain_p9a hold_p tail_p9 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p9b drain_p9b tap_p9 tail_p9 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p9a vdd drain_p9a 18k
rload_p9b vdd drain_p9b 18k
itail_p9 tail_p9 0 25u
vtap_n9 tap_n9 0 1.18437
xload_n9a drain_n9a hold_n tail_n9 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n9b drain_n9b tap_n9 tail_n9 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n9a vdd drain_n9a 18k
rload_n9b vdd drain_n9b 18k
itail_n9 tail_n9 0 25u
vtap_p10 tap_p10 0 1.24687
xload_p10a drain_p10a hold_p tail_p10 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p10b drain_p10b tap_p10 tail_p10 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p10a vdd drain_p10a 18k
rload_p10b vdd drain_p10b 18k
itail_p10 tail_p10 0 25u
vtap_n10 tap_n10 0 1.15312
xload_n10a drain_n10a hold_n tail_n10 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n10b drain_n10b tap_n10 tail_n10 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n10a vdd drain_n10a 18k
rload_n10b vdd drain_n10b 18k
itail_n10 tail_n10 0 25u
vtap_p11 tap_p11 0 1.27812
xload_p11a drain_p11a hold_p tail_p11 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p11b drain_p11b tap_p11 tail_p11 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p11a vdd drain_p11a 18k
rload_p11b vdd drain_p11b 18k
itail_p11 tail_p11 0 25u
vtap_n11 tap_n11 0 1.12187
xload_n11a drain_n11a hold_n tail_n11 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n11b drain_n11b tap_n11 tail_n11 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n11a vdd drain_n11a 18k
rload_n11b vdd drain_n11b 18k
itail_n11 tail_n11 0 25u
vtap_p12 tap_p12 0 1.30937
xload_p12a drain_p12a hold_p tail_p12 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p12b drain_p12b tap_p12 tail_p12 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p12a vdd drain_p12a 18k
rload_p12b vdd drain_p12b 18k
itail_p12 tail_p12 0 25u
vtap_n12 tap_n12 0 1.09062
xload_n12a drain_n12a hold_n tail_n12 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n12b drain_n12b tap_n12 tail_n12 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n12a vdd drain_n12a 18k
rload_n12b vdd drain_n12b 18k
itail_n12 tail_n12 0 25u
vtap_p13 tap_p13 0 1.34062
xload_p13a drain_p13a hold_p tail_p13 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p13b drain_p13b tap_p13 tail_p13 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p13a vdd drain_p13a 18k
rload_p13b vdd drain_p13b 18k
itail_p13 tail_p13 0 25u
vtap_n13 tap_n13 0 1.05937
xload_n13a drain_n13a hold_n tail_n13 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n13b drain_n13b tap_n13 tail_n13 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n13a vdd drain_n13a 18k
rload_n13b vdd drain_n13b 18k
itail_n13 tail_n13 0 25u
vtap_p14 tap_p14 0 1.37187
xload_p14a drain_p14a hold_p tail_p14 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p14b drain_p14b tap_p14 tail_p14 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p14a vdd drain_p14a 18k
rload_p14b vdd drain_p14b 18k
itail_p14 tail_p14 0 25u
vtap_n14 tap_n14 0 1.02812
xload_n14a drain_n14a hold_n tail_n14 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n14b drain_n14b tap_n14 tail_n14 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n14a vdd drain_n14a 18k
rload_n14b vdd drain_n14b 18k
itail_n14 tail_n14 0 25u
vtap_p15 tap_p15 0 1.40312
xload_p15a drain_p15a hold_p tail_p15 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p15b drain_p15b tap_p15 tail_p15 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p15a vdd drain_p15a 18k
rload_p15b vdd drain_p15b 18k
itail_p15 tail_p15 0 25u
vtap_n15 tap_n15 0 0.99687
xload_n15a drain_n15a hold_n tail_n15 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n15b drain_n15b tap_n15 tail_n15 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n15a vdd drain_n15a 18k
rload_n15b vdd drain_n15b 18k
itail_n15 tail_n15 0 25u
vtap_p16 tap_p16 0 1.43437
xload_p16a drain_p16a hold_p tail_p16 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_p16b drain_p16b tap_p16 tail_p16 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_p16a vdd drain_p16a 18k
rload_p16b vdd drain_p16b 18k
itail_p16 tail_p16 0 25u
vtap_n16 tap_n16 0 0.96562
xload_n16a drain_n16a hold_n tail_n16 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xload_n16b drain_n16b tap_n16 tail_n16 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
rload_n16a vdd drain_n16a 18k
rload_n16b vdd drain_n16b 18k
itail_n16 tail_n16 0 25u

.save v(vdd) v(clk) v(track) v(track_b) v(hold_p) v(hold_n) v(inp_source) v(inn_source)

.control
tran 20p 60n
let half = v(vdd)[0]/2
let diff = v(hold_p)-v(hold_n)

* held values 4 ns into each hold phase
meas tran held_high find v(hold_p) at=9n
meas tran held_low_first find v(hold_p) at=29n
meas tran held_low find v(hold_p) at=39n
meas tran held_mid find v(hold_p) at=59n
meas tran held_diff_plus find diff at=9n
meas tran held_diff_minus find diff at=39n
meas tran held_diff_first find diff at=29n
meas tran held_diff_mid find diff at=59n

* first tracking phase after the step
meas tran track_start when v(track)=$&half rise=2
meas tran sample_time when v(track_b)=$&half rise=3
meas tran cross_100mv when v(hold_p)=1.05 fall=1 td=20n
meas tran cross_10mv when v(hold_p)=0.96 fall=1 td=20n
meas tran cross_1mv when v(hold_p)=0.951 fall=1 td=20n

let track_time_ns = (sample_time-track_start)*1e9
let settle_margin_ns = (sample_time-cross_1mv)*1e9
let settle_1mv_ns = (cross_1mv-track_start)*1e9
let tau_ns = (cross_10mv-cross_100mv)/ln(10)*1e9
let settle_error_mv = (held_low_first-held_low)*1e3
let settle_error_diff_mv = (held_diff_first-held_diff_minus)*1e3
let pedestal_high_mv = (held_high-1.45)*1e3
let pedestal_low_mv = (held_low-0.95)*1e3
let pedestal_mid_mv = (held_mid-1.2)*1e3
let pedestal_diff_mid_mv = held_diff_mid*1e3
let gain = (held_diff_plus-held_diff_minus)/1.0

echo "track_time_ns = $&track_time_ns"
echo "settle_1mv_ns = $&settle_1mv_ns"
echo "settle_margin_ns = $&settle_margin_ns"
echo "tau_ns = $&tau_ns"
echo "settle_error_mv = $&settle_error_mv"
echo "settle_error_diff_mv = $&settle_error_diff_mv"
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "pedestal_mid_mv = $&pedestal_mid_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_diff_mid_mv = $&pedestal_diff_mid_mv"
echo "gain = $&gain"
.endc
.end
