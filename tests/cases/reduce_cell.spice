* cell, extracted by Magic
.subckt cell vdd vss
X0 out g a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=2 ps=7 w=6 l=0.5
X1 a g out vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=7 ps=9 w=6 l=0.5
X2 out g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.5
X3 out g a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=6 l=1
X4 out b a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=6 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=0 ps=0 w=6 l=0.5
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=1 ps=6 w=4 l=0.15
X7 vss vss vss sky130_fd_pr__res_high_po_1p41 l=11.82
X8 vdd out vss sky130_fd_pr__res_high_po_1p41 l=11.82
X9 b vss b vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=2 l=0.15
X10 a g out vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=25.16 as=3.48
+ ps=25.16 w=12 l=0.5 nf=2
Cw0 a b 2.5e-16
Cw1 a vss 1e-15
Cw2 a out 5e-17
Cw3 b out 3e-17
Cw4 out vss 2f
Cw5 g b 8e-17
Cw6 b a 1.5e-16
.ends cell
