.subckt lace_preamp inp inn refp refn outp outn vbn vdd vss
* input pairs, drains crossed
* gm/id 19.5 at 12.5 uA, 1.04 uA/um at l 0.5
* 6 um2 each, because 4.5 um2 gave 5.5 mv of offset sigma against 5.1.
xm1 outn inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 outp refp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3 outp inn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 outn refn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tails, 25 uA each
* 1.47 uA/um at l 3 as in the bias diode, 52.5 um2 for 0.8 % between tails
xm5 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=3 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm6 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=3 ad=5.075 as=5.075 pd=35.58 ps=35.58

* loads
* 18 kohm for 0.45 v at 25 uA, 1.41 um wide for 0.2 % mismatch
xr1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=76.8
xr2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=76.8

* estimated wire loads
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_tail1 tail1 vss 2f
cw_tail2 tail2 vss 2f
.ends lace_preamp
