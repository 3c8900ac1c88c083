# AGAS datasheet

AGAS is a differential decimating track-and-hold hard macro for SKY130, built for the front end of an ultrasonic flow meter. It samples the transducer signal at 200 MS/s, averages four successive samples by charge sharing, and holds the mean for a 10-bit SAR converter at 50 MS/s. The average of four samples 5 ns apart is a four-tap boxcar FIR with nulls at 50, 100 and 150 MHz, so the alias bands of the 50 MS/s output are rejected without a continuous-time anti-alias filter.

Each side has one bootstrapped NMOS input switch, which sets every sampling instant. Behind it, two banks of four 0.5 pF cap_mim_m3_1 units work in ping-pong. While bank A takes its four samples one unit at a time, bank B is shorted onto the gate of a pfet_01v8_lvt source follower, which drives the converter's 2 pF input. The banks then swap. A SystemVerilog sequencer, mapped to sky130_fd_sc_hd, and a transistor-level phase driver make the thirteen switch phases and the converter's sar_sample strobe from the 200 MHz clock. A bias block mirrors the external ibias into the followers and holds the power-down header.

```
vinp --[bootstrapped switch]--samp_p--+- bank A (4 x 0.5 pF) -+-- gp --[follower]-- voutp --> SAR, 2 pF
                                      +- bank B (4 x 0.5 pF) -+
vinn --[bootstrapped switch]--samp_n-- the same for the n side ------------------- voutn --> SAR, 2 pF

clk, pd, ibias --[bias, clock gate, header]--[sequencer]--[phase driver]--> 13 phases, sar_sample, ready
```

The sampling core (both input switches and the four banks) is drawn and extracted. The follower, phase driver, bias and sequencer are hand-written schematics with junction areas, and the sequencer's kit cells are extracted from the kit's layouts.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | one domain, 1.62 to 1.98 V |
| vinp, vinn | analog in | 0.35 V common mode, 1 Vpp differential full scale (0.1 to 0.6 V a side) |
| voutp, voutn | analog out | held differential output at about 1.0 V common mode, valid when sar_sample falls |
| vcm | analog in | 0.35 V reset reference for the units and the g nodes |
| ibias | current in | 10 uA into the pin from a source outside the macro's vdd |
| clk | digital in | 200 MHz, CMOS levels |
| pd | digital in | power-down, active high, asynchronous |
| sar_sample | digital out | high during the converter's acquisition window, and its falling edge is the sampling instant |
| ready | digital out | high once the wake-up order is done and the outputs are valid |

ibias is taken by a diode-connected NMOS that stays connected in power-down, which keeps the reference ready for wake-up. Its source must not be counted in the power-down current of the macro, which is measured on vdd.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Input common mode and vcm | 0.325 | 0.35 | 0.375 | V |
| Differential input, full scale | | | 1.0 | Vpp |
| Clock frequency | | 200 | | MHz |
| Output rate | | 50 | | MS/s |
| Bias current into ibias | 9.8 | 10 | 10.2 | uA |
| Load on each output (SAR input) | | 2 | | pF |
| Resistance of the SAR sampling switch | | | 100 | ohm |

At 10.2 uA into ibias the active current at tt reads 1.6008 mA, 0.8 uA over the 1.6 mA that the active_current row sets at 10 uA (records/ibias_ends.md); it stands open in signoff/pending.

The corners of verification are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C). The ss corners take high resistance and capacitance for the passives, the ff corners low. Every testbench drives the inputs and vcm through 50 ohm, the clock through 50 ohm with 100 ps edges, and ibias from a kit PMOS on a bench supply. Each output is loaded by a model of the SAR front end, a bootstrapped NMOS switch of at most 100 ohm and 2 pF of cap_mim_m3_1, which acquires while sar_sample is high and is reset to vdd/2 while it is low.

## Timing

