# Channel benches

The channel benches (function, sfdr, rejection, wakeup, powerdown) run the whole macro on transistors with the bench fixture around it. Two of their settings are not what one would pick first, and both came out of failures.

## Solver tolerance of the sfdr bench

The sfdr deck sets reltol to 1e-4, against ngspice's default of 1e-3. A harmonic at -60 dBc of a 0.5 V tone is 0.5 mV, and the default tolerance leaves integration error of that size on the held values. The sfdr bench at tt on the same netlist gave these figures (schematic, `signoff sim signoff/agas.toml sfdr --corner tt`):

| reltol | SAR capacitor (dB) | output at the SAR instant (dB) | g before the SAR window (dB) | analysis time (s) |
|---|---|---|---|---|
| 1e-3 | 50.6 | 60.9 | 60.4 | 318 |
| 1e-4 | 77.3 | 75.2 | 78.8 | 784 |
| 1e-5 | 80.5 | 77.1 | 81.9 | 1697 |

At 1e-4 the figures still read up to 3.2 dB low against 1e-5, so the deck's error errs on the safe side. 1e-5 would cost twice the time of the whole sfdr set, which the CI budget does not allow.

The other channel benches keep the default. Their limits sit far above this error: 1 % of full scale for function, 22 dB against 25.4 dB of the ideal boxcar for rejection, and a gain window of 2.5 dB.

## Function bench input

The function bench drives 0.4 V at 3.125 MHz plus 0.1 V at 43.75 MHz. The first cut used 50 MHz for the second tone, which sits on the boxcar's null and is coherent with the clock. A unit sampled one slot late then adds a constant to every output, and the fitted offset removes most of it. With one steering switch of every bank driven by the neighbouring slot's phase, the first cut's bench read 1.13 %, barely over the 1 % limit. At 46.875 MHz the alias folds onto the 3.125 MHz tone and the fitted gain takes it up (0.45 %, not caught). At 43.75 MHz the alias folds to 6.25 MHz, and the same fault reads 3.96 % against 0.28 % for the clean channel (tt, schematic, `signoff sim`).

## Solver tolerance of the wakeup bench

The wakeup figure is the time until every held output stays within 1 mV of the final value, and 1 mV on a 0.3 V output is within the default tolerance's error. In the signoff run of a28477d the held outputs at tt alternated between 275.8 and 278.0 mV from bank to bank, so outputs kept leaving the band and wakeup read 505.5 ns. The deck now runs at reltol 1e-4, and the same netlist reads 145.4 to 150.8 ns at every corner (schematic, `signoff sim signoff/agas.toml wakeup`), at 220 to 270 s of analysis a corner against 100 to 190 s.

## Hold of the output at the SAR instant

Design review R5 asks that the output hold past the SAR instant, so that the SAR switch has opened before the macro ends the hold. The hold ends when phi_h of the held bank falls, which injects charge onto g, and phi_r then resets g. The sfdr bench judges this with two measures over its 64 outputs, at every corner and at reltol 1e-4.

sar_hold_error_lsb (row sar_hold_error, at most 0.1 LSB) is the largest difference between the SAR capacitor, read 0.3 ns after the sar_sample fall, and the output at the fall, after a straight line of the capacitor against the output is fitted over the same outputs. The line is the SAR model's own transfer. Its bootstrapped gate falls from about the input plus 0.9 vdd to zero, so the charge that the switch's overlap capacitance couples onto the capacitor follows the input. A top-plate sampling SAR front end has such a gain, and it costs no linearity. The bench prints the fitted slope as sar_transfer_gain and the difference before the fit as sar_hold_raw_lsb.

A fit cannot tell that gain from a late hold, because an output that moves toward vcm while the switch is still closed leaves an error that is also nearly linear in the held value. sar_hold_margin_ns (row sar_hold_margin, at least 0 ns) measures the timing itself. At every SAR instant it takes the switch opening, where the boosted gate falls through its capacitor's voltage (gate-source voltage zero), the later of the two sides, and the start of the hold's end, where phi_h of the bank that holds at the window opening falls through 0.9 vdd. The figure is the smallest time from the first to the second over the outputs, and it is negative when the hold ends first. A switch that does not open, or closes again before the next window, and a phi_h that does not fall, fail the bench. The deck writes the four nodes it needs in a file of their own, hold.txt.

