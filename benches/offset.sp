lace threshold offset of comparator 8
.param period=10n
.include include/sources.inc

* differential ramp of level_step a cycle, at level_first at the first clk rise (15 ns)
* the operating point starts every block settled at the ramp's start, so one cycle leads in
.param level_first=-23m level_step=8m levels=7
.param ramp_start={level_first-level_step/2}
.param ramp_end={ramp_start+levels*level_step}
vinp inp_source 0 pwl(0 {1.2+ramp_start/2} 10n {1.2+ramp_start/2} {10n+levels*period} {1.2+ramp_end/2})
vinn inn_source 0 pwl(0 {1.2-ramp_start/2} 10n {1.2-ramp_start/2} {10n+levels*period} {1.2-ramp_end/2})

* front end and clock
xth inp inn track track_b hold_p hold_n vdd 0 lace_th
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder
xbias ibias en vbn vdd 0 lace_bias
xclock clk en track track_b strobe vdd 0 lace_clkgen

* sixteen preamplifiers, each loaded by one gate as in the quantizer
xpre1 hold_p hold_n tap1 tap16 p1 n1 vbn vdd 0 lace_preamp
xpre2 hold_p hold_n tap2 tap15 p2 n2 vbn vdd 0 lace_preamp
xpre3 hold_p hold_n tap3 tap14 p3 n3 vbn vdd 0 lace_preamp
xpre4 hold_p hold_n tap4 tap13 p4 n4 vbn vdd 0 lace_preamp
xpre5 hold_p hold_n tap5 tap12 p5 n5 vbn vdd 0 lace_preamp
xpre6 hold_p hold_n tap6 tap11 p6 n6 vbn vdd 0 lace_preamp
xpre7 hold_p hold_n tap7 tap10 p7 n7 vbn vdd 0 lace_preamp
xpre8 hold_p hold_n tap8 tap9 p8 n8 vbn vdd 0 lace_preamp
xpre9 hold_p hold_n tap9 tap8 p9 n9 vbn vdd 0 lace_preamp
xpre10 hold_p hold_n tap10 tap7 p10 n10 vbn vdd 0 lace_preamp
xpre11 hold_p hold_n tap11 tap6 p11 n11 vbn vdd 0 lace_preamp
xpre12 hold_p hold_n tap12 tap5 p12 n12 vbn vdd 0 lace_preamp
xpre13 hold_p hold_n tap13 tap4 p13 n13 vbn vdd 0 lace_preamp
xpre14 hold_p hold_n tap14 tap3 p14 n14 vbn vdd 0 lace_preamp
xpre15 hold_p hold_n tap15 tap2 p15 n15 vbn vdd 0 lace_preamp
xpre16 hold_p hold_n tap16 tap1 p16 n16 vbn vdd 0 lace_preamp

* interpolating pairs 7 to 9 with their comparators
xinterp7 p7 n8 c7p c7n vbn vdd 0 lace_interp
xinterp8 p8 n9 c8p c8n vbn vdd 0 lace_interp
xinterp9 p9 n10 c9p c9n vbn vdd 0 lace_interp
xcomparator8 c8p c8n strobe q8 qb8 vdd 0 lace_comparator

* gates of the pairs left out, so every preamplifier output sees one
xdummy_p1 0 p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n1 0 n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p2 0 p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n2 0 n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p3 0 p3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n3 0 n3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p4 0 p4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n4 0 n4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p5 0 p5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n5 0 n5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p6 0 p6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n6 0 n6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n7 0 n7 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p10 0 p10 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p11 0 p11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n11 0 n11 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p12 0 p12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n12 0 n12 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p13 0 p13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n13 0 n13 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p14 0 p14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n14 0 n14 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p15 0 p15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n15 0 n15 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p16 0 p16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n16 0 n16 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* strobe gates of the other fourteen comparators
.include include/strobe_load.inc
xload1 strobe vdd 0 strobe_load
xload2 strobe vdd 0 strobe_load
xload3 strobe vdd 0 strobe_load
xload4 strobe vdd 0 strobe_load
xload5 strobe vdd 0 strobe_load
xload6 strobe vdd 0 strobe_load
xload7 strobe vdd 0 strobe_load
xload8 strobe vdd 0 strobe_load
xload9 strobe vdd 0 strobe_load
xload10 strobe vdd 0 strobe_load
xload11 strobe vdd 0 strobe_load
xload12 strobe vdd 0 strobe_load
xload13 strobe vdd 0 strobe_load
xload14 strobe vdd 0 strobe_load

* estimated wire loads as in the quantizer, with those of the drawn blocks, which this
* schematic bench carries itself because only extraction gives them to the blocks
.include include/array_wiring.inc
cw_p1 p1 0 8f
cw_p2 p2 0 8f
cw_p3 p3 0 8f
cw_p4 p4 0 8f
cw_p5 p5 0 8f
cw_p6 p6 0 8f
cw_p7 p7 0 8f
cw_p8 p8 0 8f
cw_p9 p9 0 8f
cw_p10 p10 0 8f
cw_p11 p11 0 8f
cw_p12 p12 0 8f
cw_p13 p13 0 8f
cw_p14 p14 0 8f
cw_p15 p15 0 8f
cw_p16 p16 0 8f
cw_n1 n1 0 8f
cw_n2 n2 0 8f
cw_n3 n3 0 8f
cw_n4 n4 0 8f
cw_n5 n5 0 8f
cw_n6 n6 0 8f
cw_n7 n7 0 8f
cw_n8 n8 0 8f
cw_n9 n9 0 8f
cw_n10 n10 0 8f
cw_n11 n11 0 8f
cw_n12 n12 0 8f
cw_n13 n13 0 8f
cw_n14 n14 0 8f
cw_n15 n15 0 8f
cw_n16 n16 0 8f

