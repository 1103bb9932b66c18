Crossings
=========

The sign-off corners pair slow devices with the cold end, the low supply and high passives,
and fast devices with the hot end, the high supply and low passives. The crossings below
take the other combinations that the supply range (1.62 to 1.98 V) and the temperature range
(-40 to 85 C) allow. Each block's shortest testbench and the decision and step benches of the
whole quantizer were run once at each crossing, outside CI, and the step bench also at ss,
1.62 V and 85 C. The block figures are from the schematic (transistor netlists with junction
areas and estimated wire loads). The decision and step figures are from the whole quantizer
with the extracted slice.

``make crossings`` runs them all. It fails if any run fails or if the decision bench misses
one of its rows. Its rules are in ``sweeps/crossings.mk`` and its logs are written to
``build/crossings``. The block decks are run as ``python3 -m lace.spice
benches/blocks/DECK.sp`` with the arguments below. The decision and step benches are run after
every block deck as ``signoff sim CONFIG decision`` and ``signoff sim CONFIG th_step`` with the
configuration and settings below, which simulate the extracted slice.
``sweeps/crossings.toml`` includes ``signoff/lace.toml`` and adds the two corners whose
passives no sign-off corner has (``ss_res_low`` and ``ff_res_high``). Both ``lace.spice``
and signoff set the kit's capacitor corner together with the resistor corner
(``res_high__cap_high`` and ``res_low__cap_low``).

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Crossing
     - Block decks
     - Decision bench
   * - slow_cold
     - ``--corner ss --vdd 1.62 --temp -40 --res high``
     - ``signoff/lace.toml --corner ss --at vdd=1.62 --at temp=-40``
   * - fast_hot_low
     - ``--corner ff --vdd 1.62 --temp 85 --res low``
     - ``signoff/lace.toml --corner ff --at vdd=1.62 --at temp=85``
   * - fast_hot_low_res_high
     - ``--corner ff --vdd 1.62 --temp 85 --res high``
     - ``sweeps/crossings.toml --corner ff_res_high --at vdd=1.62 --at temp=85``
   * - fast_cold_high
     - ``--corner ff --vdd 1.98 --temp -40 --res low``
     - ``signoff/lace.toml --corner ff --at vdd=1.98 --at temp=-40``
   * - slow_hot_high
     - ``--corner ss --vdd 1.98 --temp 85 --res high``
     - ``signoff/lace.toml --corner ss --at vdd=1.98 --at temp=85``
   * - slow_passives_low
     - ``--corner ss --vdd 1.62 --temp -40 --res low``
     - ``sweeps/crossings.toml --corner ss_res_low --at vdd=1.62 --at temp=-40``
   * - fast_passives_high
     - ``--corner ff --vdd 1.98 --temp 85 --res high``
     - ``sweeps/crossings.toml --corner ff_res_high --at vdd=1.98 --at temp=85``

slow_cold is the ss sign-off corner itself. It is repeated here so that every block deck has
a figure at the slow end next to the others.

Whole quantizer
---------------

Deck ``benches/decision.sp`` on ``lace_quantizer`` with fifteen extracted slices. Its rows are
the specification's decision_time (at most 2.5 ns from the falling clk edge to therm7 at half
supply, 5 mV past threshold 8) and the project's decision_errors (no sample decided against its input while
the source has already moved to full scale of the other sign). The two times are those of the
rising and the falling decision.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Crossing
     - Decision time (ns)
     - Wrong decisions
     - Result
   * - slow_cold
     - 0.78, 0.97
     - 0
     - pass
   * - fast_hot_low
     - 0.55, 0.65
     - 0
     - pass
   * - fast_hot_low_res_high
     - 0.54, 0.70
     - 0
     - pass
   * - fast_cold_high
     - 0.37, 0.46
     - 0
     - pass
   * - slow_hot_high
     - 0.53, 0.66
     - 0
     - pass
   * - slow_passives_low
     - 0.72, 0.92
     - 0
     - pass
   * - fast_passives_high
     - 0.41, 0.51
     - 0
     - pass

