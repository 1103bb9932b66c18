* pairs, extracted by Magic
.subckt pairs inp strobe vdd vss
X0 mid inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=6 l=0.5
X1 out strobe mid vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=6 l=0.5
X2 vdd out vss sky130_fd_pr__res_high_po_1p41 l=11.82
Cw0 mid out 6e-17
Cw1 out mid 5e-17
Cw2 tail out 3e-17
Cw3 out tail 4e-17
Cw4 inp mid 4e-17
Cw5 strobe out 2e-17
Cw6 inp strobe 1e-17
Cw7 out vdd 3e-17
Cw8 mid vss 5e-16
.ends pairs
