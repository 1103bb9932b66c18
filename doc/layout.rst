Layout
======

The drawn core is ``lace_core``: four copies of ``lace_slice`` side by side at a 40 um pitch,
the end preamplifier in a fifth column and a dummy column at each end. A slice holds one
preamplifier, one interpolating pair and one comparator with its latch, stacked in one column
with the ladder side at the top. Each cell is drawn by a short Magic script in ``layout/`` from
the kit's device generators and explicit wires, and ``make layout`` writes the GDS of every
cell to ``build/gds``. The quantizer's benches simulate the extracted slice fifteen times,
and the end preamplifier stays a schematic there.

.. image:: lace_core.png
   :width: 100%

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Size (um)
     - Contents
   * - ``lace_comparator``
     - ``layout/lace_comparator.tcl``
     - 40 x 30.05
     - StrongARM, SR latch and output inverters
   * - ``lace_interp``
     - ``layout/lace_interp.tcl``
     - 40 x 35.2
     - input pair, tail in three parts, two loads of six segments
   * - ``lace_preamp``
     - ``layout/lace_preamp.tcl``
     - 40 x 45.1
     - two input pairs, two tails, two loads of six segments, output clamp
   * - ``lace_slice``
     - ``layout/lace_slice.tcl``
     - 40 x 110.35
     - the three blocks above, from the bottom, with the buses
   * - ``lace_dummy``
     - ``layout/lace_dummy.tcl``
     - 6.4 x 80.3
     - dummy strips and transistors beside the pair and the preamplifier
   * - ``lace_core``
     - ``layout/lace_core.tcl``
     - 212.8 x 110.35
     - dummy column, four slices, end preamplifier, dummy column

The blocks use local interconnect, metal 1 and metal 2 only, and keep 0.75 um from the
column edges, so neighbouring slices are clean when abutted. Every block port is a metal 2
pad. The slice level runs its buses horizontally on metal 3 from edge to edge and its
vertical connections on metal 4, so slices join by abutment and no slice-level wire crosses
a block's own wiring.

.. list-table:: Slice buses on metal 3, height of the centre line above the slice's bottom edge
   :header-rows: 1

   * - Net
     - Height (um)
     - Width (um)
   * - vss
     - 4.0, 36.0, 71.0
     - 1.0
   * - vdd
     - 11.7, 38.0, 72.5
     - 1.0
   * - strobe
     - 13.2
     - 0.6
   * - own (left edge) and next (right edge)
     - 66.5
     - 0.6
   * - inn (hold_n)
     - 91.4
     - 0.6
   * - inp (hold_p)
     - 92.6
     - 0.6
   * - vbn
     - 109.3
     - 0.6

The three vss buses are joined by a 1 um metal 4 strap at x = 7 um and the three vdd buses
by one at x = 33 um. own leaves the preamplifier's outn to the left edge and next enters
from the right edge to the interpolating pair's inn, both at 66.5 um, so the next of one
slice is the own of its right-hand neighbour. The taps refp and refn come in on metal 4 from
the top edge at x = 16.025 um and 23.425 um. q and qb leave on metal 4 at the bottom edge at
x = 24.6 um and 15.4 um.

Matching and dummies
--------------------

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Preamplifier input devices
     - one row of halves of w = 6 um: dummy, xm1 xm2 xm2 xm1, xm3 xm4 xm4 xm3, dummy, every
       half with its source on the same side
   * - Preamplifier output clamp
     - one row of halves of w = 5 um beside the input row, sharing the right side of its
       ring: dummy, xclamp_p xclamp_n xclamp_n xclamp_p, dummy, sources on the left
   * - Preamplifier tails
     - one row of halves of w = 8.75 um: dummy, xm5 xm6 xm6 xm5, dummy
   * - Preamplifier and pair loads
     - fourteen res_high_po_1p41 strips, six segments a load interleaved ABBAABBAABBA, a
       dummy strip at each end
   * - Interpolating input pair
     - halves of w = 3 um: dummy, xm1 xm2 xm2 xm1, dummy, with the tail in three parts of
       w = 7 um beside them
   * - StrongARM
     - mirror image about the column's centre line: input pair with dummies at its outer
       ends, latch nfets, latch pfets, precharge pfets and the tail in two halves, each as a
       mirrored pair
   * - Array ends
     - a dummy column beside the first slice and one beside the end preamplifier, with
       resistor strips and transistors at the heights of the load and input rows

