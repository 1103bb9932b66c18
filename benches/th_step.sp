lace track-and-hold error on the first sample after a full-scale step
.param period=10n
.include include/fixture.inc

* full scale up to 15.6 ns, the other sign up to 55.6 ns, then full scale again
* each step comes 0.6 ns after a clk rise, so the first sample after it has one whole track phase
vinp inp_source 0 pwl(0 1.45 15.6n 1.45 15.7n 0.95 55.6n 0.95 55.7n 1.45)
vinn inn_source 0 pwl(0 0.95 15.6n 0.95 15.7n 1.45 55.6n 1.45 55.7n 0.95)

* the held nodes float, so a loose tolerance moved step_mv by 0.65 mV at tt.
* this one agrees with a run at half the time step within 0.05 mV
.option klu reltol=3e-4
.save v(vdd) v(xdut.track) v(xdut.strobe) v(xdut.hold_p) v(xdut.hold_n)
.tran 0.1n 101n 0 0.2n
.control
run
let half = mean(v(vdd)) / 2
let diff = v(xdut.hold_p) - v(xdut.hold_n)

* the settled value of each input is its fourth sample, taken at 55 ns and 95 ns
* each sample is read 0.2 ns after track falls (edge) and as the strobe rises (held)
foreach rise 25 55 65 95
  let after = $rise * 1e-9
  meas tran sample_$rise when v(xdut.track)=$&half fall=1 td=$&after
  meas tran strobe_$rise when v(xdut.strobe)=$&half rise=1 td=$&after
  let read_at = sample_$rise + 0.2e-9
  meas tran edge_$rise find diff at=$&read_at
  let read_at = strobe_$rise
  meas tran held_$rise find diff at=$&read_at
end

* parts and sum, step down (first sample at 25 ns) and step up (at 65 ns)
* step is the first sample's own error at the strobe, the signed sum of the two parts
let tracking_down = 1e3 * abs(edge_25 - edge_55)
let droop_down = 1e3 * abs((held_25 - edge_25) - (held_55 - edge_55))
let step_down = 1e3 * abs(held_25 - held_55)
let tracking_up = 1e3 * abs(edge_65 - edge_95)
let droop_up = 1e3 * abs((held_65 - edge_65) - (held_95 - edge_95))
let step_up = 1e3 * abs(held_65 - held_95)

* tracking time constant of each hold node, from 50 mV to 10 mV off its source level
meas tran down_p50 when v(xdut.hold_p)=1.0 fall=1 td=20n
meas tran down_p10 when v(xdut.hold_p)=0.96 fall=1 td=20n
meas tran down_n50 when v(xdut.hold_n)=1.4 rise=1 td=20n
meas tran down_n10 when v(xdut.hold_n)=1.44 rise=1 td=20n
meas tran up_p50 when v(xdut.hold_p)=1.4 rise=1 td=60n
meas tran up_p10 when v(xdut.hold_p)=1.44 rise=1 td=60n
meas tran up_n50 when v(xdut.hold_n)=1.0 fall=1 td=60n
meas tran up_n10 when v(xdut.hold_n)=0.96 fall=1 td=60n
let falling = down_p10 - down_p50
let rising = down_n10 - down_n50
let tau_down = 1e9 * ((falling + rising) / 2 + abs(falling - rising) / 2) / ln(5)
let falling = up_n10 - up_n50
let rising = up_p10 - up_p50
let tau_up = 1e9 * ((falling + rising) / 2 + abs(falling - rising) / 2) / ln(5)

echo "tracking_mv = $&tracking_down"
echo "droop_mv = $&droop_down"
echo "step_mv = $&step_down"
echo "tau_ns = $&tau_down"
echo "tracking_mv = $&tracking_up"
echo "droop_mv = $&droop_up"
echo "step_mv = $&step_up"
echo "tau_ns = $&tau_up"
.endc
.end
