.subckt lace_slice inp inn refp refn own next strobe q qb vbn vdd vss
xpre inp inn refp refn outp own vbn vdd vss lace_preamp
xinterp outp next cmp_p cmp_n vbn vdd vss lace_interp
xcomparator cmp_p cmp_n strobe q qb vdd vss lace_comparator
.ends
