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

## First sample after a full-scale step

The th_step bench, run on the extracted slice, held the first sample after a full-scale step
28.90 mV (step down) and 27.73 mV (step up) from the settled value at ss, against the 7.8 mV
row, and 24.60 and 24.34 mV at ss and 85 C. About 12 mV of it was left at the sampling edge
with a tracking time constant of 1.02 ns, and about 16 mV more came while the sample was held.
Both came from the input devices on the high hold node, which sit in triode at full imbalance
and tie that node to an output and a tail settling through 18 kOhm, and the switch alone also
missed its time constant because the 30 um pfet carries the low end at ss.

Three clamps were tried, each with the pfet switches widened to 60 um and the hold capacitors
reduced to 0.29 pF (th_step at ss, step down then up, extracted slice).

| Clamp | ss | ss at 85 C | Run |
|---|---|---|---|
| two diode-connected nfet_01v8_lvt between the outputs, w = 5 um, l = 0.5 um | 6.83, 6.34 mV | 9.99, 9.89 mV | drawn and extracted, deck at the default tolerance |
| a follower from vdd onto each output, gate on the other output | 1.30, 0.70 mV | 6.39, 5.62 mV | the diode drawing's extraction with the clamp terminals moved by hand, deck at the default tolerance |
| a follower from vdd onto each output, gate on the tap two segments above the other output | 0.46, 0.88 mV | 3.21, 2.23 mV | drawn and extracted, final deck |

The diode pair holds the two outputs one threshold apart around their common mode, which left
the input devices 33 mV under vdsat at ss (frontend_chain, schematic). Wider diodes made it
worse, with 9.6 to 10.3 mV at ss at four times the width (widths edited in the extraction). A
follower references the low output to vdd through the other side, which carries no current at
full imbalance, so the input devices of a fully imbalanced preamplifier stay in saturation. With its gate on the other output itself it
followed that output's slow settling into the held sample (droop 7.35 and 6.58 mV at ss and
85 C). The tap two segments above the output was kept. The step error after the fix is at most
1.12 mV at tt, 0.88 mV at ss, 0.63 mV at ff and 3.21 mV at ss and 85 C, with a tracking time
constant of 0.21 to 0.45 ns. Every figure, and the checks of the other rows, are in the section
Step error of the front-end notes.

## Flow timing script could not read the libraries

The first timing script on the routed encoder stopped with "invalid command name
env_var_exists_and_non_empty", because the flow's library reader needs the flow's own utility
procedures. `flow/timing.tcl` now sources them first. The same script then found that this
OpenSTA refuses `report_worst_slack -corner` (STA-0562), so each corner's slack is taken with
`worst_slack -max` or `-min` and `-corner`.

## Global placement slowed by spinning threads

With eight flow threads on a machine busy with simulations, each global placement step of the
encoder took 24 s in place of 1 s, because idle OpenMP threads spun. `flow/run.sh` sets
`OMP_WAIT_POLICY=PASSIVE`, which brought the step to 2.2 s with the same result.

## Synthesis target in the wrong unit

The flow hands the SDC's clock period to abc, which reads its delay target in ps, so a 6.67 ns
period would have become a 6.67 ps target. `flow/config.mk` sets `ABC_CLOCK_PERIOD_IN_PS`
to 6670. This was found by reading the flow's scripts before the first run, not by a failed run.

## No violation count in an empty route report

The router's DRC report is empty when there are no violations, so the count cannot be read
from it. `flow/run.sh` reads the last count from the route log and from the flow's metrics file,
and fails if the two disagree or either is missing.

## Held input inexact at the default tolerance

The first agreement runs at the default reltol held the input 1.3 mV away from the source at
0.4 V, and the held value moved by up to 0.9 mV between identical cycles, as much as the
1.25 mV resolution of the threshold search. Both agreement decks set `reltol=3e-4`, which holds
the input within 0.07 mV of a run at `reltol=1e-5`, at about twice the run time.

## Coarse levels on the nominal thresholds

A coarse staircase on multiples of 12.5 mV put a level exactly on every nominal threshold, so
each comparator flipped on a level. The levels were moved by half a step.

## Threshold search over the ramp bench's time

