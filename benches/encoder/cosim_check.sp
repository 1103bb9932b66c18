LACE encoder cosimulation check through d_cosim and Verilator

.param vdd=1.8

* clock, reset and thermometer
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.1n {vdd})

* thermometer codes 15 (in reset), 0, 5, 15, 9, 9 with bit 3 cleared, 1, each held 30 ns
vt0 t0 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd})
vt1 t1 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 180n {vdd} 180.1n 0)
vt2 t2 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 180n {vdd} 180.1n 0)
vt3 t3 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 150n {vdd} 150.1n 0)
vt4 t4 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 180n {vdd} 180.1n 0)
vt5 t5 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 180n {vdd} 180.1n 0)
vt6 t6 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 180n {vdd} 180.1n 0)
vt7 t7 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 180n {vdd} 180.1n 0)
vt8 t8 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 180n {vdd} 180.1n 0)
vt9 t9 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0)
vt10 t10 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0)
vt11 t11 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0)
vt12 t12 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0)
vt13 t13 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0)
vt14 t14 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0)

* bridges and encoder
* every bridge and the cosimulation get explicit delays because XSPICE defaults them to 1 ns
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
.model dut d_cosim simulation="$ROOT/build/lace_encoder_cosim.so" delay=10p

ain [clk rst_n t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [clk_d rst_n_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] to_digital
adut [clk_d rst_n_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [code3_d code2_d code1_d code0_d] dut
aout [code3_d code2_d code1_d code0_d] [code3 code2 code1 code0] to_analog

* code as a number, fractional if a bit is undefined
bcode code 0 v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}

.control
set num_threads=1
save code
tran 50p 210n

* sample times and expected codes
* 20 ns is in reset, 132 ns is one cycle into the word 9 and still shows 15
let times = vector(8)
let expected = vector(8)
compose times values 20n 59n 89n 119n 132n 149n 179n 209n
compose expected values 0 0 5 15 15 9 9 1

let mismatches = 0
let k = 0
while k < length(times)
  let at = times[k]
  let want = expected[k]
  meas tran sample find v(code) at=$&at
  echo code at $&at s is $&sample, expected $&want
  if abs(sample - want) > 0.01
    let mismatches = mismatches + 1
  end
  let k = k + 1
end
echo cosim mismatches: $&mismatches
.endc

.end
