.subckt lace_interp inp inn outp outn vbn vdd vss
* input pair
* gm/id 16.3 at 15 uA, 2.5 uA/um at l 0.5
* a gain of 4.9 at tt on 20 kohm keeps ff at 85 c above 4.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail, 30 uA
* 1.47 uA/um at l 3 as in the bias diode, 63 um2
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=3 ad=6.09 as=6.09 pd=42.58 ps=42.58

* loads
* 20 kohm for 0.3 v at 15 uA, as wide as the preamplifier loads
xr1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=85.5
xr2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=85.5

* estimated wire loads
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_tail tail vss 2f
.ends lace_interp