A coarse staircase followed by a fine one across every coarse bracket took 934 s at the tighter
tolerance, against 758 s for the ramp bench run beside it. The fine windows are now placed from
the zero crossing of each interpolating pair's output in the coarse run, interpolated between
levels, and the fine run reads four levels a comparator. The run takes 488 to 516 s and gives the
same fifteen thresholds. A DC sweep as the locator was tried first and dropped, because its 425
points took 8 min.

## Mismatch draws all on the header's seed

The first characterisation decks set `.option seed` after the sign-off header, which sets its
own. ngspice 45 keeps the first seed in a deck and only warns about the later one, so every
mismatch deck ran on seed 1, and two comparator groups with the same netlist gave the same
draws. Each characterisation deck now sets its seed above the header's include, and sets
`MC_MM_SWITCH=1` after it, where the later line does win.

## Gate-equivalent load of the track-and-hold

The track-and-hold draws are loaded by four preamplifiers that stand for sixteen. The first
version used the kit's `mult=4` on the devices and gave a gain of 1.0111 against 1.0069 with the
full load, because the kit's `mult` scales only the mismatch. A load of gates alone gave the same
error, because the preamplifier output network also matters. The load is now four preamplifiers
with `m=4` devices and load segments of a quarter of the resistance, which gives 1.00701
against 1.00695 with mismatch off.

## Track-and-hold sample memory

One sample a level left a 1.2 mV offset in the track-and-hold fit, because tracking settles a
full-scale step to only about one part in a thousand. Each level is now held for two cycles and
the second sample is read.

## Comparator thresholds at the default tolerance

With the default reltol, the comparator thresholds moved by up to 3 mV and the fine ramps
chattered. The fine ramps run at `reltol=1e-4`, which agrees with `3e-5` within one 0.4 mV
step. Inputs of alternating sign just beyond zero failed to toggle q, because the latch's
threshold depends on its last state, so each input is applied beyond the threshold on its own
side.

## Noise analysis setup

`.noise` first aborted with "Too many iterations without convergence" because the named input
source had no AC value. The chain gain then read 6.8 in place of 19.3, because two `lace_bias`
copies shared one 20 uA source. Each source now has an AC value and each bias block its own
current.

## Slow characterisation sweeps

DC sweeps with `lace_bias` in the deck needed up to 100 Newton iterations a point at ss and
-40 C where the pairs were far from balance, so the preamplifier sweep took 61 s. The cause was
not found. Each preamplifier now gets its own input shifted by its ideal crossing, so the sweep
spans only +-0.145 V, and the interpolating draws sweep +-40 mV, in 1.8 s and 3.1 s. Forty
comparators in one deck took 121 s for 16 cycles, so they run in groups of at most fifteen on
one `lace_clkgen`, each group in its own deck. Forty track-and-hold copies in one deck took
505 s, so they run in decks of five with KLU.

## Synchroniser started in standby

The first clock generator with en had three flip-flops and no preset. An operating point with
en high and clk held still (a hand deck of `lace_clkgen` alone) came up enabled at some corners
and not at others: with clk low at tt the strobe was held low, and with clk high at ss the clock
generator was in standby. A latch keeps either state while clk is still, so the operating point
was free to choose. Transient benches would have lost their first cycles, and the noise deck,
which holds clk still, would have seen a tracking track-and-hold in place of a holding one. A
preset now forces every stage to the enabled state once en has been high for over 100 ns, from
two long pfets charging a capacitor, and lets go as soon as en falls. The same hand deck then
came up enabled at every corner with clk high and low.

## Race in transmission-gate flip-flops

The first synchroniser used transmission-gate latches on two clock phases from two inverters.
The second phase lags the first by an inverter delay, about 100 ps at ss, and during that
overlap a stage could pass new data straight into the next, which would have moved
track_enable into the high phase and cut a track pulse short. This was found by reading the
circuit, not by a failed run. The latches are now clocked inverters, which pass no data while
both phases overlap, and they take clk from the pin so that only one phase is charged from vdd.

## Track delay longer with the gated clock input

The nand that replaced the clock input inverter and the nand in the strobe buffer added about
2.5 fF to clk_b, and the track delay grew by 9.7 ps at ss (`backend_clkgen.sp`, schematic). The
clock input pfet was widened from 4 to 4.2 um. Against the first cut, the strobe delay then
differs by -2.2, -3.6 and -0.7 ps and the track delay by +3.6, +1.8 and +1.1 ps at ss, tt and ff.

