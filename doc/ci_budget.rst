CI budget
=========

CI runs ``signoff run`` whole on ``signoff/lace.toml`` and ``signoff/lace_core.toml``, with up
to eight bench runs at once on eight cores and then the planted faults, each of which reruns
its row at every corner of that row. The run must end within 30 minutes on eight cores, its
simulations must add up to at most 200 CPU minutes, and no single run may take more than 10
minutes of wall time in the whole run. The 5-bit version needs room in the same budget, so
LACE's two configurations are held to two thirds of the 253 ngspice CPU minutes recorded for a
clean-clone CI run of commit 050a405 on an idle eight-core machine of this kind, which took
40.8 minutes. In that run the model bench with its planted fault and the agreement bench took
119 of the 253 minutes, the offset bench 38, the four ramp benches 45 and the wake-up bench 20,
and ramp150 at ss took 14.8 minutes of wall time for 8.1 CPU minutes, because the command benches
ran four ngspice processes each beside signoff's eight runs.

No row, corner, temperature, sample count or limit was dropped or eased on the way. The
changes below were made in two rounds. Each figure that they moved is given with the run that
showed it unchanged or within the stated amount.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Change
   * - every command bench
     - ``lace.cores.Slots`` starts a bench's first ngspice run at once and a further one only
       while two cores or more are idle, read from the count of runnable processes in
       ``/proc/loadavg``, up to four. Among signoff's eight runs a command bench therefore keeps
       to about one core, and in the planted-fault phase it spreads over the idle ones.
   * - model
     - The decks drive their blocks from ``lace_clock_path``, the clock generator less its
       enable logic, with both gates enabled as with en high, which takes about 80 transistors
       out of each of the forty track-and-hold copies. The preamplifiers are swept as a
       quasi-static transient of one step a microsecond in place of a DC sweep, whose every point
       fell back to gmin stepping at tt and ff. The preamplifier draws are swept across +-40 mV
       and again across the whole window only where a crossing lies beyond it. The comparator
       draws stop after the second ramp, at 5 mV steps across +-12.5 mV. lace_bias carries an
       operating point hint on vbn. The model bench gave the same figures to the last digit
       printed at tt and ff with the quasi-static sweep as with the DC sweep, and the same SNDR
       at every corner (24.53 to 24.63 dB) in the CI runs of commits 4334919 and 1c12ea4,
       before and after the clock path.
   * - preamp_input_width
     - The fault is aimed at the own row ``model_offset_sigma`` on the model bench at tt, in
       place of ``dnl_yield`` at three corners, so it reruns one model run in place of three.
   * - agreement
     - The fine windows, five levels of 1.25 mV, are placed around the model's nominal
       thresholds, which the bench computes first. The coarse staircase of 12.5 mV runs only
       if a window holds no flip, so the transistor threshold never depends on the prediction.
   * - offset
     - A coarse pass of 8 mV levels stops at its first high decision, and a fine pass of 2 mV
       levels across that step stops at its own first high decision and the clk rise after it.
       The offsets read the same as on the single 2 mV ramp, on the same odd-millivolt grid.
   * - ramp, ramp150
     - The ramp covers full scale, -0.5 to +0.5 V, in 160 cycles in place of -0.53 to +0.53 V in
       170, still ten cycles a code.
   * - decision, core_decision
     - The samples start at 25 ns, two full-scale samples after the operating point, in place
       of 45 ns. The decision times at ss and -40 C moved by under 0.5 ps.
   * - wakeup
     - clk runs only from 30 ns before en rises, and the largest step is 10 ns once clk stops.
       Wake-up and turn-off times unchanged at ss, 85 C and ff, -40 C.
   * - th_step
     - Every level is held three samples, and the largest step is 0.4 ns. The step errors at
       ss and 85 C moved by at most 0.08 mV.
   * - enable
     - The largest step is 2 ns, which moved the standby entry time by 0.64 ns at ss and 85 C.
   * - bias_diode_width
     - The fault is aimed at the ``power`` row, one run at tt, in place of six decision runs.
   * - every quantizer bench
     - The drawn slice is simulated from a reduced copy of Magic's extraction, the encoder runs
       in d_cosim as a Verilator build, and the decks that hold it keep ngspice's default
       truncation tolerance (``set xtrtol=7``). These were the first round.

