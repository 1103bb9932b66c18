.subckt lace_dummy vss
* dummies at the array ends, every terminal on vss
xr_interp0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr_interp1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=13.27
xr_preamp0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr_preamp1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=11.82
xin_interp0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_interp1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_preamp0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_preamp1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends lace_dummy
