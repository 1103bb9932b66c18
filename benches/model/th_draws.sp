lace_th held differential of separate copies, each with its own clock generator

vsupply vdd 0 {vdd}
.include ../include/enable.inc
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

ibench vdd ibias 20u
rbench vdd ibias 1meg
xbias ibias en vbn vdd 0 lace_bias
* middles of taps 1 to 4, 5 to 8, 9 to 12 and 13 to 16
vlevel1 level1 0 1.0125
vlevel2 level2 0 1.1375
vlevel3 level3 0 1.2625
vlevel4 level4 0 1.3875

* the sixteen preamplifiers on the hold nodes as four, each standing for four neighbours on their
* middle taps, because a full array for every copy would multiply the run time by about ten. the
* devices take m=4, since the kit's mult scales only the mismatch, and one m=4 device keeps one
* draw. the kit resistors take neither, so each load is one segment of a quarter of the resistance.
.subckt scaled_preamp inp inn refp refn vbn vdd vss
xm1 outn inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 m=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm2 outp refp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 m=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm3 outp inn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 m=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm4 outn refn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 m=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm5 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=3 nf=2 m=4 ad=5.075 as=5.075 pd=36.16 ps=36.16
xm6 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=3 nf=2 m=4 ad=5.075 as=5.075 pd=36.16 ps=36.16
* 4.5 kohm, a quarter of six segments of l 11.82 with their heads, split 3.0 and 1.5 kohm at the tap
* two segments above the output, where the other side's clamp takes its gate
xr1a vdd load_p4 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr1b load_p4 outp vss sky130_fd_pr__res_high_po_1p41 l=5.31
xr2a vdd load_n4 vss sky130_fd_pr__res_high_po_1p41 l=11.82
xr2b load_n4 outn vss sky130_fd_pr__res_high_po_1p41 l=5.31
* output clamps as in lace_preamp. without them the input devices on the high hold node went into
* triode at full scale and the copies read a gain 0.005 above the full array's at ff and 1.62 v
xclamp_p vdd load_p4 outn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=2 m=4 ad=1.45 as=1.45 pd=11.16 ps=11.16
xclamp_n vdd load_n4 outp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=2 m=4 ad=1.45 as=1.45 pd=11.16 ps=11.16
xgate_p vss outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_n vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_outp outp vss 32f
cw_outn outn vss 32f
cw_tail1 tail1 vss 8f
cw_tail2 tail2 vss 8f
.ends

.subckt th_copy clk_source en inp_source inn_source hold_p hold_n level1 level2 level3 level4 vbn vdd vss
rclk clk_source clk 50
* the clock path without its enable logic, both gates enabled as with en high
xclock clk vdd vdd track track_b strobe vdd vss lace_clock_path
rinp inp_source inp 100
rinn inn_source inn 100
xth inp inn track track_b hold_p hold_n vdd vss lace_th
xgroup1 hold_p hold_n level1 level4 vbn vdd vss scaled_preamp
xgroup2 hold_p hold_n level2 level3 vbn vdd vss scaled_preamp
xgroup3 hold_p hold_n level3 level2 vbn vdd vss scaled_preamp
xgroup4 hold_p hold_n level4 level1 vbn vdd vss scaled_preamp
cw_hold_p hold_p vss 40f
cw_hold_n hold_n vss 40f
cw_track track vss 15f
cw_track_b track_b vss 15f
cw_strobe strobe vss 40f
.ends

* input samples and copies
{{instances}}

.option klu

.control
tran 0.1n $&stop_time
linearize
wrdata th_draws.txt v(clk_source) v(inp_source)-v(inn_source) {{vectors}}
.endc
.end
