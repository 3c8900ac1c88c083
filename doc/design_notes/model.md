# Real-number model

model/agas_model.sv is a SystemVerilog model of one differential channel for Icarus (`iverilog -g2012`). The sequencer inside it is the real RTL, the phase driver is its logic with one delay for each driven phase, and the sampling core and followers are charge equations evaluated on the phase edges. Every analog number comes from a parameter file that the model bench writes from block runs at one corner, so the model stands for the channel at that corner and nothing else. The logic bench is built around it, and the model bench compares its rejection with the transistors.

| Port | Direction | Description |
|---|---|---|
| clk | in | 200 MHz |
| pd | in | power-down, active high, asynchronous |
| vinp, vinn | in, real | input in volts |
| voutp, voutn | out, real | follower outputs in volts |
| sar_sample | out | falling edge is the SAR sampling instant |
| ready | out | high from the first valid SAR instant |

| Parameter | Default | Description |
|---|---|---|
| PARAMETERS | model_parameters.txt | parameter file, read at time 0 |
| SEED | 1 | seed of the kT/C noise |
| d | 0.25 ns | delay of each driven phase |
| RAIL_RAMP | 5 ns | rst_n release after pd falls |

## Timing

clk_g is the NOR of clk and pd, and rst_n falls with pd at once and rises RAIL_RAMP after pd falls, as the bias block's rail-good detector does once the header has brought vdd_sw up. The sequencer instance (`sequencer`) runs on clk_g and rst_n. Its outputs go through latches that are open while clk is high, and slot 3, slot 7 and sar_win get half-period copies that are open while clk is low, exactly as in the phase driver. Each phase (`phi_in`, `phi_t[7:0]`, `phi_h[1:0]`, `phi_r[1:0]`, index 0 for bank A, then sar_sample and ready) is the driver's gate equation behind one delay d, with the same interlocks, so an edge that waits for another edge comes one d after it.

With d = 0.25 ns the edges land close to the phases bench at tt (schematic):

| Edge | Model (ns) | Phases bench, tt (ns) |
|---|---|---|
| phi_in fall after t_n (sampling edge) | 0.25 | 0.23 |
| phi_t[k] fall after phi_in fall | 0.25 | 0.33 |
| phi_t[k] rise after phi_t[k-1] fall | 0.25 | 0.23 |
| phi_h[A] rise after t_4 | 0.75 | 0.86 |
| phi_h[A] fall after t_7 + 2.5 | 0.25 | 0.53 |
| phi_r[A] rise after t_7 + 2.5 | 0.50 | 0.79 |
| phi_r[A] fall after t_8 | 0.25 | 0.59 |
| sar_sample rise after t_5 + 2.5 | 0.25 | 0.37 |
| sar_sample fall after t_7 | 0.25 | 0.40 |
| ready rise after the first sar_sample fall | 0.25 | 0.19 |
| first phi_t0 to ready | 35.25 | 35.1 |

d and RAIL_RAMP are typical values at every corner. The model bench does not take them from the corner's phases run, because that run costs more than the model's other block runs together. The phases bench gives these delays in the clean-clone CI run of commit 1157044 (schematic phase driver, sequencer as extracted kit cells):

