CI budget
=========

CI runs ``signoff run`` whole on ``signoff/lace.toml`` and ``signoff/lace_core.toml``, with up
to eight runs at once on eight cores and then the planted faults, each of which reruns its row
at every corner. The run must end within 30 minutes on eight cores, its simulations must add
up to at most 200 CPU minutes, and no single run may take more than 10 minutes in the whole
run. The long benches meet this through five changes, none of which drops or eases a row,
corner, temperature, sample count or limit.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Bench
     - Change
   * - ramp, ramp150, power
     - The encoder runs in d_cosim as a Verilator build, and the deck keeps ngspice's default
       truncation tolerance (``set xtrtol=7``).
   * - every quantizer bench
     - The drawn slice is simulated from a reduced copy of Magic's extraction.
   * - offset
     - The sweep covers +-24 mV in place of +-40 mV, at the same 2 mV a cycle and on the same
       grid, after one lead-in cycle in place of four, and the deck solves with KLU.
   * - model
     - The block decks run side by side, four ngspice runs at a time.
   * - agreement
     - The coarse staircase runs in two parts and the fine windows in four, side by side, with
       the model's nominal block runs beside the coarse parts.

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
come from ``make reduce-compare`` on commit f39b84a. The CPU seconds are the user time of each
``signoff sim``, taken with GNU time on a machine that was running other simulations at the
same time.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at ss
     - Magic's netlist
     - Reduced
     - CPU (s), Magic's / reduced
   * - ``th_step`` step_mv at -40 C, full scale down and up, then to -0.4375, +0.4375 and 0 V
     - 1.130, 1.657, 2.216, 2.527, 2.271
     - 1.061, 1.560, 2.186, 2.495, 2.267
     - 162.9 / 117.1
   * - ``decision`` time_ns at -40 C, rising and falling q
     - 0.9524, 0.7862
     - 0.9488, 0.7824
     - 88.4 / 60.8
   * - ``kickback`` peak_mv, worst tap (12)
     - 3.684
     - 3.686
     - 83.3 / 55.5
   * - ``threshold8`` threshold8_mv and crossing8_mv at -40 C
     - -0.125, -0.0127
     - -0.125, -0.0125
     - 143.3 / 103.6

The reduced netlist moves the step error by at most 0.10 mV (the full-scale step up), against
the 7.8 mV limit, the decision time by under 4 ps and the kickback by 0.1%. Both place
threshold 8 in the same 0.25 mV step, and the pair output crosses zero 0.15 uV apart. Each run
takes 28 to 33% less CPU time with the reduced netlist. Joined parts are one known cause of
the differences. The kit's model gives one device of two fingers 0.43% more drain current and
0.23% more gm than two separate one-finger devices at the same bias (nfet_01v8_lvt, w 6 um a
finger, l 0.5 um, 1.1 V gate, ss, -40 C), and the schematics model these devices in the joined
form. The comparison must be run again on every change of the drawn slice.

Offset bench
------------

The offset bench reads one threshold on a rising ramp of 2 mV a cycle. The ramp now spans
+-24 mV, which is 6.5 times the 3.7 mV offset sigma, and starts after one cycle, since the
operating point settles every block at the first level. Its levels at the clk rises are odd
millivolts, as before, so every sample reads the same value. A sample whose threshold lies
outside the ramp prints no value and fails the run. KLU took a run from 10.2 to 7.5 s with the
same threshold, and a 1 ns largest step in place of 0.5 ns saved 12% more and was not taken.
Two samples at each temperature read -1.99 and 2.01 mV before and after (runs ``signoff sim -j 1
signoff/lace.toml offset --samples 2``).

Model and agreement benches
---------------------------

``lace.characterise`` starts every block run that waits for no other at once: the ladder, the
track-and-hold, the sixteen preamplifiers and all mismatch runs that need no common mode. The
interpolating pairs follow the preamplifiers' common mode, and the comparators that of the
pairs. The eight track-and-hold draw decks and the three comparator groups run side by side. A
semaphore holds ngspice to four runs at once (``--jobs``), each on one thread. Seeds, decks and
the order of the results are unchanged, and the model bench at ss gave the same figures to the
last digit.

The agreement bench runs the coarse staircase as two parts of 43 levels, each led in by two
cycles at its first level, and the fine windows as four parts: comparators 1 to 4, 5 to 8, 9
to 12 and 13 to 15, the last part closed by the downward repeat of comparator 1's window after
the full-scale jump from comparator 15's. The resolution (1.25 mV fine step, about 0.02 LSB)
and the settling check are unchanged.

CPU time
--------

Each figure is the user CPU time of one ``signoff sim`` of the bench at its slowest corner on
an otherwise shared machine, before (commit a4508c4) and after this change, with one thread a
run. The quantizer benches simulate the extracted slice, the offset and model benches the
schematic blocks.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 14 30

   * - Bench
     - Run
     - Before (s)
     - After (s)
     - Figure, before and after
   * - ramp
     - ss
     - 706.5
     - 131.9
     - 0 and 0 missing codes
   * - ramp150
     - ss
     - 572.9
     - 163.1
     - 0 and 0 missing codes
   * - power
     - tt
     - 145.1
     - 41.2
     - 3.2009 and 3.2026 mW
   * - decision
     - ss, -40 C
     - 37.5
     - 12.8
     - 0.9500 and 0.9486 ns, 0 and 0 wrong decisions
   * - kickback
     - ss
     - 31.0
     - 16.3
     - 4.016 and 4.112 mV
   * - offset
     - tt, 1.62 V, a sample
     - 18.8
     - 7.8
     - equal samples
   * - model
     - ss
     - 129.3 (134 s wall)
     - 160.2 (48 s wall)
     - 100% DNL yield, 24.591 dB, equal figures
   * - agreement
     - tt
     - 400.7 (402 s wall)
     - 309.5 (118 s wall)
     - 0.0141 and 0.0141 LSB

The model and agreement benches take more CPU time side by side than in series, because four to
five ngspice runs share the machine. The ramp took 137.7 s at tt and 126.3 s at ff, each with no
missing code. The decision bench at every corner and both temperatures gave 0.3696 to 0.9486 ns
and no wrong decision.

Planted faults
--------------

Each fault keeps its target. bias_diode_width and th_switch_phase rerun decision_errors, six
decision runs each, which now take 90 and 87 s in all (``signoff run -j 1 signoff/lace.toml
--only faults``), and which found 4 wrong decisions at ss and -40 C and 2 at tt and -40 C.
preamp_input_width reruns the model bench at each corner, side by side as above. On a copy with
its patch, the model bench at tt gave a DNL yield of 90.16% (``signoff sim signoff/lace.toml
model --corner tt``, 54 s), as before.

Projected CI
------------

Summed from the runs above, with the slowest corner standing in for the corners that were not
run and about 5 minutes for the flow and the core's decision runs, the simulations of a whole CI
run come to about 55 CPU minutes alone, faults included. The same sum over the runs before comes
to about 125 minutes. The largest shares are the model runs with the model fault (about 18
minutes), the ramp150 runs (8), the offset samples (8) and the ramps (7). No run takes more than
3 minutes alone, so even at three times that in a loaded run each stays inside its 10-minute
share and the 20-minute limit of the ramps.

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
