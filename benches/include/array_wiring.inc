* estimated wiring of the array and the front-end runs, for benches that hold the blocks
* as schematics
cw_hold_p hold_p 0 40f
cw_hold_n hold_n 0 40f
cw_strobe strobe 0 40f
cw_track track 0 15f
cw_track_b track_b 0 15f
cw_vbn vbn 0 40f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f
cw_tap8 tap8 0 10f
cw_tap9 tap9 0 10f
cw_tap10 tap10 0 10f
cw_tap11 tap11 0 10f
cw_tap12 tap12 0 10f
cw_tap13 tap13 0 10f
cw_tap14 tap14 0 10f
cw_tap15 tap15 0 10f
cw_tap16 tap16 0 10f
