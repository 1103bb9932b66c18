# Front end

The front end consists of the reference ladder, the bias mirror, sixteen preamplifiers and fifteen interpolating pairs. Every size was taken from the project's gm/ID tables at tt, ss and ff, and the reason for each size is written beside its device in the netlist. All figures below are from the schematic, with estimated wire loads and junction areas.

## Ladder

The ladder (lace_ladder) is 32 units of 31.25 Ohm between refn and refp, with only the odd nodes brought out as taps. A single sky130_fd_pr__res_high_po_5p73 strip has a head of about 59 Ohm, so one strip cannot make a unit. Each unit is four 125 Ohm strips in parallel at l = 0.92 um. The strips are separate instances because the kit model's mult parameter scales the mismatch of a strip but not its resistance. From the kit's head and body mismatch coefficients a unit has a sigma of about 0.65%, against the 0.9% allowed. Each tap carries a 3 fF estimated wire load.

## Bias

lace_bias takes the 20 uA bench current into a diode-connected nfet_01v8 of w = 14 um, l = 3 um. Every tail uses the same length and the same current density (1.47 uA/um in the tt table at l = 3 um, gm/ID of about 10), so the widths alone set the 20:25:30 ratio of diode, preamplifier tail and interpolating tail. The length of 3 um gives the tails their 50 um2 at this density. The chain testbench confirms the mirror ratios. A 5 kOhm res_high_po separates the diode from vbn, and an nfet_01v8_lvt gate of 100 um2 (about 0.9 pF) decouples vbn. The lvt device keeps the gate inverted at the lowest vbn (0.69 V at ff). The vdd port is not connected inside the cell.

## Preamplifier

lace_preamp has two nfet_01v8_lvt pairs. One compares inp with refp and the other compares inn with refn, and their drains are crossed so that the output is proportional to (inp - inn) - (refp - refn). At the preamplifier's own threshold each pair is balanced, which keeps gm at its peak there. The input devices are w = 12 um, l = 0.5 um (6 um2), at 1.04 uA/um and gm/ID of 19.5 at tt. Each pair has its own tail of w = 17.5 um, l = 3 um (52.5 um2). The loads are sky130_fd_pr__res_high_po_1p41 with l = 76.8 um (18 kOhm, 0.45 V at 25 uA). Two nfet_01v8_lvt followers of w = 10 um, l = 0.5 um clamp the outputs at full imbalance. Each runs from vdd onto one output, with its gate on the tap two load segments above the other output, and is described with the step error below.

## Interpolating pair

lace_interp is one nfet_01v8_lvt pair of w = 6 um, l = 0.5 um (gm/ID of 16.3 at 15 uA and tt) with a tail of w = 21 um, l = 3 um (63 um2) and two 20 kOhm loads of the same 1.41 um width as the preamplifier loads (l = 85.5 um, 0.3 V at 15 uA). The tail and loads are matched as closely as the preamplifier's, because the pair passes the common-mode difference of adjacent preamplifiers in full.

## Testbenches

Three decks in benches/blocks are run by hand with `python3 -m lace.spice DECK --corner CORNER`.

| Deck | Circuit | Prints |
|---|---|---|
| frontend_ladder | ladder with 10 Ohm on refp and refn | ladder_ohm, end_drop_mv, tapK_mv, tap_error_max_mv |
| frontend_chain | ladder, bias, 16 preamplifiers, 15 interpolating pairs, each pair loaded with a 2 um2 lvt gate (about 20 fF with its wiring), end outputs on dummy gates | tail currents and ratios, supply_ma, output common modes, gains and time constants of preamplifier 8 and pair 8, tail_margin_mv, input_vds_min_mv, input_sat_min_mv, input_sat_full_mv, linear_mv and clamp_na of preamplifier 8 |
| frontend_offset | 30 preamplifiers at taps 8 and 9 and 30 interpolating pairs, each instance with its own mismatch draw | offset sigma of both, sigma of the common-mode difference of two preamplifiers |

The bench's 20 uA source has 1 MOhm across it, so the diode carries 20.9 to 21.3 uA and every tail runs about 5% above its nominal current.

In the chain deck the gains are taken from narrow DC sweeps around each crossing. With the HSPICE compatibility mode that the kit needs, every DC point at which an interpolating pair is driven hard by a preamplifier falls back to gmin stepping, and a full-scale sweep of the chain takes about 6 minutes instead of seconds.

