LACE datasheet
==============

LACE is a 4-bit, 100 MS/s interpolating flash quantizer for SKY130, the fast converter of a
microcontroller. It converts a 1.0 V peak-to-peak differential input around a 1.2 V common
mode into a 4-bit binary code, with an LSB of 62.5 mV, from a 1.62 to 1.98 V supply over -40
to 85 C, with no trim. The clock, the 20 uA bias current and the two references come from the
host. A code leaves the encoder two clock cycles after its sample. Between bursts the host can
lower the enable input, en, which turns off every bias current and clock of the comparators,
and the encoder's ready output shows when codes are valid again.

The input is sampled by a CMOS track-and-hold on the rising edge of clk. Sixteen resistively
loaded preamplifiers compare the held input with taps of a res_high_po ladder, and fifteen
interpolating pairs average adjacent preamplifier outputs, so only the interpolated zero
crossings reach the comparators (punctured 2x interpolation, after Wang and Razavi, "An 8-Bit
150-MHz CMOS A/D Converter", section II-E). Fifteen precharged StrongARM comparators with SR
latches resolve during the low phase of clk. The encoder registers the thermometer code,
removes single bubbles by a majority of three, and converts it to Gray and then binary code.

.. code-block:: text

    inp, inn ─► lace_th ─► 16 x lace_preamp ─► 15 x lace_interp ─► 15 x lace_comparator ─► therm[14:0] ─► lace_encoder ─► code[3:0], ready
                  ▲                 ▲                                     ▲                                    ▲
    clk, en ─► lace_clkgen: track, track_b, strobe ───────────────────────┘                                    │
    refp, refn ─► lace_ladder: tap1..tap16                                                                     │
    ibias, en ─► lace_bias: vbn                                                                clk, rst_n, en ─┘

Ports
-----

The analog part is ``lace_quantizer`` (``cells/lace_quantizer.spice``) and the logic part is
``lace_encoder`` (``rtl/lace_encoder.sv``). The host joins ``therm[14:0]`` of the one to the
other and drives clk to both.

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Description
   * - ``inp``, ``inn``
     - lace_quantizer
     - input
     - differential input, 0.95 to 1.45 V on each side around 1.2 V
   * - ``refp``, ``refn``
     - lace_quantizer
     - input
     - ladder references, 1.45 V and 0.95 V, about 0.5 mA through the 1 kOhm ladder
   * - ``ibias``
     - lace_quantizer
     - input
     - 20 uA bias current into a diode-connected nfet
   * - ``clk``
     - both
     - input
     - sampling clock, 50% duty cycle, sample on the rising edge
   * - ``en``
     - both
     - input
     - enable at the levels of vdd, high to convert and low for standby, asynchronous to clk
   * - ``therm[14:0]``
     - lace_quantizer to lace_encoder
     - output, input
     - thermometer code, ``therm[j-1]`` high when the input is above threshold j
   * - ``rst_n``
     - lace_encoder
     - input
     - asynchronous reset of both encoder registers, active low
   * - ``code[3:0]``
     - lace_encoder
     - output
     - binary output code, 0 for the most negative input
   * - ``ready``
     - lace_encoder
     - output
     - high when the quantizer has had 320 cycles of clk to wake since en rose, low with en or
       rst_n low
   * - ``vdd``, ``vss``
     - both
     - supply
     - 1.62 to 1.98 V and ground

Timing
------

.. list-table::
   :header-rows: 1

   * - Phase
     - Starts
     - Ends
     - What happens
   * - Hold
     - clk rises
     - clk falls
     - the track-and-hold holds the sample, the preamplifiers and interpolating pairs settle
       and the comparators precharge
   * - Decide
     - clk falls
     - track rises
     - the strobe rises and the comparators regenerate into their SR latches
   * - Track
     - the track delay after clk falls
     - clk rises
     - the track-and-hold follows the input

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Sampling instant
     - rising edge of clk
     - design
   * - Track delay after the clk fall
     - 0.89 ns at tt, 1.52 ns at ss
     - ``benches/blocks/backend_clkgen.sp``, schematic
   * - therm valid after the clk fall, 5 mV overdrive
     - at most 1.01 ns
     - ``decision`` bench, extracted slice, worst corner
   * - Latency from the sampling edge to ``code``
     - two rising edges of clk
     - ``lace_encoder``
   * - Conversion rate
     - 100 MS/s (150 MS/s as a stretch figure)
     - ``ramp`` and ``ramp150`` benches

Power-down
----------

With en high the quantizer converts as described above. With en low the bias pulls vbn to vss,
so every preamplifier and interpolating tail is off, and the 20 uA from ibias flows to vss
through the pull-down, with ibias at 0.12 to 0.14 V, so the host's source may stay on. The clock
generator holds strobe low, so every comparator stays in precharge and its SR latch keeps its
last decision on ``therm[14:0]`` at full logic levels, and it holds track high and track_b low,
so the track-and-hold follows the input. The ladder still draws its current from refp and refn
unless the host removes the references.

The bias follows en at once. The clock generator samples en on rising edges of clk through two
flip-flops and changes state only where clk makes the same transition in use, so no strobe or
track pulse is shorter than in use, at any phase of en. While en is low, a clear sets the
flip-flops to standby once clk has been still, at either level, for 60 to 81 ns. That is longer
than a phase of a 10 MHz clk, so the clear ends only a phase that clk has already held longer
than in use. With en high nothing but clk moves the flip-flops, and a simulation starts them in
the enabled state.

The host need not run clk around en. It may stop clk, low or high, at any time before or after
en falls, and may restart it at any time before or after en rises. With clk stopped, standby
(strobe low, track high, track_b low) is reached at most 90 ns after en falls. With clk running,
standby takes 1.5 clk periods and the track delay, 146 ns at 10 MHz and 16 ns at 100 MHz. While
en is low, clk must run at 10 MHz or faster, or stop, because the clear may end the last phase
of a slower clk early. With en high, clk may stop at either level for any time, and the phase
in progress lasts until clk moves. After power-up with en low, the clock generator is in standby
81 ns later, or after two clk edges if clk runs.

The encoder clears ready as soon as en falls and sets it again at the 320th rising edge of clk
after en rises, which is 3.2 us at 100 MS/s and 2.13 us at 150 MS/s, so ready covers the 2 us
wake-up limit at every rate up to 150 MS/s. Codes taken while ready is low are not valid. The
last decisions before standby are taken while the tails turn off, and after en rises the tails
need up to 1.15 us to settle.

In the table, the first rising edge of clk after en changes is the one that samples en. When en
changes just before an edge, that edge may miss it and the next one counts as the first.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Source
   * - Tail currents off, each return within 1% of zero
     - at most 63 ns after en falls
     - ``wakeup`` bench, schematic
   * - Last strobe, clk running
     - at the clk fall before the first rising edge after en falls
     - design
   * - Clock generator in standby, clk at 100 MHz or stopped
     - at most 90 ns after en falls
     - ``enable`` bench, schematic
   * - Clock generator in standby, clk at 10 MHz
     - at most 147 ns after en falls
     - ``enable`` bench, schematic
   * - First sample after standby
     - second rising edge of clk after en rises, with its strobe at the next clk fall
     - design
   * - Every tail current within 1% of its final value
     - at most 1.15 us after en rises
     - ``wakeup`` bench, schematic
   * - ready falls
     - with en, whatever clk does
     - ``lace_encoder``
   * - ready rises
     - at the 320th rising edge of clk after en rises
     - ``lace_encoder``, ``encoder`` bench

The figures below come from the CI run of commit 1c12ea4. The ``wakeup`` bench holds the
bias, the clock generator with the strobe gates of fifteen comparators, the track-and-hold, and
the sixteen preamplifiers and fifteen interpolating pairs as schematics, with the inputs and
references at 1.2 V. Each tail current is read through a 0 V source in the cell's vss and
averaged over each clk period. en falls and rises 300 ns later at four phases of clk (0, 0.25,
0.5 and 0.75 of a period after a rising edge), at each corner at -40 C and at 85 C, and clk
runs from 30 ns before en rises. The ``enable`` bench holds the bias, the clock generator with
the track-and-hold on track and track_b and the strobe gates of fifteen comparators, in
thirteen transients: en falling at four and rising at four other phases of a 100 MHz clk, clk
stopped low or high before or after en changes and restarted 50 ns or 1 us later, and en falling
and rising once with a 10 MHz clk. The ``standby`` bench holds the whole quantizer with the
fifteen extracted slices, lowers en at 22 ns, stops clk low at 50 ns, reads the current into vdd
from 200 to 300 ns, then raises clk once and reads it again with clk stopped high, each less the
host's 20 uA source and its 1 MOhm.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - tt
     - ss
     - ff
     - Limit
     - Run and view
   * - Wake-up time, en rising to every tail current within 1%, at -40 C
     - 0.998 us
     - 1.065 us
     - 0.930 us
     - 2 us
     - ``wakeup``, schematic
   * - Wake-up time at 85 C
     - 1.082 us
     - 1.152 us
     - 1.014 us
     - 2 us
     - ``wakeup``, schematic
   * - Turn-off time, en falling to every tail return within 1% of zero, at -40 and 85 C
     - 34.5 and 52.5 ns
     - 41.5 and 62.5 ns
     - 30.5 and 45.5 ns
     -
     - ``wakeup``, schematic
   * - Strobe or track pulses shorter than 90% of their width in use, at -40 and 85 C
     - 0
     - 0
     - 0
     - 0
     - ``enable``, schematic
   * - en falling to standby, clk at 100 MHz or stopped, at -40 and 85 C
     - 69.0 and 83.9 ns
     - 72.8 and 89.9 ns
     - 69.0 and 78.4 ns
     - 100 ns
     - ``enable``, schematic
   * - en falling to standby, 10 MHz clk, at -40 and 85 C
     - 145.9 and 145.9 ns
     - 146.5 and 146.5 ns
     - 145.6 and 145.6 ns
     -
     - ``enable``, schematic
   * - Standby current into vdd, clk stopped low and high
     - 0.37 and 0.37 uA
     - 0.29 and 0.29 uA
     - 6.29 and 6.36 uA
     - 10 uA
     - ``standby``, extracted slice

Each wake-up and turn-off figure is the largest of the four phases, which differ by at most
1 ns. At ff the standby current is close to the 6.7 uA estimated for the leakage of the
minimum-length pfets that stay powered in the comparators and the clock generator. The track_b
driver's pfet is drawn at l 0.18 um for this reason, because at l 0.15 um it would leak 44 nA/um
there.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply ``vdd``
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Input common mode
     -
     - 1.2 V
     -
   * - Input difference (full scale)
     - -0.5 V
     -
     - +0.5 V
   * - ``refp`` and ``refn``
     -
     - 1.45 V and 0.95 V
     -
   * - Bias current
     -
     - 20 uA
     -
   * - Clock rate
     -
     - 100 MHz
     - 150 MHz

Every figure in this document was taken with the bench fixture of the project: 100 Ohm on each
input side, 50 Ohm and 100 ps edges on clk, 10 Ohm on each reference and 1 MOhm across the
bias source. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors
high) and ff (1.98 V, 85 C, resistors and capacitors low). The decision time and wrong-decision
rows run each corner at -40 C and at 85 C in place of its own temperature, and the model and
the offset rows run at 1.62 V.

