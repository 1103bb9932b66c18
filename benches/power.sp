lace power at 100 MS/s
.param period=10n
.include include/fixture.inc
.include include/encoder.inc

* full-scale sine at 2.3 MHz
vinp inp_source 0 sin(1.2 0.25 2.3meg 0 0 0)
vinn inn_source 0 sin(1.2 0.25 2.3meg 0 0 180)

.save v(vdd) v(refp) v(refn) i(vsupply) i(vrefp) i(vrefn) v(refp_source) v(refn_source)
* klu solves the extracted array about a fifth faster than the default sparse solver
.option klu
.tran 0.1n 450n 0 0.5n
.control
* xspice lowers trtol from 7 to 1 for the whole circuit once a deck holds an A device. the
* bridges and the encoder need no finer step than the transistors, so the default is kept.
set xtrtol=7
run
let drawn = -(v(vdd) * i(vsupply) + v(refp_source) * i(vrefp) + v(refn_source) * i(vrefn))
meas tran average avg drawn from=50n to=450n
let power = average * 1000
echo "power_mw = $&power"
.endc
