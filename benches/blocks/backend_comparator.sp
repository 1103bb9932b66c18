lace_comparator decision time and kickback through lace_clkgen

vsupply vdd 0 {vdd}
.include ../include/enable.inc
* the clock starts high so the operating point is found with the comparators in precharge
vclock clk_source 0 pulse({vdd} 0 10n 100p 100p 4.9n 10n)
rclock clk_source clk 50
xclkgen clk en track track_b strobe vdd 0 lace_clkgen

vth_cm cm 0 1.2
rth_p cm th_p 100
rth_n cm th_n 100
xth th_p th_n track track_b hold_p hold_n vdd 0 lace_th

* one comparator behind the load resistors and drains of its interpolating pair
.subckt driven_comparator source_p source_n inp inn strobe q qb vdd vss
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
cw_inp inp vss 8f
cw_inn inn vss 8f
xcomparator inp inn strobe q qb vdd vss lace_comparator
.ends

* interpolating pair outputs as open-circuit voltages
vinp inp_source 0 pwl(0 {vdd-0.6} 5.5n {vdd-0.6} 6n {vdd-0.6} 15.5n {vdd-0.6} 16n {vdd-0.265} 25.5n {vdd-0.265} 26n {vdd-0.6} 35.5n {vdd-0.6} 36n {vdd} 45.5n {vdd} 46n {vdd-0.335} 55.5n {vdd-0.335} 56n {vdd} 65.5n {vdd} 66n {vdd-0.6} 75.5n {vdd-0.6} 76n {vdd-0.295} 85.5n {vdd-0.295} 86n {vdd-0.6} 95.5n {vdd-0.6} 96n {vdd} 105.5n {vdd} 106n {vdd-0.305} 115.5n {vdd-0.305} 116n {vdd})
vinn inn_source 0 pwl(0 {vdd} 5.5n {vdd} 6n {vdd} 15.5n {vdd} 16n {vdd-0.335} 25.5n {vdd-0.335} 26n {vdd} 35.5n {vdd} 36n {vdd-0.6} 45.5n {vdd-0.6} 46n {vdd-0.265} 55.5n {vdd-0.265} 56n {vdd-0.6} 65.5n {vdd-0.6} 66n {vdd} 75.5n {vdd} 76n {vdd-0.305} 85.5n {vdd-0.305} 86n {vdd} 95.5n {vdd} 96n {vdd-0.6} 105.5n {vdd-0.6} 106n {vdd-0.295} 115.5n {vdd-0.295} 116n {vdd-0.6})
xdut inp_source inn_source inp inn strobe q qb vdd 0 driven_comparator
cq q 0 5f
cqb qb 0 5f

* the other fourteen comparators on the strobe
vload_p load_p 0 {vdd-0.25}
vload_n load_n 0 {vdd-0.35}
xload1 load_p load_n load_inp1 load_inn1 strobe load_q1 load_qb1 vdd 0 driven_comparator
xload2 load_p load_n load_inp2 load_inn2 strobe load_q2 load_qb2 vdd 0 driven_comparator
xload3 load_p load_n load_inp3 load_inn3 strobe load_q3 load_qb3 vdd 0 driven_comparator
xload4 load_p load_n load_inp4 load_inn4 strobe load_q4 load_qb4 vdd 0 driven_comparator
xload5 load_p load_n load_inp5 load_inn5 strobe load_q5 load_qb5 vdd 0 driven_comparator
xload6 load_p load_n load_inp6 load_inn6 strobe load_q6 load_qb6 vdd 0 driven_comparator
xload7 load_p load_n load_inp7 load_inn7 strobe load_q7 load_qb7 vdd 0 driven_comparator
xload8 load_p load_n load_inp8 load_inn8 strobe load_q8 load_qb8 vdd 0 driven_comparator
xload9 load_p load_n load_inp9 load_inn9 strobe load_q9 load_qb9 vdd 0 driven_comparator
xload10 load_p load_n load_inp10 load_inn10 strobe load_q10 load_qb10 vdd 0 driven_comparator
xload11 load_p load_n load_inp11 load_inn11 strobe load_q11 load_qb11 vdd 0 driven_comparator
xload12 load_p load_n load_inp12 load_inn12 strobe load_q12 load_qb12 vdd 0 driven_comparator
xload13 load_p load_n load_inp13 load_inn13 strobe load_q13 load_qb13 vdd 0 driven_comparator
xload14 load_p load_n load_inp14 load_inn14 strobe load_q14 load_qb14 vdd 0 driven_comparator

.ic v(xdut.xcomparator.held)=0 v(xdut.xcomparator.held_b)={vdd}
.save v(vdd) v(clk) v(strobe) v(track) v(q) v(qb) v(inp) v(inn) v(inp_source) v(inn_source)

.control
tran 20p 125n
let half = v(vdd)[0]/2
let input = v(inp)-v(inn)

* 70 mv at the second and fifth falling edges, 10 mv at the eighth and eleventh
meas tran t70_rise trig v(clk) val=$&half fall=2 targ v(q) val=$&half rise=1 td=19n
meas tran t70_fall trig v(clk) val=$&half fall=5 targ v(q) val=$&half fall=1 td=49n
meas tran t10_rise trig v(clk) val=$&half fall=8 targ v(q) val=$&half rise=1 td=79n
meas tran t10_fall trig v(clk) val=$&half fall=11 targ v(q) val=$&half fall=1 td=109n
meas tran track_rise trig v(clk) val=$&half fall=2 targ v(track) val=$&half rise=2
meas tran strobe_rise trig v(clk) val=$&half fall=2 targ v(strobe) val=$&half rise=2
meas tran q_overturn find v(q) at=39n
meas tran q_final find v(q) at=124n

* kickback during the first 70 mv decision
meas tran kick_max max input from=20n to=24n
meas tran kick_min min input from=20n to=24n

let decision_70mv_rise_ns = t70_rise*1e9
let decision_70mv_fall_ns = t70_fall*1e9
let decision_10mv_rise_ns = t10_rise*1e9
let decision_10mv_fall_ns = t10_fall*1e9
let track_delay_ns = track_rise*1e9
let strobe_delay_ns = strobe_rise*1e9
let slower = decision_70mv_rise_ns
if decision_70mv_fall_ns > slower
  let slower = decision_70mv_fall_ns
end
let margin_70mv_ns = track_delay_ns-slower
let kick_mv = max(kick_max-0.07,0.07-kick_min)*1e3

echo "decision_70mv_rise_ns = $&decision_70mv_rise_ns"
echo "decision_70mv_fall_ns = $&decision_70mv_fall_ns"
echo "decision_10mv_rise_ns = $&decision_10mv_rise_ns"
echo "decision_10mv_fall_ns = $&decision_10mv_fall_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "track_delay_ns = $&track_delay_ns"
echo "margin_70mv_ns = $&margin_70mv_ns"
echo "kick_mv = $&kick_mv"
echo "q_overturn = $&q_overturn"
echo "q_final = $&q_final"
.endc
.end
