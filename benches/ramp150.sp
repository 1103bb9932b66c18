lace ramp at 150 MS/s
.param period=6.6667n
.include include/fixture.inc
.include include/encoder.inc

* differential ramp across full scale, -0.5 V to +0.5 V over 160 cycles, ten cycles a code
vinp inp_source 0 pwl(0 0.95 40n 0.95 1106.7n 1.45)
vinn inn_source 0 pwl(0 1.45 40n 1.45 1106.7n 0.95)

.save v(clk) v(rst_n) v(code3) v(code2) v(code1) v(code0)
* klu solves the extracted array about a fifth faster than the default sparse solver
.option klu
.tran 0.1n 1130n 0 0.5n
.control
* xspice lowers trtol from 7 to 1 for the whole circuit once a deck holds an A device. the
* bridges and the encoder need no finer step than the transistors, so the default is kept.
set xtrtol=7
run
wrdata codes.txt v(clk) v(rst_n) v(code3) v(code2) v(code1) v(code0)
.endc
