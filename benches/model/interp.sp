lace_interp transfer at the preamplifier output common mode

vsupply vdd 0 {vdd}
.include ../include/enable.inc
ibench vdd ibias 20u
rbench vdd ibias 1meg
xbias ibias en vbn vdd 0 lace_bias

* differential input around the preamplifier output common mode
vcm cm 0 {input_cm}
vdiff diff 0 0
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5
rinp inp_source inp 100
rinn inn_source inn 100

* one pair with the input gates of its comparator and their wiring
.subckt loaded_interp inp inn outp outn vbn vdd vss
xinterp inp inn outp outn vbn vdd vss lace_interp
xgate_p vss outp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n vss outn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_tail xinterp.tail vss 2f
.ends

{{instances}}

.control
dc vdiff $&sweep_low $&sweep_high 0.5m
wrdata interp.txt {{vectors}}
.endc
.end
