lace_preamp transfer on the ladder, input difference swept across each crossing

vsupply vdd 0 {vdd}
.include ../include/enable.inc
vrefp refp_source 0 1.45
vrefn refn_source 0 0.95
rrefp refp_source refp 10
rrefn refn_source refn 10
ibench vdd ibias 20u
rbench vdd ibias 1meg
xbias ibias en vbn vdd 0 lace_bias
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder

* each preamplifier has its own input around 1.2 v through 100 ohm a side, moved by its ideal
* threshold, so that a sweep of diff crosses every preamplifier at once
vcm cm 0 1.2

* the sweep is a transient of one step a microsecond, slow enough that no capacitor carries a
* current that matters (crossings within 1.2 uv of a dc sweep at tt), because a dc sweep in the
* kit's hspice mode fell back to gmin stepping at every point at tt and ff
.param sweep_time={(sweep_high - sweep_low) / sweep_step * 1u}
.csparam sweep_time={sweep_time}
vdiff diff 0 pwl(0 {sweep_low} {sweep_time} {sweep_high})

.include ../include/loaded_preamp.inc

{{instances}}

.option klu
.control
tran 1u $&sweep_time 0 1u
linearize
wrdata preamp.txt v(diff) {{vectors}}
.endc
.end
