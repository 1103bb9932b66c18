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
xbias ibias en vbn vdd 0 lace_bias
xclock clk en track track_b strobe vdd 0 lace_clkgen

* the core as comparators 6 to 9 and preamplifier 10, so that comparator 8 drives t7
xcore hold_p hold_n tap6 tap11 tap7 tap10 tap8 tap9 tap9 tap8 tap10 tap7 n6 p10 strobe
+ t5 tb5 t6 tb6 t7 tb7 t8 tb8 vbn vdd 0 lace_core

* the other eleven preamplifiers, each output on the gate of its next pair
.include include/loaded_preamp.inc
xpre1 hold_p hold_n tap1 tap16 vbn vdd 0 loaded_preamp
xpre2 hold_p hold_n tap2 tap15 vbn vdd 0 loaded_preamp
xpre3 hold_p hold_n tap3 tap14 vbn vdd 0 loaded_preamp
xpre4 hold_p hold_n tap4 tap13 vbn vdd 0 loaded_preamp
xpre5 hold_p hold_n tap5 tap12 vbn vdd 0 loaded_preamp
xpre11 hold_p hold_n tap11 tap6 vbn vdd 0 loaded_preamp
xpre12 hold_p hold_n tap12 tap5 vbn vdd 0 loaded_preamp
xpre13 hold_p hold_n tap13 tap4 vbn vdd 0 loaded_preamp
xpre14 hold_p hold_n tap14 tap3 vbn vdd 0 loaded_preamp
xpre15 hold_p hold_n tap15 tap2 vbn vdd 0 loaded_preamp
xpre16 hold_p hold_n tap16 tap1 vbn vdd 0 loaded_preamp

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

* estimated wiring of the array outside the core
.include include/array_wiring.inc

.include include/decision.inc
