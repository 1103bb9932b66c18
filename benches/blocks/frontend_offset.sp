frontend offset: thirty preamplifiers and thirty interpolating pairs with mismatch

* every instance draws its own mismatch, and another seed gives thirty more
.param MC_MM_SWITCH=1
.option seed=1

vsup vdd 0 {vdd}
.include ../include/enable.inc
ibias vdd ibias 20u
rbias vdd ibias 1meg
xbias ibias en vbn vdd 0 lace_bias

* taps 8 and 9 of the ladder
vrefp refp_source 0 1.184375
vrefn refn_source 0 1.215625
rrefp refp_source refp 10
rrefn refn_source refn 10

* one differential input for both banks
vcm cm 0 1.2
vcm_interp cm_interp 0 {vdd - 0.47}
vd diff 0 0
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source inp 100
rinn inn_source inn 100
eip interp_p_source cm_interp diff 0 0.5
ein interp_n_source cm_interp diff 0 -0.5
rip interp_p_source interp_p 100
rin interp_n_source interp_n 100

xpre1 inp inn refp refn pre_p1 pre_n1 vbn vdd 0 lace_preamp
xload_p1 0 pre_p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n1 0 pre_n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre2 inp inn refp refn pre_p2 pre_n2 vbn vdd 0 lace_preamp
xload_p2 0 pre_p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n2 0 pre_n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre3 inp inn refp refn pre_p3 pre_n3 vbn vdd 0 lace_preamp
xload_p3 0 pre_p3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n3 0 pre_n3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre4 inp inn refp refn pre_p4 pre_n4 vbn vdd 0 lace_preamp
xload_p4 0 pre_p4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n4 0 pre_n4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre5 inp inn refp refn pre_p5 pre_n5 vbn vdd 0 lace_preamp
xload_p5 0 pre_p5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n5 0 pre_n5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre6 inp inn refp refn pre_p6 pre_n6 vbn vdd 0 lace_preamp
xload_p6 0 pre_p6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n6 0 pre_n6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre7 inp inn refp refn pre_p7 pre_n7 vbn vdd 0 lace_preamp
xload_p7 0 pre_p7 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n7 0 pre_n7 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre8 inp inn refp refn pre_p8 pre_n8 vbn vdd 0 lace_preamp
xload_p8 0 pre_p8 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n8 0 pre_n8 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre9 inp inn refp refn pre_p9 pre_n9 vbn vdd 0 lace_preamp
xload_p9 0 pre_p9 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n9 0 pre_n9 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre10 inp inn refp refn pre_p10 pre_n10 vbn vdd 0 lace_preamp
xload_p10 0 pre_p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n10 0 pre_n10 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre11 inp inn refp refn pre_p11 pre_n11 vbn vdd 0 lace_preamp
xload_p11 0 pre_p11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n11 0 pre_n11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre12 inp inn refp refn pre_p12 pre_n12 vbn vdd 0 lace_preamp
xload_p12 0 pre_p12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n12 0 pre_n12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre13 inp inn refp refn pre_p13 pre_n13 vbn vdd 0 lace_preamp
xload_p13 0 pre_p13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n13 0 pre_n13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre14 inp inn refp refn pre_p14 pre_n14 vbn vdd 0 lace_preamp
xload_p14 0 pre_p14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n14 0 pre_n14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre15 inp inn refp refn pre_p15 pre_n15 vbn vdd 0 lace_preamp
xload_p15 0 pre_p15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n15 0 pre_n15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre16 inp inn refp refn pre_p16 pre_n16 vbn vdd 0 lace_preamp
xload_p16 0 pre_p16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n16 0 pre_n16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre17 inp inn refp refn pre_p17 pre_n17 vbn vdd 0 lace_preamp
xload_p17 0 pre_p17 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n17 0 pre_n17 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre18 inp inn refp refn pre_p18 pre_n18 vbn vdd 0 lace_preamp
xload_p18 0 pre_p18 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n18 0 pre_n18 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre19 inp inn refp refn pre_p19 pre_n19 vbn vdd 0 lace_preamp
xload_p19 0 pre_p19 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n19 0 pre_n19 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre20 inp inn refp refn pre_p20 pre_n20 vbn vdd 0 lace_preamp
xload_p20 0 pre_p20 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n20 0 pre_n20 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre21 inp inn refp refn pre_p21 pre_n21 vbn vdd 0 lace_preamp
xload_p21 0 pre_p21 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n21 0 pre_n21 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre22 inp inn refp refn pre_p22 pre_n22 vbn vdd 0 lace_preamp
xload_p22 0 pre_p22 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n22 0 pre_n22 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre23 inp inn refp refn pre_p23 pre_n23 vbn vdd 0 lace_preamp
xload_p23 0 pre_p23 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n23 0 pre_n23 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre24 inp inn refp refn pre_p24 pre_n24 vbn vdd 0 lace_preamp
xload_p24 0 pre_p24 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n24 0 pre_n24 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre25 inp inn refp refn pre_p25 pre_n25 vbn vdd 0 lace_preamp
xload_p25 0 pre_p25 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n25 0 pre_n25 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre26 inp inn refp refn pre_p26 pre_n26 vbn vdd 0 lace_preamp
xload_p26 0 pre_p26 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n26 0 pre_n26 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre27 inp inn refp refn pre_p27 pre_n27 vbn vdd 0 lace_preamp
xload_p27 0 pre_p27 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n27 0 pre_n27 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre28 inp inn refp refn pre_p28 pre_n28 vbn vdd 0 lace_preamp
xload_p28 0 pre_p28 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n28 0 pre_n28 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre29 inp inn refp refn pre_p29 pre_n29 vbn vdd 0 lace_preamp
xload_p29 0 pre_p29 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n29 0 pre_n29 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpre30 inp inn refp refn pre_p30 pre_n30 vbn vdd 0 lace_preamp
xload_p30 0 pre_p30 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n30 0 pre_n30 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