A frame is eight clock periods, slots 0 to 7, each starting at a rising clk edge t0 to t7. The input switch tracks while clk is low and opens on each rising edge, which is the sampling instant. Unit k of a bank is therefore sampled at t(k+1). Bank A samples in slots 0 to 3 and is held on its follower in slots 4 to 7, and bank B does the reverse. The diagram shows one frame and the first slot of the next. Each phase edge lags its clock edge by the driver delay d of one latch and its buffer, which is left out of the drawing.

```
slot          0       1       2       3       4       5       6       7       0
              t0      t1      t2      t3      t4      t5      t6      t7      t8
clk           ‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____
phi_in        ____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾____‾‾‾‾
phi_t[0]      ‾‾‾‾‾‾‾‾________________________________________________________‾‾‾‾‾‾‾‾
phi_t[1]      ________‾‾‾‾‾‾‾‾________________________________________________________
phi_t[2]      ________________‾‾‾‾‾‾‾‾________________________________________________
phi_t[3]      ________________________‾‾‾‾‾‾‾‾________________________________________
phi_t[4..7]   (bank B's units, the same four slots later)
phi_h[A]      ________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____________
phi_r[A]      ____________________________________________________________‾‾‾‾________
phi_h[B]      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____________________________________‾‾‾‾‾‾‾‾
phi_r[B]      ____________________________‾‾‾‾________________________________________
sar_sample    ____________‾‾‾‾‾‾‾‾‾‾‾‾____________________‾‾‾‾‾‾‾‾‾‾‾‾________________
samples               A       A       A       A       B       B       B       B
SAR instant                           B                               A
```

| Phase | Rises | Falls |
|---|---|---|
| phi_in | clk falls (t_n + 2.5 ns) | clk rises (t_n) |
| phi_t[k] | t_k + d | t_(k+1) + d |
| phi_h[A] | t_4 + d | t_7 + 2.5 ns + d |
| phi_r[A] | t_7 + 2.5 ns + d | t_8 + d |
| sar_sample (bank A) | t_5 + 2.5 ns + d | t_7 + d |

The phase driver holds each order by an interlock rather than by a delay. A steering switch opens only after the input switch has opened and before it closes again, which gives all four taps the same sampling edge. sar_sample falls 2.5 ns before phi_h falls and the bank's reset starts, and the converter gets 7.5 ns of acquisition, which starts 7.5 ns after the hold so that the follower has settled the sharing step.

The latency follows from the frame. Bank A's SAR instant is t7 + d, which is 30 ns after the bank's first sample and 22.5 ns after the mean of its four sampling instants. A new output reaches the converter every 20 ns, alternately from bank A and bank B.

## Power-down and wake-up

With pd high the bias leg is opened, the follower sources are turned off, and the sequencer and phase driver sit behind a pfet_01v8_hvt header on vdd_sw. Only leakage then flows from vdd, although the clock keeps running. On release of pd the bias leg and the header turn on together. A rail-good detector holds the sequencer and the driver's latches and output clamps in reset until vdd_sw is above 80 % of vdd. The sequencer then leaves reset two clocks later through its synchroniser, waits 16 clocks while the follower bias settles, and starts the frame at slot 0. In the first frame bank B has not been sampled, so its hold and SAR window are suppressed, and ready rises after bank A's first SAR instant. A converter should take its first sample at the first sar_sample fall that sees ready high.

The wake-up row counts from the pd release to a held output within 1 mV of its final value, taken on the SAR capacitor. The plot shows the tt run of the wakeup bench on the extracted core, from the signoff run that its footer names. In the clean-clone CI run of commit 3a364aa the first output with ready high was already within 1 mV at tt, and the wake-up time of 145.5 ns was set by ready.

![Wake-up at tt](plots/wakeup.png)

## Integration

This section gives what a SoC needs around the macro, each figure from the run that it names. Records are whole-channel runs outside CI, on the core extracted from its layout (capacitance only) with the other blocks as schematics, at commit 29fff08 unless they say otherwise.

### Bias current

