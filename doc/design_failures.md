# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix. The
figures are from schematic runs of the named deck.

## Preamplifier offset above budget

Input devices of 4.5 um2 (w = 9 um, l = 0.5 um) gave a preamplifier offset sigma of 6.3, 5.5 and
4.6 mV on seeds 1 to 3 at tt (`benches/blocks/frontend_offset.sp`), pooled 5.5 mV against the
5.1 mV budget. The two input pairs add in quadrature, so the kit's lvt mismatch leaves no margin
at this size. The devices were widened to 12 um (6 um2), which gives a pooled 4.8 mV. The cost
is a longer preamplifier time constant and more capacitance on the hold nodes.

## Interpolating gain below 4 at ff

An interpolating input pair of w = 5 um gave a gain of 3.84 at ff (`frontend_chain.sp`). A width
of 6 um lowers the current density and raises gm/ID, which gives 4.05.

## Track delay too long

The first track delay was 1.41 ns at tt against about 0.85 ns (`backend_clkgen.sp`), because
each delay inverter drove 60 fF. The loads were cut to 26 fF (a 3.6 um square cap_mim_m3_1),
which gives 0.86 ns at tt and 1.47 ns at ss.

## track_b late against track

track_b rose 55 ps after track fell at tt (`backend_clkgen.sp`). The track_b path had a 2 um
splitting inverter and a 12 um driver on the larger pfet gate load. A 4 um splitter and a 16 um
driver bring the skew to 16 ps at tt and within 25 ps at every corner.

## Bench time step

The first decision deck ran `.tran 20p 105n`, and ngspice limits its largest step to the print
step, so the run took 5500 time points and 52 s of analysis for 105 ns. At that rate the ramp
would have needed close to an hour a corner. The transient decks now give a largest step of
0.2 ns (decision, kickback) or 0.5 ns (ramp, offset, power) and leave the rest to the truncation
error control. The decision time at tt and -40 C moved from 0.502 to 0.493 ns.

## Encoder cosimulation at ss

The first CI run lost the ramp at ss. Near 715 ns ngspice rejected a time point and stepped
back by 9 ps, after Icarus had already advanced, and the cosimulation shim reported a time
reversal, which voids the run. The encoder and its cosimulation wrapper were compiled with a
1 ps precision, so any step back longer than 1 ps was an error. Both now use a 1 ns precision,
which covers the 0.5 ns largest step of the ramp deck. The encoder has no delays of its own, so
its function is unchanged, and the ramp at ss then saw every code with no reversal.
