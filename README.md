# LACE

LACE is a 4-bit, 100 MS/s interpolating flash quantizer for SKY130, the fast converter of a
microcontroller. It takes a 1.0 V peak-to-peak differential input around a 1.2 V common mode
(62.5 mV LSB) and runs from 1.62 to 1.98 V over -40 to 85 C with no trim. The clock, the 20 uA
bias current and the 0.95 V and 1.45 V references come from outside.

A CMOS track-and-hold drives sixteen resistively loaded preamplifiers, each comparing the held
input with two taps of a res_high_po ladder. Fifteen interpolating pairs average adjacent
preamplifier outputs, and only these interpolated zero crossings reach the comparators, so the
preamplifiers' own crossings are discarded (punctured 2x interpolation, after Wang and Razavi,
"An 8-Bit 150-MHz CMOS A/D Converter", section II-E). Fifteen precharged StrongARM comparators
with SR latches produce the thermometer code, which a SystemVerilog encoder turns into Gray and
then binary code with bubble suppression. The core of the array, four slices of one preamplifier,
one interpolating pair and one comparator each, with the end preamplifier and a dummy column at
each end, is drawn in Magic, and every quantizer bench simulates the extracted slice. The layout
document describes the floorplan, the matching and the extracted wiring.

Between bursts the host lowers en. The bias then turns off every preamplifier and interpolating
tail, the clock generator holds the comparators in precharge and the track-and-hold in tracking,
and the quantizer draws under 10 uA. After en rises, the encoder's ready output goes high once
256 cycles of clk have given the tails time to settle.

```
 inp, inn ─► lace_th ─► hold_p, hold_n ─► 16 x lace_preamp ─► 15 x lace_interp ─► 15 x lace_comparator ─► therm[14:0] ─► lace_encoder ─► code[3:0], ready
                ▲                               ▲      ▲                               ▲                                          ▲
 clk, en ─► lace_clkgen ── track, track_b ──────┘      │                               │                             clk, rst_n, en
                       └── strobe ─────────────────────┼───────────────────────────────┘
 refp, refn ─► lace_ladder ── tap1..tap16 ─────────────┘
 ibias, en ─► lace_bias ── vbn ─► every preamplifier and interpolating tail
```

| Port | Block | Direction | Description |
|---|---|---|---|
| inp, inn | lace_quantizer | input | differential input, 0.95 to 1.45 V on each side |
| refp, refn | lace_quantizer | input | ladder references, 1.45 V and 0.95 V |
| ibias | lace_quantizer | input | 20 uA bias current |
| clk | both | input | sampling clock, sample on the rising edge |
| en | both | input | high to convert, low for standby, asynchronous to clk |
| therm[14:0] | lace_quantizer to lace_encoder | output, input | thermometer code |
| rst_n | lace_encoder | input | asynchronous reset, active low |
| code[3:0] | lace_encoder | output | binary code |
| ready | lace_encoder | output | high from the 256th rising edge of clk after en rises, low with en or rst_n low |
| vdd, vss | both | supply | 1.62 to 1.98 V and ground |

The datasheet gives the timing of en, ready and clk in standby.

## Results

The figures below are from the CI run of `.ci/run` on a clean clone of commit a01ef32, which
ran `signoff run` on `signoff/lace.toml` and `signoff/lace_core.toml` at the sign-off corners:
tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high) and ff (1.98 V, 85 C, passives low). The
quantizer benches simulate fifteen extracted slices (Magic, C only) with the track-and-hold,
ladder, bias, clock generator and end preamplifier as schematics, with junction areas and
estimated wire loads. The table calls that view "extracted slice". signoff's own table labels
these rows "met on the schematic" because the other blocks in the same bench stay schematic,
although its netlist of every such run begins with "lace_slice, extracted by Magic". The model
takes its parameters from schematic block runs at the same corner, with 40 mismatch draws a
block, and draws 10,000 instances.

