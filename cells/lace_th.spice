.subckt lace_th inp inn track track_b hold_p hold_n vdd vss

* positive switch
* pfet carries the low end at ss, 11 ua/um and 0.24 v vdsat at 0.85 v effective vgs give about 180 ohm at 60 um, gmid ss
* 30 um gave a tracking time constant of 1.02 ns at ss behind the sixteen extracted preamplifiers, against 0.55 ns
xswitch_pp hold_p track_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* nfet helps at tt and ff only, 70 ua/um and 0.19 v vdsat at 0.85 v give about 130 ohm at 10 um before body effect, gmid tt
xswitch_np hold_p track inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* positive dummies
* both ends on the hold node, gates on their own inverters below, so a dummy turns on only after both
* switches have opened and takes its charge from the hold node alone
* 37 um, not half the switch: 34, 37 and 40 um gave gains of 1.012, 1.001 and 0.990 at ss, backend_th
xdummy_pp hold_p dummy_p hold_p vdd sky130_fd_pr__pfet_01v8_lvt w=37 l=0.35 ad=10.73 as=10.73 pd=74.58 ps=74.58
* half size, since 8 um moved the gain by only 0.0015
xdummy_np hold_p dummy_n hold_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* negative switch
xswitch_pn hold_n track_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xswitch_nn hold_n track inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* negative dummies
xdummy_pn hold_n dummy_p hold_n vdd sky130_fd_pr__pfet_01v8_lvt w=37 l=0.35 ad=10.73 as=10.73 pd=74.58 ps=74.58
xdummy_nn hold_n dummy_n hold_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dummy drivers
* dummy_p falls one inverter after track_b rises, and dummy_n rises one inverter after track falls.
* with the dummies on track and track_b themselves, a pfet dummy that turned on before its switch
* opened drew its charge through the switch from the source, and the gain followed the skew
* (1.023 at ss to 1.045 at ff, backend_th)
* 4 um into about 260 ff of pfet dummy gates, the 4 um, 50 ff point scaled to about 0.23 ns, delay table ss
xdummy_p_n dummy_p track_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_p_p dummy_p track_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 um into about 20 ff of nfet dummy gates, 94 ps, delay table ss
* l 0.18 on the pfet, which is off in standby, where l 0.15 leaks 44 na/um at ff
xdummy_n_n dummy_n track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_n_p dummy_n track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors
* 0.29 pf at 2 ff/um2, with the preamplifier gates, wiring and the wider switches, gives a tracking
* time constant of 0.46 ns at ss. 0.55 pf stayed above 0.6 ns with the 60 um switch
xhold_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xhold_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* estimated wire loads
cw_hold_p hold_p vss 5f
cw_hold_n hold_n vss 5f
cw_dummy_p dummy_p vss 5f
cw_dummy_n dummy_n vss 3f

.ends lace_th
