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
320 cycles of clk have given the tails time to settle, 2.13 us even at 150 MS/s. The host may
stop clk, low or high, and restart it at any time around en, and with clk stopped the quantizer
is in standby within 100 ns of en falling.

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
| ready | lace_encoder | output | high from the 320th rising edge of clk after en rises, low with en or rst_n low |
| vdd, vss | both | supply | 1.62 to 1.98 V and ground |

The datasheet gives the timing of en, ready and clk in standby.

## Results

The figures below are from the CI run of `.ci/run` on a clean clone of commit 1c12ea4 with an
empty HOME, which ran `signoff run` on `signoff/lace.toml` and `signoff/lace_core.toml` at the
sign-off corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high) and ff (1.98 V, 85 C,
passives low). The quantizer benches simulate fifteen extracted slices with the track-and-hold,
ladder, bias, clock generator and end preamplifier as schematics, with junction areas and
estimated wire loads. The slice's netlist is a reduced copy of Magic's extraction (capacitance
only), which signoff matches against the schematic. The table calls that view "extracted
slice". signoff's own table labels these rows "met on the schematic" because the other blocks
in the same bench stay schematic, although its netlist of every such run begins with
"lace_slice, extracted by the project". The model takes its parameters from schematic block
runs at the same corner, with 40 mismatch draws a block, and draws 10,000 instances.

| Row | Limit | Figure | Where | View |
|---|---|---|---|---|
| codes_typical | 0 missing codes | 0 | tt | extracted slice |
| codes_corners | 0 missing codes | 0 at each corner | tt, ss, ff | extracted slice |
| decision_time | 2.5 ns | 1.01 ns worst (0.37 ns best) | ss at 85 C, of every corner at -40 and 85 C | extracted slice |
| offset_sigma | 6 mV | 3.55 mV at -40 C, 3.77 mV at 85 C | tt, 1.62 V, 30 samples each | schematic |
| kickback | 12 mV | 4.63 mV at tap 11 (3.36 at tt, 3.33 at ss) | ff, full-scale steps both ways | extracted slice |
| power | 5 mW | 3.31 mW | tt, 1.8 V, 100 MS/s | extracted slice |
| dnl_yield | at least 99% | 100% at each corner | tt, ss, ff at 1.62 V | model |
| model_agreement | 0.2 LSB | 0.0096 LSB | tt | model against extracted slice |
| logic_bench | 0 failures | 0 of 6167 checked codes | Icarus | RTL |
| logic_reset | 0 unknown bits | 0 | Icarus | RTL |
| flow_setup_slack | 0 ns | 0.546 ns (slow), 0.644 ns (fast) | 6.67 ns clock, 5% derate | routed encoder |
| flow_hold_slack | 0 ns | 0.641 ns (slow), 0.161 ns (fast) | 5% derate | routed encoder |
| flow_violations | 0 | 0 | detailed routing | routed encoder |
| decision_errors (own row) | 0 wrong decisions | 0 | every corner at -40 and 85 C | extracted slice |
| th_step (own row) | 7.8 mV | 2.73 mV worst (ss, 85 C), 1.62 mV at tt, 0.93 mV at ff | five steps, every corner at -40 and 85 C, 100 MS/s | extracted slice |
| wakeup (own row) | 2 us | 1.15 us worst (ss, 85 C), 0.93 us best (ff, -40 C) | every corner at -40 and 85 C, en at four phases of clk | schematic |
| enable_runts (own row) | 0 pulses | 0 | enable bench, every corner at -40 and 85 C | schematic |
| standby_entry (own row) | 100 ns | 89.9 ns worst (ss, 85 C) | enable bench, clk at 100 MHz or stopped, every corner at -40 and 85 C | schematic |
| standby (own row) | 10 uA | 6.36 uA at ff, 0.37 uA at tt, 0.29 uA at ss | clk stopped low and high, every corner | extracted slice |
| model_offset_sigma (own row) | 6 mV | 4.15 mV | tt, 1.62 V | model |
| logic_ready (own row) | 0 failures | 0 of 1809 checks | Icarus | RTL |
| core_decision_time (own row) | 2.5 ns | 0.96 ns worst (0.37 ns best) | ss at -40 C, of every corner at -40 and 85 C | extracted core |
| sndr (stretch) | at least 23 dB | 24.53 dB worst of 100 instances (ss), 24.54 at tt, 24.63 at ff | 10 MHz full-scale sine, 1.62 V | model |
| codes_150 (stretch) | 0 missing codes | 0 at each corner | tt, ss, ff | extracted slice |