Step error
----------

Deck ``benches/th_step.sp`` on ``lace_quantizer`` with fifteen extracted slices. Its row is the
project's th_step (at most 7.8 mV between the first held sample after a step and the last
sample of the same input, read as the strobe rises). The five figures are, in order, the
full-scale steps down and up and the steps from full scale to -0.4375 V, +0.4375 V and 0 V.
slow_hot_low is ss at 1.62 V and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Crossing
     - Step error (mV)
     - Result
   * - slow_cold
     - 0.99, 1.42, 2.05, 2.37, 2.11
     - pass
   * - slow_hot_low
     - 2.73, 1.74, 0.39, 0.34, 2.41
     - pass
   * - fast_hot_low
     - 0.05, 0.17, 0.82, 0.74, 0.80
     - pass
   * - fast_hot_low_res_high
     - 3.42, 2.54, 0.92, 0.41, 1.59
     - pass
   * - fast_cold_high
     - 0.74, 0.63, 0.80, 0.76, 0.55
     - pass
   * - slow_hot_high
     - 2.30, 2.21, 2.47, 2.45, 1.94
     - pass
   * - slow_passives_low
     - 2.25, 2.15, 2.14, 2.08, 1.14
     - pass
   * - fast_passives_high
     - 1.54, 1.38, 1.64, 1.63, 1.40
     - pass

lace_ladder
-----------

Deck ``benches/blocks/frontend_ladder.sp``. The tap error against the ideal division of the
ladder's own terminals must stay below the 1 mV budget of the ladder and track-and-hold. It
is below 1 nV at every crossing, because the deck has no mismatch. The resistance sets the
ladder power and the tap impedance seen by the kickback, and the end drop across each 10 Ohm
source goes into the model.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - Ladder (Ohm)
     - End drop (mV)
     - Result
   * - slow_cold
     - 1112
     - 4.42
     - pass
   * - fast_hot_low
     - 879
     - 5.56
     - pass
   * - fast_hot_low_res_high
     - 1153
     - 4.26
     - pass
   * - fast_cold_high
     - 851
     - 5.74
     - pass
   * - slow_hot_high
     - 1149
     - 4.28
     - pass
   * - slow_passives_low
     - 848
     - 5.76
     - pass
   * - fast_passives_high
     - 1153
     - 4.26
     - pass

lace_th
-------