Characteristics
---------------

Every figure below comes from the CI run of ``.ci/run`` on a clean clone of commit 1c12ea4,
in which ``signoff run signoff/lace.toml`` simulated each bench at the corners named, except
where a row names another run. The view says whether a figure is from the model, from a
schematic run or from a run in which the fifteen slices are the extracted layout (a reduced
copy of Magic's extraction, capacitance only) and the front-end blocks are schematics with
estimated wire loads. The model's blocks are schematic runs at the same corner,
with 40 mismatch draws a block. A limit is the specification's, and a blank limit means that
the figure has none.

.. list-table::
   :header-rows: 1
   :widths: 24 18 11 11 11 8 17

   * - Characteristic
     - Conditions
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Run and view
   * - Missing codes, slow ramp at 100 MS/s
     - tt, ss, ff
     -
     - 0
     - 0
     - 0
     - ``ramp``, extracted slice
   * - Missing codes, slow ramp at 150 MS/s (stretch)
     - tt, ss, ff
     -
     - 0
     - 0
     - 0
     - ``ramp150``, extracted slice
   * - Decision time, clk fall to q, 5 mV overdrive
     - every corner at -40 and 85 C
     - 0.37 ns (ff, -40 C)
     - 0.50 to 0.64 ns (tt)
     - 1.01 ns (ss, 85 C)
     - 2.5 ns
     - ``decision``, extracted slice
   * - Wrong decisions, source moved to full scale of the other sign 0.6 ns after each clk rise
     - every corner at -40 and 85 C
     -
     - 0
     - 0
     - 0
     - ``decision``, extracted slice
   * - Threshold offset sigma, input-referred, untrimmed
     - tt, 1.62 V, -40 and 85 C, 30 samples
     - 3.55 mV
     -
     - 3.77 mV
     - 6 mV
     - ``offset``, schematic
   * - Kickback, peak at a ladder tap
     - tt, ss, ff, full-scale steps both ways
     - 3.33 mV (ss)
     -
     - 4.63 mV (ff, tap 11)
     - 12 mV
     - ``kickback``, extracted slice
   * - Power of the quantizer at 100 MS/s, from vdd, refp, refn and the bias current
     - tt, 1.8 V, 2.3 MHz full-scale sine
     -
     - 3.31 mW
     -
     - 5 mW
     - ``power``, extracted slice
   * - Power of the encoder at 100 MS/s
     - typical library at 25 C and 1.8 V, 0.1 transitions a cycle on each therm input
     -
     - 0.296 mW
     -
     -
     - ``flow``, routed encoder
   * - Threshold agreement, model against transistors
     - tt
     -
     - 0.0096 LSB
     -
     - 0.2 LSB
     - ``agreement``, model and extracted slice
   * - Gain error of the thresholds, straight line fitted to all fifteen
     - tt, ss, ff
     - -2.39% (ff)
     - -2.20% (tt)
     - -2.16% (ss)
     -
     - ``agreement`` (tt) and ``make thresholds`` (ss, ff), extracted slice
   * - Offset of the same line
     - tt, ss, ff
     - -0.005 LSB (ss)
     - +0.001 LSB (tt)
     - +0.001 LSB (ff)
     -
     - ``agreement`` (tt) and ``make thresholds`` (ss, ff), extracted slice
   * - Gain of the track-and-hold at the strobe, input difference to held difference
     - tt, ss, ff and the seven crossings, 100 and 150 MS/s
     - 0.993 (fast_hot_low)
     - 1.001 (tt)
     - 1.008 (fast_cold_high)
     - 1 +- 0.01
     - ``benches/blocks/backend_th.sp``, schematic, outside CI
   * - DNL yield, every abs(DNL) at or below 0.5 LSB
     - each corner at 1.62 V, 10,000 instances
     - 100%
     - 100%
     - 100%
     - 99%
     - ``model``, model
   * - Threshold offset sigma, largest of the fifteen
     - each corner at 1.62 V, 10,000 instances
     - 4.06 mV (ss)
     - 4.15 mV (tt)
     - 4.31 mV (ff)
     -
     - ``model``, model
   * - DNL sigma
     - each corner at 1.62 V, 10,000 instances
     - 0.068 LSB (ss)
     - 0.070 LSB (tt)
     - 0.074 LSB (ff)
     -
     - ``model``, model
   * - Largest abs(DNL) of 10,000 instances
     - each corner at 1.62 V
     - 0.31 LSB (ss)
     - 0.32 LSB (tt)
     - 0.33 LSB (ff)
     -
     - ``model``, model
   * - Largest abs(INL) of 10,000 instances, end-point fit
     - each corner at 1.62 V
     - 0.38 LSB (ss)
     - 0.39 LSB (tt)
     - 0.40 LSB (ff)
     -
     - ``model``, model
   * - SNDR, 10 MHz full-scale sine at 100 MS/s, lowest of 100 instances (stretch)
     - each corner at 1.62 V
     - 24.53 dB (ss)
     - 24.54 dB (tt)
     - 24.63 dB (ff)
     - 23 dB
     - ``model``, model
   * - SNDR, median of the same 100 instances
     - each corner at 1.62 V
     - 24.90 dB (ss)
     - 24.94 dB (tt)
     - 25.03 dB (ff)
     -
     - ``model``, model
   * - Input-referred noise, rms, an estimate from .noise
     - each corner at 1.62 V
     - 0.23 mV (ss)
     - 0.31 mV (tt)
     - 0.41 mV (ff)
     -
     - ``model``, model
   * - Decision time, clk fall to q, 5 mV overdrive
     - each corner at 1.62 V
     - 0.62 ns (ff)
     - 0.70 ns (tt)
     - 0.73 ns (ss)
     -
     - ``model``, model
   * - Encoder setup slack at 150 MS/s, 5% derate
     - slow and fast library
     - 0.546 ns (slow)
     -
     - 0.644 ns (fast)
     - 0 ns
     - ``flow``, routed encoder
   * - Encoder hold slack, 5% derate
     - slow and fast library
     - 0.161 ns (fast)
     -
     - 0.641 ns (slow)
     - 0 ns
     - ``flow``, routed encoder
   * - Detailed-routing violations of the encoder
     -
     -
     - 0
     -
     - 0
     - ``flow``, routed encoder

The thresholds lie about 2% closer together than the ideal (k - 8) LSB, which is a gain error
of the converter and not a linearity error. Nearly all of it comes from the 10 Ohm source
resistance of each reference, which drops 1.96% of the ladder voltage at tt, 1.77% at ss
(res_high_po high) and 2.23% at ff (res_high_po low), in the ladder runs of the model bench of
the CI run. The track-and-hold holds the input difference within 0.2% of its value at the
strobe (gain 1.0014 in the agreement bench's track-and-hold run at tt). Its dummies turn on from their own
inverters after both switches have opened, and the track_b edge is fast enough that the
switches' signal-dependent channel charge splits alike at every corner. The rest is what the
extracted quantizer adds to the blocks that the model is built from. Every threshold is scaled
alike, and the model carries both parts. The offset of the fitted line stays within 0.005 LSB
at every corner, because the circuit is differential and the ladder is symmetric. The figures
at tt come from the CI run, and those at ss and ff from ``make thresholds`` on the design of commit 1c12ea4,
which runs the agreement bench at each corner.

The encoder is a 60 um by 60 um block with 1623 um\ :sup:`2` of standard cells on sky130hd,
routed by the stock OpenROAD flow. The drawn core with four slices measures 212.8 um by
110.35 um, and the layout document describes its floorplan.

Curves
------

The curves are drawn by ``doc/curves.py`` (``make curves``) from the runs named under each.
The PNG files are generated and committed with that script.

.. figure:: transfer.png
   :width: 70%

   Output code against the input difference at the sampling edge, from the ``ramp`` bench
   at tt with fifteen extracted slices, run by ``make curves`` on the design of commit
   1c12ea4. The ramp moves 6.25 mV a cycle, so each step edge is placed to within one cycle.
   The thresholds at the ends sit about 0.15 LSB inwards, which is the gain error given
   above.

.. figure:: thresholds.png
   :width: 100%

   Threshold errors of the fifteen comparators (boxes span the quartiles, whiskers 0.5% to
   99.5%) and the DNL of codes 1 to 14, from the model at ss, 1.62 V and -40 C, 10,000
   instances, run by ``make curves`` on the design of commit 1c12ea4.

.. figure:: decision.png
   :width: 70%

   Decision time from the falling edge of clk to q at half supply against the overdrive at
   the converter input, at 1.62 V. The lines are the model's law t0 + tau ln(swing / v),
   referred to the input through the front end's gain at the threshold. The points are the
   comparator runs of the model bench with the same clock generator delay added, run by
   ``make curves`` on the design of commit 1c12ea4, two at each overdrive because q rises one gate later than it
   falls. The law follows the slower of the two. At ss one law does not fit the whole
   range: it lies above the slower points between about 0.03 and 1 mV at the input and up
   to 100 ps below them outside that range. The transistor ``decision`` bench gives its
   5 mV figure in the table above.

.. figure:: lace_core.png
   :width: 100%

   The drawn core, 212.8 um by 110.35 um: a dummy column, four slices, the end
   preamplifier and a dummy column, from ``make layout`` and ``make pictures``.

What was not run
----------------

- The whole quantizer was converted on transistors only with slow ramps (``ramp`` and
  ``ramp150``), steps (``decision``, ``kickback``, ``th_step``) and a 2.3 MHz sine (``power``).
  The SNDR at 10 MHz and the DNL yield come from the model alone.
- The noise figures are estimates from ``.noise`` of the held front end and of the
  comparator's input stage, because ngspice has no periodic noise analysis. No transient
  run contains device noise.
- The offset sigma row (30 samples) runs at tt and 1.62 V only. The model runs at each
  corner at 1.62 V, with 40 draws a block.
- The model's blocks are schematics with estimated wire loads, driven by the clock
  generator's clock path without its enable logic, while the transistor benches hold the
  extracted slice and the whole clock generator. The ``model_agreement`` row compares the two
  at tt. The same bench run by ``make thresholds`` at ss and ff, outside CI, gave 0.018 and
  0.018 LSB.
- The crossings of supply, temperature and passives (the crossings document) were run once
  outside CI with each block's shortest bench, the decision bench and the step bench, on the
  design of commit 1c12ea4. Four block budgets are missed there, and no row.
- The encoder's timing uses the flow's nominal RC extraction at both library corners, and
  its power comes from the flow's report with a stated input activity, not from a
  simulation of the codes.
- The end preamplifier, the track-and-hold, the ladder, the bias and the clock generator are
  not drawn, so their wiring is estimated in every bench, and the track-and-hold's gain rests on
  the estimated load of its dummy inverters and of track_b.
- The ``wakeup`` and ``enable`` benches hold schematic blocks only, so the extracted wiring of
  vbn, track and strobe across the slices is not in their figures. The wake-up bench runs clk
  from 30 ns before en rises and raises en at four phases of clk.
- The clear of the clock generator was not run with a clk slower than 10 MHz while en is low,
  which the power-down section rules out.
- The mismatch draws of the ``offset`` and ``model`` benches follow the order of the devices in
  each deck, so the devices added since the last figures (the clear, the dummy inverters of the
  track-and-hold) changed every draw. The offset and model figures above moved within the
  spread of their sample sizes.