| Row | Limit | Figure | Where | View |
|---|---|---|---|---|
| codes_typical | 0 missing codes | 0 | tt | extracted slice |
| codes_corners | 0 missing codes | 0 at each corner | tt, ss, ff | extracted slice |
| decision_time | 2.5 ns | 0.95 ns worst (0.37 ns best) | ss at -40 C, of every corner at -40 and 85 C | extracted slice |
| offset_sigma | 6 mV | 3.63 mV at -40 C, 3.71 mV at 85 C | tt, 1.62 V, 30 samples each | schematic |
| kickback | 12 mV | 4.02 mV at tap 12 (3.36 at tt, 3.53 at ff) | ss | extracted slice |
| power | 5 mW | 3.20 mW | tt, 1.8 V, 100 MS/s | extracted slice |
| dnl_yield | at least 99% | 100% at each corner | tt, ss, ff at 1.62 V | model |
| model_agreement | 0.2 LSB | 0.014 LSB | tt | model against extracted slice |
| logic_bench | 0 failures | 0 of 4369 checked codes | Icarus | RTL |
| logic_reset | 0 unknown bits | 0 | Icarus | RTL |
| flow_setup_slack | 0 ns | 0.534 ns (slow), 0.638 ns (fast) | 6.67 ns clock, 5% derate | routed encoder |
| flow_hold_slack | 0 ns | 0.695 ns (slow), 0.363 ns (fast) | 5% derate | routed encoder |
| flow_violations | 0 | 0 | detailed routing | routed encoder |
| decision_errors (own row) | 0 wrong decisions | 0 | every corner at -40 and 85 C | extracted slice |
| core_decision_time (own row) | 2.5 ns | 0.91 ns worst (0.37 ns best) | ss at -40 C, of every corner at -40 and 85 C | extracted core |
| sndr (stretch) | at least 23 dB | 24.14 dB worst of 100 instances (ff), 24.34 at tt, 24.59 at ss | 10 MHz full-scale sine, 1.62 V | model |
| codes_150 (stretch) | 0 missing codes | 0 at each corner | tt, ss, ff | extracted slice |

decision_errors is held by the decision bench, which moves its source to full scale of the other
sign 0.6 ns after every clk rise and counts the samples whose decision does not belong to the
input at the rise. core_decision_time is the decision time of comparator 8 in the extracted
core, with the rest of the array as schematic preamplifiers and strobe loads. The agreement
bench finds each transistor threshold to within 0.01 LSB, so its 0.014 LSB is at the edge of its
own resolution. The encoder's power at 100 MS/s from the flow's report is 0.162 mW (typical
library, 0.1 transitions a cycle on each therm input), apart from the quantizer's 3.20 mW.

`signoff run signoff/lace.toml` and `signoff run signoff/lace_core.toml` both ended SIGNOFF PASS.
`signoff/lace_core.toml` found zero DRC errors (KLayout and Magic) and an LVS match. The four
planted faults of the quantizer's configuration and the layout fault of the core's were caught.
The model fault (`preamp_input_width`, the preamplifier input devices at a tenth of their width)
lowered the model's DNL yield to 90.16% at tt, 87.64% at ss and 91.29% at ff. `signoff/pending` is empty. The datasheet gives the characteristics with their minimum, typical and maximum over the corners, and the curves.

The power-down rows were added after that CI run. Their figures come from `signoff sim` runs on
commit 590de86, one corner at a time, and the datasheet gives each corner.

| Row | Limit | Figure | Where | View |
|---|---|---|---|---|
| wakeup (own row) | 2 us | 1.15 us worst (ss, 85 C), 0.93 us best (ff, -40 C) | every corner at -40 and 85 C, en at four phases of clk | schematic |
| enable_runts (own row) | 0 pulses | 0 | the same runs | schematic |
| standby (own row) | 10 uA | 7.51 uA at ff, 0.37 uA at tt, 0.29 uA at ss | every corner | extracted slice |
| logic_ready (own row) | 0 failures | 0 of 1457 checks | Icarus | RTL |

