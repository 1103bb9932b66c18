.subckt lace_bias ibias vbn vdd vss
* 1.47 uA/um at l 3 and gm/id 10.3, gmid tt
* every tail shares this length and density, so the widths alone set the 20:25:30 ratios.
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 ad=4.06 as=4.06 pd=28.58 ps=28.58

* about 5 kohm, filters the diode noise off the tail gates
xr1 ibias vbn vss sky130_fd_pr__res_high_po_1p41 l=20.5

* decoupling, about 0.9 pf
* lvt keeps the gate inverted at the ff vbn of 0.69 v.
xm2 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

cw_vbn vbn vss 5f
.ends lace_bias
