lace transistor thresholds, coarse staircase
.param period=10n
.include ../include/fixture.inc

.save v(vdd) v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(xdut.xslice1.cmp_p) v(xdut.xslice1.cmp_n) v(xdut.xslice2.cmp_p) v(xdut.xslice2.cmp_n) v(xdut.xslice3.cmp_p)
+ v(xdut.xslice3.cmp_n) v(xdut.xslice4.cmp_p) v(xdut.xslice4.cmp_n) v(xdut.xslice5.cmp_p) v(xdut.xslice5.cmp_n)
+ v(xdut.xslice6.cmp_p) v(xdut.xslice6.cmp_n) v(xdut.xslice7.cmp_p) v(xdut.xslice7.cmp_n) v(xdut.xslice8.cmp_p)
+ v(xdut.xslice8.cmp_n) v(xdut.xslice9.cmp_p) v(xdut.xslice9.cmp_n) v(xdut.xslice10.cmp_p) v(xdut.xslice10.cmp_n)
+ v(xdut.xslice11.cmp_p) v(xdut.xslice11.cmp_n) v(xdut.xslice12.cmp_p) v(xdut.xslice12.cmp_n) v(xdut.xslice13.cmp_p)
+ v(xdut.xslice13.cmp_n) v(xdut.xslice14.cmp_p) v(xdut.xslice14.cmp_n) v(xdut.xslice15.cmp_p) v(xdut.xslice15.cmp_n)
* the default reltol leaves the held input up to 1.3 mV off at 0.4 V, this one 0.07 mV
.option klu reltol=3e-4
.control
run
* output starts at the first reading and steps one period, so linearize keeps exactly the readings
linearize
wrdata therm.txt v(vdd) v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(xdut.xslice1.cmp_p)-v(xdut.xslice1.cmp_n) v(xdut.xslice2.cmp_p)-v(xdut.xslice2.cmp_n)
+ v(xdut.xslice3.cmp_p)-v(xdut.xslice3.cmp_n) v(xdut.xslice4.cmp_p)-v(xdut.xslice4.cmp_n)
+ v(xdut.xslice5.cmp_p)-v(xdut.xslice5.cmp_n) v(xdut.xslice6.cmp_p)-v(xdut.xslice6.cmp_n)
+ v(xdut.xslice7.cmp_p)-v(xdut.xslice7.cmp_n) v(xdut.xslice8.cmp_p)-v(xdut.xslice8.cmp_n)
+ v(xdut.xslice9.cmp_p)-v(xdut.xslice9.cmp_n) v(xdut.xslice10.cmp_p)-v(xdut.xslice10.cmp_n)
+ v(xdut.xslice11.cmp_p)-v(xdut.xslice11.cmp_n) v(xdut.xslice12.cmp_p)-v(xdut.xslice12.cmp_n)
+ v(xdut.xslice13.cmp_p)-v(xdut.xslice13.cmp_n) v(xdut.xslice14.cmp_p)-v(xdut.xslice14.cmp_n)
+ v(xdut.xslice15.cmp_p)-v(xdut.xslice15.cmp_n)
.endc
