Crossings
=========

The sign-off corners pair slow devices with the cold end, the low supply and high passives,
and fast devices with the hot end, the high supply and low passives. The crossings below
take the other combinations that the supply range (1.62 to 1.98 V) and the temperature range
(-40 to 85 C) allow. Each block's shortest testbench and the decision bench of the whole
quantizer were run once at each crossing, outside CI. Every figure on this page is from the
schematic (transistor netlists with junction areas and estimated wire loads).

``make crossings`` runs them all. It fails if any run fails or if the decision bench misses
one of its rows. Its rules are in ``sweeps/crossings.mk`` and its logs are written to
``build/crossings``. The block decks are run as ``python3 -m lace.spice
benches/blocks/DECK.sp`` with the arguments below. The decision bench is run after every
block deck as ``signoff sim CONFIG decision --schematic`` with the configuration and
settings below, so the slice stays schematic once its layout exists.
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

Deck ``benches/decision.sp``. The rows are the specification's decision_time (at most 2.5 ns
from the falling clk edge to therm7 at half supply, 5 mV past threshold 8) and
decision_errors (no sample decided against its input while the source has already moved to
full scale of the other sign). The specification holds decision time to the extracted slice,
so these schematic figures do not close that row.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Crossing
     - Decision time (ns)
     - Wrong decisions
     - Result
   * - slow_cold
     - 0.57, 0.71
     - 0
     - pass
   * - fast_hot_low
     - 0.43, 0.52
     - 0
     - pass
   * - fast_hot_low_res_high
     - 0.42, 0.49
     - 0
     - pass
   * - fast_cold_high
     - 0.29, 0.36
     - 0
     - pass
   * - slow_hot_high
     - 0.40, 0.49
     - 0
     - pass
   * - slow_passives_low
     - 0.57, 0.70
     - 0
     - pass
   * - fast_passives_high
     - 0.31, 0.38
     - 0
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

Deck ``benches/blocks/backend_th.sp``. The budgets are a track time constant of 0.6 ns at
the low end of the input, a hold node within 1 mV of its final value before the sampling
edge (settle margin at or above 0), the first held sample after a full-scale step within
1 mV of the settled one, and a differential gain within a few percent of 1.

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 18 10 16

   * - Crossing
     - Tau (ns)
     - Settle margin (ns)
     - First-sample error (mV)
     - Gain
     - Result
   * - slow_cold
     - 0.62
     - 0.15
     - 0.75
     - 1.010
     - tau over
   * - fast_hot_low
     - 0.33
     - 2.50
     - 0.00
     - 1.016
     - pass
   * - fast_hot_low_res_high
     - 0.38
     - 2.05
     - 0.01
     - 1.014
     - pass
   * - fast_cold_high
     - 0.17
     - 3.54
     - -0.12
     - 1.016
     - pass
   * - slow_hot_high
     - 0.29
     - 2.46
     - 0.00
     - 1.009
     - pass
   * - slow_passives_low
     - 0.53
     - 0.97
     - 0.20
     - 1.011
     - pass
   * - fast_passives_high
     - 0.23
     - 3.05
     - 0.00
     - 1.013
     - pass

lace_clkgen
-----------

Deck ``benches/blocks/backend_clkgen.sp``. The track delay from the falling clk edge must be
at most 1.6 ns, which leaves 3.4 ns of tracking at 100 MS/s, and track_b must rise within
25 ps of the fall of track. The track delay follows the cap_mim_m3_1 corner of its delay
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
     - 1.47
     - -19
     - pass
   * - fast_hot_low
     - 0.19
     - 0.80
     - 19
     - pass
   * - fast_hot_low_res_high
     - 0.19
     - 0.94
     - 19
     - pass
   * - fast_cold_high
     - 0.14
     - 0.57
     - 21
     - pass
   * - slow_hot_high
     - 0.18
     - 1.00
     - 19
     - pass
   * - slow_passives_low
     - 0.26
     - 1.23
     - -19
     - pass
   * - fast_passives_high
     - 0.15
     - 0.71
     - 25
     - pass

