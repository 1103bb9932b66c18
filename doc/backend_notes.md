# Comparator, clock generator and track-and-hold

These three blocks set the sampling instant, hold the input for the preamplifiers and resolve the interpolated zero crossings. Every size is taken from the project's gm/ID and delay tables at the slow corner (ss, -40 C, 1.62 V), and the reason is written beside each device in its cell. The figures below are from schematic simulation with junction areas and estimated wire loads, run by hand with `python3 -m lace.spice` on the block decks in benches/blocks.

## lace_comparator

The comparator is a precharged StrongARM followed by a NAND SR latch and one inverter per output. The input pair is nfet_01v8 at 4 um by 0.15 um. Its 0.6 um2 gives about 7 mV of threshold sigma, well inside its 15 mV budget, because the comparator offset is divided by both gain stages. At the input common mode of about vdd - 0.3 V the pair starts at 1.3 V of gate drive, where the ss table gives 195 uA/um and gm/ID of 2.6, so the clocked tail is made as wide as one input device (4 um) to avoid limiting the first integration phase. The cross-coupled latch is 2 um nfet_01v8 and 4 um pfet_01v8, the delay table's latch point with a time constant of 39 ps at 2 fF and 67 ps at 10 fF at ss. The four precharge devices are 1 um pfet_01v8, which restore their nodes in a small part of the 5 ns hold phase. The SR latch uses 1 um devices to keep the load on the regenerating nodes near 2 fF, and the output inverters (2 um and 4 um) drive 20 fF in 58 ps at ss.

q rises about 0.1 ns later than it falls. A set passes through both NAND gates before q moves, while a reset passes through one.

## lace_clkgen

strobe is clk inverted three times: a clock input of 2.5 um over a 10 um foot, a 5 um stage over a 20 um foot and a 16 um stage, scaled at a fanout of about four from the delay table onto 15 comparator strobe gates plus 30 fF of estimated wiring. The first two are NAND gates with track_enable and strobe_enable, which hold clk_b high and strobe low in standby. The track delay is two minimum inverters (0.42 um nfet, 0.84 um pfet) each loaded with a 26 fF cap_mim_m3_1, followed by two squaring inverters. A NAND of the undelayed clk_b and the delayed copy makes hold_early, which rises at once on the rising edge of clk and falls only after the delay. track is taken from hold_early through an always-on pass gate of 4/8 um and a 2 um inverter, and track_b through a 10 um inverter and a 32 um inverter whose pfet is 72 um at l = 0.18 um. The pass gate stands in for the extra inverter of the track_b path. With 15 fF of array wiring on each line, as in the quantizer, track_b rises between 14 ps before and 7 ps after track falls at every corner and crossing (backend_th). The track_b driver is twice as wide as its load would need, for the reason given under lace_th. Its pfet is at l = 0.18 um because it is off in standby, where a pfet_01v8 at l = 0.15 um leaks 44 nA/um at ff and one at 0.18 um 0.15 nA/um.

en reaches the two gates through a synchroniser of two rising-edge flip-flops of clocked-inverter latches on clk. track_enable follows the second stage's master, which moves only while clk is low, when the clock input already holds clk_b high. strobe_enable is high only while the slaves of both stages are high, and they move only while clk is high, when clk_b is low and the strobe gate is closed. After en rises, the first hold starts at the second rising edge of clk and the first strobe at the fall after it. After en falls, the last hold starts at the first rising edge and no strobe follows it. Every change of the gating is therefore set by clk, and no strobe or track pulse is shorter than in use at any phase of en.

A latch keeps its state while clk is still, so a stopped clock would leave the synchroniser wherever it stood. While en is low, two timers run, one as long as clk stays low and one as long as it stays high, each emptied at the other level. Each charges the gate of a w 12, l 6 pfet through 215 um of res_high_po_0p35. The gate capacitance grows at the fast corner, where the resistor is low, so the time from the last clk edge, or from the fall of en if that is later, to the clear stays between 60 and 81 ns at tt, ss and ff at -40 and 85 C (cases 8 and 9 of the enable bench, clk stopped before en falls, rerun with the clear node saved, schematic). The clear then forces both stages to standby, and it clears the second stage's master only once strobe_enable is low, so that clk_b cannot rise while the strobe gate is open. It falls with en at once. Because 60 ns is longer than a phase of a 10 MHz clk, the clear never acts while clk runs at 10 MHz or faster, and it ends only a phase that clk has already held for far longer than in use. With en high the timers are held empty and draw nothing.

With en high each latch has two operating points. The cell sets the enabled one as the initial condition of a transient (`.ic`), so a deck converts from the first clk edge, as the chip does once clk has run two cycles. A deck with en low from the start is cleared within its first nanosecond.

