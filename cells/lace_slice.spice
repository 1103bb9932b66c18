.subckt lace_slice inp inn refp refn own next strobe q qb vbn vdd vss
xpre inp inn refp refn outp own vbn vdd vss lace_preamp
xinterp outp next cmp_p cmp_n vbn vdd vss lace_interp
xcomparator cmp_p cmp_n strobe q qb vdd vss lace_comparator

* estimated wire loads
cw_outp outp vss 3f
cw_cmp_p cmp_p vss 2f
cw_cmp_n cmp_n vss 2f
.ends
