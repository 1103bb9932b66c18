lace track-and-hold error on the first sample after a full-scale step
.param period=10n
.include include/fixture.inc

* levels held from each step: +fs (lead-in), -fs and +fs three samples each, then -0.4375 V three
* samples, -fs one, +0.4375 V three, +fs one and 0 V three
* -0.4375 V, +0.4375 V and 0 V lie beside thresholds 1, 15 and 8, each after full scale of the other sign
* each step comes 0.6 ns after a clk rise, so the first sample after it has one whole track phase
vinp inp_source 0 pwl(0 1.45 15.6n 1.45 15.7n 0.95 45.6n 0.95 45.7n 1.45 75.6n 1.45 75.7n 0.98125
+ 105.6n 0.98125 105.7n 0.95 115.6n 0.95 115.7n 1.41875 145.6n 1.41875 145.7n 1.45 155.6n 1.45 155.7n 1.2)
vinn inn_source 0 pwl(0 0.95 15.6n 0.95 15.7n 1.45 45.6n 1.45 45.7n 0.95 75.6n 0.95 75.7n 1.41875
+ 105.6n 1.41875 105.7n 1.45 115.6n 1.45 115.7n 0.98125 145.6n 0.98125 145.7n 0.95 155.6n 0.95 155.7n 1.2)

* the held nodes float, so a loose tolerance moved step_mv by 0.65 mV at tt. this one agrees with
* a run at half the time step within 0.05 mV, and a largest step of 0.4 ns with one of 0.2 ns
* within 0.06 mV at ss and 85 c
.option klu reltol=3e-4
.save v(vdd) v(xdut.track) v(xdut.strobe) v(xdut.hold_p) v(xdut.hold_n)
.tran 0.1n 191n 0 0.4n
.control
run
let half = mean(v(vdd)) / 2
let diff = v(xdut.hold_p) - v(xdut.hold_n)

* each sample is read 0.2 ns after track falls (edge) and as the strobe rises (held)
foreach rise 25 45 55 75 85 105 125 145 165 185
  let after = $rise * 1e-9
  meas tran sample_$rise when v(xdut.track)=$&half fall=1 td=$&after
  meas tran strobe_$rise when v(xdut.strobe)=$&half rise=1 td=$&after
  let read_at = sample_$rise + 0.2e-9
  meas tran edge_$rise find diff at=$&read_at
  let read_at = strobe_$rise
  meas tran held_$rise find diff at=$&read_at
end

* first sample against the last one of the same level, in the order of the steps
* step is the first sample's own error at the strobe, the signed sum of the two parts
set firsts = ( 25 55 85 125 165 )
set lasts = ( 45 75 105 145 185 )
let index = 1
foreach first $firsts
  set last = $lasts[$&index]
  let tracking = 1e3 * abs(edge_{$first} - edge_{$last})
  let droop = 1e3 * abs((held_{$first} - edge_{$first}) - (held_{$last} - edge_{$last}))
  let step = 1e3 * abs(held_{$first} - held_{$last})
  echo "tracking_mv = $&tracking"
  echo "droop_mv = $&droop"
  echo "step_mv = $&step"
  let index = index + 1
end

* tracking time constant of each hold node after the full-scale steps, from 50 mV to 10 mV off its source level
meas tran down_p50 when v(xdut.hold_p)=1.0 fall=1 td=20n
meas tran down_p10 when v(xdut.hold_p)=0.96 fall=1 td=20n
meas tran down_n50 when v(xdut.hold_n)=1.4 rise=1 td=20n
meas tran down_n10 when v(xdut.hold_n)=1.44 rise=1 td=20n
meas tran up_p50 when v(xdut.hold_p)=1.4 rise=1 td=40n
meas tran up_p10 when v(xdut.hold_p)=1.44 rise=1 td=40n
meas tran up_n50 when v(xdut.hold_n)=1.0 fall=1 td=40n
meas tran up_n10 when v(xdut.hold_n)=0.96 fall=1 td=40n
let falling = down_p10 - down_p50
let rising = down_n10 - down_n50
let tau_down = 1e9 * ((falling + rising) / 2 + abs(falling - rising) / 2) / ln(5)
let falling = up_n10 - up_n50
let rising = up_p10 - up_p50
let tau_up = 1e9 * ((falling + rising) / 2 + abs(falling - rising) / 2) / ln(5)
echo "tau_ns = $&tau_down"
echo "tau_ns = $&tau_up"
.endc
.end