The followers take 1.12 mA of the 1.567 mA that the macro draws at tt, and their current moves one to one with ibias, so ibias sets the active_current row's margin. The macro needs ibias within 2 % of 10 uA (9.8 to 10.2 uA). With 10.2 uA at tt (`make ibias-ends`, records/ibias_ends.md) the sfdr bench drew 1.593 mA against the 1.6 mA limit. The 7 uA left would cover an error of about 0.6 % in the 65:1 follower mirror, which was not run under mismatch for this row. The low end slows the follower, which matters at ss_cold, where the kick settles in the SAR window and sfdr is taken. With 9.8 uA at ss_cold sfdr read 65.2 dB against the 60 dB limit, the third harmonic already on the held g node.

### Clock

The input switch tracks while clk is low, so the track window is clk's low time less the driver delay, 2.27 ns at ss_hot with a 50 % duty cycle, and settling in that window is the core's tightest term at ss_hot. The benches drive clk through 50 ohm with 100 ps edges. `make clock-duty` runs the sfdr and function benches at ss_hot with a flat top of 2.15 ns (45/55 high/low) and 2.65 ns (55/45). Every row that these benches print held at both ends (records/clock_duty.md, circuit of commit bc3c475): sfdr read 75.9 dB at 45/55 and 62.8 dB at 55/45, where the shorter track window leaves the third harmonic on g, the function figure 0.27 % and 0.29 %, and each steering switch still opened 0.31 ns inside its input switch's off time. The clock must therefore stay within 45 to 55 % high. A wider spread was not run.

The SAR instant is the sar_sample fall, a driver delay after a rising clk edge. The phases bench (bias block, routed sequencer, schematic phase driver and the extracted core) prints it as sar_fall_ns, in the clean-clone CI run of commit bc3c475:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| clk rise to sar_sample fall (ns) | 0.56 | 0.79 | 0.80 | 0.41 | 0.47 |

In the one case that was run, clk stopped while low for 200 ns at tt (`make idle-states`, records/idle_states.md). In that tt run the clock stopped inside bank A's SAR window, sar_sample and ready stayed high for the 200 ns of the stop, the output moved by 0.01 mV, and the SAR instant came at the first rising clk edge after the restart with the output 0.04 mV from its value before the stop. The macro drew 1.13 mA meanwhile. A SAR that takes its sample on the sar_sample fall lost no sample there and took no stale one. A clock stopped while high was not run.

### Inputs