The CI run
----------

The CI run of ``.ci/run`` on a clean clone of commit 1c12ea4 with an empty HOME, on this
otherwise idle eight-core machine, passed both configurations in 21.5 minutes of wall time.
Its ngspice processes used 129.2 CPU minutes, 51% of the 253 recorded before, read by putting
on PATH a one-line ``ngspice`` that runs the real one under GNU time. The longest single ngspice
run took 8.3 minutes (ramp at ss), the longest model bench run 5.3 minutes (ss) and the
agreement bench 9.7 minutes, all of whose ngspice runs went one at a time. The agreement
bench's windows were cut from six levels to five after that run, which takes about a seventh
off its quantizer runs.

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (min)
   * - ramp
     - 3
     - 23.3
     - 8.3 (ss)
   * - ramp150
     - 3
     - 19.0
     - 6.7
   * - offset
     - 60
     - 15.7
     - 0.4
   * - model
     - 3 (81 ngspice runs)
     - 14.5
     - 5.3 (bench), 0.5 (ngspice)
   * - agreement
     - 1 (14 ngspice runs)
     - 9.7
     - 9.7 (bench), 2.6 (ngspice)
   * - th_step
     - 6
     - 7.4
     - 1.3
   * - decision
     - 6
     - 4.9
     - 1.1
   * - wakeup
     - 24
     - 4.8
     - 0.3
   * - enable
     - 6
     - 3.7
     - 0.8
   * - kickback
     - 3
     - 2.8
     - 1.0
   * - power
     - 1
     - 2.3
     - 2.3
   * - standby
     - 3
     - 1.3
     - 0.5
   * - core_decision (``lace_core.toml``)
     - 6
     - 3.4
     - 0.7
   * - faults: th_switch_phase, clear_timer_length, preamp_input_width, bias_diode_width,
       bias_enable_polarity
     - 6, 6, 1, 1, 3
     - 4.5, 4.4, 3.9, 1.8, 1.4
     - 1.0, 1.0, 1.7 (bench), 1.8, 0.5
   * - total
     -
     - 129.2
     -

The same benches run one at a time before the second round, each at its slowest corner on
commit 5e300c6 (the design of commit 050a405 with the ready count of 320) while four to seven
other simulations shared the machine, took the CPU seconds below, which set where the work
went. They are not comparable run for run with the CI figures above, because the load differed.

.. list-table::
   :header-rows: 1
   :widths: 30 24 20

   * - Bench
     - Run
     - CPU (s)
   * - ramp
     - ss
     - 551.7
   * - ramp150
     - ss
     - 472.5
   * - model (one ngspice run at a time)
     - ss
     - 781
   * - agreement
     - tt
     - 963.4
   * - power
     - tt
     - 112.1
   * - decision
     - ss, -40 C
     - 60.2
   * - th_step
     - ss
     - 52.9
   * - kickback
     - ss
     - 47.8
   * - wakeup
     - ss, 85 C, phase 0
     - 37.1
   * - offset, a sample
     - tt, 85 C
     - 36.7
   * - standby
     - ff
     - 17.7

Encoder cosimulation
--------------------

``make encoder`` builds ``build/lace_encoder_cosim.so`` with ngspice's ``vlnggen`` script, which
runs Verilator on ``rtl/lace_encoder.sv`` and the wrapper ``benches/encoder/lace_encoder_cosim.v``.
The wrapper has one input vector and one output vector, because ``vlnggen`` reorders the ports of
a Verilator build. The bridges and the sampling of ``code[3:0]`` by ``lace.ramp`` are unchanged.
Verilator simulates two states, so an unknown bit can no longer leave the encoder. The reset
state is checked in Icarus by the encoder bench (row logic_reset), and ``lace.ramp`` still fails a
run on any code bit that is mid-rail at a sampling instant.

