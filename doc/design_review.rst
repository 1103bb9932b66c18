Design review
=============

The plan was reviewed once before design work, against the specification alone, and the
first cut on transistors was reviewed again before the core was drawn (findings 12 to 15), and
the model, the agreement bench and the flow were reviewed as they were built (findings 16 to 22).
The signed-off design was reviewed again when the power-down mode, the step-memory mend and
the CI budget were planned (findings 23 to 30), and once more as built, with runs held out of
CI, when they were hardened at their edges (findings 31 to 44). Each finding below was worked
through a concrete case at the worst corner. None eases a limit.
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
     - The encoder's ready rises a fixed count of rising clk edges after en rises, 256 at
       first and 320 since finding 34. The wake-up bench holds the bias with every preamplifier and interpolating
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

   * - 31
     - The clock generator's slow preset started phases that clk did not set. With clk stopped
       low when en rose, it raised strobe_enable while clk_b was high, so a strobe started at
       once and ended whenever the host restarted clk. With clk stopped high it raised
       track_enable and strobe_enable together in an unsized race, and with clk under 10 to
       20 MHz it could act before the synchroniser.
     - high
     - No preset. Every change of the synchroniser is set by clk, and a transient starts from
       the enabled state through the cell's ``.ic`` on four latch nodes. The planted fault
       ``clear_timer_length`` shortens the clear's timer.
     - ``enable_runts`` row on the ``enable`` bench at every corner at -40 and 85 C: 0 runt
       pulses in the CI run of commit 1c12ea4 (schematic). The fault gave 1 runt pulse at every
       corner and temperature in the same run.
   * - 32
     - With clk stopped before en fell, or at power-up with en low and clk gated, the latches
       of the synchroniser kept their state, so strobe could stay high or the track-and-hold
       stay in hold.
     - high
     - While en is low, two timers of res_high_po into pfet gates clear both stages once clk
       has been still at either level for 60 to 81 ns, longer than a phase of a 10 MHz clk. The
       second stage's master is cleared only once strobe_enable is low. The standby bench
       stops clk low and then high.
     - ``standby_entry`` row (own row, 100 ns): 89.86 ns worst (ss, 85 C), and the
       ``standby`` row with clk stopped low and high, 6.29 and 6.36 uA at ff, in the CI run of
       commit 1c12ea4.
   * - 33
     - The preset's two pfet_01v8 of w 0.42, l 20 lay outside the kit's model bins, so a deck
       run without signoff's model-check switch stopped at ss on "Pclm is not positive".
     - medium
     - The longest device of the clear is a pfet_01v8 of w 12, l 6, inside its bin.
     - The enable bench and ``backend_clkgen.sp`` run by hand at ss without that switch (only a
       BSIM4 "Eta0 negative" warning on a minimum nfet of the bias). CI cannot show it, because
       signoff sets the switch.
   * - 34
     - At 150 MS/s, 256 cycles of clk last 1.71 us, under the 2 us wake-up limit that ready is
       meant to cover. Only the measured 1.15 us covered it.
     - medium
     - ready rises at the 320th rising clk edge after en rises, 2.13 us at 150 MS/s.
     - ``logic_ready`` row, 0 failures of 1809 checks in the CI run of commit 1c12ea4 (Icarus).
   * - 35
     - The reducer of the slice netlist tested each capacitor against 0.1 fF before adding the
       pieces on one net pair, and ignored which nets they joined. A coupling split into pieces
       would go to vss: by estimate, 0.15 fF a slice from hold_p to strobe is 2.25 fF over
       fifteen slices, about 7 mV on a hold node at the strobe edge.
     - medium
     - Each net pair is summed first, and no pair on a port of the cell is lumped.
     - ``tests/test_reduce.py`` (two small pieces on one pair, and a pair on a port) and
       ``make reduce-compare`` at ss, recorded in the CI budget document.
   * - 36
     - The preamplifier's clamp kept fully imbalanced input devices over vdsat only just at
       the hot low-supply corners (-2 mV at ff, 1.62 V, 85 C, res_high_po high, 3 mV at ss,
       1.62 V, 85 C), and the step row ran at -40 C only, with steps 62.5 mV from the nearest
       threshold, where no code can be lost.
     - medium
     - Clamp followers of 10 um in place of 5 um (38 and 43 mV of margin there). The step bench
       adds steps from full scale to -0.4375 V, +0.4375 V and 0 V, beside thresholds 1, 15 and
       8, and its row runs at both temperature ends.
     - ``th_step`` row at every corner at -40 and 85 C: 2.73 mV worst (ss, 85 C, full scale
       down) in the CI run of commit 1c12ea4 (extracted slice). ``make crossings`` runs the same
       bench at the crossings.
   * - 37
     - With the input at full scale, 1.62 V and 85 C, preamplifiers one to five LSB past
       their crossing still sit under vdsat (-20 mV at ss, -40 mV at ff, res_high_po high).
     - low
     - None. A clamp on a load tap strong enough to hold them draws tens of nA half an LSB
       from the crossing, and the step error there stays within 3.5 mV of the 7.8 mV limit.
     - The ``th_step`` runs of ``make crossings`` at those two crossings.
   * - 38
     - The track-and-hold held the difference 1.023 to 1.045 times the input at the strobe
       over the corners and crossings. Its dummies turned on from track and track_b while the
       switches were still closing, so the gain followed the 26 to 34 ps skew of those edges.
       With the references' 2%, the outer thresholds sat 0.3 to 0.4 LSB inwards, and the model
       SNDR at ff was 23.02 dB against 23.
     - medium
     - Each dummy on its own inverter inside lace_th, so that it turns on after both switches
       have opened. pfet dummies of 37 um. A track_b driver of 32/72 um, because a slower edge
       returns more switch charge to the source. The track drivers resized for -14 to 7 ps.
     - ``backend_th.sp`` at every corner and crossing outside CI, 0.993 to 1.008 at 100 and
       150 MS/s (schematic). Gain error of the thresholds -2.20% at tt in the CI run of commit
       1c12ea4, and model SNDR 24.53 dB worst (ss).
   * - 39
     - A track_b pfet of 64 um at l 0.15 leaks 44 nA/um at ff with en low, which took the
       standby current at ff to 8.91 uA against 10 uA.
     - medium
     - 72 um at l 0.18, which leaks 0.15 nA/um with 89% of the drive.
     - ``standby`` row at ff: 6.36 uA in the CI run of commit 1c12ea4 (extracted slice).
   * - 40
     - The scaled preamplifiers of the model's track-and-hold draws had no output clamps, and
       read a gain 0.005 above the full array at ff and 1.62 V.
     - low
     - Clamps with m=4 and loads split at the clamp's tap.
     - The model bench's draws; with mismatch off the draw deck gives 0.9928 against 0.9932.
   * - 41
     - ``backend_clkgen.sp`` carried no wiring on track and track_b and read the skew 19 to
       23 ps later than the quantizer's load gives it (25.4 ps at tt).
     - low
     - 15 fF on each line, as in the quantizer.
     - ``backend_clkgen.sp`` at tt, 4 ps, and the crossing runs.
   * - 42
     - A clean-clone CI run of commit 050a405 on an idle eight-core machine of this kind took
       40.8 min and 253 ngspice CPU minutes, and ramp150 at ss 14.8 min of wall time against its
       20-minute limit, because the model and agreement benches ran four ngspice processes
       each beside signoff's eight. The 5-bit version needs room in the same budget.
     - medium
     - Cheaper decks and one fault aimed at a shorter row, as the CI budget document lists, and
       command benches that start a further ngspice run only with two cores idle. No row,
       corner, temperature, sample count or limit was dropped or eased.
     - The CI run of commit 1c12ea4: 21.5 min, 129.2 ngspice CPU minutes, no ngspice run over
       8.3 min.
   * - 43
     - Every point of the model's DC sweeps fell back to gmin stepping (291 of 291 at tt), so
       the preamplifier deck took 67 to 115 s of the model bench.
     - low
     - An operating point hint on vbn in lace_bias, and the preamplifier sweep as a
       quasi-static transient of one step a microsecond (crossings within 1.2 uV of the DC
       sweep at tt).
     - Model bench at tt and ff with the same figures to the last digit printed, and the
       design failure notes.
   * - 44
     - The reducer's tests compared capacitances in farads with ``pytest.approx``, whose default
       absolute tolerance of 1e-12 passed any value.
     - low
     - The tests compare in fF.
     - ``tests/test_reduce.py``.