The enable bench (`benches/enable.sp`) holds the clock generator with the bias, the track-and-hold on track and track_b and the strobe gates of fifteen comparators. In one deck it lowers en at four and raises it at four other phases of a 100 MHz clk, stops clk low and high before and after en changes and restarts it 50 ns or 1 us later, and runs en once with a 10 MHz clk. Its figures below are from the CI run of commit 1c12ea4 at each corner at -40 and 85 C (schematic), with the larger of the two temperatures given, except the two rows of clk stopped before en falls, which come from `signoff sim` of the bench on commit 9d846e3 with the clear node saved.

| Figure | tt | ss | ff |
|---|---|---|---|
| strobe or track pulses shorter than 90% of their width in use | 0 | 0 | 0 |
| en falling to standby, clk at 100 MHz or stopped | 83.9 ns | 89.9 ns | 78.4 ns |
| en falling to standby, 10 MHz clk | 145.9 ns | 146.5 ns | 145.6 ns |
| en falling with clk stopped low, to strobe low | 78.3 ns | 82.6 ns | 71.3 ns |
| en falling with clk stopped high, to track high | 78.4 ns | 84.2 ns | 71.5 ns |

The longest time to standby comes from a clk that stops high at the rising edge that takes in the fall of en, 0.7 of a period after it, because that edge starts a hold that only the clear can end. With a running clk the synchroniser takes 1.5 periods and the track delay, 146 ns at 10 MHz. At -40 C every figure of the table but the 10 MHz one lies between 61 and 73 ns. The stopped-clock figures move by up to 0.6 ns between versions of the deck that change only its other runs, and by 0.64 ns between a largest step of 1 ns and the 2 ns that the bench now takes, because the step sets how finely the timers' slow ramps are followed. `backend_clkgen.sp` at tt gave the same strobe and track delays with the clear as with the former preset (0.183 ns and 0.887 ns) and 499 uW against 513 uW (`python3 -m lace.spice` on commit 1530963, schematic), before the track drivers were resized.

## lace_th

Each side has a transmission gate of pfet_01v8_lvt (60 um by 0.35 um) and nfet_01v8_lvt (10 um by 0.15 um), a 12 um square cap_mim_m3_1 of about 0.29 pF, and two dummies with their drain and source on the hold node, a pfet_01v8_lvt of 37 um and an nfet_01v8_lvt of 5 um. At ss and the low end of the input (0.95 V) the nfet is off, so the pfet carries the signal alone. The ss table gives 11 uA/um and 0.24 V of saturation voltage at its effective gate drive of about 0.85 V, which is about 180 Ohm at 60 um.

The dummies are driven by two inverters inside the cell. dummy_p falls one inverter delay (about 0.23 ns at ss) after track_b rises, and dummy_n rises about 94 ps after track falls, so each dummy turns on only after both switches have opened and takes its channel charge from the hold node alone. The skew between track and track_b then no longer enters the gain. When the dummies sat on track and track_b, a pfet dummy that turned on before its switch opened drew part of its charge through the switch, and the gain ran from 1.023 at ss, where track_b rose 12 ps early, to 1.045 at ff, where it rose 27 ps late.

The switch leaves about 0.6 of its signal-dependent charge on the hold node, so the pfet dummies are 37 um rather than half the switch. The gain falls by 0.0037 for each um of dummy at ss (1.012, 1.001 and 0.990 at 34, 37 and 40 um). That share also depends on how fast track_b rises against the switch's own conduction, because a slower edge returns more charge to the source. With the former 16/32 um track_b driver the gain spread from 0.989 to 1.011 over the crossings, and the driver was doubled. The nfet dummies stay at half size, because the nfet pair moves the gain by about 0.001.

The gain is the held difference at the strobe over the input difference of the source, for full-scale samples of both signs that follow a sample of the same input, with the sixteen preamplifiers, the comparators' strobe gates and the array wiring as load. backend_th reads it at 100 and 150 MS/s and reads the skew of the same edges. Its figures, from `python3 -m lace.spice benches/blocks/backend_th.sp` with the crossing settings of sweeps/crossings.mk, are below for commit 1ade28b (before, the former dummies and drivers) and for commit cde4947 (after).