The cosimulation writes "XSPICE time is behind vtime" into the log about once every 100 ns of a
ramp, with the two times apart by under 10 fs, which is the rounding of the Verilator build's
own time. The message changes nothing in the run. In the CI run of commit aaf5e9c the ramp at ss
logged it eleven times and saw every code.

XSPICE lowers ngspice's truncation tolerance ``trtol`` from 7 to 1 for the whole circuit as soon
as a deck holds an ``A`` device. The decks that hold the encoder set the control variable
``xtrtol`` to 7 before ``run``, so their transistors are integrated as in every bench without the
encoder. The bridges and the encoder are digital and need no finer step. On the first 200 ns of
the ramp at tt with the reduced slice, the bridges and the encoder then add 2% to the Newton
iterations (7249 against 7112 with neither), so the breakpoints that their events set cost little.

``tests/test_cosim.py`` runs ``benches/encoder/cosim_check.sp`` on the built library. Eight codes
must match the codes written in the deck, and the same deck with the output bits swapped must
fail.

Reduced slice
-------------

``make slice`` takes Magic's extraction of ``lace_slice`` (``signoff extract`` with
``slice_netlist`` set empty, which gives Magic's own netlist) and writes
``build/reduced/lace_slice.spice`` with ``python3 -m lace.reduce``. The slice's entry in
``signoff/lace.toml`` points at that file, and signoff checks that it matches the schematic and
holds at least half of Magic's capacitance. The reduction works on the netlist's topology alone,
so every drawn cell can go through it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Rule
   * - shorted devices
     - A device whose terminals are all on one net is dropped.
   * - parallel parts
     - Transistors on the same four nets (drain and source in either order) with the same
       model, length, finger width and other parameters become one device with ``nf`` equal to
       the number of fingers. Width, areas and perimeters are added, oriented as the first part.
   * - capacitors
     - Capacitors between one pair of nets are added into one before any is judged. A pair of
       internal nets whose sum is under 0.1 fF is moved to ``vss`` at both ends, so every net
       keeps its total capacitance. A pair that touches a port of the cell stays in place
       whatever its size, because the fifteen slices add their pieces on the same hold bus,
       tap, strobe or neighbour output.

A layout change can split one coupling into several pieces under 0.1 fF. Judged piece by piece,
a coupling of 0.15 fF a slice from hold_p to strobe would go to ``vss`` in every slice, although
the fifteen slices add up to 2.25 fF on that hold node, by estimate about 7 mV at the strobe
edge.

On the slice as drawn, 85 devices become 58 (14 shorted dummies dropped, 13 parts joined into
the nf devices of the schematics), which leaves 34 transistors of Magic's 57. Magic writes one
capacitor a net pair, 251 in all, of which 86 are under 0.1 fF (2.14 fF). The 45 pairs of
internal nets among them (1.10 fF) move to ``vss``, and the 41 on ports (1.05 fF, the largest
0.089 fF, inp to refn 0.078 fF and inn to refp 0.068 fF) stay, which leaves 206 capacitors. The
joined devices carry one mismatch draw each in a run with samples. No bench with samples
simulates the slice.