Deck ``benches/blocks/backend_th.sp``. Each hold node drives the sixteen preamplifiers on
their ladder taps, with lace_ladder and lace_bias fed from the bench sources, one
interpolating pair gate and 8 fF on every preamplifier output, and 40 fF of array wiring.
The budgets are a track time constant of 0.55 ns at the low end of the input, a hold node
within 1 mV of its final value before the sampling edge (settle margin at or above 0), the
first held sample after a full-scale step within 1 mV of the settled one in this deck (the
whole quantizer's th_step row allows 7.8 mV), a differential gain at the strobe within
1 +- 0.01 at 100 and 150 MS/s, and track_b rising within 25 ps of the fall of track with the
quantizer's 15 fF on each line. The first-sample error is given on hold_p and differentially.
A negative margin means that the hold node reached 1 mV only in the following tracking
phase. These figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 17 8 10 11 11 13 8 22

   * - Crossing
     - Tau (ns)
     - Settle margin (ns)
     - First-sample error, hold_p (mV)
     - First-sample error, differential (mV)
     - Gain, 100 / 150 MS/s
     - Skew (ps)
     - Result
   * - slow_cold
     - 0.37
     - 0.17
     - 3.52
     - -0.13
     - 1.001 / 1.001
     - -14
     - pass
   * - fast_hot_low
     - 0.22
     - 2.01
     - 0.77
     - -0.10
     - 0.992 / 0.992
     - 7
     - pass
   * - fast_hot_low_res_high
     - 0.24
     - 1.13
     - 2.21
     - -2.21
     - 0.996 / 0.997
     - 7
     - first sample over 1 mV
   * - fast_cold_high
     - 0.14
     - 2.76
     - 0.53
     - 0.28
     - 1.008 / 1.008
     - -6
     - pass
   * - slow_hot_high
     - 0.21
     - 1.47
     - 2.51
     - 1.15
     - 0.997 / 0.997
     - -3
     - first sample over 1 mV
   * - slow_passives_low
     - 0.34
     - 1.20
     - 1.21
     - 0.91
     - 0.999 / 0.999
     - -14
     - pass
   * - fast_passives_high
     - 0.17
     - 2.02
     - 1.88
     - 0.70
     - 1.001 / 1.001
     - 1
     - pass

lace_clkgen
-----------

Deck ``benches/blocks/backend_clkgen.sp``, with 15 fF of wiring on track and track_b. The track
delay from the falling clk edge must be at most 1.6 ns, which leaves 3.4 ns of tracking at
100 MS/s, and track_b must rise within 25 ps of the fall of track. The track delay follows the cap_mim_m3_1 corner of its delay
capacitors as well as the devices.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 16 18

   * - Crossing
     - Strobe delay (ns)
     - Track delay (ns)
     - Skew (ps)
     - Result
   * - slow_cold
     - 0.26
     - 1.52
     - -12
     - pass
   * - fast_hot_low
     - 0.19
     - 0.82
     - 8
     - pass
   * - fast_hot_low_res_high
     - 0.19
     - 0.96
     - 8
     - pass
   * - fast_cold_high
     - 0.14
     - 0.59
     - -5
     - pass
   * - slow_hot_high
     - 0.18
     - 1.03
     - -2
     - pass
   * - slow_passives_low
     - 0.26
     - 1.28
     - -13
     - pass
   * - fast_passives_high
     - 0.15
     - 0.73
     - 2
     - pass

lace_comparator
---------------

Deck ``benches/blocks/backend_comparator.sp``. Each comparator input is driven through the
six res_high_po_1p41 segments of an interpolating pair's load, with the drain of one pair
device and 8.0 fF of wiring, and the fourteen comparators on strobe are driven the same way.
The decision time at the comparator input must stay within the 1.2 ns budget, and the
comparator must decide 70 mV before tracking starts (margin above 0). Every decision was
overturned by the following full-scale sample and the final state was correct at every
crossing. The times are those of q rising, the slower edge. The kickback is the peak
differential disturbance at the comparator input during the first 70 mV decision. These
figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - Crossing
     - 10 mV (ns)
     - 70 mV (ns)
     - Margin (ns)
     - Kickback (mV)
     - Result
   * - slow_cold
     - 0.80
     - 0.71
     - 0.78
     - 14.4
     - pass
   * - fast_hot_low
     - 0.55
     - 0.51
     - 0.28
     - 14.3
     - pass
   * - fast_hot_low_res_high
     - 0.55
     - 0.51
     - 0.43
     - 14.2
     - pass
   * - fast_cold_high
     - 0.39
     - 0.37
     - 0.21
     - 12.6
     - pass
   * - slow_hot_high
     - 0.54
     - 0.50
     - 0.50
     - 14.9
     - pass
   * - slow_passives_low
     - 0.80
     - 0.71
     - 0.54
     - 14.4
     - pass
   * - fast_passives_high
     - 0.43
     - 0.40
     - 0.32
     - 14.0
     - pass

lace_bias, lace_preamp and lace_interp
--------------------------------------

Deck ``benches/blocks/frontend_chain.sp``, run whole (narrow sweeps around each crossing).
The budgets are a preamplifier gain of 3.2 to 5.2, an interpolating gain of 4 to 5.5, time
constants of 0.65 ns and 0.4 ns, a tail margin of at least 50 mV above saturation with an
input at 0.95 V, and at least 0.15 V from drain to source on the input devices of
preamplifiers 1 and 16 at their own thresholds. The last rule is set at fast_hot_low_res_high.
The full-scale margins are the least drain-source voltage above saturation of the conducting
input devices with the input at full scale, over every preamplifier and over those whose other
side carries under 1% of the two tails, which the output clamps keep positive.

.. list-table::
   :header-rows: 1
   :widths: 17 8 8 8 8 9 9 10 10 13

   * - Crossing
     - Preamp gain
     - Interp gain
     - Preamp tau (ns)
     - Interp tau (ns)
     - Tail margin (mV)
     - Input vds (mV)
     - Full-scale margin, every preamplifier (mV)
     - Full-scale margin, fully imbalanced (mV)
     - Result
   * - slow_cold
     - 5.01
     - 5.77
     - 1.03
     - 0.53
     - 172
     - 399
     - 53
     - 96
     - interp gain high, taus over
   * - fast_hot_low
     - 3.38
     - 3.91
     - 0.89
     - 0.4
     - 213
     - 384
     - 50
     - 67
     - interp gain low, preamp tau over
   * - fast_hot_low_res_high
     - 4.31
     - 5.1
     - 1.24
     - 0.57
     - 211
     - 248
     - -40
     - 38
     - taus over, partly imbalanced input devices in triode at full scale
   * - fast_cold_high
     - 4.1
     - 4.77
     - 0.75
     - 0.38
     - 219
     - 821
     - 452
     - 453
     - preamp tau over
   * - slow_hot_high
     - 4.37
     - 5.04
     - 1.2
     - 0.57
     - 168
     - 651
     - 305
     - 366
     - taus over
   * - slow_passives_low
     - 3.91
     - 4.43
     - 0.78
     - 0.38
     - 174
     - 524
     - 139
     - 139
     - preamp tau over
   * - fast_passives_high
     - 4.48
     - 5.25
     - 1.21
     - 0.57
     - 212
     - 594
     - 286
     - 360
     - taus over

Misses
------

The figures above are from ``make crossings`` on the design of commit 1c12ea4, with the
hardened clock generator, the 10 um clamps and the mended track-and-hold. No block stops
working at any crossing, and the decision and step benches meet their rows at all seven and at
ss, 1.62 V and 85 C. The track-and-hold's gain stays within 1 +- 0.01 (0.992 to 1.008) and the
skew of its switch edges within 25 ps (-14 to 8 ps) at every crossing. Four block budgets are
missed.

The interpolating gain is 3.91 at fast_hot_low, below 4, and 5.77 at slow_cold, above 5.5.
The gain is gm/ID times a fixed tail current times the res_high_po load. The load moves by
about 14% each way with the passive corner, and gm/ID falls at 85 C, so the gain spans a
ratio of 1.48 across the crossings against the 1.375 of the budget. No choice of width or
load length fits both ends while the tail current is fixed. The upper miss also stands at
the ss sign-off corner. Both stand as open points of the front end.

The preamplifier time constant exceeds 0.65 ns at every crossing and the interpolating one
0.4 ns at four. The 10 um clamps add their own capacitance to every preamplifier output, which
took the preamplifier's time constant at slow_cold from 0.88 ns to 1.03 ns. The decision and
step benches, which carry both stages at every crossing, meet their rows, and so do the ramps
at 100 and 150 MS/s at the sign-off corners.

At fast_hot_low_res_high the conducting input devices of a fully imbalanced preamplifier keep
38 mV above saturation, but those of preamplifiers one to five LSB past their crossing are
40 mV under it, where the high resistor corner enlarges the load drop at the low supply. The
first held sample in the track-and-hold deck is then 2.21 mV from the settled one, and 1.15 mV
at slow_hot_high, above the deck's 1 mV and well within the 7.8 mV of the th_step row, which
read 3.42 and 2.47 mV there.
