* samples at the clk rises from 25 ns: +5 mV, -fs, +fs, -5 mV, +fs, -fs, against threshold 8,
* after full scale of the other sign from the operating point on
* the source moves to the next sample 0.6 ns after each rise, so every sample is held while the
* input already sits at full scale of the other sign
vinp inp_source 0 pwl(0 0.95 15.6n 0.95 15.7n 1.2025 25.6n 1.2025 25.7n 0.95 35.6n 0.95 35.7n 1.45
+ 45.6n 1.45 45.7n 1.1975 55.6n 1.1975 55.7n 1.45 65.6n 1.45 65.7n 0.95)
vinn inn_source 0 pwl(0 1.45 15.6n 1.45 15.7n 1.1975 25.6n 1.1975 25.7n 1.45 35.6n 1.45 35.7n 0.95
+ 45.6n 0.95 45.7n 1.2025 55.6n 1.2025 55.7n 0.95 65.6n 0.95 65.7n 1.45)

.save v(clk) v(t7) v(vdd)
.tran 0.1n 86n 0 0.2n
.control
run
let vdd_half = mean(v(vdd)) / 2
let high = 1.8 * vdd_half
let low = 0.2 * vdd_half

* decision time of the two 5 mV samples, from the falling clk edge
* a comparator that never decides leaves q_up or q_down at -1, and its time is not printed
let q_up = -1
let q_down = -1
meas tran clk_up when v(clk)=$&vdd_half fall=1 td=28n
meas tran q_up when v(t7)=$&vdd_half rise=1 td=28n
meas tran clk_down when v(clk)=$&vdd_half fall=1 td=58n
meas tran q_down when v(t7)=$&vdd_half fall=1 td=58n
if q_up > 0
  let rising = (q_up - clk_up) * 1e9
  echo "time_ns = $&rising"
end
if q_down > 0
  let falling = (q_down - clk_down) * 1e9
  echo "time_ns = $&falling"
end

* hold test: q at the following clk rise belongs to the sample taken at this one
meas tran q_25 find v(t7) at=25.05n
meas tran q_35 find v(t7) at=35.05n
meas tran q_45 find v(t7) at=45.05n
meas tran q_55 find v(t7) at=55.05n
meas tran q_65 find v(t7) at=65.05n
meas tran q_75 find v(t7) at=75.05n
meas tran q_85 find v(t7) at=85.05n
let wrong = (q_25 gt low) + (q_35 lt high) + (q_45 gt low) + (q_55 lt high) + (q_65 gt low) + (q_75 lt high) + (q_85 gt low)
echo "wrong_decisions = $&wrong"
.endc
