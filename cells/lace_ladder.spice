.subckt lace_ladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vss
* 32 units of 31.25 ohm from refn to refp, odd nodes tapped
* four 125 ohm strips per unit at l 0.92, because the 59 ohm head of one 5.73 um strip leaves no body.
* the strips are separate instances because the kit's mult scales the mismatch but not the resistance.

xr1_1 refn tap1 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr1_2 refn tap1 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr1_3 refn tap1 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr1_4 refn tap1 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr2_1 tap1 mid2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr2_2 tap1 mid2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr2_3 tap1 mid2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr2_4 tap1 mid2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr3_1 mid2 tap2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr3_2 mid2 tap2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr3_3 mid2 tap2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr3_4 mid2 tap2 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr4_1 tap2 mid4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr4_2 tap2 mid4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr4_3 tap2 mid4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr4_4 tap2 mid4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr5_1 mid4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr5_2 mid4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr5_3 mid4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr5_4 mid4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr6_1 tap3 mid6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr6_2 tap3 mid6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr6_3 tap3 mid6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr6_4 tap3 mid6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr7_1 mid6 tap4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr7_2 mid6 tap4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr7_3 mid6 tap4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr7_4 mid6 tap4 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr8_1 tap4 mid8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr8_2 tap4 mid8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr8_3 tap4 mid8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr8_4 tap4 mid8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr9_1 mid8 tap5 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr9_2 mid8 tap5 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr9_3 mid8 tap5 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr9_4 mid8 tap5 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr10_1 tap5 mid10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr10_2 tap5 mid10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr10_3 tap5 mid10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr10_4 tap5 mid10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr11_1 mid10 tap6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr11_2 mid10 tap6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr11_3 mid10 tap6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr11_4 mid10 tap6 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr12_1 tap6 mid12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr12_2 tap6 mid12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr12_3 tap6 mid12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr12_4 tap6 mid12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr13_1 mid12 tap7 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr13_2 mid12 tap7 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr13_3 mid12 tap7 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr13_4 mid12 tap7 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr14_1 tap7 mid14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr14_2 tap7 mid14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr14_3 tap7 mid14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr14_4 tap7 mid14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr15_1 mid14 tap8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr15_2 mid14 tap8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr15_3 mid14 tap8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr15_4 mid14 tap8 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr16_1 tap8 mid16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr16_2 tap8 mid16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr16_3 tap8 mid16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr16_4 tap8 mid16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr17_1 mid16 tap9 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr17_2 mid16 tap9 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr17_3 mid16 tap9 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr17_4 mid16 tap9 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr18_1 tap9 mid18 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr18_2 tap9 mid18 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr18_3 tap9 mid18 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr18_4 tap9 mid18 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr19_1 mid18 tap10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr19_2 mid18 tap10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr19_3 mid18 tap10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr19_4 mid18 tap10 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr20_1 tap10 mid20 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr20_2 tap10 mid20 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr20_3 tap10 mid20 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr20_4 tap10 mid20 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr21_1 mid20 tap11 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr21_2 mid20 tap11 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr21_3 mid20 tap11 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr21_4 mid20 tap11 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr22_1 tap11 mid22 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr22_2 tap11 mid22 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr22_3 tap11 mid22 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr22_4 tap11 mid22 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr23_1 mid22 tap12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr23_2 mid22 tap12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr23_3 mid22 tap12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr23_4 mid22 tap12 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr24_1 tap12 mid24 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr24_2 tap12 mid24 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr24_3 tap12 mid24 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr24_4 tap12 mid24 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr25_1 mid24 tap13 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr25_2 mid24 tap13 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr25_3 mid24 tap13 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr25_4 mid24 tap13 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr26_1 tap13 mid26 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr26_2 tap13 mid26 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr26_3 tap13 mid26 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr26_4 tap13 mid26 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr27_1 mid26 tap14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr27_2 mid26 tap14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr27_3 mid26 tap14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr27_4 mid26 tap14 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr28_1 tap14 mid28 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr28_2 tap14 mid28 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr28_3 tap14 mid28 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr28_4 tap14 mid28 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr29_1 mid28 tap15 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr29_2 mid28 tap15 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr29_3 mid28 tap15 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr29_4 mid28 tap15 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr30_1 tap15 mid30 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr30_2 tap15 mid30 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr30_3 tap15 mid30 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr30_4 tap15 mid30 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr31_1 mid30 tap16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr31_2 mid30 tap16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr31_3 mid30 tap16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr31_4 mid30 tap16 vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr32_1 tap16 refp vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr32_2 tap16 refp vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr32_3 tap16 refp vss sky130_fd_pr__res_high_po_5p73 l=0.92
xr32_4 tap16 refp vss sky130_fd_pr__res_high_po_5p73 l=0.92

* tap decoupling
* a full-scale step kicks 2 to 6 fc into every tap within about 0.5 ns as tracking starts, which put 10.5 mv on tap 11 (256 ohm) at ss.
* 0.3 pf a tap holds that to 4.6 mv, and the slowest ladder mode is then 0.73 ns at ss, which settles well within the 3.4 ns of tracking.
xdecouple1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple6 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple7 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple8 tap8 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple9 tap9 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple10 tap10 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple11 tap11 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple12 tap12 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple13 tap13 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple14 tap14 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple15 tap15 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecouple16 tap16 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* estimated wire loads
cw_tap1 tap1 vss 3f
cw_tap2 tap2 vss 3f
cw_tap3 tap3 vss 3f
cw_tap4 tap4 vss 3f
cw_tap5 tap5 vss 3f
cw_tap6 tap6 vss 3f
cw_tap7 tap7 vss 3f
cw_tap8 tap8 vss 3f
cw_tap9 tap9 vss 3f
cw_tap10 tap10 vss 3f
cw_tap11 tap11 vss 3f
cw_tap12 tap12 vss 3f
cw_tap13 tap13 vss 3f
cw_tap14 tap14 vss 3f
cw_tap15 tap15 vss 3f
cw_tap16 tap16 vss 3f
.ends lace_ladder
