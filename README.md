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
then binary code with bubble suppression.

```
 inp, inn ─► lace_th ─► hold_p, hold_n ─► 16 x lace_preamp ─► 15 x lace_interp ─► 15 x lace_comparator ─► therm[14:0] ─► lace_encoder ─► code[3:0]
                ▲                               ▲      ▲                               ▲
 clk ─► lace_clkgen ── track, track_b ──────────┘      │                               │
                   └── strobe ─────────────────────────┼───────────────────────────────┘
 refp, refn ─► lace_ladder ── tap1..tap16 ─────────────┘
 ibias ─► lace_bias ── vbn ─► every preamplifier and interpolating tail
```

## Results

Every figure below is from the schematic (transistor netlists with junction areas and estimated
wire loads), simulated in the CI run of `signoff run signoff/lace.toml` at the sign-off corners:
tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high) and ff (1.98 V, 85 C, passives low). No block
is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Figure | Where |
|---|---|---|---|
| codes_typical | 0 missing codes | 0 | tt |
| codes_corners | 0 missing codes | 0 at each corner | tt, ss, ff |
| decision_time | 2.5 ns | 0.72 ns worst (0.30 ns best) | ss at -40 C, of every corner at -40 and 85 C |
| offset_sigma | 6 mV | 4.54 mV at -40 C, 4.62 mV at 85 C | tt, 1.62 V, 30 samples each |
| kickback | 12 mV | 10.55 mV at tap 11 (8.57 at tt, 8.66 at ff) | ss |
| power | 5 mW | 3.11 mW | tt, 1.8 V, 100 MS/s |
| logic_bench | 0 failures | 0 of 4369 checked codes | Icarus |
| logic_reset | 0 unknown bits | 0 | Icarus |
| codes_150 (stretch) | 0 missing codes | 0 at each corner | tt, ss, ff |

The rows that are not met yet (the model, the agreement bench and the encoder's flow), and the
parts not built yet, are listed in `signoff/pending` with what was run and what was seen.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It judges
every row of the specification from the benches in `signoff/lace.toml`, which includes the locked
limits in `signoff/lace.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failed only on items listed in `signoff/pending`.

## Getting started

The design machine provides ngspice 45, Icarus Verilog 13, `signoff`, Python 3.11 and the
sky130A PDK under `PDK_ROOT`. Each of the two commands below installs the Python packages
(`requirements.txt`) and builds the encoder's cosimulation image before it runs.

| Command | What it does |
|---|---|
| `make ramp` | converts the slow ramp at tt on the whole quantizer and prints the codes seen |
| `make test` | runs the pytest tests of the measurements and the encoder testbench |

Other targets:

| Target | What it does |
|---|---|
| `make signoff` | `signoff run signoff/lace.toml`, every row at every corner |
| `make sim-BENCH CORNER=ss` | one bench at one corner, for example `make sim-decision CORNER=ss` |
| `make tables` | regenerates the gm/ID and delay tables in `lace/tables` from kit sweeps |
| `make cases` | regenerates the ramp traces in `tests/cases` |

CI runs `.ci/run`, which builds, runs `make test`, runs `signoff run signoff/lace.toml` whole and
prints `signoff/pending`.

## Benches

The times are wall-clock times of one run at tt in the CI run, with eight runs sharing the
machine's eight cores.

| Bench | Circuit | Prints | Time at tt |
|---|---|---|---|
| ramp | lace_quantizer and the encoder in d_cosim, ramp from -0.53 to +0.53 V in 170 cycles at 100 MS/s | missing_codes | 16.0 min |
| ramp150 | the same at 150 MS/s | missing_codes | 13.4 min |
| decision | lace_quantizer, 5 mV past threshold 8 between full-scale samples of the other sign, both polarities | time_ns, from the falling clock edge to therm7 at half supply | 38 s a temperature |
| offset | track-and-hold, ladder, bias, clock generator, 16 preamplifiers, interpolating pairs 7 to 9, comparator 8 and the strobe gates of the other fourteen comparators, ramp of 2 mV a cycle across +-40 mV | vos_mv | 42 s a sample |
| kickback | lace_quantizer, full-scale steps both ways | peak_mv at each of the 16 taps | 37 s |
| power | lace_quantizer and encoder, 2.3 MHz full-scale sine | power_mw from vdd, refp and refn, with the bias current drawn from vdd | 4.7 min |
| encoder | Icarus testbench of lace_encoder against a reference model, and a reset test | failures, unknown_bits | 3 s |

The whole CI run (`.ci/run` on a clean clone) took 27 min on eight cores.

Every transistor bench feeds the inputs through 100 Ohm a side, the clock through 50 Ohm with 100 ps edges,
the references through 10 Ohm and the bias current with 1 MOhm across it, and contains lace_bias
and lace_clkgen. The measurements that the project writes itself are in `lace/` with tests in
`tests/`.

## Source tree

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block, with the reason for each size beside the device |
| rtl | lace_encoder.sv and its build rules |
| benches | ngspice decks, the shared bench fixture, the encoder testbench, block characterisation decks |
| lace | Python package: sizing tables and their generator, measurements |
| signoff | lace.toml, the locked lace.limits.toml, pending |
| doc | design review table, block notes, design failure notes |
| tests | pytest tests, tests/cases, tests/faults |
