.subckt lace_th inp inn track track_b hold_p hold_n vdd vss

* positive switch
* pfet carries the low end at ss, 11 ua/um and 0.24 v vdsat at 0.85 v effective vgs give about 180 ohm at 60 um, gmid ss
* 30 um gave a tracking time constant of 1.02 ns at ss behind the sixteen extracted preamplifiers, against 0.55 ns
xswitch_pp hold_p track_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* nfet helps at tt and ff only, 70 ua/um and 0.19 v vdsat at 0.85 v give about 130 ohm at 10 um before body effect, gmid tt
xswitch_np hold_p track inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* positive dummies
* half size with both ends on the hold node, driven in antiphase, takes back the channel charge
xdummy_pp hold_p track hold_p vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdummy_np hold_p track_b hold_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* negative switch
xswitch_pn hold_n track_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xswitch_nn hold_n track inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* negative dummies
xdummy_pn hold_n track hold_n vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdummy_nn hold_n track_b hold_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold capacitors
* 0.29 pf at 2 ff/um2, with the preamplifier gates, wiring and the wider switches, gives a tracking
* time constant of 0.46 ns at ss. 0.55 pf stayed above 0.6 ns with the 60 um switch
xhold_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xhold_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* estimated wire loads
cw_hold_p hold_p vss 5f
cw_hold_n hold_n vss 5f

.ends lace_th
