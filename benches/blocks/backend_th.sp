lace_th settling, pedestal and gain at the strobe, loaded by the sixteen preamplifiers

.param period=10n
vsupply vdd 0 {vdd}
.include ../include/enable.inc
vclock clk_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclock clk_source clk 50
xclkgen clk en track track_b strobe vdd 0 lace_clkgen

* strobe gates of the fifteen comparators, so that the strobe comes when it does in the quantizer
.include ../include/strobe_load.inc
xstrobe1 strobe vdd 0 strobe_load
xstrobe2 strobe vdd 0 strobe_load
xstrobe3 strobe vdd 0 strobe_load
xstrobe4 strobe vdd 0 strobe_load
xstrobe5 strobe vdd 0 strobe_load
xstrobe6 strobe vdd 0 strobe_load
xstrobe7 strobe vdd 0 strobe_load
xstrobe8 strobe vdd 0 strobe_load
xstrobe9 strobe vdd 0 strobe_load
xstrobe10 strobe vdd 0 strobe_load
xstrobe11 strobe vdd 0 strobe_load
xstrobe12 strobe vdd 0 strobe_load
xstrobe13 strobe vdd 0 strobe_load
xstrobe14 strobe vdd 0 strobe_load
xstrobe15 strobe vdd 0 strobe_load

* full scale, then the low end on inp from 1 ns after the second clk rise, then mid scale from
* 1 ns after the fifth
.param step_low={6n+period} step_mid={6n+4*period}
vinp inp_source 0 pwl(0 1.45 {step_low} 1.45 {step_low+100p} 0.95 {step_mid} 0.95 {step_mid+100p} 1.2)
vinn inn_source 0 pwl(0 0.95 {step_low} 0.95 {step_low+100p} 1.45 {step_mid} 1.45 {step_mid+100p} 1.2)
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

* hold, strobe, track, vbn and tap wiring as in the offset bench
.include ../include/array_wiring.inc

.save v(vdd) v(clk) v(track) v(track_b) v(strobe) v(hold_p) v(hold_n)

.control
tran 20p 60n
let half = v(vdd)[0]/2
let diff = v(hold_p)-v(hold_n)

* held values 4 ns into each hold phase
meas tran held_high find v(hold_p) at=9n
meas tran held_low_first find v(hold_p) at=29n
meas tran held_low find v(hold_p) at=39n
meas tran held_mid find v(hold_p) at=59n
meas tran held_diff_first find diff at=29n
meas tran held_diff_minus find diff at=39n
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

* gain at the strobe from the second full-scale sample and the third of the other sign, which carry
* no memory of a step, and the switch edges of the second sample
foreach rate 100 150
  if $rate = 150
    alterparam period=6.6667n
    reset
    tran 20p 43n
    let half = v(vdd)[0]/2
    let diff = v(hold_p)-v(hold_n)
  end
  let cycle = 1e-8
  if $rate = 150
    let cycle = 6.6667e-9
  end
  let second = 5e-9+cycle-1e-10
  let fifth = 5e-9+4*cycle-1e-10
  meas tran strobe_plus when v(strobe)=$&half rise=1 td=$&second
  meas tran strobe_minus when v(strobe)=$&half rise=1 td=$&fifth
  meas tran held_plus find diff at=$&strobe_plus
  meas tran held_minus find diff at=$&strobe_minus
  meas tran track_fall when v(track)=$&half fall=1 td=$&second
  meas tran track_b_rise when v(track_b)=$&half rise=1 td=$&second
  let gain = (held_plus-held_minus)/1.0
  let hold_skew_ps = (track_b_rise-track_fall)*1e12
  let strobe_after_ns = (strobe_plus-track_fall)*1e9
  echo "gain_$rate = $&gain"
  echo "hold_skew_ps_$rate = $&hold_skew_ps"
  echo "strobe_after_track_ns_$rate = $&strobe_after_ns"
end
.endc
.end
