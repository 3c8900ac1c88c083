# AGAS

AGAS is a decimating track-and-hold hard macro on SKY130 for an ultrasonic flow-meter chip. It samples a differential input at 200 MS/s with one bootstrapped NMOS switch a side, averages four successive samples by charge sharing on four equal 0.5 pF MIM units (a four-tap boxcar FIR with nulls at 50, 100 and 150 MHz), and holds the mean at 50 MS/s on PMOS source followers that drive a 10-bit SAR. Two banks a side work in ping-pong, so one samples while the other holds.

```
vinp --[bootstrapped switch]--samp_p--+- bank A (4 units) -+-- gp --[follower]-- voutp
                                      +- bank B (4 units) -+
vinn --[bootstrapped switch]--samp_n-- the same for the n side ---------------- voutn
clk, pd, ibias --[bias, clock gate, header]--[sequencer]--[phase driver]-- 13 phases, sar_sample, ready
```

## Results

Each figure comes from the clean-clone CI run of commit a82bc32 (`bash .ci/run`, 8 cores, 2415 s of wall time, 17,249 s of ngspice analysis, slowest run sfdr at ff_cold with 1333 s). signoff/core.toml ended in SIGNOFF PASS and signoff/agas.toml in SIGNOFF OPEN, with the open rows of signoff/pending. The channel benches simulate the core (both bootstrapped switches and the four banks) as extracted from its layout, capacitance only, and the phase driver, sequencer, bias and followers as schematics with junction areas. The sequencer's kit cells are extracted from the kit's layouts at build time. The model is not built yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical, function (%) | at most 1 | 0.27 | 0.35 | 0.33 | 0.27 | 0.28 | met |
| sfdr (dB), extracted core | at least 60 | 71.6 | 72.9 | 75.9 | 72.7 | 65.7 | met |
| sfdr_typical, stretch (dB) | at least 66 | 71.6 | | | | | met |
| rejection (dB) | at least 22 | 24.74 | 24.79 | 24.87 | 24.70 | 24.64 | met |
| rejection_mismatch (dB), 8 samples at tt | at least 22 | 24.67 worst, 24.81 best | | | | | met |
| gain (dB) | -2.5 to 0 | -0.88 | -0.79 | -0.83 | -0.95 | -1.04 | met |
| noise at 125 C (uV rms, estimate) | at most 150 | 134.4 | 120.5 | 120.5 | 147.5 | 147.5 | met |
| wakeup (ns) | at most 400 | 145.5 | 150.8 | 145.8 | 145.4 | 145.4 | met |
| wakeup_fast, stretch (ns) | at most 200 | 145.5 | 150.8 | 145.8 | 145.4 | 145.4 | met |
| pd_current (uA) | at most 2 at ff_hot | | | | | 0.013 | met |
| active_current (mA) | at most 1.6 at tt | 1.567 | | | | | met |
| model_agreement, logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | | | | | | not built |

The noise row is an estimate from kT/C and the follower's .noise, because ngspice has no periodic noise analysis, and it takes one tap bank as schematic. The project's own rows hold the blocks to their share of the budgets.

| Own row | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| wake_glitch_ready (mV) | wakeup | at most 162 | 7.3 | 4.9 | 9.8 | 6.7 | 10.4 | met |
| wake_glitch_sar (mV) | wakeup | at most 162 | 7.9 | 4.9 | 9.7 | 7.1 | 12.2 | met |
| phase_order (ns) | phases | at least 0 | 0.23 | 0.36 | 0.31 | 0.17 | 0.17 | met |
| core_linearity (dB) | core_dc | at least 75 | 74.5 | 56.7 | 69.6 | 80.1 | 67.8 | open |
| tap_spread (%), extracted core | tap_gain | at most 2 | 0.24 | 0.37 | 1.01 | 0.52 | 0.26 | met |
| tap_spread_drawn (%), core.toml | tap_gain | at most 2 | 0.24 | 0.37 | | | 0.26 | met |
| follower_linearity (dB) | follower_dc | at least 75 | 84.9 | 76.0 | 78.2 | 88.6 | 68.7 | out of reach at ff_hot after three attempts |
| kick_nonlinear (mV) | kick | at most 0.12 | 0.004 | 0.014 | 0.029 | 0.001 | 0.006 | met |
| kick_tau (ns) | kick | at most 0.7 at ss_cold | | 0.72 | | | | open, traded for active_current |
| sar_model_ron (ohm) | sar | at most 100 | 53 | 61 | 90 | 27 | 59 | met |

The drawn core is 370.0 by 72.2 um (26,693 um2), clean in Magic and KLayout DRC, and matches its schematic in netgen LVS (core layout note). Both planted faults are caught in the same run: the steering switch on the wrong slot's phase fails function_typical, and the missing top-plate via fails LVS.

Under four mismatch samples at tt (`make sfdr-mismatch`, schematic core of commit 8d0ebfe, outside CI) sfdr read 80.0, 66.0, 78.5 and 69.2 dB against 77.9 dB without mismatch. The two low samples lose to a spur at 25 MHz from an offset between banks A and B. The crossings of the specification's ranges are recorded in the crossings note, where every row but follower_linearity is met.

### CPU time at tt

ngspice analysis seconds of one run at tt in the same CI run, with the extracted core. The ff_cold runs take up to 1.9 times as long (sfdr 1333 s, the slowest run).

| Bench | Simulated | Analysis (s) |
|---|---|---|
| function | 700 ns, whole channel | 213 |
| sfdr | 1560 ns, whole channel, reltol 1e-4 | 1176 |
| rejection | two runs of 900 ns, whole channel | 476 |
| wakeup | 650 ns, whole channel, reltol 1e-4 | 320 |
| powerdown (ff_hot) | 450 ns, whole channel | 151 |
| core_dc | core and followers, nine levels | 107 |
| phases | sequencer and driver | 82 |
| sar | SAR model alone | 29 |
| tap_gain | core alone | 13 |
| kick | follower pair and SAR model | 7 |
| follower_dc | follower pair, DC | under 1 |
| noise | .noise and .ac | about 2 |

## Use

`make` maps the sequencer and runs the channel benches at the typical corner, printing their figures. `make blocks` runs the block benches at tt, ss_cold and ff_cold. `make test` is what CI runs: the pytest cases of the measurement code, then `signoff run` on signoff/core.toml and signoff/agas.toml, then the ngspice cost of each run (sum of analysis seconds and the slowest run), then signoff/pending. `make layout` draws the core, `make crossings` and `make sfdr-mismatch` run the records outside CI. .ci/run installs what these use and prints its own wall time.

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45, Yosys, Icarus, Magic, Netgen, KLayout, the Python package gdstk and the sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the model, the logic bench and the flow exist, the run ends in SIGNOFF OPEN at best, with every open row printed from signoff/pending.

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's review and of the first cut's, each with its fix and the bench that covers it |
| doc/design_notes/sampler.md | bootstrapped switch, tap banks and the core's linearity |
| doc/design_notes/timing.md | sequencer and phase driver |
| doc/design_notes/output_stage.md | followers and the bench's SAR model |
| doc/design_notes/power_down.md | power-down branches |
| doc/design_notes/noise.md | the noise estimate |
| doc/design_notes/verification.md | solver tolerance, the function bench's input, the planted steering fault and sfdr under mismatch |
| doc/design_notes/layout.md | the drawn core, its floor plan, ports and extraction |
| doc/design_notes/crossings.md | each block bench at the crossings of the specification's ranges |
