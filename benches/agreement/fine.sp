lace transistor thresholds, fine staircase
.param period=10n
.include ../include/fixture.inc

.save v(vdd) v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
* the default reltol leaves the held input up to 1.3 mV off at 0.4 V, this one 0.07 mV
.option klu reltol=3e-4
.control
run
* output starts at the first reading and steps one period, so linearize keeps exactly the readings
linearize
wrdata therm.txt v(vdd) v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
.endc