| Delay (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phi_in fall after t_n (d_in_fall_ns) | 0.24 | 0.29 | 0.34 | 0.18 | 0.21 |
| phi_t[1] rise after t_1 (d_t1_rise_ns) | 0.90 | 1.32 | 1.29 | 0.66 | 0.72 |
| phi_h[A] rise after t_4 (d_ha_rise_ns) | 0.94 | 1.35 | 1.35 | 0.69 | 0.76 |
| sar_sample fall after t_7 (d_sar_fall_ns) | 0.41 | 0.58 | 0.58 | 0.30 | 0.33 |

Rejection does not depend on d. Every tap is sampled on a phi_in fall, the model reads its source at that instant, and the fit takes each output's time as the mean of its four phi_in falls, so a longer d moves every instant alike. The steering, sharing and reset edges only have to keep their order, which the interlocks do in the model as in the driver. RAIL_RAMP only moves the wake-up, which no model figure uses. The model's wake-up and SAR timing therefore stand for tt and not for the corner.

model/smoke_tb.sv checks the wake-up order, the orders of the timing table at every event, the sar_sample width and a held DC level, and prints `smoke: PASS` (a pytest case runs it).

## Sampling core

Every unit k of side s holds a voltage u. The model applies four steps.

| Event | Equation |
|---|---|
| phi_in falls, unit k steered | u_k = u_k + G_k (v_in - v_cm) + O_k + n_k, with n_k of variance kT / (w_k C_u) |
| phi_h of a bank rises | g = (C_g g + sum of w_k C_u u_k) / (C_g + sum of w_k C_u), then every unit of the bank takes g |
| phi_r of a bank falls | g' = v_cm + r_g (g - v_cm) + n_g with variance kT / C_g, the bank's units u = v_cm + r_u (u - v_cm), and each unit of the other bank that holds a sample and is not steered takes c (g' - g) |
| always | v_out = A g + V |

G_k is a unit's tap gain, O_k its offset (mostly the steering switch's charge), w_k its capacitance over the median unit C_u, r_u and r_g what the reset leaves, and c the coupling of g's reset step into the other bank's held units through their open sharing switches. The output follows g with gain A and offset V. The unit that is steered while the other bank resets is still tracking, so it takes no step.

## Parameters

The model bench writes the file into the run folder. A missing file or name stops the model with $fatal. tests/cases/model_parameters_nominal.txt is an ideal channel for benches that only need the timing.

| Name | Source |
|---|---|
| vcm | 0.35 V |
| c_unit, weight_S_B_K | AC run of each unit node of the extracted core with every device on it, switches off |
| tap_gain_S_B_K, tap_offset_S_B_K | core run, frames 1 and 3 |
| residual_unit, coupling_g | core run, frames 2 and 3, least squares over all sixteen units |
| residual_g, c_g | core run, g before and after each share and reset |
| follower_gain_S, follower_offset_S | DC sweep of the follower pair on its bias, 0.1 to 0.6 V |
| temperature, noise | the corner's temperature, and 1 to add kT/C noise |

S is p or n, B is a or b, K is 0 to 3.

The core run drives the extracted core with pulse phases through bench inverters (the tap_gain bench's timing), loads g with the followers on their own bias and the SAR models, and holds each input level for two frames (0.1 V, then 0.6 V, the n side mirrored about 0.35 V). In a level's second frame each bank samples while the other bank shares the same level, as with a slow input.

## Model bench

`python3 model/model_bench.py model` is the command bench `model`. After the block runs and the model it runs the whole channel (cells/agas_channel.spice with the bench fixture) as the rejection bench does, with both tones at once for 840 ns, 0.78125 MHz and 47.65625 MHz at 0.125 V a side each, so the sum spans the rejection bench's range. The model runs the same stimulus. Both sides fit the held outputs against the mean of their four sampling instants with a five-parameter fit at the two known frequencies, over 32 outputs from the first settled one, and fit the source the same way. Rejection is the pass-band gain over the alias-band gain. The bench prints rejection_error_db, both rejections and gains, the block-run figures and analysis_s, the ngspice analysis seconds of all its runs. The model runs without kT/C noise here, because the transistors' devices are silent in transient.

An output counts as settled once it and every later output stay within 1 mV (the wakeup row's band) of the fit over the run's last 32 outputs, or within four times that fit's scatter where the scatter is larger. The fit fails when fewer than 32 settled outputs are left. The joint fit cannot tell the pass tone's third harmonic (2.34375 MHz) from the alias tone's image at the output (50 - 47.65625 MHz), so it stands only as long as the recorded pair against single-tone runs agrees within 0.05 dB (verification note, rejection in one run). Until that pair was recorded, the transistor side fitted 28 outputs of a 780 ns run after two settling ones.

`python3 model/model_bench.py params` is the command bench `model_params`: the block runs and the model alone, printing model_rejection_db and tap_spread_pct (the largest spread of the four tap gains of one bank and side, over their mean).

## Results

The table is from the joint two-tone bench of that time, `signoff sim signoff/agas.toml model --corner C` at commit 2050be6 (ss_hot and ff_hot at c3eaca9, the same bench code), with the core extracted from its layout (capacitance only), the phase driver, bias and followers as schematics, the sequencer as extracted kit cells. Model figures are from the model with that run's parameters, kT/C off.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model rejection (dB) | 25.39 | 25.38 | 25.32 | 25.40 | 25.40 |
| transistor rejection, two tones (dB) | 24.67 | 24.96 | 24.75 | 24.80 | 24.64 |
| rejection bench in CI (dB) | 24.74 | 24.79 | 24.87 | 24.70 | 24.64 |
| rejection_error_db | 0.72 | 0.42 | 0.58 | 0.60 | 0.76 |
| model gain (dB) | -0.75 | -0.85 | -0.93 | -0.94 | -1.01 |
| transistor gain (dB) | -0.89 | -0.78 | -0.84 | -0.94 | -1.06 |
| tap_spread_pct | 0.09 | 0.08 | 0.26 | 0.12 | 0.13 |
| c_unit (fF) | 548.8 | 614.1 | 614.5 | 486.9 | 487.0 |
| c_g, effective (fF) | 165.4 | 157.0 | 169.8 | 156.5 | 175.2 |
| residual_g | 0.014 | 0.014 | -0.061 | -0.002 | 0.016 |
| coupling_g | 0.0047 | 0.0041 | 0.0039 | 0.0052 | 0.0052 |
| analysis_s | 255 | 228 | 184 | 427 | 222 |

The model_params bench gives the same model figures, at 14 to 18 s of analysis at tt (the core run takes nearly all of it).

The two-tone rejection stays within 0.1 dB of the rejection bench at tt, ff_cold and ff_hot, and reads 0.17 dB high at ss_cold and 0.12 dB low at ss_hot. The model reads 0.4 to 0.8 dB above the transistors at every corner, well inside the 2 dB of model_agreement, and we have not found the cause. It is not the solver: the same two-tone deck at tt with reltol 1e-4 reads 24.77 dB for 24, 28 and 32 outputs alike (445 s of analysis for 900 ns), so the default tolerance accounts for 0.1 dB of the gap. The block runs are static, so whatever the channel does differently at 47.65625 MHz (a sampling instant that moves with the slot or the signal, for example) does not reach the parameters. The tap_gain bench's spread (0.24 % at tt) is larger than the model's 0.09 %, because it reads the units with the step from the other bank's reset still in them, which the model carries as coupling_g.

With the half-unit fault (tests/faults/half_unit.patch, `make layout`) the model_params bench reads 20.24 dB at tt against 25.39 dB, weight_spread_pct 47.7 % (287 against 549 fF) and tap_spread_pct 1.50 %, so model_rejection fails. The core configuration still passes DRC, LVS and its tap_spread row with the fault, because the unit's voltage gain hardly moves.

The model has no distortion. Its 4096-output spectrum (records) reads SFDR 97.0 dB, SNR 75.1 dB and SNDR 75.1 dB at tt with kT/C on, against 71.6 dB SFDR for the transistors in the sfdr bench. Long-spectrum figures from the model are therefore noise and mismatch figures only.

## Records

`make model-mismatch` runs model_params at tt under the rejection_mismatch row's eight seeds (records/model_mismatch.md). At commit 29fff08 the model read 25.386 to 25.416 dB against 25.399 dB without mismatch, with the unit weights spread by 0.07 to 0.14 %. The block decks hold other devices than the channel deck, so a seed draws other values there than in the transistor sample of the same seed.

`make records` runs model_params at tt and then model/records.py with its parameter file. It writes records/model_records.txt, doc/plots/rejection_curve.png (256 single-tone points from 0.39 to 199.6 MHz, 128 outputs each, with the transistor rejections at 47.65625 MHz) and doc/plots/model_spectrum.png (4096 outputs at 3.918 MHz, the odd coherent neighbour of 3.90625 MHz, with kT/C noise).

## Failures met

### Icarus and string parameters

Icarus 13 cannot pass a parameter of the testbench on to the model's string parameter PARAMETERS ("Unable to bind variable"). model/model_tb.sv takes its file names as macros (`-DMODEL_PARAMETERS='"file"'`) and passes the literal.

### Bank B's units read low

The first core run held each level for one frame and fitted only the own reset's residual. Bank B's units 0 to 2 then read about 0.45 % below bank A, because the step of g at the other bank's reset, which couples into the held units, had the same level as bank B's own input but not bank A's. The model took that as a gain error between the banks, and its spectrum showed a ping-pong image at -53 dBc that the transistor sfdr bench does not have. The core run now holds each level for two frames, and the fit separates the coupling (coupling_g, 0.0047 at tt) from the own residual (below 1e-5). The banks now agree within 0.1 %, and the image is gone (SFDR 97 dB).
