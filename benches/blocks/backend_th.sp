lace_th settling, time constant and pedestal at a full-scale step

vsupply vdd 0 {vdd}
.include ../include/enable.inc
vclock clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clk_source clk 50
xclkgen clk en track track_b strobe vdd 0 lace_clkgen

* full scale, then the low end on inp, then mid scale
vinp inp_source 0 pwl(0 1.45 16n 1.45 16.1n 0.95 46n 0.95 46.1n 1.2)
vinn inn_source 0 pwl(0 0.95 16n 0.95 16.1n 1.45 46n 1.45 46.1n 1.2)
rinp inp_source inp 100
rinn inn_source inn 100
xth inp inn track track_b hold_p hold_n vdd 0 lace_th

* references and bias
vrefp refp_source 0 1.45
rrefp refp_source refp 10
vrefn refn_source 0 0.95
rrefn refn_source refn 10
ibench vdd ibias 20u
rbench vdd ibias 1meg
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder
xbias ibias en vbn vdd 0 lace_bias

.include ../include/loaded_preamp.inc

* sixteen preamplifiers, preamplifier k on taps k and 17-k
xpreamp1 hold_p hold_n tap1 tap16 vbn vdd 0 loaded_preamp
xpreamp2 hold_p hold_n tap2 tap15 vbn vdd 0 loaded_preamp
xpreamp3 hold_p hold_n tap3 tap14 vbn vdd 0 loaded_preamp
xpreamp4 hold_p hold_n tap4 tap13 vbn vdd 0 loaded_preamp
xpreamp5 hold_p hold_n tap5 tap12 vbn vdd 0 loaded_preamp
xpreamp6 hold_p hold_n tap6 tap11 vbn vdd 0 loaded_preamp
xpreamp7 hold_p hold_n tap7 tap10 vbn vdd 0 loaded_preamp
xpreamp8 hold_p hold_n tap8 tap9 vbn vdd 0 loaded_preamp
xpreamp9 hold_p hold_n tap9 tap8 vbn vdd 0 loaded_preamp
xpreamp10 hold_p hold_n tap10 tap7 vbn vdd 0 loaded_preamp
xpreamp11 hold_p hold_n tap11 tap6 vbn vdd 0 loaded_preamp
xpreamp12 hold_p hold_n tap12 tap5 vbn vdd 0 loaded_preamp
xpreamp13 hold_p hold_n tap13 tap4 vbn vdd 0 loaded_preamp
xpreamp14 hold_p hold_n tap14 tap3 vbn vdd 0 loaded_preamp
xpreamp15 hold_p hold_n tap15 tap2 vbn vdd 0 loaded_preamp
xpreamp16 hold_p hold_n tap16 tap1 vbn vdd 0 loaded_preamp

* array wiring as in the offset bench
cw_hold_p hold_p 0 40f
cw_hold_n hold_n 0 40f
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

.save v(vdd) v(clk) v(track) v(track_b) v(hold_p) v(hold_n) v(inp_source) v(inn_source)

.control
tran 20p 60n
let half = v(vdd)[0]/2
let diff = v(hold_p)-v(hold_n)

* held values 4 ns into each hold phase
meas tran held_high find v(hold_p) at=9n
meas tran held_low_first find v(hold_p) at=29n
meas tran held_low find v(hold_p) at=39n
meas tran held_mid find v(hold_p) at=59n
meas tran held_diff_plus find diff at=9n
meas tran held_diff_minus find diff at=39n
meas tran held_diff_first find diff at=29n
meas tran held_diff_mid find diff at=59n

* first tracking phase after the step
meas tran track_start when v(track)=$&half rise=2
meas tran sample_time when v(track_b)=$&half rise=3
meas tran cross_100mv when v(hold_p)=1.05 fall=1 td=20n
meas tran cross_10mv when v(hold_p)=0.96 fall=1 td=20n
meas tran cross_1mv when v(hold_p)=0.951 fall=1 td=20n

let track_time_ns = (sample_time-track_start)*1e9
let settle_margin_ns = (sample_time-cross_1mv)*1e9
let settle_1mv_ns = (cross_1mv-track_start)*1e9
let tau_ns = (cross_10mv-cross_100mv)/ln(10)*1e9
let settle_error_mv = (held_low_first-held_low)*1e3
let settle_error_diff_mv = (held_diff_first-held_diff_minus)*1e3
let pedestal_high_mv = (held_high-1.45)*1e3
let pedestal_low_mv = (held_low-0.95)*1e3
let pedestal_mid_mv = (held_mid-1.2)*1e3
let pedestal_diff_mid_mv = held_diff_mid*1e3
let gain = (held_diff_plus-held_diff_minus)/1.0

echo "track_time_ns = $&track_time_ns"
echo "settle_1mv_ns = $&settle_1mv_ns"
echo "settle_margin_ns = $&settle_margin_ns"
echo "tau_ns = $&tau_ns"
echo "settle_error_mv = $&settle_error_mv"
echo "settle_error_diff_mv = $&settle_error_diff_mv"
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "pedestal_mid_mv = $&pedestal_mid_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_diff_mid_mv = $&pedestal_diff_mid_mv"
echo "gain = $&gain"
.endc
.end