* inner nodes of the blocks
cw_tail1_1 xpre1.tail1 0 2f
cw_tail2_1 xpre1.tail2 0 2f
cw_tail1_2 xpre2.tail1 0 2f
cw_tail2_2 xpre2.tail2 0 2f
cw_tail1_3 xpre3.tail1 0 2f
cw_tail2_3 xpre3.tail2 0 2f
cw_tail1_4 xpre4.tail1 0 2f
cw_tail2_4 xpre4.tail2 0 2f
cw_tail1_5 xpre5.tail1 0 2f
cw_tail2_5 xpre5.tail2 0 2f
cw_tail1_6 xpre6.tail1 0 2f
cw_tail2_6 xpre6.tail2 0 2f
cw_tail1_7 xpre7.tail1 0 2f
cw_tail2_7 xpre7.tail2 0 2f
cw_tail1_8 xpre8.tail1 0 2f
cw_tail2_8 xpre8.tail2 0 2f
cw_tail1_9 xpre9.tail1 0 2f
cw_tail2_9 xpre9.tail2 0 2f
cw_tail1_10 xpre10.tail1 0 2f
cw_tail2_10 xpre10.tail2 0 2f
cw_tail1_11 xpre11.tail1 0 2f
cw_tail2_11 xpre11.tail2 0 2f
cw_tail1_12 xpre12.tail1 0 2f
cw_tail2_12 xpre12.tail2 0 2f
cw_tail1_13 xpre13.tail1 0 2f
cw_tail2_13 xpre13.tail2 0 2f
cw_tail1_14 xpre14.tail1 0 2f
cw_tail2_14 xpre14.tail2 0 2f
cw_tail1_15 xpre15.tail1 0 2f
cw_tail2_15 xpre15.tail2 0 2f
cw_tail1_16 xpre16.tail1 0 2f
cw_tail2_16 xpre16.tail2 0 2f
cw_c7p c7p 0 5f
cw_c7n c7n 0 5f
cw_tail_i7 xinterp7.tail 0 2f
cw_c8p c8p 0 5f
cw_c8n c8n 0 5f
cw_tail_i8 xinterp8.tail 0 2f
cw_c9p c9p 0 5f
cw_c9n c9n 0 5f
cw_tail_i9 xinterp9.tail 0 2f
* comparator 8, at its extracted wiring
cw_latch_n xcomparator8.latch_n 0 6f
cw_latch_p xcomparator8.latch_p 0 6f
cw_drain_p xcomparator8.drain_p 0 3f
cw_drain_n xcomparator8.drain_n 0 3f
cw_held xcomparator8.held 0 4f
cw_held_b xcomparator8.held_b 0 4f
cw_q8 q8 0 2.5f
cw_qb8 qb8 0 2.5f

.save v(inp_source) v(inn_source) v(clk) v(q8) v(vdd)
* klu takes a quarter off the run with the same threshold
.option klu

* coarse levels of 8 mV from -23 mV to +25 mV, then 2 mV levels across the first low-to-high
* step that the coarse pass found. the offset is read on the fine pass alone, on the odd-millivolt
* grid of a single 2 mV ramp across +-24 mV (6.5 sigma). the coarse pass stops at its first high
* decision after the lead-in, decided at 10 ns, so a sample takes about 9 cycles in place of 24.
* a sample whose coarse pass finds no step writes nothing, so its reading fails.
.csparam half_vdd={vdd/2}
.control
let coarse_first = -23m
let coarse_step = 8m
let coarse_levels = 7
let stop = 16n + coarse_levels * 10n
stop when v(q8) > $&half_vdd when time > 14n
tran 0.1n $&stop 0 0.5n
delete all

* level k is sampled at 15 + 10 k ns and decided 5 ns later, so a stop within its cycle makes it
* the first high level
let ended = time[length(time) - 1]
let found = -1
if ended lt stop - 1n
  let found = floor((ended - 15n) / 10n)
end

if found gt 0
  let fine_first = coarse_first + (found - 1) * coarse_step
  let fine_levels = 5
  alterparam level_first=$&fine_first
  alterparam level_step=2m
  alterparam levels=$&fine_levels
  reset

  * the fine pass also stops at its first high decision, and runs on to the clk rise after it,
  * just before which the decision is read
  let stop = 16n + fine_levels * 10n
  stop when v(q8) > $&half_vdd when time > 14n
  tran 0.1n $&stop 0 0.5n
  delete all
  let ended = time[length(time) - 1]
  if ended lt stop - 1n
    let next_rise = 5n + 10n * ceil((ended - 5n) / 10n) + 0.5n
    stop when time > $&next_rise
    resume
    delete all
  end
  wrdata offset.txt v(inp_source)-v(inn_source) v(clk) v(q8) v(vdd)
else
  echo "no step from low to high decisions on the coarse levels"
end
.endc
