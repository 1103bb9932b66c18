lace_th held differential and tracking through the clock path of lace_clkgen, loaded by sixteen preamplifiers

vsupply vdd 0 {vdd}
.include ../include/enable.inc
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
* the clock path without its enable logic, both gates enabled as with en high
xclock clk vdd vdd track track_b strobe vdd 0 lace_clock_path

* input samples, each moved in 0.6 ns after a clk rise while the previous one is held
{{instances}}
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

.include ../include/array_wiring.inc

.save v(clk_source) v(inp_source) v(inn_source) v(hold_p) v(hold_n)

.control
tran 50p $&stop_time
wrdata th.txt v(clk_source) v(inp_source) v(inn_source) v(hold_p) v(hold_n)
.endc
.end
