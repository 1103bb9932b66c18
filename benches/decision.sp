lace decision time at 5 mV overdrive
.param period=10n
.include include/fixture.inc

* full scale, 5 mV above threshold 8, full scale of the other sign, then the mirror sequence
* inputs move 0.2 ns after the falling clock edge, while the track-and-hold still holds
vinp inp_source 0 pwl(0 0.95 40.2n 0.95 40.3n 1.2025 50.2n 1.2025 50.3n 0.95 60.2n 0.95 60.3n 1.45 80.2n 1.45 80.3n 1.1975 90.2n 1.1975 90.3n 1.45)
vinn inn_source 0 pwl(0 1.45 40.2n 1.45 40.3n 1.1975 50.2n 1.1975 50.3n 1.45 60.2n 1.45 60.3n 0.95 80.2n 0.95 80.3n 1.2025 90.2n 1.2025 90.3n 0.95)

.save v(clk) v(t7) v(vdd)
.tran 0.1n 105n 0 0.2n
.control
run
let vdd_half = mean(v(vdd)) / 2
meas tran clk_up when v(clk)=$&vdd_half fall=1 td=48n
meas tran q_up when v(t7)=$&vdd_half rise=1 td=48n
meas tran clk_down when v(clk)=$&vdd_half fall=1 td=88n
meas tran q_down when v(t7)=$&vdd_half fall=1 td=88n
let rising = (q_up - clk_up) * 1e9
let falling = (q_down - clk_down) * 1e9
echo "time_ns = $&rising"
echo "time_ns = $&falling"
.endc
