.include lace_slice.spice
.include lace_preamp.spice
.include lace_interp.spice
.include lace_comparator.spice

.subckt lace_core hold_p hold_n refp1 refn1 refp2 refn2 refp3 refn3 refp4 refn4 refp5 refn5 own end_p strobe
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 vbn vdd vss
xslice1 hold_p hold_n refp1 refn1 own next1 strobe q1 qb1 vbn vdd vss lace_slice
xslice2 hold_p hold_n refp2 refn2 next1 next2 strobe q2 qb2 vbn vdd vss lace_slice
xslice3 hold_p hold_n refp3 refn3 next2 next3 strobe q3 qb3 vbn vdd vss lace_slice
xslice4 hold_p hold_n refp4 refn4 next3 next4 strobe q4 qb4 vbn vdd vss lace_slice

* end preamplifier
xend hold_p hold_n refp5 refn5 end_p next4 vbn vdd vss lace_preamp
.ends lace_core