The planted fault `bias_enable_polarity` (the vbn pull-down driven by en in place of its
inverse) was applied to a copy of that commit and raised the standby current at ff to
76.5 uA, against 7.51 uA without it. The flow on the same commit met its rows with a setup slack
of 0.561 ns (slow) and 0.650 ns (fast) and a hold slack of 0.639 ns (slow) and 0.160 ns (fast),
and the encoder grew to 1587 um2 and 0.291 mW with the wake-up count. The model bench at tt did
not finish on that commit, because the new devices change every mismatch draw and one
comparator's threshold then fell outside the search (Design failures, "Model bench stopped by
new mismatch draws").

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It judges
every row of the specification from the benches in `signoff/lace.toml`, which includes the locked
limits in `signoff/lace.limits.toml` and simulates the extracted slice wherever a bench holds
one. `signoff/lace_core.toml` checks the drawn core alone: DRC, LVS, extraction and the core's
decision time. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on items listed in `signoff/pending`.

## Getting started

The design machine provides ngspice 45, Icarus Verilog 13, Magic, Netgen, Yosys, OpenROAD with
the stock OpenROAD flow under `FLOW_HOME` (`/opt/orfs/flow` when unset), `signoff`, Python 3.11
and the sky130A PDK under `PDK_ROOT`. Each of the two commands below installs the Python packages
(`requirements.txt`), builds the encoder's cosimulation image and draws the layout before it runs.

| Command | What it does |
|---|---|
| `make ramp` | converts the slow ramp at tt on the whole quantizer and prints the codes seen |
| `make test` | runs the pytest tests of the measurements and the encoder testbench |

Other targets:

| Target | What it does |
|---|---|
| `make signoff` | `signoff run` on `signoff/lace.toml` and then `signoff/lace_core.toml`, every row at every corner |
| `make sim-BENCH CORNER=ss` | one bench at one corner, for example `make sim-decision CORNER=ss` |
| `make layout` | draws every cell from its Magic script in `layout/` into `build/gds` |
| `make pictures` | renders the slice and the core from `build/gds` into `doc/` with KLayout's Python module |
| `make crossings` | runs each block's shortest bench and the decision bench at the seven crossings, outside CI |
| `make flow` | runs the encoder through the stock OpenROAD flow and prints its slack, violations and power |
| `make curves` | runs the ramp at tt and the model bench at each corner, and draws the datasheet's curves into `doc/` |
| `make tables` | regenerates the gm/ID and delay tables in `lace/tables` from kit sweeps |
| `make cases` | regenerates the ramp traces in `tests/cases` |

CI runs `.ci/run`, which builds, runs `make test`, runs `signoff run` whole on every configuration
in `signoff/` and prints `signoff/pending`.

## Benches

The times are wall-clock times of one run at tt in the CI run of commit ea52273, with up to eight
runs sharing the machine's eight cores. The model, agreement and flow times are from the CI run of
commit a01ef32.

