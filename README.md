# AGAS

AGAS is a decimating track-and-hold hard macro on SKY130 for an ultrasonic flow-meter chip. It samples a differential input at 200 MS/s with one bootstrapped NMOS switch a side, averages four successive samples by charge sharing on four equal 0.5 pF MIM units (a four-tap boxcar FIR with nulls at 50, 100 and 150 MHz), and holds the mean at 50 MS/s on PMOS source followers that drive a 10-bit SAR. Two banks a side work in ping-pong, so one samples while the other holds.

```
vinp --[bootstrapped switch]--samp_p--+- bank A (4 units) -+-- gp --[follower]-- voutp
                                      +- bank B (4 units) -+
vinn --[bootstrapped switch]--samp_n-- the same for the n side ---------------- voutn
clk, pd, ibias --[bias, clock gate, header]--[sequencer]--[phase driver]-- 13 phases, sar_sample, ready
```

## Results

All figures are from the schematic (no layout is drawn yet), run with `signoff sim signoff/agas.toml BENCH --corner CORNER`.

| Row | Limit | tt | Other corners |
|---|---|---|---|
| function_typical, function | at most 1 % | 0.12 % (met) | not run yet |
| wakeup | at most 400 ns | 150 ns (met) | not run yet |
| wakeup_fast (stretch) | at most 200 ns | 150 ns | not run yet |
| pd_current | at most 2 uA at ff_hot | | 2.76 uA at ff_hot (missed) |
| sfdr, sfdr_typical, rejection, rejection_mismatch, gain, noise, active_current | see the specification | not run yet | not run yet |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | |

Everything not met or not built is listed in signoff/pending. One function run at tt took 470 s of ngspice analysis time.

## Use

`make` maps the sequencer and runs the channel benches at the typical corner. `make test` is what CI runs: the pytest cases of the measurement code, then `signoff run signoff/agas.toml`, then signoff/pending.

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45, Yosys, Icarus and the sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