## Results

tail_margin_mv is the lowest drain-source voltage above saturation of the 32 preamplifier tails, with the input at 0.95 V on either side. input_vds_min_mv is the lowest drain-source voltage of the input devices of preamplifiers 1 and 16 at their own crossings. Gains are small-signal slopes at the crossing, and time constants come from the -3 dB frequency at a zero input.

| Figure | Corner | Value | Deck |
|---|---|---|---|
| ladder resistance | tt | 999 Ohm | frontend_ladder |
| ladder resistance | ss (res high) | 1112 Ohm | frontend_ladder |
| ladder resistance | ff (res low) | 879 Ohm | frontend_ladder |
| tap error from ideal division, no mismatch | tt, ss, ff | below 1 nV | frontend_ladder |
| drop across each 10 Ohm source | tt | 4.9 mV | frontend_ladder |
| bias diode current | tt / ss / ff | 21.07 / 20.85 / 21.28 uA | frontend_chain |
| preamplifier tail, ratio to diode | tt / ss / ff | 26.17 uA, 1.242 / 25.77 uA, 1.236 / 26.52 uA, 1.246 | frontend_chain |
| interpolating tail, ratio to diode | tt / ss / ff | 31.65 uA, 1.502 / 30.90 uA, 1.482 / 32.26 uA, 1.516 | frontend_chain |
| supply current, bias included | tt / ss / ff | 1.339 / 1.316 / 1.358 mA | frontend_chain |
| preamplifier gain | tt | 4.20 | frontend_chain |
| preamplifier gain | ss | 5.03 | frontend_chain |
| preamplifier gain | ff | 3.47 | frontend_chain |
| preamplifier gain | tt, 1.62 V, 85 C | 3.84 | frontend_chain |
| preamplifier gain | ff, 1.62 V, 85 C, res high | 4.29 | frontend_chain |
| preamplifier output common mode | tt / ss / ff | 1.330 / 1.112 / 1.557 V | frontend_chain |
| interpolating gain | tt | 4.90 | frontend_chain |
| interpolating gain | ss | 5.97 | frontend_chain |
| interpolating gain | ff | 4.05 | frontend_chain |
| interpolating gain | tt, 1.62 V, 85 C | 4.50 | frontend_chain |
| interpolating gain | ff, 1.62 V, 85 C, res high | 5.15 | frontend_chain |
| interpolating output common mode | tt / ss / ff | 1.484 / 1.281 / 1.694 V | frontend_chain |
| preamplifier time constant | tt / ss / ff | 0.79 / 0.85 / 0.69 ns | frontend_chain |
| interpolating time constant | tt / ss / ff | 0.56 / 0.63 / 0.47 ns | frontend_chain |
| tail_margin_mv | ss (1.62 V, -40 C) | 174 mV | frontend_chain |
| tail_margin_mv | tt / ff | 196 / 216 mV | frontend_chain |
| input_vds_min_mv | ff, 1.62 V, 85 C, res high | 243 mV | frontend_chain |
| input_vds_min_mv | tt / ss / ff | 553 / 394 / 730 mV | frontend_chain |
| preamplifier offset sigma | tt, seeds 1 to 3 (90 instances) | 5.47, 4.77, 4.02 mV, pooled 4.8 mV | frontend_offset |
| interpolating offset sigma | tt, seeds 1 to 3 (90 instances) | 4.77, 3.83, 5.33 mV, pooled 4.7 mV | frontend_offset |
| common-mode difference sigma of two preamplifiers | tt, seeds 1 to 3 | 2.2 mV at the pair, 0.52 mV at the input | frontend_offset |

## After drawing

The drawn preamplifier and interpolating pair changed their schematics in two ways. Each load is
six series segments of res_high_po_1p41 (l = 11.82 um for 3.0 kOhm and l = 13.27 um for 3.33
kOhm, each with its own heads), and each split transistor carries its drawn finger count, so that
the model bin is the one of a drawn finger. The table above is from the first cut. A run of
frontend_chain at tt on the drawn schematics, and a hand run of the same deck with the extracted
blocks in their place, gave the figures below. Every DC figure of the extracted run equals the
schematic one.

| Figure | Schematic, tt | Extracted, tt |
|---|---|---|
| preamplifier gain | 4.197 | 4.197 |
| interpolating gain | 4.809 | 4.809 |
| preamplifier / interpolating output common mode | 1.332 / 1.487 V | the same |
| preamplifier time constant | 0.689 ns | 1.038 ns |
| interpolating time constant | 0.470 ns | 0.672 ns |
| supply current, bias included | 1.328 mA | the same |

