lace threshold of comparator 8 on a slow ramp
.param period=10n
.include include/fixture.inc

* 0.25 mV a cycle, -2.25 mV at the first clk rise (5 ns) and +2.5 mV at the twentieth
vinp inp_source 0 pwl(0 1.1988125 205n 1.201375)
vinn inn_source 0 pwl(0 1.2011875 205n 1.198625)

* the default reltol leaves the held input up to 1.3 mV off at 0.4 V, this one 0.07 mV
.option klu reltol=3e-4
.save v(vdd) v(t7) v(xdut.xslice8.cmp_p) v(xdut.xslice8.cmp_n)
.tran 0.1n 206n 0 0.5n
.control
run
let half = mean(v(vdd)) / 2
let pair = v(xdut.xslice8.cmp_p) - v(xdut.xslice8.cmp_n)

* sample k is taken at the clk rise 5 + 10 k ns. its pair output is read just before the strobe,
* and q at the next rise. the first two samples lead in
let flips = 0
let first_high = 0
let crossing = 0
let found = 0
let k = 2
while k <= 19
  let level = -2.25e-3 + 0.25e-3 * k
  let pair_at = (9.8 + 10 * k) * 1e-9
  let q_at = (15.05 + 10 * k) * 1e-9
  meas tran pair_k find pair at=$&pair_at
  meas tran q_k find v(t7) at=$&q_at
  let high = q_k gt half
  if k = 2
    let start_high = high
  else
    if high <> previous_high
      let flips = flips + 1
      let first_high = level
    end
    if previous_pair < 0
      if pair_k >= 0
        let crossing = level - 0.25e-3 * pair_k / (pair_k - previous_pair)
        let found = found + 1
      end
    end
  end
  let previous_high = high
  let previous_pair = pair_k
  let k = k + 1
end

* the threshold lies between the last low and the first high sample. a comparator that starts high,
* never flips or flips back prints no threshold
if start_high = 0
  if flips = 1
    let threshold = 1e3 * (first_high - 0.125e-3)
    echo "threshold8_mv = $&threshold"
  end
end
if found = 1
  let crossing_mv = 1e3 * crossing
  echo "crossing8_mv = $&crossing_mv"
end
.endc
.end
