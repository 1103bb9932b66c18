* supply and references
vsupply vdd 0 {vdd}
vrefp refp_source 0 1.45
rrefp refp_source refp 10
vrefn refn_source 0 0.95
rrefn refn_source refn 10

* bias current with its source resistance
ibench vdd ibias 20u
rbench vdd ibias 1meg

* clock through 50 ohm, first rising edge at 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

* inputs through 100 ohm per side
rinp inp_source inp 100
rinn inn_source inn 100