The interpolating gain at the crossings is in the crossings document: 3.91 at ff, 85 C and
1.62 V with the passives low, and 5.77 at ss, -40 C and 1.62 V. The layout, its matching and its
extracted wiring are described in the layout document.

## Step error

The first sample after a step must lie within 7.8 mV (differential) of its settled value at every corner and at both temperature ends at 100 MS/s. The th_step testbench (`benches/th_step.sp`) holds lace_quantizer through the bench fixture, so the track-and-hold sees the sixteen preamplifiers of the extracted slice, the ladder, lace_bias and lace_clkgen, with 100 Ohm a side at the input. Each step comes 0.6 ns after a clk rise. The input goes from full scale to full scale of the other sign and back, each level held four samples, and then to -0.4375 V, to -0.5 V for one sample, to +0.4375 V, to +0.5 V for one sample and to 0 V, each of these three levels held three samples. The last three levels lie beside thresholds 1, 15 and 8, where an error in the held value would cost a code, and each follows full scale of the other sign. The settled value is the last sample of the same level. After the full-scale steps the second and third samples already matched the fourth within 1 mV and 0.1 mV at ss before the fix. Each sample is read 0.2 ns after track falls (the edge) and as the strobe rises.

| Figure | Meaning |
|---|---|
| tracking_mv | first sample minus settled sample at the edge |
| droop_mv | change of the first sample from the edge to the strobe, less the settled sample's own change |
| step_mv | first sample minus settled sample at the strobe, which is the signed sum of the two parts and is held to 7.8 mV by the th_step row |
| tau_ns | tracking time constant from 50 mV to 10 mV off the source level, of the slower hold node |

tracking_mv, droop_mv and step_mv are printed for the five steps in the order above, and tau_ns for the two full-scale steps. Every value printed is judged. The deck runs at `reltol=3e-4` with KLU, because the held nodes float and the default tolerance moved step_mv by 0.65 mV at tt. One run of the 211 ns deck took about 85 to 95 s of CPU time on one thread on a machine shared with other runs (`signoff sim -j 2 signoff/lace.toml th_step --corner C`, 169 to 190 s for the two temperatures of a corner), where the former deck of 101 ns with the full-scale steps alone took 21 to 41 s.

Two mechanisms made the error. At full scale both tails of a preamplifier flow into one load, which falls to the common source of the pair on the high hold node, so the input devices on that node sit in triode. Their channels tie the hold node to an output and a tail that settle through 18 kOhm, which slows the end of tracking and moves the held value after the switch opens. The 30 um pfet switch, which carries the low end at ss, also left a tracking time constant of 1.02 ns against 0.55 ns.

Each preamplifier now has an output clamp, a follower from vdd onto each output whose gate sits on the tap two segments above the other output. At full imbalance the other side carries no current and its tap rises to vdd, so the low output stays one Vgs below vdd and the input devices stay in saturation. At balance the tap is a third of the load drop above the output, so the clamp is off near every threshold. The track-and-hold pfet switches were widened from 30 to 60 um with their dummies from 15 to 30 um, and the hold capacitors reduced from 0.55 to 0.29 pF.

The figures below are from `signoff sim signoff/lace.toml th_step --corner C` on the extracted slice, for commit a4508c4 (before) and for the 5 um clamp (after), both with the former deck, which stepped between full scale of either sign only. Each pair is the step down, then the step up. Where the two parts have opposite signs, step_mv is smaller than their sum.

| Corner | View | tracking_mv | droop_mv | step_mv | tau_ns |
|---|---|---|---|---|---|
| tt | before | 1.68, 1.50 | 2.71, 2.32 | 4.39, 3.81 | 0.48, 0.49 |
| ss | before | 12.25, 11.90 | 16.65, 15.83 | 28.90, 27.73 | 1.02, 1.01 |
| ff | before | 0.33, 0.34 | 0.38, 0.30 | 0.71, 0.64 | 0.31, 0.32 |
| ss at 85 C | before | 11.16, 11.05 | 13.44, 13.29 | 24.60, 24.34 | 0.84, 0.84 |
| tt | after | 0.54, 0.48 | 0.58, 0.47 | 1.12, 0.95 | 0.21, 0.23 |
| ss | after | 1.71, 1.74 | 1.25, 0.86 | 0.46, 0.88 | 0.40, 0.45 |
| ff | after | 0.27, 0.24 | 0.37, 0.29 | 0.63, 0.53 | 0.17, 0.16 |
| ss at 85 C | after | 0.48, 0.68 | 3.69, 2.90 | 3.21, 2.23 | 0.33, 0.36 |

