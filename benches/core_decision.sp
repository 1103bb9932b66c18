lace core decision time at 5 mV overdrive
.param period=10n
.include include/sources.inc
.include ../cells/lace_th.spice
.include ../cells/lace_ladder.spice
.include ../cells/lace_bias.spice
.include ../cells/lace_clkgen.spice
.include ../cells/lace_preamp.spice

* front end and clock
xth inp inn track track_b hold_p hold_n vdd 0 lace_th
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder
xbias ibias vbn vdd 0 lace_bias
xclock clk track track_b strobe vdd 0 lace_clkgen

* the core as comparators 6 to 9 and preamplifier 10, so that comparator 8 drives t7
xcore hold_p hold_n tap6 tap11 tap7 tap10 tap8 tap9 tap9 tap8 tap10 tap7 n6 p10 strobe
+ t5 tb5 t6 tb6 t7 tb7 t8 tb8 vbn vdd 0 lace_core

* the other eleven preamplifiers, each output on the gate of its next pair
* the drawn blocks carry no wire loads of their own, so these schematic copies get theirs here
.subckt preamp_loaded inp inn refp refn vbn vdd vss
xpre inp inn refp refn p n vbn vdd vss lace_preamp
xgate_p vss p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_n vss n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_p p vss 8f
cw_n n vss 8f
cw_tail1 xpre.tail1 vss 2f
cw_tail2 xpre.tail2 vss 2f
.ends
xpre1 hold_p hold_n tap1 tap16 vbn vdd 0 preamp_loaded
xpre2 hold_p hold_n tap2 tap15 vbn vdd 0 preamp_loaded
xpre3 hold_p hold_n tap3 tap14 vbn vdd 0 preamp_loaded
xpre4 hold_p hold_n tap4 tap13 vbn vdd 0 preamp_loaded
xpre5 hold_p hold_n tap5 tap12 vbn vdd 0 preamp_loaded
xpre11 hold_p hold_n tap11 tap6 vbn vdd 0 preamp_loaded
xpre12 hold_p hold_n tap12 tap5 vbn vdd 0 preamp_loaded
xpre13 hold_p hold_n tap13 tap4 vbn vdd 0 preamp_loaded
xpre14 hold_p hold_n tap14 tap3 vbn vdd 0 preamp_loaded
xpre15 hold_p hold_n tap15 tap2 vbn vdd 0 preamp_loaded
xpre16 hold_p hold_n tap16 tap1 vbn vdd 0 preamp_loaded

* gates of the pairs outside the core on its two edge outputs
xgate_n6 0 n6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_p10 0 p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_n6 n6 0 3f
cw_p10 p10 0 3f

* strobe gates of the other eleven comparators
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

* estimated wire loads of the array outside the core, as in the quantizer
cw_hold_p hold_p 0 40f
cw_hold_n hold_n 0 40f
cw_strobe strobe 0 40f
cw_track track 0 15f
cw_track_b track_b 0 15f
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

.include include/decision.inc
