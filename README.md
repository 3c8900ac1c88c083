# AGAS

AGAS is a decimating track-and-hold hard macro on SKY130 for an ultrasonic flow-meter chip. It samples a differential input at 200 MS/s with one bootstrapped NMOS switch a side, averages four successive samples by charge sharing on four equal 0.5 pF MIM units (a four-tap boxcar FIR with nulls at 50, 100 and 150 MHz), and holds the mean at 50 MS/s on PMOS source followers that drive a 10-bit SAR. Two banks a side work in ping-pong, so one samples while the other holds.

```
vinp --[bootstrapped switch]--samp_p--+- bank A (4 units) -+-- gp --[follower]-- voutp
                                      +- bank B (4 units) -+
vinn --[bootstrapped switch]--samp_n-- the same for the n side ---------------- voutn
clk, pd, ibias --[bias, clock gate, header]--[sequencer]--[phase driver]-- 13 phases, sar_sample, ready
```

## Results

Every figure below is from the schematic (no layout is drawn yet, so none is extracted, and the model is not built yet). Each comes from the clean-clone CI run of commit a594308 (`bash .ci/run`, 8 cores, 1751 s wall time, 12,383 s of ngspice analysis), which ended in SIGNOFF OPEN with the open rows of signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical, function (%) | at most 1 | 0.28 | 0.17 | 0.15 | 0.18 | 0.12 | met |
| sfdr (dB), extracted core | at least 60 | 77.9 | 71.3 | 70.6 | 81.2 | 59.9 | open: no extraction, ff_hot missed by 0.1 dB on the schematic |
| sfdr_typical, stretch (dB) | at least 66 | 77.9 | | | | | met |
| rejection (dB) | at least 22 | 25.15 | 25.71 | 25.41 | 25.30 | 25.33 | met |
| rejection_mismatch (dB), 8 samples at tt | at least 22 | 25.16 worst, 25.46 best | | | | | met |
| gain (dB) | -2.5 to 0 | -0.72 | -0.64 | -0.66 | -0.71 | -0.89 | met |
| noise at 125 C (uV rms, estimate) | at most 150 | 132.8 | 119.1 | 119.1 | 145.4 | 145.4 | met |
| wakeup (ns) | at most 400 | 145.5 | 150.8 | 150.8 | 145.4 | 145.4 | met |
| wakeup_fast, stretch (ns) | at most 200 | 145.5 | 150.8 | 150.8 | 145.4 | 145.4 | met |
| pd_current (uA) | at most 2 at ff_hot | | | | | 0.012 | met |
| active_current (mA) | at most 1.6 at tt | 1.31 | | | | | met |
| model_agreement, logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | | | | | | not built |

The noise row is an estimate from kT/C and the follower's .noise, because ngspice has no periodic noise analysis. The project's own rows hold the blocks to their share of the budgets.

| Own row | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| wake_glitch_ready (mV) | wakeup | at most 162 | 7.7 | 4.9 | 9.3 | 6.4 | 10.2 | met |
| wake_glitch_sar (mV) | wakeup | at most 162 | 8.0 | 5.1 | 9.8 | 7.0 | 12.3 | met |
| phase_order (ns) | phases | at least 0 | 0.23 | 0.36 | 0.31 | 0.17 | 0.17 | met |
| core_linearity (dB) | core_dc | at least 75 | 83.2 | 94.9 | 76.6 | 83.9 | 76.0 | met |
| tap_spread (%) | tap_gain | at most 2 | 0.004 | 0.006 | 0.014 | 0.001 | 0.015 | met |
| follower_linearity (dB) | follower_dc | at least 75 | 83.8 | 75.2 | 77.1 | 87.3 | 67.0 | open at ff_hot |
| kick_nonlinear (mV) | kick | at most 0.12 | 0.020 | 0.084 | 0.047 | 0.011 | 0.012 | met |
| kick_tau (ns) | kick | at most 0.7 at ss_cold | | 0.87 | | | | open |
| sar_model_ron (ohm) | sar | at most 100 | 53 | 61 | 90 | 27 | 59 | met |
| sar_model_sfdr (dB) | sar | at least 80 | 90.6 | 93.4 | 97.6 | 83.7 | 88.9 | met |

The bootstrap bench (design review R11) gives a worst settled terminal voltage of 1.980 V at ff_cold, the corner's vdd, and 2.12 V only on switching edges (schematic, `signoff sim signoff/agas.toml bootstrap --corner ff_cold`).

The planted fault (one steering switch of the tap bank driven by the neighbouring slot's phase) fails function_typical in the same run, at 3.96 % against 0.28 % for the clean channel.

### CPU time at tt

ngspice analysis seconds of one run at tt in the same CI run. The ff_cold runs take up to 1.9 times as long (sfdr 797 s, the slowest run).

| Bench | Simulated | Analysis (s) |
|---|---|---|
| function | 700 ns, whole channel | 137 |
| sfdr | 1560 ns, whole channel, reltol 1e-4 | 734 |
| rejection | two runs of 900 ns, whole channel | 361 |
| wakeup | 650 ns, whole channel, reltol 1e-4 | 303 |
| powerdown (ff_hot) | 450 ns, whole channel | 140 |
| phases | sequencer and driver | 86 |
| core_dc | core alone, nine levels | 85 |
| sar | SAR model alone | 37 |
| tap_gain | core alone | 20 |
| kick | follower pair and SAR model | 7 |
| follower_dc | follower pair, DC | under 1 |
| noise | .noise and .ac | about 2 |

## Use

`make` maps the sequencer and runs the channel benches at the typical corner, printing their figures. `make blocks` runs the block benches at tt, ss_cold and ff_cold. `make test` is what CI runs: the pytest cases of the measurement code, then `signoff run signoff/agas.toml`, then the ngspice cost of that run (sum of analysis seconds and the slowest run), then signoff/pending. .ci/run installs what these use and prints its own wall time.

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45, Yosys, Icarus, Magic, Netgen, KLayout, the Python package gdstk and the sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the model, the logic bench, the flow and the drawn core exist, the run ends in SIGNOFF OPEN at best, with every open row printed from signoff/pending.

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's review and of the first cut's, each with its fix and the bench that covers it |
| doc/design_notes/sampler.md | bootstrapped switch, tap banks and the core's linearity |
| doc/design_notes/timing.md | sequencer and phase driver |
| doc/design_notes/output_stage.md | followers and the bench's SAR model |
| doc/design_notes/power_down.md | power-down branches |
| doc/design_notes/noise.md | the noise estimate |
| doc/design_notes/verification.md | solver tolerance and the function bench's input |