``make reduce-compare`` runs four benches at ss on the whole quantizer, once with Magic's
netlist (``-D slice_netlist=build/extracted/lace_slice.spice``) and once with the reduced one,
with the rest of the quantizer as schematics. ``benches/threshold8.sp`` (configuration
``sweeps/reduce.toml``) ramps the input by 0.25 mV a cycle across threshold 8 and prints the
midpoint between the last low and the first high decision of comparator 8 and the zero
crossing of its interpolating pair's output, read just before the strobe. The figures below
come from ``make reduce-compare`` on the design of commit 1c12ea4. The CPU seconds are the user
time of each ``signoff sim``, taken with GNU time on a machine that was running other
simulations at the same time.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at ss
     - Magic's netlist
     - Reduced
     - CPU (s), Magic's / reduced
   * - ``th_step`` step_mv at -40 C, full scale down and up, then to -0.4375, +0.4375 and 0 V
     - 1.061, 1.512, 2.095, 2.366, 2.124
     - 0.992, 1.425, 2.049, 2.366, 2.114
     - 120.3 / 87.0
   * - ``decision`` time_ns at -40 C, rising and falling q
     - 0.9763, 0.7838
     - 0.9699, 0.7809
     - 63.1 / 37.4
   * - ``kickback`` peak_mv, worst tap (12)
     - 3.324
     - 3.327
     - 88.2 / 40.3
   * - ``threshold8`` threshold8_mv and crossing8_mv at -40 C
     - -0.125, -0.0039
     - -0.125, -0.0035
     - 148.9 / 76.8

The reduced netlist moves the step error by at most 0.09 mV (the full-scale step up), against
the 7.8 mV limit, the decision time by under 7 ps and the kickback by 0.1%. Both place
threshold 8 in the same 0.25 mV step, and the pair output crosses zero 0.4 uV apart. Each run
takes 28 to 54% less CPU time with the reduced netlist. The same comparison on the design of
commit f39b84a, before the track-and-hold's mend, gave at most 0.10 mV, 4 ps and 0.1%. Joined
parts are one known cause of the differences. The kit's model gives one device of two fingers
0.43% more drain current and 0.23% more gm than two separate one-finger devices at the same
bias (nfet_01v8_lvt, w 6 um a finger, l 0.5 um, 1.1 V gate, ss, -40 C), and the schematics
model these devices in the joined form. The comparison must be run again on every change of
the drawn slice.

Offset bench
------------

The offset bench reads one threshold of comparator 8 on rising levels. A coarse pass steps
8 mV a cycle from -23 mV and stops at the first decision that goes high after the lead-in (an
ngspice ``stop when`` breakpoint). A fine pass, after an ``alterparam`` and a ``reset`` that keep
the sample's mismatch, steps 2 mV a cycle from the last low coarse level and stops at its own
first high decision and the clk rise after it, before which the decision is read. The span is
+-24 mV, 6.5 times the offset sigma, and a sample whose coarse pass finds no step writes no
file, so its reading fails. Four samples at tt, -40 C (seed 7) and two at 85 C read the same
offsets with the passes as with the single 2 mV ramp. The coarse stop took 20% off the CPU
time of those samples, and the fine stop 6% more.

Model and agreement benches
---------------------------

``lace.characterise`` starts every block run that waits for no other at once, and the
interpolating pairs and comparators follow the common mode of the stage before. The runs take
slots from ``lace.cores.Slots``. The model decks hold ``lace_clock_path``, which
``cells/lace_clkgen.spice`` defines beside ``lace_clkgen``, with track_enable and strobe_enable
on vdd. The enable logic plays no part with en high, and every clock edge that the blocks see
still comes from the cell's own buffers, delay and drivers. The comparator draws are read to
5 mV at the comparator's input, which a preamplifier and a pair divide by about 20, so the
step adds about 0.07 mV rms at the converter input against a threshold sigma of about 4 mV.

The agreement bench first runs the model's nominal block runs, then places each comparator's
fine window of five 1.25 mV levels about the model's threshold, in four parts side by side as
before, the last closed by the downward repeat of comparator 1's window. A comparator whose
window reads one level throughout sends the whole measurement back to the coarse staircase of
12.5 mV and the fine windows about its estimates, as before. In the CI run of commit 1c12ea4 the
windows held every flip, and the largest difference from the model was 0.0096 LSB.

Planted faults
--------------

preamp_input_width reruns the model bench at tt alone, through the own row
``model_offset_sigma``, and gave 12.90 mV against 6 mV in the CI run of commit 1c12ea4.
bias_diode_width reruns the power bench once and gave 6.97 mW against 5 mW.
th_switch_phase reruns the decision bench at six corners and temperatures (2 wrong decisions
at each), and clear_timer_length the enable bench at six (1 runt pulse at each). Aimed at the
kickback row, th_switch_phase gave 9.81 mV at ff against 12 mV, so it stays on the decision
row.