The frontend_chain deck prints the figures that show the clamp is off near the crossings. linear_mv is the distance from preamplifier 8's crossing at which its slope falls to 90% of its gain, clamp_na is the clamp current half an LSB and one LSB from that crossing, and input_sat_min_mv is the least drain-source voltage over vdsat of the input devices on the high hold node, over all sixteen preamplifiers at full scale of both signs. Before is the preamplifier of commit a4508c4 in the same deck without its clamp lines. All are schematic runs with `python3 -m lace.spice`.

| Figure | Corner | Before | After |
|---|---|---|---|
| preamplifier gain | tt / ss / ff | 4.197 / 5.014 / 3.466 | 4.197 / 5.014 / 3.466 |
| preamplifier gain | tt, 1.62 V, 85 C / ff, 1.62 V, 85 C, res high | 3.836 / 4.307 | 3.836 / 4.306 |
| preamplifier output common mode | tt / ss / ff | 1.332 / 1.115 / 1.558 V | the same |
| linear_mv | tt / ss / ff | 83.0 / 75.0 / 89.3 | 82.3 / 74.9 / 88.3 |
| linear_mv | tt, 1.62 V, 85 C / ff, 1.62 V, 85 C, res high | 89.7 / 84.7 | 84.7 / 70.8 |
| clamp_na at half an LSB / one LSB | tt / ss / ff | | 0.016 / 0.52, 0.0005 / 0.10, 0.10 / 1.1 |
| clamp_na at half an LSB / one LSB | tt, 1.62 V, 85 C / ss, 1.62 V, 85 C / ff, 1.62 V, 85 C, res high | | 0.40 / 5.7, 0.56 / 10, 2.6 / 46 |
| input_sat_min_mv | tt / ss / ff | 3 / -141 / 212 | 191 / 34 / 358 |
| input_sat_min_mv | tt, 1.62 V, 85 C / ff, 1.62 V, 85 C, res high | -208 / -304 | -8 / -61 |
| input_sat_min_mv | ss, 1.62 V, 85 C | | -38 |
| preamplifier time constant | tt / ss / ff | 0.689 / 0.746 / 0.603 ns | 0.827 / 0.885 / 0.735 ns |
| preamplifier time constant | tt, 1.62 V, 85 C / ff, 1.62 V, 85 C, res high | 0.727 / 0.808 ns | 0.895 / 1.019 ns |

The clamp current at half an LSB is at most 2.6 nA, a hundredth of a percent of a tail, and gain and common mode are unchanged. At ss, 1.62 V and 85 C the fully imbalanced preamplifiers keep 0.6 to 4 mV over vdsat, and the least figure (-38 mV) belongs to preamplifiers 2 to 5 LSB from their crossings, where the clamp is only partly on. The clamp's gate and source capacitance slows the preamplifier by about 20% on the schematic.

The other rows were checked on this design with one run each, on the extracted slice unless noted.

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| decision | ss, -40 C | time_ns, wrong_decisions | 0.95 ns worst, 0 | 0.768 and 0.959 ns, 0 |
| decision | ff, 85 C | time_ns, wrong_decisions | | 0.399 and 0.489 ns, 0 |
| kickback | ss | worst peak_mv | 4.02 mV | 3.62 mV |
| offset (schematic) | tt, 1.62 V, 85 C | vos_mv sigma | 3.71 mV of 30 samples | 3.53 mV of 12 samples |
| power | tt | power_mw | 3.20 mW | 3.24 mW |
| core_decision (`signoff run signoff/lace_core.toml`) | tt, ss, ff at -40 and 85 C | worst time_ns | 0.91 ns | 0.912 ns, DRC clean, LVS matched, fault caught |

The before figures of decision, kickback, offset, power and core_decision are from the CI run of commit a01ef32. The held full-scale difference at the edge rose from 1.010 to 1.032 times the input at tt (1.007 to 1.024 at ss and 1.012 to 1.039 at ff, th_step), because the wider switch injects more charge into less capacitance. The model takes the track-and-hold gain from its own block run, so its thresholds follow.