## Decision time moved by the largest time step

With en high, the decision bench at ss and -40 C gave 0.935 ns against 0.950 ns before the
power-down mode. The same deck with a largest step of 0.02 ns in place of 0.2 ns gave 0.935 ns
with the old clock generator and 0.934 ns with the new one, so the circuit moved by under 2 ps,
and the 0.950 ns was the 0.2 ns step placing q's crossing on a time point (51.000 ns). The
deck was left at its step.

## Wake-up bench over a minute

The first wake-up bench ran clk for its whole 2.7 us and took 124 s at tt, with 19,000 time
points set by the clock edges. clk now stops low after 45 cycles, at least ten after en rises,
and the largest step is 2 ns, which gives 12 s and the same wake-up time, 1.0385 us. The tails
do not see clk.

## Reading past the end of the wake-up run

The wake-up run first ended 2.4 us after en rose, off the 1 ns grid that `linearize` writes, and
the last reading lay past the end of the run with a wrong charge. At the phases 0.25 and 0.75 of
clk that reading put preamplifier 1 outside its band, and the measurement refused the run. The
run now ends at 2.8 us, on the grid, for every phase.

## Tail turn-off read too early

The first turn-off time was 11.5 ns at ss, shorter than the 26 ns time constant of the pull-down
on vbn could give. As vbn falls, the charge of every tail gate leaves through the same 0 V return
in the other direction and cancelled the tail current in the average. The turn-off time now
waits until the size of the return current stays within 1%, which gives 30 to 62 ns.

## Ready count racing the clock in the testbench

The first encoder testbench raised en at half a period after a falling clk edge, which is the
rising edge itself, and Icarus then counted one edge more or less than the design depending on
the order of events. The phases are now off the edges (0.1, 0.3, 0.45, 0.55, 0.7 and 0.9 of a
period after a falling edge).

## Model bench stopped by new mismatch draws

On the commit with the power-down mode, the model bench at tt stopped in the comparator
threshold search: comparator 8 of the third group decided low up to 18.06 mV on the 2.5 mV
ramp, so the fine ramp was centred on 19.31 mV with a half span of 1.5 mV, and there it
decided high from its first reading at 17.83 mV. A hand run of the same copy on a 2 mV ramp
flipped between 16.05 and 18.05 mV, so near its threshold the comparator is about 1 mV apart
from one ramp to the next, and the fine span leaves only 0.25 mV beyond half the step before.
The draws moved because the kit draws mismatch per device in netlist order, and the new
devices in the bias and the clock generator come before the matched devices in every mismatch
deck. The former clock generator and bias, with the new devices added but tied to their own
rails, gave the same stop, so the circuit is not the cause. The last ramp of the search now spans 3 mV
about the centre found before it, in 0.5 mV steps, which covers the 1.25 mV half step of the ramp
before with the 1 mV of movement to spare. The model bench at tt and 1.62 V then ran through,
with a DNL yield of 100% and an SNDR of 24.45 dB (`signoff sim` of the model bench on commit
162d843, schematic blocks).

## Coarse comparator ramp at the default tolerance

The first CI run after the step-memory mend lost the model bench at ff and 1.62 V. Comparator 3
of the third mismatch group decided low at 40 mV on the first ramp, which runs in 20 mV steps at
the default tolerance, and high from 35.5 mV on the second ramp at `reltol=1e-4`, so the second
ramp, centred on 50 mV with a half span of 15 mV, held no transition. Every ramp of the search
now runs at `reltol=1e-4`. The model bench at ff and 1.62 V then gave a DNL yield of 100% and an
SNDR of 23.02 dB (`signoff sim` of the model bench, schematic blocks).