| Setting | Gain before, 100 / 150 MS/s | Skew before (ps) | Gain after, 100 / 150 MS/s | Skew after (ps) |
|---|---|---|---|---|
| tt | 1.0338 / 1.0338 | 17 | 1.0011 / 1.0011 | 2 |
| ss, slow_cold | 1.0228 / 1.0229 | -12 | 1.0011 / 1.0011 | -14 |
| ff | 1.0448 / 1.0449 | 27 | 0.9987 / 0.9987 | 1 |
| fast_hot_low | 1.0381 / 1.0387 | 17 | 0.9928 / 0.9930 | 7 |
| fast_hot_low_res_high | 1.0313 / 1.0317 | 17 | 0.9978 / 0.9981 | 7 |
| fast_cold_high | 1.0450 / 1.0451 | 23 | 1.0081 / 1.0081 | -6 |
| slow_hot_high | 1.0290 / 1.0291 | 21 | 0.9974 / 0.9973 | -3 |
| slow_passives_low | 1.0239 / 1.0239 | -12 | 0.9989 / 0.9989 | -14 |
| fast_passives_high | 1.0411 / 1.0412 | 27 | 1.0007 / 1.0007 | 1 |

The skew is the rise of track_b at half supply less the fall of track, and the budget is 25 ps either way. The strobe comes 4.8 to 4.9 ns after track falls at 100 MS/s and 3.2 ns at 150 MS/s, and the gain differs by at most 0.0003 between the two, so it no longer depends on the length of the hold. The single-ended pedestal is now nearly the same at every level, -3.6, -4.6 and -4.2 mV at 1.45, 1.2 and 0.95 V at tt, against 20.1, 9.0 and 3.2 mV before.

## Measured figures

Decision time runs from the falling edge of clk at 50% to q at half supply, through lace_clkgen. Each comparator input is driven through the six res_high_po_1p41 segments of an interpolating pair's load (about 20 kOhm at tt) and carries the drain of one pair device and the 8.0 fF of wiring extracted from the drawn slice. Fourteen further comparators, driven the same way, share strobe, and a lace_th loads track and track_b. Each decision is started from the opposite full-scale decision (0.6 V at the comparator) and followed by one.

In the track-and-hold deck each hold node drives the sixteen lace_preamp instances on their ladder taps, with lace_ladder and lace_bias fed from the bench sources, one interpolating pair gate and 8 fF on every preamplifier output, and 40 fF of array wiring on each hold node. The strobe carries the strobe gates of fifteen comparators, and track and track_b carry 15 fF of wiring each, as in the quantizer.

Every figure in the table is from the schematic. The rows of lace_th were rerun on commit cde4947, and those of backend_clkgen on commit f699070, which gives track and track_b the quantizer's 15 fF of wiring, as backend_th does. The corners are those of the sign-off configuration unless stated: tt is 27 C and 1.8 V, ss is -40 C and 1.62 V with the high passive corner, ff is 85 C and 1.98 V with the low passive corner.