Failure notes
-------------

Cosimulation tightened the whole circuit's time step
   The ramp took more than twice the time points of the same deck without the encoder. ngspice prints
   "Reducing trtol to 1 for xspice 'A' devices" and applies it to every device. On the first
   200 ns of the ramp at tt the deck took 14731 iterations and 4104 time points, and 7238 and
   1760 with ``set xtrtol=7``, which cut its CPU time from 58.7 to 38.5 s.

Icarus shim cost at every time point
   With ``xtrtol=7`` the Icarus encoder still cost a third of the run (38.5 s against 28.4 s
   for a Verilator build at the same 7238 iterations). d_cosim steps the co-simulator at every
   accepted time point, and a step of the Icarus shim costs far more than a call into the
   compiled Verilator model. Reading ``code[3:0]`` from the event nodes with ``eprvcd`` in place of the
   ``dac_bridge`` instances saved 2% and was not kept.

Extracted slice cost in its parts and dummies
   Magic's netlist carries every finger as its own transistor and every dummy, 51 transistors
   a slice against 33 in the schematics. The decision deck at ss took
   24.7 s with Magic's netlist, 23.2 s without the shorted devices and 15.3 s with the parts
   joined as well.

Offset samples on a shifted grid
   The first shortened offset ramp started its rise at 15 ns, which put the clk rises on even
   millivolts, and every sample read 1 mV away from its earlier value. Starting the rise at
   10 ns restores the odd-millivolt grid and the earlier values.

Reduced netlist needs an extraction that ignores it
   ``signoff extract`` on ``signoff/lace.toml`` refuses to run while the slice's ``extracted``
   file is missing. The path is therefore the entry ``slice_netlist`` of ``[vars]``, and
   ``make slice`` extracts with ``-D slice_netlist=``, which gives Magic's netlist.

CI run over its budget after the hardening
   The first clean-clone CI run of the hardened design (commit 4334919) passed every row and
   fault but took 32.6 minutes and 203.5 ngspice CPU minutes, and ramp150 at ss took 11.7
   minutes of wall time. The clear of the clock generator added about 35 transistors to each of
   the forty track-and-hold copies of the model's draw decks, whose CPU time doubled. The
   preamplifier DC sweeps still stepped gmin at every point at tt and ff. The command benches
   started a further run whenever fewer processes were runnable than there are cores, which a
   finishing bench often allowed, so the machine ran well over eight processes. The clock
   path, the quasi-static sweep, the predicted fine windows, the stops of the offset bench and
   a further run only with two cores idle brought the next run (commit 1c12ea4) to 21.5 minutes
   and 129.2 CPU minutes.

Device bypass moved the held values
   ``.option bypass=1`` took a track-and-hold draw deck from 21.8 to 15.7 s and a 200 ns cut of
   the ramp from 64 to 58 s, but moved the copies' offsets by up to 0.54 mV and their gains by
   0.15%, so it was not taken.

Ramp step settings
   On a 200 ns cut of the ramp at tt a largest step of 1 ns in place of 0.5 ns saved 3%, Gear
   integration took 50% longer, and ``xtrtol`` of 14 and 25 in place of 7 saved 12% and 25% with
   fewer points on every edge. None was taken, because device evaluation, 75% of the run, is set
   by the transistors of the quantizer and not by the step.

Enable bench at a 5 ns largest step
   A largest step of 5 ns saved 19% of the enable bench but moved the standby entry time at ss
   and 85 C from 90.48 to 86.18 ns, because the clear's slow ramps were followed too coarsely.
   2 ns moved it by 0.64 ns and was taken.

Step fault aimed at kickback
   Aimed at the kickback row, which runs three times in place of six, th_switch_phase gave at
   most 9.81 mV (ff) against 12 mV, so it was not caught there and stays on decision_errors.