| Bench | Circuit | Prints | Time at tt |
|---|---|---|---|
| ramp | lace_quantizer and the encoder in d_cosim, ramp from -0.53 to +0.53 V in 170 cycles at 100 MS/s | missing_codes | 14.2 min |
| ramp150 | the same at 150 MS/s | missing_codes | 14.8 min |
| decision | lace_quantizer, samples of +5 mV, -5 mV and full scale of both signs around threshold 8, the source moved to the next sample 0.6 ns after each clk rise | time_ns from the falling clock edge to therm7 at half supply, wrong_decisions | 44 to 52 s a temperature |
| offset | track-and-hold, ladder, bias, clock generator, 16 preamplifiers, interpolating pairs 7 to 9, comparator 8 and the strobe gates of the other fourteen comparators, ramp of 2 mV a cycle across +-40 mV | vos_mv | 25 s a sample |
| kickback | lace_quantizer, full-scale steps both ways | peak_mv at each of the 16 taps | 31 s |
| power | lace_quantizer and encoder, 2.3 MHz full-scale sine | power_mw from vdd, refp and refn, with the bias current drawn from vdd | 4.0 min |
| encoder | Icarus testbench of lace_encoder against a reference model, a reset test, and ready with en raised at six phases of clk | failures, unknown_bits, ready_failures | 3 s |
| model | block runs of the track-and-hold, ladder, preamplifiers, interpolating pairs, comparator and clock generator with 40 mismatch draws each, and `.noise`, then the model with 10,000 instances | dnl_yield_pct, sndr_db and the model's other figures | 3.9 to 5.0 min a corner |
| agreement | nominal block runs and the model's thresholds, then lace_quantizer with a coarse staircase of 12.5 mV and four levels of 1.25 mV around each threshold | threshold_error_lsb | 13.9 min |
| flow | the stock OpenROAD flow on lace_encoder, sky130hd, 6.67 ns, slow and fast libraries, 5% derate | setup_slack_ns and hold_slack_ns at each corner, route_violations, power_uw | 2.0 min |
| core_decision | lace_core as comparators 6 to 9 and preamplifier 10, with the track-and-hold, ladder, bias, clock generator, the other eleven preamplifiers and strobe loads, the decision bench's samples | time_ns of comparator 8, wrong_decisions | 11 to 16 s a temperature |
| wakeup | bias, clock generator with the strobe gates of fifteen comparators, track-and-hold, sixteen preamplifiers and fifteen interpolating pairs, inputs and references at 1.2 V, en falling and rising 300 ns later at one phase of clk, clk stopped after 45 cycles | wakeup_us, off_ns, runt_pulses | 13 to 14 s a phase and temperature, alone |
| standby | lace_quantizer, inputs and references at 1.2 V, en low from 22 ns and clk stopped low from 50 ns | standby_ua | 12 to 13 s, alone |

The whole CI run (`.ci/run` on a clean clone of commit a01ef32 with an empty HOME) took 33.8 min
on eight cores, a little over the 30 min aimed at. Its simulations add up to 173 min. The spec
check of `signoff/lace.toml` ran for 25.9 min of wall time and its faults for 7.0 min, of which the
model fault's three model runs take most, and `signoff/lace_core.toml` for under a minute. A
two-core machine needs about an hour and a half. The longest single runs are the ramps, 14 to 19
min each, and the agreement bench, 14 min.

The power-down benches came later. The wake-up row runs 24 times (three corners, two
temperatures, four phases of en) at 13 to 14 s of CPU each, and the standby row three times at
12 to 13 s, with its fault three times more, about 6.3 CPU minutes in all when run alone on
commit 590de86. The encoder bench gains about a second.

Every transistor bench feeds the inputs through 100 Ohm a side, the clock through 50 Ohm with 100 ps edges,
the references through 10 Ohm, the bias current with 1 MOhm across it and en through 1 kOhm with
100 ps edges, and contains lace_bias and lace_clkgen. en stays high unless a bench moves it. The measurements that the project writes itself are in `lace/` with tests in
`tests/`.

## Source tree

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block, with the reason for each size beside the device |
| layout | one Magic script per drawn cell, their shared painting procedures, the batch driver and the picture script |
| rtl | lace_encoder.sv and its build rules |
| flow | the OpenROAD configuration, constraints, timing and power scripts, and the flow script |
| benches | ngspice decks, the shared bench fixture, the encoder testbench, block decks, the model's characterisation decks, the agreement decks |
| lace | Python package: sizing tables and their generator, measurements, block characterisation, the model, the agreement bench |
| signoff | lace.toml, the locked lace.limits.toml, lace_core.toml, pending |
| sweeps | the crossing runs and their configuration, outside CI |
| doc | datasheet, layout, crossings, design review table, block notes, design failure notes, curves and their script, layout pictures |
| tests | pytest tests, tests/cases, tests/faults |
