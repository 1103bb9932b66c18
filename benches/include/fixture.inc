.include sources.inc

* the quantizer is read here so that sign-off sees the slices it holds
.include ../../cells/lace_quantizer.spice
xdut inp inn refp refn ibias clk en t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd 0 lace_quantizer
