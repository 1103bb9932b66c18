.subckt lace_quantizer inp inn refp refn ibias clk en therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd vss

* front end
xth inp inn track track_b hold_p hold_n vdd vss lace_th
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vss lace_ladder
xbias ibias en vbn vdd vss lace_bias
xclock clk en track track_b strobe vdd vss lace_clkgen

* slices
xslice1 hold_p hold_n tap1 tap16 n1 n2 strobe therm0 qb1 vbn vdd vss lace_slice
xslice2 hold_p hold_n tap2 tap15 n2 n3 strobe therm1 qb2 vbn vdd vss lace_slice
xslice3 hold_p hold_n tap3 tap14 n3 n4 strobe therm2 qb3 vbn vdd vss lace_slice
xslice4 hold_p hold_n tap4 tap13 n4 n5 strobe therm3 qb4 vbn vdd vss lace_slice
xslice5 hold_p hold_n tap5 tap12 n5 n6 strobe therm4 qb5 vbn vdd vss lace_slice
xslice6 hold_p hold_n tap6 tap11 n6 n7 strobe therm5 qb6 vbn vdd vss lace_slice
xslice7 hold_p hold_n tap7 tap10 n7 n8 strobe therm6 qb7 vbn vdd vss lace_slice
xslice8 hold_p hold_n tap8 tap9 n8 n9 strobe therm7 qb8 vbn vdd vss lace_slice
xslice9 hold_p hold_n tap9 tap8 n9 n10 strobe therm8 qb9 vbn vdd vss lace_slice
xslice10 hold_p hold_n tap10 tap7 n10 n11 strobe therm9 qb10 vbn vdd vss lace_slice
xslice11 hold_p hold_n tap11 tap6 n11 n12 strobe therm10 qb11 vbn vdd vss lace_slice
xslice12 hold_p hold_n tap12 tap5 n12 n13 strobe therm11 qb12 vbn vdd vss lace_slice
xslice13 hold_p hold_n tap13 tap4 n13 n14 strobe therm12 qb13 vbn vdd vss lace_slice
xslice14 hold_p hold_n tap14 tap3 n14 n15 strobe therm13 qb14 vbn vdd vss lace_slice
xslice15 hold_p hold_n tap15 tap2 n15 n16 strobe therm14 qb15 vbn vdd vss lace_slice

* end preamplifier
xpre16 hold_p hold_n tap16 tap1 p16 n16 vbn vdd vss lace_preamp

* dummy gates
* n1 and p16 drive no interpolating pair, so each gets one dummy input gate to keep every preamplifier load equal
xdummy1 vss n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy16 vss p16 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
* the extracted slices carry the buses across the array and join own to next by abutment, so
* these are only the runs from the front-end blocks to the array edge (about 60 um of metal 3)
cw_hold_p hold_p vss 10f
cw_hold_n hold_n vss 10f
cw_strobe strobe vss 10f
cw_track track vss 15f
cw_track_b track_b vss 15f
cw_vbn vbn vss 10f
cw_en en vss 10f
cw_tap1 tap1 vss 10f
cw_tap2 tap2 vss 10f
cw_tap3 tap3 vss 10f
cw_tap4 tap4 vss 10f
cw_tap5 tap5 vss 10f
cw_tap6 tap6 vss 10f
cw_tap7 tap7 vss 10f
cw_tap8 tap8 vss 10f
cw_tap9 tap9 vss 10f
cw_tap10 tap10 vss 10f
cw_tap11 tap11 vss 10f
cw_tap12 tap12 vss 10f
cw_tap13 tap13 vss 10f
cw_tap14 tap14 vss 10f
cw_tap15 tap15 vss 10f
cw_tap16 tap16 vss 10f
cw_n1 n1 vss 3f

* end preamplifier, which stays a schematic and so carries its own wiring
cw_n16 n16 vss 8f
cw_p16 p16 vss 8f
cw_tail1_16 xpre16.tail1 vss 2f
cw_tail2_16 xpre16.tail2 vss 2f
.ends
