.subckt lace_interp inp inn outp outn vbn vdd vss
* input pair
* gm/id 16.3 at 15 uA, 2.5 uA/um at l 0.5
* a gain of 4.9 at tt on 20 kohm kept ff at 85 c above 4 with one w 6 device. the w 3
* halves bring tt to 4.81.
* drawn as two halves of w 3 in common centroid. nf=2 selects the model bin of a w 3
* half, whose gm/id at 15 uA is 1.6 % below that of one w 6 device. one instance keeps
* one mismatch draw for the whole area, as the two halves average.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* tail, 30 uA
* 1.47 uA/um at l 3 as in the bias diode, 63 um2
* drawn as three parts of w 7, hence nf=3. parts under 7 um fall in another model bin
* and would carry 4 % less current than the bias diode's density sets.
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=3 nf=3 ad=6.09 as=6.09 pd=43.74 ps=43.74

* loads, six interleaved segments each
* 20 kohm for 0.3 v at 15 uA, as wide as the preamplifier loads
* l 13.27 makes 3.33 kohm a segment with its own two heads at tt
xr1a vdd load_p1 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr1b load_p1 load_p2 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr1c load_p2 load_p3 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr1d load_p3 load_p4 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr1e load_p4 load_p5 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr1f load_p5 outp vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr2a vdd load_n1 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr2b load_n1 load_n2 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr2c load_n2 load_n3 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr2d load_n3 load_n4 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr2e load_n4 load_n5 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr2f load_n5 outn vss sky130_fd_pr__res_high_po_1p41 l=13.27
.ends lace_interp