The same CI run gave a preamplifier offset sigma of 5.38 mV over the 40 draws at tt, against
3.79 mV before the mend. The same draws with each clamp's gate tied to its own source gave
5.38 mV again (hand run of the CI's preamplifier deck), so the clamp adds no offset. The new
devices changed the draws, and both figures lie within the spread of a 40-draw estimate around
the pooled 4.8 mV of the block offset decks.


## Switch edges apart at the fast crossings

After the track-and-hold's pfet switches were doubled, the crossing runs of
`backend_clkgen.sp` (schematic) put the rise of track_b 26 to 34 ps after the fall of track at
the five crossings with fast devices or a high supply, against the 25 ps budget, and 6 ps
before it at the slow ones. A track_b driver of 24/48 um in place of 16/32 um loads the split
inverter more and gave 45 ps at fast_passives_high. A split inverter of 6/12 um in place of
4/8 um gave 17 ps there and -37 ps at slow_cold. The spread between the corners lies in the
pass gate of the track path against the inverter of the track_b path, so neither size fits
every crossing, and the drivers were left as they were. The decision bench (both
temperatures) and the th_step bench meet their rows at every corner, and the decision bench
at every crossing.

## Preset started phases that clk did not set

The slow preset of the clock generator set both synchroniser stages once en had been high for
over 100 ns (about 140 ns at ff). Whenever clk was stopped or slower than about 10 to 20 MHz when
en rose, it acted on its own. With clk stopped low it raised strobe_enable while clk_b was
high, so a strobe started at once and ended whenever the host restarted clk. With clk stopped
high it raised track_enable and strobe_enable together in an unsized race. Nothing set a stopped
clock generator to standby when en fell, so strobe could stay high, or the track-and-hold stay in
hold, until clk ran again. Its two pfet_01v8 of l 20 lie on the edge of the kit's bins, and
`backend_clkgen.sp` at ss, made standalone by `lace.spice` and run without `ng_nomodcheck`,
stopped on "Fatal: Pclm = -0.00102272 is not positive".

The preset was removed. No transient needs it, because clk sets every change of the
synchroniser while it runs, and a clear now sets both stages to standby once en is low and clk
has been still at either level for 60 to 81 ns. The enabled operating point with en high, which
the preset gave, is now the cell's `.ic` of its four latch nodes. The enable bench has no runt
pulse at tt, ss and ff at -40 and 85 C and reaches standby within 90.5 ns of en falling with clk
at 100 MHz or stopped (`signoff sim` of the enable bench at each corner on commit 9d846e3,
schematic). The same bench at ss, made standalone and run without `ng_nomodcheck`, ran through
with only a BSIM4 warning (Eta0 negative) for a minimum nfet of the bias.

## Clear timer spread with a MIM capacitor

The first clear timer charged a 17 um square cap_mim_m3_1 through 160 um of res_high_po_0p35.
A trial deck of the timer alone ran out 46.7 ns after clk stopped at ff and -40 C and 96.6 ns at
ss and 85 C, because the capacitor follows the resistor's corner, and the fast end is inside a
50 ns phase of a 10 MHz clk. The gate of a w 12, l 6 pfet in its place grows at the fast corner,
where the resistor is low. It gave 55.4 to 74.8 ns with 200 um in the same trial, and 215 um was
kept (60 to 81 ns in the enable bench).

## Operating point hint lost in gmin stepping

The enabled state was first given to the latches as a `.nodeset`. In the enable bench at tt and
-40 C the direct operating point then failed, ngspice fell back to gmin stepping, which dropped
the hint, and every run started in standby and lost its first cycle. The same deck without the
hint converged directly and enabled, so the choice was the solver's. An `.ic` of the same nodes
holds through gmin stepping, and every run then started enabled, with its first strobe at the
first clk fall. The `.noise` deck of the model bench does not use `.ic`. Its hold-phase clock
generator came up in hold at tt, ss and ff at 1.62 V with the old cell and with the new one
(operating points of `benches/model/noise.sp`, made standalone by `lace.spice`).

## Clear stepped over at a 5 ns largest step

With a largest step of 5 ns the enable bench went from the clear just starting to every latch
cleared in one accepted step, so the order of its edges was not resolved. With a 1 ns step
clk_b rises 505 ps after strobe_enable falls at ff and 85 C, against 481 ps with a 0.05 ns step,
where a 2 ns step still leaves the two unresolved. The bench uses 1 ns.

## Second stage cleared in a race with strobe_enable

With clk stopped high, clearing the second stage's master raises clk_b, and a strobe would start
if strobe_enable were still high. Two inverters of delay on that clear left clk_b rising 173 ps
after strobe_enable fell at ff and 85 C (0.05 ns steps, clk stopped high before en falls). The
clear of that master is now gated by strobe_enable being low, which gives 481 ps at ff and 85 C
and 1398 ps at ss and -40 C, with the strobe below 0.4 mV throughout.

## Clamp gate one segment above the other output

A wider clamp conducts more near a crossing, so its gate was tried on the tap one segment above
the other output (load_p5 and load_n5), where a clamp of w = 20 um conducts 1.5 nA half an LSB
from the crossing at ff, 1.62 V and 85 C with res_high_po high, against 12 nA two segments
above (frontend_chain with the clamp edited). The step error grew instead. With w = 12 um edited
into both the schematic and the reduced extraction, th_step at ss and 85 C gave 5.05 and 3.78 mV
for the full-scale steps with the gate one segment above, against 2.36 and 1.50 mV two segments
above. That gate follows more of the other output's slow rise, and so does the output that the
clamp holds. The gate stays on the tap two segments above the other output.

## Preamplifiers near their crossing under vdsat at the hot low-supply corners

With the held input at full scale, the input devices on the high hold node of a preamplifier one
to five LSB past its crossing stay under vdsat at 1.62 V and 85 C, at ss and at ff with
res_high_po high: -20 and -40 mV with the 10 um clamp, against -38 and -61 mV with the 5 um one
(frontend_chain, input_sat_min_mv). At ff the output must stay above about 0.92 V, and the
preamplifier's own imbalance takes it there about 1.2 LSB from the crossing. Between half an LSB
and that point the clamp's gate drive rises by only about 0.2 V, so a clamp that conducts a few
nA half an LSB away carries about a hundred times more at 1.2 LSB, where it would have to carry
microamps. Clamps of w = 20 and 40 um gave -17 and -6 mV with 12 and 24 nA half an LSB from the
crossing (frontend_chain with the clamp edited). No clamp on a load tap mends this without
loading the crossing, so the 10 um clamp was kept. The fully imbalanced preamplifiers keep at
least 38 mV, and th_step at both corners stays within its row (front-end notes).

## Step deck ended before its last strobe

The lengthened th_step deck first ended at 206 ns, before the strobe of its last sample, and the
run stopped on the missing measure. It now ends at 211 ns.

## Comparison in a let read as a redirection

The first threshold8 deck wrote `let high = q_k > half`, which ngspice reads as the let's output
redirected to a file named half. high then took the value of q, every reading counted as a flip,
and the deck printed no threshold. The deck compares with `gt`.

## Capacitance tests that passed any value

The reducer's tests compared capacitances in farads with `pytest.approx`, whose default
absolute tolerance of 1e-12 passes any value of a few fF. A new test of the total capacitance
passed on the old reducer for that reason. Every capacitance in those tests is now compared in
fF.

## Track-and-hold gain set by the switch edges

The held difference at the strobe was 1.023 to 1.045 times the input over the sign-off corners
and crossings (`backend_th.sp` on commit 1ade28b, schematic). The hold nodes of the th_step deck
at ss, written out in a copy of its run, gave 1.024 at 0.2 ns after track fell and 1.021 at the
strobe (extracted slice). The residue of the switch charge grows with the input. Three causes
were found in runs of `backend_th.sp`, or of a copy with more input levels, with sizes edited
in copies of the cells.

The dummies sat on track and track_b, so a pfet dummy turned on as its switch opened, and the
part of its charge that came before the switch was off was drawn from the source through the
switch. The gain followed the skew between the two edges, 1.023 at ss with track_b 12 ps early
and 1.045 at ff with track_b 27 ps late. Each dummy now has its own inverter in lace_th, from
track_b for the pfet dummies and from track for the nfet dummies, so it turns on one inverter
delay after both switches have opened. With the pfet dummies at 30 um this left the gain at
1.022 at ss and 1.030 at ff. Track drivers of 2/4 and 3/6 um, which put the skew 15 ps apart,
then gave gains within 0.0007 of each other at tt, ss and ff.

The dummies then took back too little. The gain fell by 0.0037 for each um of pfet dummy at ss
(1.012, 1.001 and 0.990 at 34, 37 and 40 um), so the switch leaves about 0.6 of its
signal-dependent charge on the hold node, not half. The nfet pair contributes almost nothing.
Without the nfet switches and dummies the gain was the same to 0.001 at four corners, and nfet
dummies of 8 um in place of 5 um moved it by 0.0015.

The first attempt, 35.5 um pfet dummies with the former track_b driver, gave 0.989 at
fast_hot_low and 1.011 at fast_cold_high, and met 1 +- 0.01 at the other seven settings. The
spread follows the rising edge of track_b against the switch's own conduction. A slower edge
returns more of the channel charge to the source, and a track_b driver of half the width
lowered the gain by 0.017 at ff and 0.025 at fast_hot_low. The body bias moved it by 0.004
(pfet bodies on a fixed 1.98 V at fast_hot_low). Over ss, ff, fast_hot_low and fast_cold_high,
a driver of 32/64 um cut the spread from 0.023 to 0.015, and 48/96 um only to 0.014. The second
attempt kept 32 um for the nfet and 72 um at l 0.18 for the pfet, with 37 um dummies, and gave
0.993 to 1.008 at every corner and crossing at 100 and 150 MS/s (`backend_th.sp` on commit
cde4947). The section lace_th of the notes "Comparator, clock generator and track-and-hold"
gives the figures.

Two side effects were mended on the way. Without the pfet dummies the track line carries about
70 fF, and the former 8/16 um track driver let track fall 46 ps before track_b rose at ff. The
track driver is now 2/4 um, the pass gate 4/8 um and the split inverter 10/20 um, which gives
-14 to 7 ps at every corner and crossing in `backend_th.sp`. A 64 um track_b pfet at l 0.15
raised the standby current at ff from 7.51 uA (CI run of commit aaf5e9c) to 8.91 uA (standby
bench, extracted slice), because that device is off in standby and leaks 44 nA/um at ff. At
l 0.18 it leaks 0.15 nA/um with 89% of the drive, so 72 um at l 0.18 replaced it, and the
standby bench at ff then read 6.19 uA.

## Track-and-hold draws without the preamplifier clamps

The scaled preamplifiers that load the track-and-hold copies of the model's draw deck had no
output clamps, which lace_preamp gained with the step mend. At full scale their input devices
on the high hold node then went into triode, and the copies read a gain of 0.9987 at ff and
1.62 V against 0.9932 for the full array (draw deck of the model bench with mismatch off, and
the model bench's nominal track-and-hold run, commit cde4947). The scaled preamplifier now has
both clamps with m=4, and each load is split at the clamp's tap into 3.0 and 1.5 kOhm, which
gives 0.9928. The model takes only the spread of the draws about its nominal gain, so its
figures before this mend used the nominal gain of the full array.

## Every DC sweep point in gmin stepping

Every point of the model's DC sweeps, and the operating point of every deck, fell back to
dynamic gmin stepping. The preamplifier deck of the model bench took 67 s at ss for 291 points,
the draws deck 157 s. With the bias and one preamplifier tail on an 18 kOhm load, Newton from a
start at zero did not converge within 5,000 iterations, at a relative tolerance of 1e-2 or a
node tolerance of 1 mV, with KLU or the sparse solver. Taking out the bias's off pull-down,
feeding vbn from a source, or shrinking the load to 1 kOhm each let it converge, and so did a
hint on vbn near its solution. ngspice's DC sweep in the HSPICE compatibility mode that the kit
needs starts each point from the operating point routine, so each point met the same start. The
bias now carries `.nodeset v(vbn)=0.75`, inside the 0.69 to 0.77 V that vbn takes with en high.
The preamplifier deck at ss then took 3.0 s without any gmin stepping, and the crossing of a
preamplifier moved by 0.5 nV. The transient decks still step gmin once at their operating point,
because the clock generator's `.ic` holds four latch nodes there (about 130 more iterations in
a 1 ns run of the enable bench), and that was left.

## Preamplifier draws beyond the offsets' span under the planted fault

The model's preamplifier draws were cut to a sweep of +-40 mV, 7.5 sigma of their offset at ss.
With the planted fault preamp_input_width, whose input devices have a tenth of their area, a
draw lay beyond that span and the model bench stopped on "no zero crossing" without a figure,
where it must give one. A draw sweep that finds no crossing now runs again across the whole fit
window of +-145 mV. With the fault at tt the model then gave a threshold sigma of 12.38 mV and a
DNL yield of 80.11% (`signoff sim signoff/lace.toml model --corner tt --at vdd=1.62` on a patched
copy, schematic).