The output clamp sits in the free space to the right of the input row, between the loads
and the tail row. Its sources take the output tracks, which continue under the row from the
input devices, and its drains take vdd from the load terminals on a metal 2 line at x = 37.5 um.
Each gate goes to the tap two segments above the other output: load_p4 is the lower u-turn of
strips 3 and 7 and rises on metal 2 over strip 7, and load_n4 is the lower bridge of strips 4
and 5 and crosses the loads on metal 1 at 9 um to a metal 2 riser at x = 38.3 um. Both cross
the output tracks on metal 1, and the two gate tracks run above the clamp at 28.2 um and
28.9 um, clear of the hold buses on metal 3. The clamp halves are as tall as the ring allows
under those tracks, so the row lies under the hold buses as the input row does.

Every dummy has all its terminals on vss, so LVS drops it. Splitting a transistor moves it
to the model bin of its finger width, so the schematics carry the drawn finger count
(``nf``), and the pair's tail is three fingers of 7 um, which stays in the bin of the bias
diode. The loads are written in the schematics as the six series segments that are drawn,
each with its own end resistance.

Extracted wiring
----------------

The figures below are from the C-only Magic extraction that ``signoff extract
signoff/lace.toml lace_slice`` and ``signoff extract signoff/lace_core.toml lace_core`` write
to ``build/extracted``. Each is the total of the wiring capacitors on a net, coupling
included.

.. list-table::
   :header-rows: 1

   * - Net
     - Slice (fF)
     - Core (fF)
   * - all wiring
     - 285.5
     - 1259.7
   * - inp, inn (hold_p, hold_n)
     - 9.9, 10.0
     - 49.2, 49.8
   * - refp, refn
     - 4.0, 4.1
     - 4.0, 4.1 a slice
   * - preamplifier outp
     - 20.7
     - 20.7 a slice
   * - own and next (preamplifier outn)
     - 18.6 and 5.2
     - 23.8 between two slices
   * - load taps load_p4, load_n4
     - 10.9, 9.1
     - 10.9, 9.1 a slice
   * - comparator inputs
     - 8.0, 8.0
     -
   * - strobe
     - 10.7
     - 42.7
   * - vbn
     - 30.9
     - 138.8
   * - q, qb
     - 3.0, 3.0
     - 3.0 a slice

The preamplifier's two outputs differ by about 3 fF, because outn runs to the neighbouring
slice. That difference only shifts the settling of the preamplifier outputs by a few
percent and does not enter the held threshold. The output clamp and its tracks add about
4.9 fF to each output and 0.5 fF to each hold bus of a slice, of which the widening of the
clamp halves from 2.5 to 5 um added 1.3 fF and 0.1 fF.

Checks
------

``signoff/lace_core.toml`` runs DRC (the kit's KLayout deck and Magic's full rules), LVS
(Magic extraction against ``cells/lace_core.spice``) and the extraction of ``lace_core``,
and holds the core's decision time at 5 mV overdrive (``benches/core_decision.sp``) to the
specification's 2.5 ns at tt, ss and ff and both temperature ends. The planted layout fault
``tests/faults/slice_inn_on_inp.patch`` drops the preamplifier's inn pad onto the inp bus,
which LVS must catch. No antenna or density rule is run. In the CI run of commit ea52273 this
configuration ended SIGNOFF PASS: DRC clean in both decks, LVS matched, the fault caught by
LVS, and a core decision time of 0.91 ns at worst (ss, -40 C) against 2.5 ns.

The pictures ``lace_core.png`` and ``lace_slice.png`` are made by ``layout/picture.py`` from
the built GDS (``make pictures``).

.. image:: lace_slice.png
   :width: 30%