### Wider clamp

At 1.62 V and 85 C the 5 um clamp left the input devices of the fully imbalanced preamplifiers -2 mV (ff, res high) and 3 mV (ss) over vdsat. The clamp is now 10 um wide, drawn as halves of 5 um in the same quad, which fills the height of the ring beside the input row. It carries its current at a lower Vgs, so the low output sits higher. Its gate stays on the tap two segments above the other output, because the tap one segment above made the step error larger (design failure notes). input_sat_full_mv is the least margin over vdsat of the input devices on the high hold node, over the preamplifiers whose other side carries under 1% of the two tails at full scale, and input_sat_min_mv the same over all sixteen. The figures below are schematic runs of `python3 -m lace.spice benches/blocks/frontend_chain.sp` with the corner, supply, temperature and resistor corner named, for the preamplifier of commit 6e8c123 (5 um) and of this design (10 um), both in this deck.

| Corner | input_sat_full_mv | input_sat_min_mv | clamp_na half an LSB from the crossing | preamplifier time constant |
|---|---|---|---|---|
| tt | 208 / 240 | 191 / 211 | 0.016 / 0.032 | 0.827 / 0.967 ns |
| ss | 64 / 96 | 34 / 53 | 0.0005 / 0.0011 | 0.885 / 1.027 ns |
| ff | 363 / 393 | 358 / 380 | 0.097 / 0.185 | 0.735 / 0.870 ns |
| tt, 1.62 V, 85 C | 16 / 52 | -8 / 14 | 0.40 / 0.80 | 0.895 / 1.067 ns |
| ss, 1.62 V, 85 C | 3 / 43 | -38 / -20 | 0.56 / 1.14 | 1.035 / 1.233 ns |
| ff, 1.62 V, 85 C, res high | -2 / 38 | -61 / -40 | 2.6 / 5.3 | 1.019 / 1.236 ns |
| tt, -40 C | 269 | 251 | 0.0003 | 0.888 ns |
| ff, 1.62 V, 85 C, res low | 67 | 50 | 0.50 | 0.894 ns |
| ff, 1.98 V, -40 C | 453 | 452 | 0.0001 | 0.748 ns |
| ss, 1.98 V, 85 C | 366 | 305 | 0.43 | 1.200 ns |
| ss, 1.62 V, -40 C, res low | 139 | 139 | 0.00003 | 0.777 ns |
| ff, 1.98 V, 85 C, res high | 360 | 286 | 2.1 | 1.210 ns |

The preamplifier gain and output common mode are unchanged to the third decimal at the six corners run with both clamps. The clamp current half an LSB from the crossing doubles with the width, to at most 5.3 nA (0.02% of a tail). The fully imbalanced preamplifiers now keep at least 38 mV over vdsat at every corner and crossing. Preamplifiers one to five LSB past their crossing still sit up to 20 mV (ss) and 40 mV (ff, res high) under vdsat at 1.62 V and 85 C, because their own load takes the output below the input devices' saturation before a clamp that is off near the crossing can carry enough current (design failure notes). The wider clamp slows the preamplifier by a further 17 to 21% on the schematic.

The th_step figures below are from the extracted slice. The sign-off corners come from `signoff sim -j 2 signoff/lace.toml th_step --corner C` on commit f39b84a, the crossings from the th_step runs of `make crossings` (`sweeps/crossings.mk`) on the same commit, and the 5 um rows from `signoff sim` of the same deck on a copy of commit 6e8c123. Each step_mv list follows the order of the steps: full scale down, full scale up, then to -0.4375 V, +0.4375 V and 0 V.

