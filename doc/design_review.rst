Design review
=============

The plan was reviewed once before design work, against the specification alone, and the
first cut on transistors was reviewed again before the core was drawn (findings 12 to 15), and
the model, the agreement bench and the flow were reviewed as they were built (findings 16 to 22).
The signed-off design was reviewed again when the power-down mode, the step-memory mend and
the CI budget were planned (findings 23 to 30). Each finding below was worked through a concrete case at the worst corner. None eases a limit.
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
       The ``model`` bench draws each preamplifier's common mode (``dnl_yield`` row).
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
     - Crossing runs outside CI (crossings document). ``codes_corners`` covers the sign-off
       corners.
   * - 7
     - At ss, -40 C and 1.62 V with the input at 0.95 V the nfet switch is off and a
       10 um pfet has 1.8 kOhm. A gain error g moves thresholds 1 and 15 by 7g LSB.
     - medium
     - A pfet_01v8_lvt of about 30 um carries the low end. The model takes the
       track-and-hold gain and offset from a tt block run.
     - ``codes_corners`` at ss, and the ``agreement`` bench (``model_agreement`` row), where
       the model's gain of 1.007 at tt is taken from the track-and-hold's block run.
   * - 8
     - The track delay grows 1.93 times from tt to ss, so a 1.0 ns delay at tt leaves
       only 2.4 time constants of tracking at 150 MS/s and ss.
     - low
     - The delay is set by its ss value, at most 1.6 ns.
     - ``ramp150`` bench (``codes_150`` stretch row) and the crossing runs.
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
     - ``power`` bench (``power`` row), and the ``flow`` bench's power report at 100 MS/s in
       the datasheet.
   * - 11
     - An agreement ramp at 3 mV a cycle needs over 300 cycles and pushes CI over budget.
     - low
     - 6.25 mV a cycle, a resolution of 0.05 LSB against the 0.2 LSB row. The bench as
       built finds each threshold to 0.02 LSB in 169 cycles: a coarse staircase of 12.5 mV
       and then four levels of 1.25 mV around each threshold.
     - ``agreement`` bench. The CI time is recorded in the README.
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
   * - 16
     - The sign-off header sets ``.option seed=1``, and ngspice keeps the first seed in a deck
       and only warns about a later one. A characterisation deck that sets its own seed
       after the header runs on seed 1, so two comparator groups with the same netlist drew
       the same offsets.
     - high
     - Each characterisation deck sets its seed above the header's include and
       ``MC_MM_SWITCH=1`` after it.
     - ``model`` bench, which fails when a whole comparator group repeats an earlier group's
       offsets or any preamplifier, interpolating or track-and-hold draw repeats another.
   * - 17
     - The 10 Ohm source resistance of each reference drops 1% of the ladder voltage at each
       end, so every threshold sits at 0.980 of its nominal place and thresholds 1 and 15
       move 0.19 LSB inwards on the transistors. A model with ideal taps would miss the
       0.2 LSB agreement row on that alone.
     - medium
     - The model takes its taps from a ladder run with the bench's source resistances, and
       the track-and-hold gain from a block run with the real load (1.0098 at tt and 1.8 V
       in the agreement bench of the CI run of commit a01ef32, schematic).
     - ``agreement`` bench (``model_agreement`` row).
   * - 18
     - A planted fault that every copy of a block shares, such as a load resistor of the
       wrong length, shifts every threshold alike and leaves DNL and the yield unchanged,
       and a preamplifier input device of l 0.15 in place of 0.5 raises the offset only
       1.8 times, which the yield still absorbs. A run of the model by hand on block
       parameters at tt and 1.62 V gave 100% with the preamplifier offset sigma scaled 1.83
       times and still 99.68% at 3.16 times.
     - medium
     - The model fault is the width slip of the preamplifier input devices (w 1.2 in place
       of 12), which both raises their mismatch and lowers their gm/ID. The model then gives
       yields of 90.16% (tt), 87.64% (ss) and 91.29% (ff) at 1.62 V, in the fault runs of
       the CI run of commit a01ef32.
     - ``preamp_input_width`` fault on the ``dnl_yield`` row.
   * - 19
     - The StrongARM's threshold depends on the state that its latch held before, so an
       offset read from inputs of alternating sign near zero never toggles q.
     - low
     - The comparator offset is the threshold of a rising input after a low decision, which
       includes half of the state-dependent part (0.50 mV at tt at the comparator input,
       about 0.03 mV at the converter input, in the model bench of the CI run of commit
       a01ef32, schematic).
     - ``model`` bench, comparator runs.
   * - 20
     - At ss the comparator's decision time does not follow one log law from 0.3 mV to
       100 mV at its input, so a law fitted from large inputs alone would under-read the slow
       decisions by far more than it does over the whole range.
     - low
     - The law is fitted over the whole range, which gives a regeneration constant of 117 ps
       at ss against 43 ps at tt (model bench of the CI run of commit a01ef32, schematic
       comparator). It still lies up to 100 ps below the slowest transistor
       decisions (0.3 mV at the comparator) and above them between about 1 and 30 mV. The
       specification's decision time is judged on the transistors.
     - ``model`` bench, and the ``decision_time`` row on the extracted slice.
   * - 21
     - The flow extracts nominal RC only, and the timing script uses it at the slow and the
       fast library alike.
     - low
     - None in the flow. The slack at both corners exceeds 0.36 ns, about 5% of the period.
     - ``flow`` bench (``flow_setup_slack``, ``flow_hold_slack``).
   * - 22
     - The model bench at three corners, the agreement bench and the model fault's three
       reruns take the CI run from 24.7 min to 33.8 min on eight cores, over the 30 min
       aimed at. The faults run after every row, so the model fault's 7 min add in full.
     - low
     - None yet. The agreement bench was cut from 934 s to about 500 s alone by placing its
       fine windows from the coarse run. The comparator draws are the largest share of the
       model bench and are the next place to save.
     - CI time in the README.
   * - 23
     - CI ran red on an idle eight-core machine. The ramp at ss and the ramp at 150 MS/s at ss
       did not finish within their 20 min limit, the other ramps took 17.4 to 19.5 min each,
       the whole run 50 min, and the deck runs alone added up to about 134 CPU minutes before
       the command benches and the faults. Whether CI passed depended on the machine's load.
     - high
     - XSPICE lowers the truncation tolerance of the whole circuit once a deck holds an ``A``
       device, so the decks with the encoder set it back to ngspice's default. The encoder
       runs as a Verilator build in place of Icarus. The quantizer benches simulate a reduced
       copy of Magic's extraction of the slice (shorted dummies dropped, parallel parts joined,
       capacitors under 0.1 fF moved to vss), which signoff checks against the schematic. The
       offset sweep covers +-24 mV. The model and agreement benches run their block and
       staircase decks side by side. The CI budget document gives the runs before and after.
     - CI time in the README: the CI run of commit aaf5e9c took 24.7 min on eight cores with
       160.6 CPU minutes, and its longest ngspice run took 9.5 min (``ramp150`` at tt).
   * - 24
     - The first sample after a full-scale step lay 28.90 mV from its settled value at ss
       (``th_step`` bench on the former design, extracted slice). About a third was left at the
       sampling edge by a 1.02 ns tracking time constant, and the rest was droop while held,
       because the input devices of fully imbalanced preamplifiers were in triode and tied the
       hold node to outputs settling through 18 kOhm. At 150 MS/s and ss this gave wrong codes
       after full-scale steps.
     - high
     - Each preamplifier output has a clamp, an nfet follower from vdd whose gate takes the
       tap two segments down the other load, which keeps the input devices 34 mV above
       saturation at full scale at ss. The track-and-hold's pfet switches are 60 um with 30 um
       dummies and the hold capacitors 0.29 pF.
     - ``th_step`` row at every corner: 1.11 mV at tt, 0.88 mV at ss and 0.60 mV at ff in the
       CI run of commit aaf5e9c (extracted slice).
   * - 25
     - LACE drew its 3.2 mW whenever it was supplied, and a microcontroller had no way to turn
       it off between bursts.
     - medium
     - en on lace_quantizer, lace_bias and lace_clkgen, en and ready on lace_encoder, as the
       datasheet's power-down section describes. The planted fault ``bias_enable_polarity``
       drives the vbn pull-down from en in place of its inverse.
     - ``wakeup``, ``enable_runts``, ``standby`` and ``logic_ready`` rows, and the fault on the
       ``standby`` row.
   * - 26
     - The transfer curve showed the thresholds closer together than ideal, and the datasheet
       gave no gain or offset error.
     - low
     - The agreement bench prints the gain error and offset of the straight line fitted to the
       fifteen transistor thresholds, and ``make thresholds`` runs it at every corner. The
       datasheet gives both with their causes.
     - ``agreement`` bench at tt in CI, ``make thresholds`` outside CI.
   * - 27
     - Waking up takes about 1.1 us, not ten cycles, because vbn carries about 22 pF of tail
       gates and the 20 uA from ibias charges it.
     - high
     - The encoder's ready rises at the 256th rising clk edge after en rises, 2.56 us at
       100 MS/s. The wake-up bench holds the bias with every preamplifier and interpolating
       tail as its load and raises en at four phases of clk.
     - ``wakeup`` row at every corner and both temperature ends: 1.15 us worst (ss, 85 C) in the
       CI run of commit aaf5e9c (schematic). ``logic_ready`` row in the encoder bench.
   * - 28
     - A tracking time constant of 0.70 ns leaves the whole 7.8 mV at the sampling edge, and
       the droop while held comes on top.
     - medium
     - Tracking and droop are budgeted apart (0.55 ns and 5 mV at ss) and printed apart by the
       step bench. The time constant at ss is 0.40 to 0.44 ns and the droop 0.90 to 1.33 mV.
     - ``th_step`` row, CI run of commit aaf5e9c (extracted slice). The same bench at ss and
       85 C gave 3.21 mV in a single run outside CI.
   * - 29
     - The comparators' latches, output inverters and the clock buffers stay powered in
       standby, and their minimum-length pfets leak about 6.7 uA at ff, 1.98 V and 85 C.
     - medium
     - A limit of 10 uA at that corner, with the figure given at every corner. No header switch,
       because it would add resistance in the comparators' supply, where the margin before
       tracking is 0.11 ns at ff.
     - ``standby`` row at every corner: 7.51 uA at ff, 0.37 uA at tt and 0.29 uA at ss in the CI
       run of commit aaf5e9c (extracted slice).
   * - 30
     - A pending row cannot take a bench out of CI, because signoff runs and prints it and a
       pending row under which nothing fails is itself a failure.
     - medium
     - Every configuration in ``signoff/`` runs whole in CI. Runs that cannot fit are make
       targets outside it (``make crossings``, ``make thresholds``, ``make curves``) with their
       results in the documents.
     - ``.ci/run``, which runs every configuration in ``signoff/`` and prints
       ``signoff/pending``.