Each input sees a switched capacitor. On every falling clk edge one 0.5 pF unit (570 fF with its wiring at tt and 635 fF at ss_cold in the model bench's block runs), reset to vcm in the frame before, is connected to the pin through the 16 um main switch, and it is released on the next rising edge. The source therefore gives a charge of C (vin - vcm) every 5 ns, up to 140 fC a side at full scale, a mean of about 28 uA, as if a resistor of about 9 kohm to vcm hung on each input. The kick is a step onto 0.57 pF at the start of each track window, and the source must settle it within the window. Every bench drives each input from 50 ohm, and no other source impedance was run. A source of more than 50 ohm a side, or one that rings, needs its own check of sfdr and function at ss_hot.

vcm is the reset level of every unit and of the g nodes, and the benches move the inputs' common mode with it. `make vcm-range` runs the sfdr bench with vcm and the input common mode together at 0.325 and 0.375 V, at ff_hot, where the follower has the least source-drain voltage, and at ss_cold, where the follower's source has the least headroom to vdd and the core's switches the least overdrive. Every point held the 60 dB limit (the vcm range record, extracted core, without mismatch):

| Corner | sfdr_db at 0.325 V | sfdr_db at 0.375 V | Run |
|---|---|---|---|
| ff_hot | 60.60 | 65.04 | circuit of commit bc3c475 on the drawing of 33bab63 |
| ss_cold | 73.65 | 69.43 | circuit of commit bc3c475 on the drawing of 33bab63 |

The largest spur is the third harmonic at every point. At ff_hot a lower common mode costs most, and at 0.325 V the harmonic comes from the follower (the held g node read 69.6 dB and the output before the SAR window 61.6 dB), so the low end holds the limit by only 0.6 dB. At ss_cold it is already on the held g node, and it grows as the common mode rises because the steering and sharing switches are not bootstrapped. vcm and the input common mode may therefore be 0.325 to 0.375 V, and they should stay within a few millivolts of each other, because the benches never moved one without the other. The mismatch samples were run at 0.35 V alone.

### Outputs

voutp and voutn are the follower outputs. They are valid for the SAR at the sar_sample fall and move during the sharing step and the SAR kick before it. Their common mode is set by the follower's gate-source voltage and so moves with the corner:

| Corner | Output common mode (V) | Run |
|---|---|---|
| tt | 0.867 to 0.867 | sfdr, ibias 10.2 uA |
| ss_hot | 0.798 to 0.802 | sfdr, clock at 45/55 and 55/45 |
| ss_cold | 1.057 to 1.058 | sfdr, ibias 9.8 uA |
| ff_hot | 0.623 to 0.637 | sfdr, four mismatch samples |

The figures are the lowest and highest common mode at the 64 SAR instants of each run, with a 1 Vpp differential input about 0.35 V. The sfdr bench prints them at every corner as output_cm_v, output_cm_min_v and output_cm_max_v, so the next CI run gives them at 10 uA and ff_cold as well. Over the vcm range the output common mode ran from 0.603 V (ff_hot, 0.325 V) to 1.084 V (ss_cold, 0.375 V), so the SAR's input must accept 0.6 to 1.1 V of common mode.

In power-down the followers' sources are off and both outputs fall to vss (1.5 and 1.2 mV at tt in the idle-state run), while sar_sample and ready are held low (ready falls 0.5 ns after pd rises). A SAR sees no sampling instant until ready rises again after the wake-up, 126 ns after a 200 ns power-down in that run.

## Results

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The figures below come from the signoff run named above the tables, and the Netlist column says whether it was taken on the schematic, on the extracted layout, or on a bench circuit alone. The channel benches simulate the sampling core as extracted from its layout, capacitance only, and the other blocks as schematics. The noise row is an estimate from kT/C and the follower's `.noise`, because ngspice has no periodic noise analysis. A row listed in the project's pending list is shown as open with the gist of its reason, and a row with no figure yet as not run.

<!-- results_tables begin -->
<!-- generated by scripts/results_tables.py; run it again rather than editing these tables -->

These tables are generated by scripts/results_tables.py from the clean-clone CI run of commit bc3c475 (bash .ci/run, 8 cores, 4612 s of wall time). In that run signoff/agas.toml ended in SIGNOFF OPEN, signoff/core.toml ended in SIGNOFF PASS. A figure in bold misses its limit, and a corner with several runs shows the worst of them.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_typical (%) | at most 1 | 0.3215 |  |  |  |  | schematic with agas_core extracted | met |
| function (%) | at most 1 | 0.3215 | 0.3432 | 0.2194 | 0.2621 | 0.2546 | schematic with agas_core extracted | met |
| sfdr (dB) | at least 60 | 86.73 | 71.87 | 68.76 | 92.86 | 62.92 | schematic with agas_core extracted | met |
| sfdr_typical (dB), stretch | at least 66 | 86.73 |  |  |  |  | schematic with agas_core extracted | met (stretch) |
| rejection (dB) | at least 22 | 24.67 | 24.74 | 24.78 | 24.57 | 24.58 | schematic with agas_core extracted | met |
| rejection_mismatch (dB), 8 mismatch samples | at least 22 | 24.67 (worst of 8) |  |  |  |  | schematic with agas_core extracted | met |
| gain (dB) | -2.5 to 0 | -0.9156 | -0.8014 | -0.9127 | -0.9559 | -1.063 | schematic with agas_core extracted | met |
| noise (uV), at 125 C | at most 150 | 134.4 | 120.5 | 120.5 | 147.5 | 147.5 | schematic | met |
| wakeup (ns) | at most 400 | 145.5 | 150.8 | 145.8 | 145.4 | 145.4 | schematic with agas_core extracted | met |
| wakeup_fast (ns), stretch | at most 200 | 145.5 | 150.8 | 145.8 | 145.4 | 145.4 | schematic with agas_core extracted | met (stretch) |
| pd_current (uA) | at most 2 |  |  |  |  | 0.01334 | schematic with agas_core extracted | met |
| active_current (mA) | at most 1.6 | 1.578 |  |  |  |  | schematic with agas_core extracted | met |
| model_agreement (dB) | at most 2 | 0.7281 | 0.6319 | 0.5429 | 0.8376 | 0.82 | model against the schematic with agas_core extracted | met |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL in the model, Icarus | met |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL in the model, Icarus | met |
| flow_setup (ns) | at least 0 | 0.2763 |  |  |  |  | routed sequencer, OpenSTA | met |
| flow_hold (ns) | at least 0 | 0.2163 |  |  |  |  | routed sequencer, OpenSTA | met |
| flow_violations | at most 0 | 0 |  |  |  |  | routed sequencer, OpenSTA | met |

The project's own rows, from the same run, hold the blocks to their share of the budgets.

| Own row | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| sfdr_low_vdd (dB), vdd = 1.62, sfdr_reltol = 0.001, sfdr_step = 25p | sfdr (agas) | at least 60 |  |  |  | 79.41 |  | schematic with agas_core extracted | met |
| wake_glitch_ready (V) | wakeup (agas) | at most 0.162 | 0.00727 | 0.004927 | 0.009788 | 0.006677 | 0.01032 | schematic with agas_core extracted | met |
| wake_glitch_sar (V) | wakeup (agas) | at most 0.162 | 0.00785 | 0.004866 | 0.009668 | 0.007109 | 0.01217 | schematic with agas_core extracted | met |
| phase_order (ns) | phases (agas) | at least 0 | 0.2603 | 0.3928 | 0.3631 | 0.1911 | 0.2025 | schematic with agas_core extracted | met |
| sampling_edge (ns) | function (agas) | at least 0 | 0.2377 | 0.2382 | 0.3238 | 0.1794 | 0.2446 | schematic with agas_core extracted | met |
| sar_hold_error (LSB) | sfdr (agas) | at most 0.1 | 0.02348 | 0.01653 | 0.02017 | 0.03565 | 0.04929 | schematic with agas_core extracted | met |
| sar_hold_margin (ns) | sfdr (agas) | at least 0 | 2.162 | 2.033 | 2.007 | 2.275 | 2.218 | schematic with agas_core extracted | met |
| sar_model_ron (ohm) | sar (agas) | at most 100 | 53.22 | 60.89 | 90.18 | 26.65 | 58.94 | bench circuit alone | met |
| sar_model_sfdr (dB) | sar (agas) | at least 80 | 90.59 | 93.37 | 97.59 | 83.71 | 88.91 | bench circuit alone | met |
| kick_nonlinear (mV) | kick (agas) | at most 0.12 | 0.003798 | 0.0137 | 0.02947 | 0.001037 | 0.005587 | schematic | met |
| kick_tau (ns) | kick (agas) | at most 0.7 |  | **0.7203** |  |  |  | schematic | open: after three recorded attempts, out of reach |
| follower_linearity (dB) | follower_dc (agas) | at least 75 | 84.88 | 75.96 | 78.24 | 88.62 | **68.72** | schematic | open: after three recorded attempts, out of reach |
| core_linearity (dB) | core_dc (agas) | at least 75 | 81.57 | 78.94 | **68.76** | 88.28 | **74.15** | schematic with agas_core extracted | open: 78.9 dB or more at tt, ss_cold and ff_cold, and 72.4 dB at ff, 1.62 V, -40 C |
| tap_spread (%) | tap_gain (agas) | at most 2 | 0.1355 | 0.4705 | 1.054 | 0.4852 | 0.1793 | schematic with agas_core extracted | met |
| bootstrap_ron (ohm) | bootstrap (agas) | at most 94 | 56.21 | 58.32 | 89.9 | 29.28 | 65.97 | schematic | met |
| bootstrap_stress (V) | bootstrap (agas) | at most 0.01 | 0.0002234 | 0.000764 | 0.0006301 | 0.00011 | 0.0001772 | schematic | met |
| model_rejection (dB) | model_params (agas) | at least 22 | 25.4 | 25.37 | 25.32 | 25.41 | 25.4 | model, parameters from block runs with agas_core extracted | met |
| tap_spread_drawn (%) | tap_gain (core) | at most 2 | 0.2028 | 0.3333 |  |  | 0.2284 | extracted layout | met |

Open parts listed in signoff/pending besides the rows:

| Part | Reason |
|---|---|
| core_rc_loss | the core extracted with wire resistance reads sfdr 69.84 dB at ss_hot against 79.54 dB with capacitance only and core_linearity  |
| rejection_pair | the pair recorded on the core of 74e8791 agreed within 0.05 dB |
| active_current_ibias_high | with ibias at the top of its 2 % tolerance the active current at tt reads 1.6008 mA against the  |

ngspice analysis seconds of each bench in the clean-clone CI run of commit bc3c475 (bash .ci/run, 8 cores, 4612 s of wall time), at tt and at its slowest corner.

| Bench | Runs | tt (s) | Slowest run (s) | All runs (s) |
|---|---|---|---|---|
| bootstrap (agas) | 5 | untimed | untimed | untimed |
| core_dc (agas) | 5 | 608 | 737 (ss_cold) | 3,274 |
| flow (agas) | 1 | untimed | untimed | untimed |
| follower_dc (agas) | 5 | under 1 | 1 (ff_cold) | 1 |
| function (agas) | 5 | 232 | 405 (ff_cold) | 1,254 |
| kick (agas) | 5 | 10 | 10 (tt) | 47 |
| logic (agas) | 1 | untimed | untimed | untimed |
| model (agas) | 5 | 958 | 997 (ss_cold) | 4,624 |
| model_params (agas) | 5 | 22 | 25 (ff_cold) | 105 |
| noise (agas) | 5 | untimed | untimed | untimed |
| phases (agas) | 5 | 217 | 217 (tt) | 902 |
| powerdown (agas) | 1 | no tt run | 233 (ff_hot) | 233 |
| rejection (agas) | 13 | 633 | 827 (tt_sample_8) | 9,571 |
| sar (agas) | 5 | 34 | 39 (ss_cold) | 176 |
| sfdr (agas) | 6 | 1,217 | 1,396 (ff_cold) | 7,640 |
| tap_gain (agas) | 5 | 18 | 21 (ff_cold) | 90 |
| wakeup (agas) | 5 | 490 | 695 (ff_cold) | 2,983 |
| fault half_unit (agas) | 5 | 17 | 22 (model_params/ff_cold) | 91 |
| fault johnson_feedback (agas) | 1 | untimed | untimed | untimed |
| fault steering_phase (agas) | 1 | 314 | 314 (function/tt) | 314 |
| tap_gain (core) | 3 | 15 | 15 (ss_cold) | 44 |

The runs add up to 31,348 s of analysis. Command benches that print no ngspice rusage are listed as untimed.
<!-- results_tables end -->

Ten minutes near the middle of that CI run shared the machine with two other simulations, and its last 20 minutes with two to eight, so the analysis times of the runs at those times read high.

## Spectra and rejection

The output spectrum below comes from the tt run of the sfdr bench on the extracted core, in the signoff run that its footer names. It is the FFT of the 64 held values on the SAR capacitor, without a window, for a coherent 3.90625 MHz input at 1 Vpp differential. In that run the largest spur at tt is the third harmonic, 86.7 dB below the tone. The worst of the five corners is ff_hot at 62.9 dB, again the third harmonic, and it comes mostly from the follower: there the held g node reads 72.6 dB and the follower's output before the SAR window 64.3 dB.

![Output spectrum at tt, transistors](plots/output_spectrum.png)

The long spectrum and the full rejection curve run on the real-number model of the sampler, because they are too long for a transistor run. Both are from the model, not from transistors. At 47.65625 MHz the model read 25.32 to 25.41 dB and the transistors 24.57 to 24.78 dB in the same CI run, 0.54 to 0.84 dB apart against the 2 dB of model_agreement. The model reads the higher rejection at every corner, and the cause of that offset is not found yet.

![Output spectrum, model](plots/model_spectrum.png)

![Rejection curve, model](plots/rejection_curve.png)

## Area

The drawn core is 377.9 by 87.6 um (33,101 um2), clean in Magic and KLayout DRC and matching its schematic in netgen LVS. The eight units of each side sit in a common-centroid array with a ring of dummies, and the two input switches are placed beside the middle.

![Drawn core](plots/core_layout.png)

The other blocks are not drawn yet, and the area of the whole macro is an estimate. It is reported and not bound by any row. `python3 scripts/area_estimate.py` gives the table below from the drawn core's GDS and the netlists of the other blocks.

| Block | Area (um2) | How it was estimated |
|---|---|---|
| agas_core | 33,101 | bounding box of the drawn core |
| agas_sequencer | 2,239 | die of the routed block (47.3 by 47.3 um), 244 cells with fill and taps |
| agas_phase_driver | 2,675 | 424 devices, footprint times 2 for wells, taps and wiring |
| agas_source_follower, two copies | 3,633 | 2 devices each, footprint times 2 |
| agas_bias | 6,725 | 35 devices, footprint times 2, the three MIM capacitors (two 50 by 50 um decoupling units on vdd_sw) counted once |
| sum of blocks | 48,373 | |
| macro | about 58,000 | sum of blocks plus 20 % for the wiring between them and the macro's edge |

A transistor's footprint is taken as (W/nf + 0.8 um) by (nf (L + 0.5 um) + 0.7 um), which allows for the contacted diffusion and the gate pitch, a MIM unit as its plates plus 2 um, and the poly resistor as its body plus 2 um at each end. The rule gives 4.4 um2 for the two devices of sky130_fd_sc_hd__inv_1, whose cell is 3.75 um2, so the factor of 2 on top of it is generous for digital blocks and about right for the analog ones. The macro would be about 0.06 mm2, of which the sampling capacitors take the largest share.

## Layers

The drawn core uses every routing layer of the kit from li to met5. Its devices and local wiring are on li, met1 and met2, the sampling units are cap_mim_m3_1 between met3 and met4, and the input path (vin, and samp from the input switches to the arrays' edges) runs on met3 and met4. A met5 sheet on vss covers each unit array, so that the held top plates face only vss from above.

| Layer | Over the unit arrays | Over the input switches and the middle |
|---|---|---|
| li, met1, met2 | switches, channels and the samp feed | switches, channels and trunks |
| met3 | the units' bottom-plate sheet on vss | samp trunk, vin, boost capacitor |
| met4 | the units' top plates and the dummy ties, the samp bus and spines beyond the arrays' top and bottom edges | samp trunk and down-wire, vin, boost capacitor |
| met5 | vss shield | not used |

The core's outline is blocked on met4 and met5 for any routing from outside, and on every layer over the arrays. A power grid must stay outside that outline on met4 and met5. The met5 shields are on vss inside the core, and a vss strap of the grid may end on them at the shields' outer edges. vdd, vss and the other ports are labelled on met1 at the core's top edge, and vinp and vinn on met3 there.
