.subckt lace_bias ibias en vbn vdd vss
* 1.47 uA/um at l 3 and gm/id 10.3, gmid tt
* every tail shares this length and density, so the widths alone set the 20:25:30 ratios.
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 ad=4.06 as=4.06 pd=28.58 ps=28.58

* about 5 kohm, filters the diode noise off the tail gates
xr1 ibias vbn vss sky130_fd_pr__res_high_po_1p41 l=20.5

* decoupling, about 0.9 pf
* lvt keeps the gate inverted at the ff vbn of 0.69 v.
xm2 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down
* minimum inverter, it only drives the pull-down gate, about 3 ff
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 170 to 220 ua/um at l 0.5 and 1.62 to 1.8 v, gmid ss and tt, so w 2 is about 1.3 kohm in
* triode. it empties the 22 pf of tail gates with a 30 ns time constant and holds vbn near 25 mv
* while the 20 ua from ibias flows into it through xr1. l 0.5 keeps its leakage onto vbn in use
* below 1 na.
xoff vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_vbn vbn vss 5f

* operating point hint
* from a start at zero, newton does not converge on vbn once the tails are loaded, so every
* operating point and every point of a dc sweep fell back to gmin stepping, several times the
* iterations. vbn lies at 0.69 to 0.77 v with en high at every corner.
.nodeset v(vbn)=0.75
.ends lace_bias
