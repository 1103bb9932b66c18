* one preamplifier loaded by its interpolating pair gates and wiring
* the drawn blocks carry no wire loads of their own, so a schematic copy gets them here
.subckt loaded_preamp inp inn refp refn vbn vdd vss
xpreamp inp inn refp refn outp outn vbn vdd vss lace_preamp
xgate_p vss outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_n vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_tail1 xpreamp.tail1 vss 2f
cw_tail2 xpreamp.tail2 vss 2f
.ends
