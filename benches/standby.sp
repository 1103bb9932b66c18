lace standby current with en low and clk stopped
.param period=10n
.include include/fixture.inc

* inputs and references at the common mode
.param refp_volts=1.2 refn_volts=1.2
vinp inp_source 0 1.2
vinn inn_source 0 1.2

* en falls while clk is low and takes effect at the clk rise at 25 ns. clk stops low after its
* fifth pulse, at 50 ns, and vbn has emptied long before the reading from 200 ns.
.param en_fall=22n
.param clk_pulses=5

.save v(vdd) v(ibias) i(vsupply)
.option klu
.tran 0.1n 300n 0 2n
.control
* clk stopped low, then the same run with clk inverted, so that it stops high after its fifth
* low pulse. en then takes effect at the clk rise at 30 ns.
let supply = 0
foreach level low high
  run
  * the host's 20 uA source and its 1 Mohm are fed from vdd and are not the quantizer's
  let quantizer = -i(vsupply) - 20u - (v(vdd) - v(ibias)) / 1meg
  meas tran drawn avg quantizer from=200n to=300n
  meas tran ibias_v avg v(ibias) from=200n to=300n
  let standby = drawn * 1e6
  echo "clk stopped $level"
  echo "standby_ua = $&standby"
  let supply = v(vdd)[0]
  alter @vclk[pulse] = [ $&supply 0 5e-9 1e-10 1e-10 4.9e-9 1e-8 5 ]
end
.endc
