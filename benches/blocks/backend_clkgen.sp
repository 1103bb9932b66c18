lace_clkgen strobe and track delays with their loads

vsupply vdd 0 {vdd}
.include ../include/enable.inc
* the clock starts high so the operating point is found with the comparators in precharge
vclock clk_source 0 pulse({vdd} 0 10n 100p 100p 4.9n 10n)
rclock clk_source clk 50

xclkgen clk en track track_b strobe vdd 0 lace_clkgen

* track-and-hold switches on the track lines
vcm cm 0 1.2
rinp cm inp 100
rinn cm inn 100
xth inp inn track track_b hold_p hold_n vdd 0 lace_th

* runs from the clock generator to the array edge, as in the quantizer
cw_track track 0 15f
cw_track_b track_b 0 15f

* fifteen comparators on the strobe
vcomp_p comp_p 0 {vdd-0.3}
vcomp_n comp_n 0 {vdd-0.31}
xc1 comp_p comp_n strobe q1 qb1 vdd 0 lace_comparator
xc2 comp_p comp_n strobe q2 qb2 vdd 0 lace_comparator
xc3 comp_p comp_n strobe q3 qb3 vdd 0 lace_comparator
xc4 comp_p comp_n strobe q4 qb4 vdd 0 lace_comparator
xc5 comp_p comp_n strobe q5 qb5 vdd 0 lace_comparator
xc6 comp_p comp_n strobe q6 qb6 vdd 0 lace_comparator
xc7 comp_p comp_n strobe q7 qb7 vdd 0 lace_comparator
xc8 comp_p comp_n strobe q8 qb8 vdd 0 lace_comparator
xc9 comp_p comp_n strobe q9 qb9 vdd 0 lace_comparator
xc10 comp_p comp_n strobe q10 qb10 vdd 0 lace_comparator
xc11 comp_p comp_n strobe q11 qb11 vdd 0 lace_comparator
xc12 comp_p comp_n strobe q12 qb12 vdd 0 lace_comparator
xc13 comp_p comp_n strobe q13 qb13 vdd 0 lace_comparator
xc14 comp_p comp_n strobe q14 qb14 vdd 0 lace_comparator
xc15 comp_p comp_n strobe q15 qb15 vdd 0 lace_comparator

.save v(vdd) v(clk) v(strobe) v(track) v(track_b) i(vsupply)

.control
tran 20p 40n
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

meas tran strobe_rise trig v(clk) val=$&half fall=2 targ v(strobe) val=$&half rise=2
meas tran strobe_fall trig v(clk) val=$&half rise=2 targ v(strobe) val=$&half fall=2
meas tran track_rise trig v(clk) val=$&half fall=2 targ v(track) val=$&half rise=2
meas tran track_b_fall trig v(clk) val=$&half fall=2 targ v(track_b) val=$&half fall=2
meas tran track_fall trig v(clk) val=$&half rise=3 targ v(track) val=$&half fall=3
meas tran track_b_rise trig v(clk) val=$&half rise=3 targ v(track_b) val=$&half rise=3
meas tran strobe_slew trig v(strobe) val=$&low rise=2 targ v(strobe) val=$&high rise=2
meas tran track_slew trig v(track) val=$&high fall=3 targ v(track) val=$&low fall=3
meas tran track_b_slew trig v(track_b) val=$&low rise=3 targ v(track_b) val=$&high rise=3
meas tran supply_charge integ i(vsupply) from=10n to=30n

let strobe_delay_ns = strobe_rise*1e9
let strobe_fall_ns = strobe_fall*1e9
let track_delay_ns = track_rise*1e9
let track_b_delay_ns = track_b_fall*1e9
let hold_delay_ns = track_fall*1e9
let hold_b_delay_ns = track_b_rise*1e9
let hold_skew_ps = (track_b_rise-track_fall)*1e12
let strobe_slew_ps = strobe_slew*1e12
let track_slew_ps = track_slew*1e12
let track_b_slew_ps = track_b_slew*1e12
* this supply also feeds the comparators and the track-and-hold
let power_uw = -supply_charge/20e-9*v(vdd)[0]*1e6

echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "track_delay_ns = $&track_delay_ns"
echo "track_b_delay_ns = $&track_b_delay_ns"
echo "hold_delay_ns = $&hold_delay_ns"
echo "hold_b_delay_ns = $&hold_b_delay_ns"
echo "hold_skew_ps = $&hold_skew_ps"
echo "strobe_slew_ps = $&strobe_slew_ps"
echo "track_slew_ps = $&track_slew_ps"
echo "track_b_slew_ps = $&track_b_slew_ps"
echo "power_uw = $&power_uw"
.endc
.end