xint1 interp_p interp_n int_p1 int_n1 vbn vdd 0 lace_interp
xgate_p1 0 int_p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n1 0 int_n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint2 interp_p interp_n int_p2 int_n2 vbn vdd 0 lace_interp
xgate_p2 0 int_p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n2 0 int_n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint3 interp_p interp_n int_p3 int_n3 vbn vdd 0 lace_interp
xgate_p3 0 int_p3 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n3 0 int_n3 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint4 interp_p interp_n int_p4 int_n4 vbn vdd 0 lace_interp
xgate_p4 0 int_p4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n4 0 int_n4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint5 interp_p interp_n int_p5 int_n5 vbn vdd 0 lace_interp
xgate_p5 0 int_p5 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n5 0 int_n5 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint6 interp_p interp_n int_p6 int_n6 vbn vdd 0 lace_interp
xgate_p6 0 int_p6 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n6 0 int_n6 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint7 interp_p interp_n int_p7 int_n7 vbn vdd 0 lace_interp
xgate_p7 0 int_p7 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n7 0 int_n7 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint8 interp_p interp_n int_p8 int_n8 vbn vdd 0 lace_interp
xgate_p8 0 int_p8 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n8 0 int_n8 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint9 interp_p interp_n int_p9 int_n9 vbn vdd 0 lace_interp
xgate_p9 0 int_p9 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n9 0 int_n9 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint10 interp_p interp_n int_p10 int_n10 vbn vdd 0 lace_interp
xgate_p10 0 int_p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n10 0 int_n10 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint11 interp_p interp_n int_p11 int_n11 vbn vdd 0 lace_interp
xgate_p11 0 int_p11 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n11 0 int_n11 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint12 interp_p interp_n int_p12 int_n12 vbn vdd 0 lace_interp
xgate_p12 0 int_p12 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n12 0 int_n12 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint13 interp_p interp_n int_p13 int_n13 vbn vdd 0 lace_interp
xgate_p13 0 int_p13 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n13 0 int_n13 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint14 interp_p interp_n int_p14 int_n14 vbn vdd 0 lace_interp
xgate_p14 0 int_p14 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n14 0 int_n14 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint15 interp_p interp_n int_p15 int_n15 vbn vdd 0 lace_interp
xgate_p15 0 int_p15 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n15 0 int_n15 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint16 interp_p interp_n int_p16 int_n16 vbn vdd 0 lace_interp
xgate_p16 0 int_p16 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n16 0 int_n16 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint17 interp_p interp_n int_p17 int_n17 vbn vdd 0 lace_interp
xgate_p17 0 int_p17 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n17 0 int_n17 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint18 interp_p interp_n int_p18 int_n18 vbn vdd 0 lace_interp
xgate_p18 0 int_p18 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n18 0 int_n18 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint19 interp_p interp_n int_p19 int_n19 vbn vdd 0 lace_interp
xgate_p19 0 int_p19 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n19 0 int_n19 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint20 interp_p interp_n int_p20 int_n20 vbn vdd 0 lace_interp
xgate_p20 0 int_p20 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n20 0 int_n20 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint21 interp_p interp_n int_p21 int_n21 vbn vdd 0 lace_interp
xgate_p21 0 int_p21 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n21 0 int_n21 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint22 interp_p interp_n int_p22 int_n22 vbn vdd 0 lace_interp
xgate_p22 0 int_p22 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n22 0 int_n22 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint23 interp_p interp_n int_p23 int_n23 vbn vdd 0 lace_interp
xgate_p23 0 int_p23 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n23 0 int_n23 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint24 interp_p interp_n int_p24 int_n24 vbn vdd 0 lace_interp
xgate_p24 0 int_p24 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n24 0 int_n24 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint25 interp_p interp_n int_p25 int_n25 vbn vdd 0 lace_interp
xgate_p25 0 int_p25 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n25 0 int_n25 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint26 interp_p interp_n int_p26 int_n26 vbn vdd 0 lace_interp
xgate_p26 0 int_p26 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n26 0 int_n26 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint27 interp_p interp_n int_p27 int_n27 vbn vdd 0 lace_interp
xgate_p27 0 int_p27 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n27 0 int_n27 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint28 interp_p interp_n int_p28 int_n28 vbn vdd 0 lace_interp
xgate_p28 0 int_p28 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n28 0 int_n28 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint29 interp_p interp_n int_p29 int_n29 vbn vdd 0 lace_interp
xgate_p29 0 int_p29 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n29 0 int_n29 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint30 interp_p interp_n int_p30 int_n30 vbn vdd 0 lace_interp
xgate_p30 0 int_p30 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n30 0 int_n30 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
dc vd -0.07 0.035 0.0005

