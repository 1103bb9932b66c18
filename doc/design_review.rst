Design review
=============

The plan was reviewed once before design work, against the specification alone, and the
first cut on transistors was reviewed again before the core was drawn (findings 12 to 15).
Each finding below was worked through a concrete case at the worst corner. None eases a limit.
The last column names the bench, test or run that covers it. Where that run belongs to
later work, the column says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Adjacent preamplifiers' output common modes differ and the single interpolating
       pair passes the difference in full. At tt, 1.62 V and 85 C, 4 um\ :sup:`2` tails and
       0.35 um loads add about 2.5 mV at the input and push the threshold sigma to
       5.5 to 6.2 mV.
     - medium
     - Tails of 50 um\ :sup:`2` or more, loads at least 1.41 um wide, input devices of
       about 4.5 um\ :sup:`2`. The model draws each preamplifier's common mode.
     - ``offset`` bench in the ``offset_sigma`` row at both temperature ends (30 samples).
       The model's ``dnl_yield`` row is later work.
   * - 2
     - A kickback reading at the middle tap sees the hold_p and hold_n kicks cancel
       (75 ps apart), while at taps 4 to 6 they arrive 0.4 to 0.6 ns apart and do not.
     - high
     - Kickback measured on the whole quantizer with steps in both directions, peak
       printed at every tap, ladder of 1 kOhm.
     - ``kickback`` bench, all sixteen taps, every corner.
   * - 3
     - Benches without the bias block or clock generator let a bench source stand in for
       IP. At ss, -40 C and 1.62 V a tt-valued vbn starves the tails, and timing from the
       strobe skips the buffers and the track delay.
     - high
     - Every bench contains ``lace_bias`` fed by the 20 uA source and ``lace_clkgen``
       fed by clk. Time is taken from the falling edge of clk.
     - ``decision``, ``offset``, ``kickback``, ``ramp`` and ``power`` benches, which share
       the bench fixture.
   * - 4
     - With comparator 1 stuck high, code 0 never converts, yet the output register's
       reset value 0000 would be counted and missing_codes would read 0.
     - high
     - Codes counted from three cycles after rst_n is released. An unknown or mid-rail
       code bit fails the run.
     - ``tests/test_ramp.py`` on the stuck-comparator case in ``tests/cases``
       (missing_codes = 1), and the ``codes_typical`` and ``codes_corners`` rows.
   * - 5
     - At ss, tracking starts 1.6 ns after the strobe, so a 5 mV decision at 2.2 ns would
       pass the row and be overturned in use.
     - medium
     - Every comparator decides 5 mV before tracking starts (1.2 ns target at ss). The
       decision bench ends with a full-scale sample of the other sign and runs both
       polarities.
     - ``decision`` bench in the ``decision_time`` row at both temperature ends.
   * - 6
     - At ff, 85 C, 1.62 V with res_high_po high, preamplifier 16 at threshold 15 keeps
       only 0.12 V across its input device on the low side.
     - medium
     - VCM of 1.2 V, and a drain-source rule of 0.15 V at that crossing.
     - Crossing runs outside CI, later work. ``codes_corners`` covers the sign-off corners.
   * - 7
     - At ss, -40 C and 1.62 V with the input at 0.95 V the nfet switch is off and a
       10 um pfet has 1.8 kOhm. A gain error g moves thresholds 1 and 15 by 7g LSB.
     - medium
     - A pfet_01v8_lvt of about 30 um carries the low end. The model takes the
       track-and-hold gain and offset from a tt block run.
     - ``codes_corners`` at ss. ``model_agreement`` is later work.
   * - 8
     - The track delay grows 1.93 times from tt to ss, so a 1.0 ns delay at tt leaves
       only 2.4 time constants of tracking at 150 MS/s and ss.
     - low
     - The delay is set by its ss value, at most 1.6 ns.
     - ``ramp150`` bench (``codes_150`` stretch row). Crossing runs are later work.
   * - 9
     - therm[15:1] wired by index to therm[14:0] leaves one bit floating and loses code 0
       or 15.
     - low
     - therm[14:0] everywhere, with therm[j-1] from comparator j.
     - ``encoder`` bench (``logic_bench``) and the ``ramp`` bench's codes rows.
   * - 10
     - The power figure left out the bias source and the encoder.
     - low
     - The 20 uA source is drawn from the bench supply, so the supply current carries it.
       The encoder's power comes from the flow and is given apart.
     - ``power`` bench (``power`` row). The flow's power report is later work.
   * - 11
     - An agreement ramp at 3 mV a cycle needs over 300 cycles and pushes CI over budget.
     - low
     - 6.25 mV a cycle, a resolution of 0.05 LSB against the 0.2 LSB row.
     - ``agreement`` bench, later work. The CI time is recorded in the README.
   * - 12
     - Kickback had the thinnest margin of any row: 10.55 mV at tap 11 at ss against the
       12 mV limit and the 6 mV budget, with the largest kicks when tracking starts after a
       full-scale step. Extraction adds coupling from the hold lines to the taps.
     - high
     - A 0.3 pF cap_mim_m3_1 on every tap, which gives 4.72 mV at ss on the schematic. The
       drawn slice couples inp to refp and inn to refn alike (about 0.5 fF each). Every tap
       is the refp of one slice and the refn of another, so it sees both hold lines
       equally and their opposite steps cancel.
     - ``kickback`` row on the extracted slice at every corner.
   * - 13
     - No bench showed that the track-and-hold holds while clk is high. With one switch on
       the wrong phase the ramp and offset inputs move too slowly to notice, and a decision
       bench that steps its source while tracking still passes. A 10 MHz full-scale sine
       moves about 155 mV between the clk rise and the strobe.
     - high
     - The decision bench moves its source to full scale of the other sign 0.6 ns after
       every clk rise and checks q at the following rise against the sample taken at the
       rise (``decision_errors``, no wrong decision allowed).
     - ``decision_errors`` row at every corner and both temperature ends, and the planted
       fault ``th_switch_phase`` (positive pfet switch on track), which that row catches.
   * - 14
     - A track delay that also delays the fall of track would sample up to 1.6 ns after the
       clk rise at ss and still pass every row.
     - medium
     - The same 0.6 ns step. track falls 0.40 ns after the clk rise at ss, so a sampling
       instant later than the step reads the wrong sample.
     - ``decision_errors`` row, and the ss crossings of the crossings document.
   * - 15
     - The planted bias fault reran the 5 min power bench, and extraction, the core's
       configuration, the model and the flow all add to a CI run of 65 CPU-min.
     - low
     - The bias fault is aimed at the decision bench (``decision_errors``), whose runs take
       about a minute. The README records the CI wall time and the sum of the simulation
       times, so that a run on fewer cores can be estimated.
     - CI time in the README.
