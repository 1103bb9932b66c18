lace_ladder tap voltages with the reference source impedance

vrefp refp_source 0 1.45
vrefn refn_source 0 0.95

.subckt fed_ladder refp_source refn_source tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
rrefp refp_source refp 10
rrefn refn_source refn 10
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder
.ends

{{instances}}

.control
op
wrdata taps.txt {{vectors}}
.endc
.end
