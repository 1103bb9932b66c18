* supply and references
.param refp_volts=1.45 refn_volts=0.95
vsupply vdd 0 {vdd}
vrefp refp_source 0 {refp_volts}
rrefp refp_source refp 10
vrefn refn_source 0 {refn_volts}
rrefn refn_source refn 10

* bias current with its source resistance
ibench vdd ibias 20u
rbench vdd ibias 1meg

.include enable.inc

* clock through 50 ohm, first rising edge at 5 ns unless a bench moves it, a count of zero runs it
* throughout
.param clk_start=5n clk_pulses=0
vclk clk_source 0 pulse(0 {vdd} {clk_start} 100p 100p {period/2-100p} {period} {clk_pulses})
rclk clk_source clk 50

* inputs through 100 ohm per side
rinp inp_source inp 100
rinn inn_source inn 100
