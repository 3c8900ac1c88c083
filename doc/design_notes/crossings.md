# Crossings

The sign-off corners pair slow transistors with the lowest supply and fast ones with the highest, and move the resistors and capacitors with the transistors. The specification's ranges allow other combinations, so before the corners count as closed each block's shortest bench is run once at four crossings. They sit outside CI, in their own configuration (crossings/crossings.toml), which includes signoff/agas.toml and adds the four corners below.

| Corner | Transistors | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_vdd | ss | -40 | 1.98 | high |
| ff_hot_low_vdd | ff | 125 | 1.62 | low |
| ss_hot_low_rc | ss | 125 | 1.62 | low |
| ff_cold_high_rc | ff | -40 | 1.98 | high |
| ff_cold_low_vdd | ff | -40 | 1.62 | low |

The fifth, fast and cold at the lowest supply, was added after the first four had run (see below). The passives against the transistors are the last two of the first four. We took them at the temperature and supply of ss_hot and ff_cold, because ss_hot is the hardest corner for the switches and the core's linearity, and ff_cold has the fastest edges.

`make crossings` runs them all, two at a time, and copies each run's folder and printed figures to build/crossings/. Each run is one `signoff sim crossings/crossings.toml BENCH --corner CORNER` on the schematic, with the sequencer's kit cells extracted from the kit's layouts. The target fails when a run breaks or a row misses, and prints every row's verdict at the end.

## Results

All figures below are from one `make crossings` run on the schematic, recorded in commit 9c39852, before the steering keepers moved to phi_in after two inverters. signoff judges every row of a bench at every corner given on the command line, so rows that the specification or the project limits to fewer corners are judged here too. The Row column names the row or budget that the bench serves.

| Bench | Figure | Row | ss_cold_high_vdd | ff_hot_low_vdd | ss_hot_low_rc | ff_cold_high_rc |
|---|---|---|---|---|---|---|
| bootstrap | ron_max_ohm | budget, at most 100 | 45.8 | 82.7 | 96.1 | 29.0 |
| bootstrap | ron_spread_ohm | budget, under 25 | 3.8 | 8.7 | 12.5 | 1.8 |
| bootstrap | vterm_phase_max_v | the corner's vdd (R11) | 1.9802 | 1.6203 | 1.6205 | 1.9803 |
| tap_gain | tap_gain_spread_pct | tap_spread, at most 2 | 0.0024 | 0.0207 | 0.0082 | 0.0019 |
| tap_gain | core_gain_db | | -0.150 | -0.148 | -0.127 | -0.143 |
| core_dc | core_linearity_db | core_linearity, at least 75 | 85.4 | 79.5 | 80.3 | 86.4 |
| phases | ord_min_ns | phase_order, at least 0 | 0.227 | 0.224 | 0.312 | 0.168 |
| phases | sar_a_width_ns | | 7.51 | 7.54 | 7.56 | 7.51 |
| phases | ra_width_ns | | 2.29 | 2.30 | 2.23 | 2.35 |
| follower_dc | follower_linearity_db | follower_linearity, at least 75 | 87.6 | **66.6** | 77.1 | 87.3 |
| kick | kick_nonlinear_mv | kick_nonlinear, at most 0.12 | 0.031 | 0.014 | 0.025 | 0.015 |
| kick | kick_tau_ns | kick_tau, at most 0.7 at ss_cold | 0.685 | 0.883 | 0.904 | 0.652 |
| sar | sar_ron_max_ohm | sar_model_ron, at most 100 | 41.9 | 78.7 | 98.5 | 25.6 |
| sar | sar_sfdr_db | sar_model_sfdr, at least 80 | 86.2 | 89.2 | 95.1 | 84.8 |
| wakeup | wakeup_ns | wakeup, at most 400 (stretch 200) | 145.5 | 145.6 | 145.8 | 145.4 |
| wakeup | ready_glitch_v | wake_glitch_ready, at most 0.162 | 0.0075 | 0.0084 | 0.0104 | 0.0062 |
| wakeup | sar_glitch_v | wake_glitch_sar, at most 0.162 | 0.0074 | 0.0094 | 0.0116 | 0.0060 |
| function | fir_error_pct | function, at most 1 | 0.096 | 0.199 | 0.174 | 0.197 |

Every block works at each of the first four crossings, and every row is met there except follower_linearity at ff_hot_low_vdd.