lace_comparator
---------------

Deck ``benches/blocks/backend_comparator.sp``. The decision time at the comparator input
must stay within the 1.2 ns budget, and the comparator must decide 70 mV before tracking
starts (margin above 0). Every decision was overturned by the following full-scale sample
and the final state was correct at every crossing. The times are those of q rising, the
slower edge.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 16 18

   * - Crossing
     - 10 mV (ns)
     - 70 mV (ns)
     - Margin (ns)
     - Result
   * - slow_cold
     - 0.82
     - 0.72
     - 0.75
     - pass
   * - fast_hot_low
     - 0.56
     - 0.51
     - 0.28
     - pass
   * - fast_hot_low_res_high
     - 0.56
     - 0.51
     - 0.42
     - pass
   * - fast_cold_high
     - 0.40
     - 0.37
     - 0.20
     - pass
   * - slow_hot_high
     - 0.55
     - 0.51
     - 0.49
     - pass
   * - slow_passives_low
     - 0.82
     - 0.72
     - 0.51
     - pass
   * - fast_passives_high
     - 0.43
     - 0.40
     - 0.32
     - pass

lace_bias, lace_preamp and lace_interp
--------------------------------------

Deck ``benches/blocks/frontend_chain.sp``, run whole (narrow sweeps around each crossing).
The budgets are a preamplifier gain of 3.2 to 5.2, an interpolating gain of 4 to 5.5, time
constants of 0.65 ns and 0.4 ns, a tail margin of at least 50 mV above saturation with an
input at 0.95 V, and at least 0.15 V from drain to source on the input devices of
preamplifiers 1 and 16 at their own thresholds. The last rule is set at fast_hot_low_res_high.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 12 12 14

   * - Crossing
     - Preamp gain
     - Interp gain
     - Preamp tau (ns)
     - Interp tau (ns)
     - Tail margin (mV)
     - Input vds (mV)
     - Result
   * - slow_cold
     - 5.01
     - 5.77
     - 0.75
     - 0.53
     - 172
     - 399
     - interp gain high, taus over
   * - fast_hot_low
     - 3.38
     - 3.91
     - 0.61
     - 0.40
     - 213
     - 384
     - interp gain low
   * - fast_hot_low_res_high
     - 4.31
     - 5.10
     - 0.81
     - 0.57
     - 211
     - 248
     - taus over
   * - fast_cold_high
     - 4.10
     - 4.77
     - 0.55
     - 0.38
     - 219
     - 821
     - pass
   * - slow_hot_high
     - 4.37
     - 5.04
     - 0.83
     - 0.57
     - 168
     - 651
     - taus over
   * - slow_passives_low
     - 3.91
     - 4.43
     - 0.57
     - 0.38
     - 174
     - 524
     - pass
   * - fast_passives_high
     - 4.48
     - 5.25
     - 0.81
     - 0.57
     - 212
     - 594
     - taus over

Misses
------

No block stops working at any crossing, and the decision bench meets both of its rows at all
seven. Three block budgets are missed.

The interpolating gain is 3.91 at fast_hot_low, below 4, and 5.77 at slow_cold, above 5.5.
The gain is gm/ID times a fixed tail current times the res_high_po load. The load moves by
about 14% each way with the passive corner, and gm/ID falls at 85 C, so the gain spans a
ratio of 1.48 across the crossings against the 1.375 of the budget. No choice of width or
load length fits both ends while the tail current is fixed. The upper miss also stands at
the ss sign-off corner. Both stand as open points of the front end.

The track time constant is 0.62 ns at slow_cold against 0.6 ns. This is the ss sign-off
corner, where the pfet switch alone carries the low end of the input. The hold node still
settles to 1 mV with 0.15 ns to spare and the first sample after a full-scale step is held
within 0.75 mV.

The preamplifier and interpolating time constants exceed 0.65 ns and 0.4 ns at four
crossings, as they do at tt (0.69 ns and 0.47 ns). The load resistors add their own
capacitance at each output. The decision bench, which carries both stages at every
crossing, meets its rows.