* preamplifier crossings, gains and output common modes
let d = v(pre_p1) - v(pre_n1)
let slope = deriv(d)
meas dc gain find slope when d=0

set sum = 0
set squares = 0
set cm_sum = 0
set cm_squares = 0
let d = v(pre_p1) - v(pre_n1)
let cm = (v(pre_p1) + v(pre_n1)) / 2
meas dc reference find cm when d=0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let d = v(pre_p$k) - v(pre_n$k)
  let cm = (v(pre_p$k) + v(pre_n$k)) / 2
  unlet cross
  unlet level
  meas dc cross when d=0
  meas dc level find cm when d=0
  let offset = 1e3 * cross + 31.25
  let cm_mv = 1e3 * (level - reference)
  let total = $sum + offset
  let total_squares = $squares + offset^2
  let cm_total = $cm_sum + cm_mv
  let cm_total_squares = $cm_squares + cm_mv^2
  set sum = "$&total"
  set squares = "$&total_squares"
  set cm_sum = "$&cm_total"
  set cm_squares = "$&cm_total_squares"
end
let preamp_offset_mean_mv = $sum / 30
let preamp_offset_sigma_mv = sqrt(($squares - 30 * preamp_offset_mean_mv^2) / 29)
let cm_mean = $cm_sum / 30
let cm_difference_sigma_mv = sqrt(2 * ($cm_squares - 30 * cm_mean^2) / 29)
let cm_difference_input_mv = cm_difference_sigma_mv / gain
print preamp_offset_mean_mv preamp_offset_sigma_mv cm_difference_sigma_mv cm_difference_input_mv

* interpolating pair crossings
set sum = 0
set squares = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let d = v(int_p$k) - v(int_n$k)
  unlet cross
  meas dc cross when d=0
  let offset = 1e3 * cross
  let total = $sum + offset
  let total_squares = $squares + offset^2
  set sum = "$&total"
  set squares = "$&total_squares"
end
let interp_offset_mean_mv = $sum / 30
let interp_offset_sigma_mv = sqrt(($squares - 30 * interp_offset_mean_mv^2) / 29)
print interp_offset_mean_mv interp_offset_sigma_mv
.endc
.end
