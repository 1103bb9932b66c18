# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix. The
figures are from schematic runs of the named deck.

## Preamplifier offset above budget

Input devices of 4.5 um2 (w = 9 um, l = 0.5 um) gave a preamplifier offset sigma of 6.3, 5.5 and
4.6 mV on seeds 1 to 3 at tt (`benches/blocks/frontend_offset.sp`), pooled 5.5 mV against the
5.1 mV budget. The two input pairs add in quadrature, so the kit's lvt mismatch leaves no margin
at this size. The devices were widened to 12 um (6 um2), which gives a pooled 4.8 mV. The cost
is a longer preamplifier time constant and more capacitance on the hold nodes.

## Interpolating gain below 4 at ff

An interpolating input pair of w = 5 um gave a gain of 3.84 at ff (`frontend_chain.sp`). A width
of 6 um lowers the current density and raises gm/ID, which gives 4.05.

## Track delay too long

The first track delay was 1.41 ns at tt against about 0.85 ns (`backend_clkgen.sp`), because
each delay inverter drove 60 fF. The loads were cut to 26 fF (a 3.6 um square cap_mim_m3_1),
which gives 0.86 ns at tt and 1.47 ns at ss.

## track_b late against track

track_b rose 55 ps after track fell at tt (`backend_clkgen.sp`). The track_b path had a 2 um
splitting inverter and a 12 um driver on the larger pfet gate load. A 4 um splitter and a 16 um
driver bring the skew to 16 ps at tt and within 25 ps at every corner.

## Bench time step

The first decision deck ran `.tran 20p 105n`, and ngspice limits its largest step to the print
step, so the run took 5500 time points and 52 s of analysis for 105 ns. At that rate the ramp
would have needed close to an hour a corner. The transient decks now give a largest step of
0.2 ns (decision, kickback) or 0.5 ns (ramp, offset, power) and leave the rest to the truncation
error control. The decision time at tt and -40 C moved from 0.502 to 0.493 ns.

## Encoder cosimulation at ss

The first CI run lost the ramp at ss. Near 715 ns ngspice rejected a time point and stepped
back by 9 ps, after Icarus had already advanced, and the cosimulation shim reported a time
reversal, which voids the run. The encoder and its cosimulation wrapper were compiled with a
1 ps precision, so any step back longer than 1 ps was an error. Both now use a 1 ns precision,
which covers the 0.5 ns largest step of the ramp deck. The encoder has no delays of its own, so
its function is unchanged, and the ramp at ss then saw every code with no reversal.

## Kickback over its budget

The kickback bench read 10.55 mV at tap 11 at ss against the 6 mV budget (12 mV limit). The
taps had only their gates and about 13 fF of wiring, so the 2 to 6 fC that a full-scale step
kicks into every tap as tracking starts went straight through the 230 to 280 Ohm tap
impedance. A 0.3 pF cap_mim_m3_1 from each tap to vss brought the worst tap to 3.92, 4.72 and
4.05 mV at tt, ss and ff on the schematic (kickback bench, `signoff sim --schematic`). The
slowest ladder mode is then 0.73 ns at ss, well inside the 3.4 ns of tracking, and the power
bench at tt gave 3.08 mW.

## Split devices in other model bins

The first drawn preamplifier and interpolating pair extracted with 2% less supply current
and an interpolating gain of 4.71 against 4.91 in the schematic. The kit bins its transistors
by the width of one finger, and the drawn halves fell into other bins: the pair's tail in four
parts of 5.25 um lost 4.2% of its current against the 14 um bias diode. The schematics now
carry the drawn finger count (`nf`), and the tail is drawn as three parts of 7 um, which stay
in the diode's bin (1.1% low). The interpolating gain at tt is 4.81 (`frontend_chain.sp`).

## Interpolating pair drains facing each other

Mirrored input halves in the interpolating pair put the two outp drains side by side, which
gave 5.30 fF on outp against 6.01 fF on outn in the extraction. Every half is now drawn with
the same orientation, which gives 5.95 and 6.04 fF.

## Slow first comparator drawing

The first drawn comparator put the SR latch beside the StrongARM and decided in 0.971 ns at
ss (70 mV, extracted, `backend_comparator.sp`) against 0.718 ns on the schematic. Runs with
groups of extracted capacitors removed put 0.185 ns on the held, held_b, q and qb tracks,
which were 9 to 13 um long. The SR latch and output inverters were moved under the StrongARM
with the cross-coupled gates innermost, which gives 0.910 ns. The extracted comparator still
takes about 0.19 ns more than the schematic at ss, and at ff its margin before tracking
starts falls from 0.21 to 0.11 ns (70 mV, block deck). The decision bench's hold test covers
that margin on the whole quantizer with the extracted slice.

## Comparator held lines open in LVS

The held and held_b tracks sit at different heights, and the mirrored copy of the held_b line
stopped short of its track, so LVS found held_b open. Both lines now span both tracks.

## Implant outside the block box

Magic grows the p+ implant 0.125 um past a tap's diffusion, which put the comparator ring's
implant outside the 0.75 um keep-out at the column edges, where the next slice abuts. No DRC
flags this in the block alone. The tap diffusion was pulled in by 0.125 um.

## A dummy column alone cannot be checked

netgen merges the dummy column's devices, whose terminals are all on vss, and then reports the
cell as empty, and signoff refuses a schematic with no device. The dummy columns are therefore
checked only inside lace_core, where DRC covers them and LVS drops their shorted devices.

## Extracted front end slower than its budget

With the drawn wiring the preamplifier's output time constant at tt is 1.04 ns against the
0.65 ns budget, and the interpolating pair's is 0.67 ns against 0.4 ns (a hand run of
`frontend_chain.sp` with the extracted blocks in place of their schematics). Each preamplifier
output carries 16 to 19 fF of wiring against the 5 fF estimate, most of it between the input row's drain and source strips and in the output
metal over the load resistors. The decision bench meets its rows on the extracted slice at
every corner and crossing, because the hold phase is 5 ns, so the figures stand as measured.
The 150 MS/s stretch row has the least margin from this.

## Ramp bench time with the extracted slice

The ramp at tt took 15.2 min alone with the extracted slice against about 5 min on the
schematic. A 300 ns cut of the same deck took 91 s with schematic slices, 153 s with the
extracted devices and no wiring capacitors, and 182 s with the whole extraction. Most of the
cost is in the devices: each extracted slice has 51 transistors against 30 in its schematic,
because the common-centroid halves and the dummies are separate devices. The layout keeps its
matching, and the longer ramp sets the length of the CI run.

## Track-and-hold slowed by saturated preamplifiers

With sixteen real preamplifiers in place of the stand-in load of its block deck, the
track-and-hold settles more slowly than budgeted (`backend_th.sp`, schematic). The track time
constant at ss is 0.86 ns against 0.6 ns, and the first sample after a full-scale step is held
21.35 mV (differential) from the settled value at ss and 2.95 mV at tt, against 1 mV. At full
scale both pairs of every preamplifier steer their tail currents into one load, and that output
falls to about the common source of the pair on the upper hold node, so its input devices enter
triode. Their channel capacitance then ties the hold node to an output that settles through
18 kOhm over several nanoseconds. The stand-in had ideal tails and resistors and hid this. No
cell was changed. Only the full-scale step was run. In the decision bench each 5 mV sample
follows a half-scale step, and a settling lag there would push the held value back across the
threshold, yet no decision was wrong at any corner or crossing, so that lag stays under 5 mV.
The model must carry the first-sample error for large steps, and the preamplifier's headroom at
full imbalance is the place to mend it.
