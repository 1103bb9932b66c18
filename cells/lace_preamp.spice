.subckt lace_preamp inp inn refp refn outp outn vbn vdd vss
* input pairs, drains crossed
* gm/id 19.5 at 12.5 uA, 1.04 uA/um at l 0.5
* 6 um2 each, because 4.5 um2 gave 5.5 mv of offset sigma against 5.1.
* drawn as two halves of w 6 in a common-centroid quad. nf=2 selects the model bin of a
* w 6 half, and one instance keeps one mismatch draw for the whole area, as the two
* halves average.
xm1 outn inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm2 outp refp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm3 outp inn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm4 outn refn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* tails, 25 uA each
* 1.47 uA/um at l 3 as in the bias diode, 52.5 um2 for 0.8 % between tails
* drawn as halves of w 8.75 interleaved in one row, hence nf=2 for the model bin
xm5 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=3 nf=2 ad=5.075 as=5.075 pd=36.16 ps=36.16
xm6 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=3 nf=2 ad=5.075 as=5.075 pd=36.16 ps=36.16

* loads, six interleaved segments each
* 18 kohm for 0.45 v at 25 uA, 1.41 um wide for 0.2 % mismatch
* l 11.82 makes 3.0 kohm a segment with its own two heads at tt
xr1a vdd load_p1 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr1b load_p1 load_p2 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr1c load_p2 load_p3 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr1d load_p3 load_p4 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr1e load_p4 load_p5 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr1f load_p5 outp vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr2a vdd load_n1 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr2b load_n1 load_n2 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr2c load_n2 load_n3 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr2d load_n3 load_n4 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr2e load_n4 load_n5 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr2f load_n5 outn vss sky130_fd_pr__res_high_po_1p41 l=11.82

* output clamp
* at full imbalance both tails pull one output down to the common source of the pair on the high
* hold node, and those input devices in triode tie the held value to an output that settles through
* 18 kohm. each clamp is a follower from vdd onto one output, with its gate on the tap two segments
* above the other output, which rises to vdd once that side carries no current.
* w 10 keeps the input devices of a fully imbalanced preamplifier 38 mv over vdsat at ff, 1.62 v,
* 85 c with res high, 43 mv at ss, 85 c and 96 mv at ss, where w 5 left -2 and 3 mv at the hot ends.
* at those two, preamplifiers one to five lsb past their crossing still sit up to 40 mv under vdsat,
* because their own load takes the output that low while the clamp must still be off.
* the wider clamp conducts more near a crossing: 5 na half an lsb away at ff, 1.62 v, 85 c with
* res high, 2 na or less at the other corners (frontend_chain).
* with its gate on the other output, or on the tap one segment above it, the clamp followed that
* output's slow settling into the held sample.
* drawn as halves of w 5 in a quad with dummies, hence nf=2
xclamp_p vdd load_p4 outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xclamp_n vdd load_n4 outp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends lace_preamp
