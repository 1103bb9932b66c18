lace_comparator offset from mismatch, slow input ramp through lace_clkgen

.param MC_MM_SWITCH=1
.option seed=1

vsupply vdd 0 {vdd}
.include ../include/enable.inc
* the clock starts high so the operating point is found with the comparator in precharge
vclock clk_source 0 pulse({vdd} 0 10n 100p 100p 4.9n 10n)
rclock clk_source clk 50
xclkgen clk en track track_b strobe vdd 0 lace_clkgen
cstrobe strobe 0 150f

* ramp from -40 mV to +40 mV at 1 mV per cycle, through 20 kohm per side
vinp inp_source 0 pwl(0 {vdd-0.32} 15n {vdd-0.32} 815n {vdd-0.28})
vinn inn_source 0 pwl(0 {vdd-0.28} 15n {vdd-0.28} 815n {vdd-0.32})
rinp inp_source inp 20k
rinn inn_source inn 20k
cinp inp 0 10f
cinn inn 0 10f
xdut inp inn strobe q qb vdd 0 lace_comparator
cq q 0 5f
cqb qb 0 5f

.ic v(xdut.held)=0 v(xdut.held_b)={vdd}
.save v(vdd) v(clk) v(q) v(inp_source) v(inn_source)

.control
tran 50p 820n

let half = v(vdd)[0]/2
let input = v(inp_source)-v(inn_source)
meas tran switch_time when v(q)=$&half rise=1
let look = switch_time-2e-9
meas tran clock_time when v(clk)=$&half fall=1 td=$&look
meas tran switch_input find input at=$&clock_time

let vos_mv = switch_input*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
