* one comparator behind the load resistors and drain junctions of its interpolating pair, with
* the wiring of the offset bench
.subckt driven_comparator source_p source_n strobe q qb vdd vss
xload_p1 source_p segment_p1 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_p2 segment_p1 segment_p2 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_p3 segment_p2 segment_p3 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_p4 segment_p3 segment_p4 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_p5 segment_p4 segment_p5 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_p6 segment_p5 inp vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_n1 source_n segment_n1 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_n2 segment_n1 segment_n2 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_n3 segment_n2 segment_n3 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_n4 segment_n3 segment_n4 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_n5 segment_n4 segment_n5 vss sky130_fd_pr__res_high_po_1p41 l=13.27
xload_n6 segment_n5 inn vss sky130_fd_pr__res_high_po_1p41 l=13.27
xdrain_p inp vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xdrain_n inn vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xcomparator inp inn strobe q qb vdd vss lace_comparator
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_latch_n xcomparator.latch_n vss 6f
cw_latch_p xcomparator.latch_p vss 6f
cw_drain_p xcomparator.drain_p vss 3f
cw_drain_n xcomparator.drain_n vss 3f
cw_held xcomparator.held vss 4f
cw_held_b xcomparator.held_b vss 4f
cw_q q vss 2.5f
cw_qb qb vss 2.5f
.ends