| Corner | Clamp | step_mv | largest droop_mv | tau_ns |
|---|---|---|---|---|
| tt, -40 C | 10 um | 1.43, 1.32, 1.55, 1.50, 1.10 | 0.89 | 0.22, 0.23 |
| tt, 85 C | 10 um | 1.50, 1.46, 1.73, 1.66, 1.37 | 1.02 | 0.21, 0.22 |
| ss, -40 C (slow_cold) | 10 um | 1.06, 1.56, 2.19, 2.50, 2.27 | 1.48 | 0.39, 0.43 |
| ss, 85 C (ss, 1.62 V, 85 C) | 10 um | 2.71, 1.74, 0.35, 0.38, 2.56 | 3.63 | 0.31, 0.33 |
| ss, 85 C | 5 um | 3.26, 2.29, 1.33, 0.54, 2.16 | 3.74 | |
| ff, -40 C (fast_cold_high) | 10 um | 0.82, 0.72, 0.88, 0.82, 0.58 | 0.54 | 0.16, 0.14 |
| ff, 85 C | 10 um | 0.91, 0.80, 0.99, 0.87, 0.77 | 0.63 | 0.17, 0.16 |
| fast_hot_low_res_high (ff, 1.62 V, 85 C, res high) | 10 um | 3.45, 2.54, 0.77, 0.35, 1.67 | 3.58 | 0.22, 0.24 |
| fast_hot_low_res_high | 5 um | 4.07, 3.12, 1.63, 1.07, 1.38 | 3.75 | |
| fast_hot_low (ff, 1.62 V, 85 C, res low) | 10 um | 0.19, 0.01, 0.93, 0.87, 0.85 | 0.62 | 0.21, 0.22 |
| slow_hot_high (ss, 1.98 V, 85 C) | 10 um | 2.32, 2.35, 2.47, 2.54, 2.02 | 1.62 | 0.22, 0.21 |
| slow_passives_low (ss, 1.62 V, -40 C, res low) | 10 um | 2.53, 2.42, 2.43, 2.36, 1.24 | 1.25 | 0.36, 0.40 |
| fast_passives_high (ff, 1.98 V, 85 C, res high) | 10 um | 1.51, 1.40, 1.72, 1.68, 1.46 | 1.15 | 0.19, 0.18 |

The largest step error is 3.45 mV, at ff, 1.62 V and 85 C with res high after the full-scale step down, against the 7.8 mV row. At the two hot low-supply corners the wider clamp takes 0.5 to 1 mV off the full-scale steps and the step to -0.4375 V and 0.2 to 0.7 mV off the step to +0.4375 V, while the step to 0 V grows by 0.3 to 0.4 mV. The steps beside thresholds 1 and 15 are at most 2.54 mV at any corner or crossing.

The other rows were checked on this design with one run each, on the extracted slice unless noted (commit f39b84a).

| Bench | Run | Figure |
|---|---|---|
| decision | `signoff sim signoff/lace.toml decision --corner ss --at temp=-40` | 0.949 and 0.782 ns, 0 wrong decisions |
| kickback | `signoff sim signoff/lace.toml kickback --corner ff` | 3.75 mV worst, tap 12 |
| offset (schematic) | `signoff sim -j 2 signoff/lace.toml offset --samples 2 --at temp=85` (tt, 1.62 V) | 2.01 and 0.01 mV |
| lace_core DRC and LVS | `signoff run signoff/lace_core.toml --only drc` and `--only lvs` | DRC clean, LVS matched |
| ramp150 | `signoff sim signoff/lace.toml ramp150 --corner ss` | 0 missing codes (447 s of CPU time on the shared machine) |

## Design failures

The preamplifier offset and the interpolating gain at ff each failed in the first cut, and the first sample after a full-scale step missed its row at ss. Each is described, with cause and fix, in the design failure notes.

## Open points

- The interpolating gain at ss, -40 C and 1.62 V with res_high_po high is 5.97, above the upper limit of 5.5. The gain is gm/ID times a fixed 0.3 V, and res_high_po alone spans about ±14% between its corners, so a fixed bias current cannot hold the gain inside a range of 4 to 5.5 at every corner. All 85 C cases lie between 4.05 and 5.15.
- The time constants exceed the budgeted 0.65 ns and 0.4 ns. The load resistors add about 6 fF of their own capacitance at each output, and the preamplifier's larger input devices add drain and gate-drain capacitance. The margin for the 150 MS/s row must be confirmed on the decision and ramp benches.
- The tails run about 5% high because of the 1 MOhm across the bias source, which brings the front end to 1.34 mA at tt against the budgeted 1.27 mA.
- The output clamp slowed the preamplifier time constant by about 20% on the schematic, and its widening to 10 um by a further 17 to 21%. The ramp at 150 MS/s still saw every code at ss after the widening, and was not rerun at tt and ff.
- At 85 C and 1.62 V the preamplifiers one to five LSB from their crossings at full scale still sit up to 20 mV under vdsat (ss) and 40 mV (ff, res high). The step error there is at most 2.71 and 3.45 mV.
- The block offset decks ran at tt only. The threshold offset at 1.62 V and both temperature ends comes from the offset bench of the whole chain.