| Figure | Corner | Value | Deck |
|---|---|---|---|
| decision time, 70 mV, q rising / falling | tt | 0.51 / 0.42 ns | backend_comparator |
| decision time, 70 mV, q rising / falling | ss | 0.71 / 0.59 ns | backend_comparator |
| decision time, 70 mV, q rising / falling | ss, 85 C | 0.69 / 0.57 ns | backend_comparator |
| decision time, 70 mV, q rising / falling | ff | 0.40 / 0.33 ns | backend_comparator |
| decision time, 70 mV, q rising / falling | ff, -40 C | 0.37 / 0.31 ns | backend_comparator |
| decision time, 70 mV, q rising / falling | ff, 1.62 V | 0.51 / 0.42 ns | backend_comparator |
| decision time, 10 mV, q rising / falling | tt | 0.55 / 0.46 ns | backend_comparator |
| decision time, 10 mV, q rising / falling | ss | 0.80 / 0.68 ns | backend_comparator |
| decision time, 10 mV, q rising / falling | ss, 85 C | 0.76 / 0.63 ns | backend_comparator |
| decision time, 10 mV, q rising / falling | ff | 0.43 / 0.36 ns | backend_comparator |
| decision time, 10 mV, q rising / falling | ff, -40 C | 0.39 / 0.33 ns | backend_comparator |
| decision time, 10 mV, q rising / falling | ff, 1.62 V | 0.55 / 0.46 ns | backend_comparator |
| track delay less slower 70 mV decision | tt / ss / ff | 0.37 / 0.78 / 0.21 ns | backend_comparator |
| track delay less slower 70 mV decision | ss 85 C / ff -40 C / ff 1.62 V | 0.71 / 0.21 / 0.28 ns | backend_comparator |
| peak differential kickback at the comparator input | tt / ss / ff | 16 / 16 / 14 mV | backend_comparator |
| strobe delay from clk falling | tt / ss / ff | 0.18 / 0.26 / 0.15 ns | backend_clkgen |
| strobe 20-80% rise | tt / ss / ff | 57 / 74 / 55 ps | backend_clkgen |
| track delay from clk falling | tt / ss / ff | 0.89 / 1.52 / 0.63 ns | backend_clkgen |
| track fall from clk rising | tt / ss / ff | 0.32 / 0.46 / 0.26 ns | backend_clkgen |
| skew of track_b rise after track fall | tt / ss / ff | 4 / -12 / 2 ps | backend_clkgen |
| supply power of clkgen, 15 comparators and lace_th | tt / ss / ff | 0.57 / 0.43 / 0.76 mW | backend_clkgen |
| time from track rising to 1 mV of a 0.95 V final value | tt / ss / ff | 2.53 / 3.74 / 2.02 ns | backend_th |
| margin from 1 mV settling to the sampling edge | tt / ss / ff | 1.90 / 0.18 / 2.61 ns | backend_th |
| track time constant at the low end | tt / ss / ff | 0.22 / 0.38 / 0.16 ns | backend_th |
| held error of the first sample after a full-scale step, hold_p | tt / ss / ff | 0.88 / 2.58 / 0.35 mV | backend_th |
| held error of the first sample after a full-scale step, differential | tt / ss / ff | 0.38 / -0.75 / 0.19 mV | backend_th |
| pedestal at 1.45 / 1.2 / 0.95 V | tt | -3.6 / -4.6 / -4.2 mV | backend_th |
| pedestal at 1.45 / 1.2 / 0.95 V | ss | -1.1 / -1.9 / -1.6 mV | backend_th |
| pedestal at 1.45 / 1.2 / 0.95 V | ff | -7.2 / -7.4 / -6.6 mV | backend_th |
| differential pedestal at 1.2 V, first sample after full scale | tt / ss / ff | -0.42 / -0.96 / -0.20 mV | backend_th |
| differential gain at the strobe, 100 MS/s | tt / ss / ff | 1.0011 / 1.0011 / 0.9987 | backend_th |
| differential gain at the strobe, 150 MS/s | tt / ss / ff | 1.0011 / 1.0011 / 0.9987 | backend_th |
| skew of track_b rise after track fall, quantizer wiring | tt / ss / ff | 2 / -14 / 1 ps | backend_th |
| comparator offset, seeds 1 to 6 | tt, 27 C, 1.62 V | 7.5, -11.5, -12.5, -0.5, -1.5, 8.5 mV (sigma 9.0 mV) | backend_offset |

The offset deck ramps the comparator input by 1 mV per cycle through lace_clkgen with the model's mismatch switched on, so each value is resolved to 1 mV. Six draws give only a rough sigma. The 70 mV and 10 mV figures are at the comparator input and leave out its offset.

With the preamplifiers as its load and their output clamps, the track-and-hold meets its time constant (0.38 ns at ss against 0.55 ns) and settles to 1 mV before the sampling edge at every corner. The first sample after a full-scale step is held 0.75 mV (differential) from the settled value at ss, within the deck's 1 mV, while hold_p alone is 2.58 mV off, most of it common to both sides. At fast_hot_low_res_high the differential error is 2.87 mV, as it was before the gain mend (2.75 mV), which the crossings document gives with its cause. The whole quantizer's th_step row, which allows 7.8 mV, gives 0.38 and 0.82 mV at ss on the extracted slice.

## Open points

- The decision ends at least 0.20 ns before tracking starts at every corner tried, but the fast corners have the least margin because the track delay shrinks with the inverters while the latch is already near its floor.
- The 150 MS/s stretch row leaves about 1.9 ns of tracking at ss, five of the 0.38 ns time constants measured with the preamplifiers as load.
- The gain of the track-and-hold rests on the dummies taking their charge back one inverter after the switches open, and on the rising edge of track_b. Both hold on the schematic with estimated wire loads. A drawn track-and-hold must keep the dummy width at 0.62 of the switch and the track_b edge as fast, or its gain moves by about 0.004 for each um of dummy and by up to 0.025 for a driver of half the width.
- The comparator puts about 16 mV of differential kickback on its own input through the 20 kOhm load strips. Its effect at the ladder taps, after the interpolating pair and the preamplifier, is for the kickback bench to show on the whole quantizer.
- The supply figure in backend_clkgen includes the comparators and the track-and-hold, so it is an upper bound on the clock buffers alone.

## Design failures

The track delay and the skew between track and track_b each failed in the first cut, and later the clock generator's preset and its clear, and the track-and-hold's gain, which missed 1 +- 0.01 because of the dummies' timing and the track_b edge. Each is described, with cause and fix, in the design failure notes.