decision_errors is held by the decision bench, which moves its source to full scale of the other
sign 0.6 ns after every clk rise and counts the samples whose decision does not belong to the
input at the rise. th_step is the error of the first held sample after a step against the last
sample of the same input, read as the strobe rises, for full-scale steps of either sign and for
steps from full scale to -0.4375 V, +0.4375 V and 0 V, beside thresholds 1, 15 and 8. The
enable bench holds the clock generator with the bias, the track-and-hold on track and track_b and
the strobe gates of fifteen comparators. enable_runts counts strobe and track pulses shorter
than 90% of their width in use, and standby_entry is the time from en falling to strobe low,
track high and track_b low. The wake-up bench holds schematic blocks only (the datasheet says
what it holds). model_offset_sigma is the model's largest threshold sigma, held to the
specification's offset limit. core_decision_time is the decision time of comparator 8 in the
extracted core, with the rest of the array as schematic preamplifiers and strobe loads. The
encoder's power at 100 MS/s from the flow's report is 0.296 mW (typical library, 0.1 transitions
a cycle on each therm input), apart from the quantizer's 3.31 mW.

`signoff run signoff/lace.toml` and `signoff run signoff/lace_core.toml` both ended SIGNOFF PASS.
`signoff/lace_core.toml` found zero DRC errors (KLayout and Magic) and an LVS match. Every
planted fault was caught:

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| bias_diode_width | bias diode at a tenth of its width | power | 6.97 mW |
| th_switch_phase | positive pfet switch driven by track | decision_errors | 2 wrong decisions at every corner and temperature |
| encoder_no_bubble | bubble suppression left out | logic_bench | 4005 failures |
| bias_enable_polarity | vbn pull-down driven by en in place of its inverse | standby | 15.6 to 74.8 uA |
| preamp_input_width | preamplifier input devices at a tenth of their width | model_offset_sigma (model) | 12.90 mV |
| clear_timer_length | the clock generator's low-level clear timer resistor at a tenth of its length | enable_runts | 1 runt pulse at every corner and temperature |
| slice_inn_on_inp | the drawn preamplifier's inn pad on the inp bus | LVS of lace_core | hold_p has five gates too many |

`signoff/pending` is empty. The datasheet gives the characteristics with their minimum, typical
and maximum over the corners, and the curves.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It judges
every row of the specification from the benches in `signoff/lace.toml`, which includes the locked
limits in `signoff/lace.limits.toml` and simulates the extracted slice wherever a bench holds
one. `signoff/lace_core.toml` checks the drawn core alone: DRC, LVS, extraction and the core's
decision time. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on items listed in `signoff/pending`.

## Getting started

The design machine provides ngspice 45, Icarus Verilog 13, Verilator 5 with a C++ compiler, Magic, Netgen, Yosys, OpenROAD with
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
| `make crossings` | runs each block's shortest bench, the decision bench and the step bench at the seven crossings, and the step bench also at ss, 1.62 V and 85 C, outside CI |
| `make reduce-compare` | runs the step, decision, kickback and threshold-8 benches at ss with Magic's netlist of the slice and with the reduced one, outside CI |
| `make flow` | runs the encoder through the stock OpenROAD flow and prints its slack, violations and power |
| `make curves` | runs the ramp at tt and the model bench at each corner, and draws the datasheet's curves into `doc/` |
| `make thresholds` | runs the agreement bench at each corner and collects the gain error and offset of the transistor thresholds |
| `make tables` | regenerates the gm/ID and delay tables in `lace/tables` from kit sweeps |
| `make cases` | regenerates the ramp traces in `tests/cases` |

CI runs `.ci/run`, which builds, runs `make test`, runs `signoff run` whole on every configuration
in `signoff/` and prints `signoff/pending`.

## Benches

Every transistor bench feeds the inputs through 100 Ohm a side, the clock through 50 Ohm with
100 ps edges, the references through 10 Ohm, the bias current with 1 MOhm across it and en
through 1 kOhm with 100 ps edges, and contains lace_bias and lace_clkgen. en stays high unless a
bench moves it. The measurements that the project writes itself are in `lace/` with tests in
`tests/`.

The CPU minutes are those of every ngspice run of a bench, summed over its corners, temperatures
and samples, and the longest run is the wall time of its longest single run (of the whole bench
run for the model and agreement benches), both in the CI run of commit 1c12ea4 on eight cores.
That run put `ngspice` on PATH behind a one-line script that ran the real one under GNU time,
which is how the figures were read. The model and agreement benches start a second ngspice run
of their own only while two cores or more are idle.