| Corner | sar_hold_error_lsb | sar_transfer_gain | sar_hold_raw_lsb | sar_hold_margin_ns | switch open after the fall (ns) | phi_h at 0.9 vdd after the fall (ns) | sfdr_db | analysis time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.024 | 0.9979 | 0.94 | 2.16 | 0.142 to 0.146 | 2.307 to 2.320 | 71.6 | 765 |
| ss_cold | 0.023 | 0.9979 | 1.00 | 2.03 | 0.216 to 0.218 | 2.251 to 2.273 | 72.95 | 852 |

The figures are from `signoff sim signoff/agas.toml sfdr --corner tt` and the same with `--corner ss_cold`, schematic with agas_core extracted, commit 6f7a098. ss_hot, ff_cold and ff_hot were not run for this note; in the sfdr runs of the clean-clone CI run of 8d0ebfe the same fit left 0.008 to 0.073 LSB over the five corners. Most of the residual is a third harmonic of the tone, 0.016 LSB at tt and 0.007 LSB at ss_cold, 90 and 97 dB under the output. That is of the order of the SAR model's own distortion, which the sar bench reads at 90.6 dB at tt in the clean-clone CI run of 3a364aa. sfdr_db reads as in that CI run (71.6 dB at tt, 72.95 dB at ss_cold). The extra saves leave the solution alone: the same tt deck without them took the same 63,448 time points and wrote the same waveforms, at 795 s of analysis on a machine shared with other runs.

The function bench printed the raw difference before commit 6f7a098. It runs at the default tolerance, where the figure read 1.9 LSB at tt against 0.82 LSB with the deck's reltol set to 1e-4 (tt, schematic, `signoff sim signoff/agas.toml function`, 137 s of analysis against 363 s), so most of it was integration error. The function figure itself fell from 0.28 % to 0.024 % in that pair of runs.

## SFDR under mismatch

The sfdr row is judged without mismatch in CI. `make sfdr-mismatch` runs the sfdr bench at tt under four fixed-seed mismatch samples (records/sfdr_mismatch.toml, about 35 minutes on two cores). On the schematic of commit 8d0ebfe it gave:

| Run | SAR capacitor (dB) | output at the SAR instant (dB) | g before the SAR window (dB) | largest spur |
|---|---|---|---|---|
| nominal | 77.9 | 75.6 | 79.3 | third harmonic |
| sample 1 | 80.0 | 76.5 | 80.9 | third harmonic |
| sample 2 | 66.0 | 66.1 | 66.1 | 25 MHz |
| sample 3 | 78.5 | 76.2 | 80.3 | third harmonic |
| sample 4 | 69.2 | 69.3 | 69.3 | 25 MHz |

Every sample holds the 60 dB limit, and two of them lose 9 to 12 dB to a spur at half the output rate. Banks A and B alternate, so an offset between them is a tone at 25 MHz. The even and odd outputs differ in mean by 0.229 mV in sample 2 and by -0.158 mV in sample 4, and the spur is already present on g, so it comes from the core and not from the follower. The harmonics stay where they are without mismatch.

## The steering-phase fault on the drawn core

Once the core was drawn, the channel benches simulate its extracted layout, so a fault planted in the tap bank's schematic alone no longer reached them (the signoff run of c9091de reported that function_typical did not fail). The fault is now planted in the schematic and the layout alike, as a designer would draw it, so LVS still matches. The neighbouring slot's phase is not in the same routing channel, so the planted switch takes its bank's fourth phase (phi_t3 in place of phi_t1) and samples two slots late. The function bench reads 7.10 % at tt with it (extracted core, `signoff sim signoff/agas.toml function --corner tt` on a patched copy), against 0.27 % for the clean channel.

## Both rejection tones in one run

The first CI run with the model, logic and flow benches (clean clone of 58b4f67) took 3199 s of wall time and 22,413 s of ngspice analysis, over the 45 minutes that CI aims at. The rejection bench was the largest share, because its rows (rejection, gain and the eight mismatch samples of rejection_mismatch) took 13 runs of two 900 ns transients each. It now drives both tones at once, each at half amplitude, and fits both over 28 outputs of one 780 ns run, as the model bench's transistor side does. At tt the two-tone figure read 24.67 dB against 24.74 dB from the two single-tone runs (model bench note), well inside the 2.7 dB of margin to the 22 dB limit.