- follower_linearity reads 66.6 dB at ff_hot_low_vdd, 0.4 dB below its 67.0 dB at ff_hot, against 75 dB. It is the same failure as at ff_hot (the follower's gain moves from 0.932 at the bottom of the range to 0.949 at the top) and the row is already open there, so the crossing adds no new case. The follower is not changed here.
- kick_tau reads 0.88 and 0.90 ns at the two hot crossings. The row is set at ss_cold alone, where the follower's time constant is budgeted, so those two figures are not misses of the row. They sit between the 0.87 ns at ss_cold and the 1.04 ns at ss_hot that the output stage notes record, and the part of the kick error that matters for linearity (kick_nonlinear) stays below a third of its limit.
- The bench's SAR model reads 98.5 ohm at ss_hot_low_rc against 100 ohm, its least margin anywhere (90 ohm at ss_hot). Its boost capacitor is a MIM capacitor, so the low cap corner lowers the boosted gate voltage while the ss transistors want more of it. The channel's own bootstrapped switch follows the same pattern (96.1 ohm there against 92.1 ohm at ss_hot).
- Passives against transistors move the core less than the plain corners do. core_linearity is 80.3 dB at ss_hot_low_rc against 76.6 dB at ss_hot, and the tap gain spread stays below 0.03 %.
- The phase bench has no kit passives, so ss_hot_low_rc and ff_cold_high_rc repeat its ss_hot and ff_cold figures exactly.
- The function bench runs at ngspice's default tolerance, whose integration error alone moves fir_error_pct by up to about 0.2 % (the same deck at ff_cold read 0.35 % at the default and 0.036 % at reltol 1e-4, see the sequencer and phase driver notes). Every crossing is still under a fifth of the 1 % limit.

## Fast and cold at the lowest supply

With fast transistors at 1.62 V and -40 C the core's third harmonic was at its worst, 59.3 dB on core_dc with the steering keepers letting go on phi_in, against 75 dB for the core's share of the SFDR budget. The first four crossings had no cold, fast case at the low supply, and the sfdr bench was not among the crossing benches. The cause was in the phase driver, where each steering phase started to fall before the main switch's gate was down; the keepers now let go on phi_in after two inverters (sampler note). The row sfdr_low_vdd in signoff/agas.toml runs the sfdr bench at this crossing in CI, with the 60 dB limit.

The figures below come from `signoff sim signoff/agas.toml BENCH --corner ff_cold --at vdd=1.62`, which is the same corner as ff_cold_low_vdd, with the extracted core and the phase driver as committed (scratch runs of bc3c475's circuit). The sfdr runs add `--at sfdr_reltol=... --at sfdr_step=...`.

| Bench | Figure | Numerics | ff, 1.62 V, -40 C | tt, 1.62 V, -40 C |
|---|---|---|---|---|
| core_dc | core_linearity_db | reltol 1e-5 | 72.40 | not run |
| function | fir_error_pct | default | 0.306 | not run |
| function | sampling_edge_margin_ns | default | 0.183 | not run |
| sfdr | sfdr_db | reltol 1e-5, 50 ps steps | 79.25 | 79.63 |
| sfdr | sfdr_db | default reltol, 25 ps steps (the row's) | 79.41 | not run |
| sfdr | sfdr_g_open_db | reltol 1e-5, 50 ps steps | 74.33 | 77.33 |

The two sfdr numerics read 0.16 dB apart at the crossing, so the row takes the default reltol with 25 ps steps, which took 1,123 s of analysis against 3,384 s for reltol 1e-5 with 50 ps steps (beside five to seven other runs). In the clean-clone CI run of bc3c475 the row read the same 79.41 dB in 1,234 s. Typical transistors at 1.62 V and -40 C, the next weakest crossing, read 79.63 dB (3,426 s).

## Cost

| Bench | Analysis time over the four crossings (s) |
|---|---|
| function | 728 |
| wakeup | 1191 |
| phases | 362 |
| core_dc | 366 |
| sar | 127 |
| tap_gain | 57 |
| kick | 30 |
| follower_dc | under 1 |

The bootstrap deck prints no analysis time. The whole run took about 26 minutes of wall time with two runs at a time, on a machine shared with other work.

The function bench at ff_cold_high_rc needed 8.08 Newton iterations an accepted time point, against 4.83 to 5.86 at the other three crossings, while the wakeup bench needed 4.87 to 5.08 at all four. Both decks hold the whole channel, but the wakeup deck runs at reltol 1e-4, which keeps its time steps short. Cuts of the function deck that separate temperature, supply and step are in the sequencer and phase driver notes (Newton iterations at ff_cold). In short, the extra iterations come with cold, fast transistors at a high supply and long time steps, and a shorter maximum step removes them at a higher total cost.