| Bench | Circuit | Prints | Runs | CPU min | Longest run |
|---|---|---|---|---|---|
| ramp | lace_quantizer and the encoder in d_cosim (Verilator), ramp from -0.5 to +0.5 V in 160 cycles at 100 MS/s | missing_codes | 3 | 23.3 | 8.3 min (ss) |
| ramp150 | the same at 150 MS/s | missing_codes | 3 | 19.0 | 6.7 min |
| decision | lace_quantizer, samples of +5 mV, -5 mV and full scale of both signs around threshold 8 from 25 ns, the source moved to the next sample 0.6 ns after each clk rise | time_ns from the falling clock edge to therm7 at half supply, wrong_decisions | 6 | 4.9 | 1.1 min |
| offset | track-and-hold, ladder, bias, clock generator, 16 preamplifiers, interpolating pairs 7 to 9, comparator 8 and the strobe gates of the other fourteen comparators, a pass of 8 mV levels and one of 2 mV levels across its first step, within +-24 mV | vos_mv | 60 | 15.7 | 0.4 min |
| kickback | lace_quantizer, full-scale steps both ways | peak_mv at each of the 16 taps | 3 | 2.8 | 1.0 min |
| power | lace_quantizer and encoder, 2.3 MHz full-scale sine | power_mw from vdd, refp and refn, with the bias current drawn from vdd | 1 | 2.3 | 2.3 min |
| th_step | lace_quantizer, full-scale steps of both signs, then steps from full scale to -0.4375 V, +0.4375 V and 0 V, each 0.6 ns after a clk rise and held three samples | tracking_mv, droop_mv and step_mv for each step, tau_ns | 6 | 7.4 | 1.3 min |
| wakeup | bias, clock generator with the strobe gates of fifteen comparators, track-and-hold, sixteen preamplifiers and fifteen interpolating pairs, inputs and references at 1.2 V, en falling and rising 300 ns later at one phase of clk, clk running from 30 ns before en rises for eight cycles | wakeup_us, off_ns | 24 | 4.8 | 0.3 min |
| enable | bias, clock generator with the track-and-hold on track and track_b and the strobe gates of fifteen comparators; thirteen transients: en falling at four and rising at four other phases of a 100 MHz clk, clk stopped low or high before or after en changes and restarted 50 ns or 1 us later, en falling and rising once with a 10 MHz clk | runt_pulses, standby_ns, standby_slow_ns | 6 | 3.7 | 0.8 min |
| standby | lace_quantizer, inputs and references at 1.2 V, en low from 22 ns, clk stopped low from 50 ns and then high | standby_ua with clk low and with clk high | 3 | 1.3 | 0.5 min |
| model | block runs of the track-and-hold, ladder, preamplifiers, interpolating pairs, comparator and the clock generator's clock path with 40 mismatch draws each, and `.noise`, then the model with 10,000 instances | dnl_yield_pct, threshold_sigma_mv, sndr_db and the model's other figures | 3 | 14.5 | 5.3 min (ss) |
| agreement | nominal block runs and the model's thresholds, then lace_quantizer with five levels of 1.25 mV around each predicted threshold, and a coarse staircase of 12.5 mV only where a window holds no flip | threshold_error_lsb, gain_error_pct, offset_error_lsb | 1 | 9.7 | 9.7 min |
| encoder | Icarus testbench of lace_encoder against a reference model, a reset test, and ready with en raised at six phases of clk | failures, unknown_bits, ready_failures | 1 | Icarus | seconds |
| flow | the stock OpenROAD flow on lace_encoder, sky130hd, 6.67 ns, slow and fast libraries, 5% derate | setup_slack_ns and hold_slack_ns at each corner, route_violations, power_uw | 1 | OpenROAD | 3.0 min |
| core_decision | lace_core as comparators 6 to 9 and preamplifier 10, with the track-and-hold, ladder, bias, clock generator, the other eleven preamplifiers and strobe loads, the decision bench's samples | time_ns of comparator 8, wrong_decisions | 6 | 3.4 | 0.7 min |

The planted faults rerun their rows: preamp_input_width the model bench at tt (3.9 CPU min),
th_switch_phase the decision bench and clear_timer_length the enable bench at six corners and
temperatures (4.5 and 4.4 CPU min), bias_diode_width the power bench (1.8 CPU min) and
bias_enable_polarity the standby bench (1.4 CPU min).

The whole CI run took 21.5 min on eight cores: 15.0 min for the spec check of
`signoff/lace.toml`, 4.6 min for its faults, 1.5 min for `signoff/lace_core.toml`, and the rest
for the build and the tests. Its processes used 135.4 CPU minutes, of which ngspice took
129.2, which is 51% of the 253 recorded for a clean-clone run of commit 050a405 on an idle
machine of this kind. No single run took more than 9.7 min (the agreement bench), against the
10 minutes aimed at and the 20-minute limit of a bench, and no single ngspice run more than
8.3 min. The agreement bench's fine windows were cut from six levels to five after that run.
The CI budget document gives each bench's share, the changes that brought the run to it, and
the settings that were tried and not taken.

## Source tree

| Folder | Contents |
|---|---|
| cells | one SPICE file per block, with the reason for each size beside the device. The clock generator's file also holds its clock path, from which the model's block decks drive their blocks |
| layout | one Magic script per drawn cell, their shared painting procedures, the batch driver and the picture script |
| rtl | lace_encoder.sv and its build rules |
| flow | the OpenROAD configuration, constraints, timing and power scripts, and the flow script |
| benches | ngspice decks, the shared bench fixture, the encoder testbench, block decks, the model's characterisation decks, the agreement decks |
| lace | Python package: sizing tables and their generator, measurements, block characterisation, the model, the agreement bench |
| signoff | lace.toml, the locked lace.limits.toml, lace_core.toml, pending |
| sweeps | the crossing runs and their configuration, the datasheet's curve and threshold runs, outside CI |
| doc | datasheet, layout, crossings, CI budget, design review table, block notes, design failure notes, curves and their script, layout pictures |
| tests | pytest tests, tests/cases, tests/faults |
