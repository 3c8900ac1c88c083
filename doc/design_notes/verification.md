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

`make sfdr-mismatch` now runs four samples at ff_hot and at ss_cold on the extracted core, the corners with the least SFDR margin and the slowest settling. At ff_hot on the merged core of commit 74e8791 (records/sfdr_mismatch.md, commit 29fff08) the samples read 68.30, 68.18, 68.25 and 68.79 dB, so none comes near 60 dB. The bank offset there is at most 0.11 mV (25 MHz spur at 72.6 dBc in sample 4) and sits on g, as at tt. The largest spur is the third harmonic in three samples and a 21.09 MHz image of a 0.06 to 0.08 % gain difference between the banks in the fourth, and the third harmonic reads about 68.5 dBc in every sample. Note that the same third harmonic appeared in the other records on that core: 67.4 dBc at tt with ibias at 10.2 uA and 69.6 to 71.6 dBc at ss_hot with the clock at 55/45 and 45/55, against 80.5 and 90.3 dB in the clean-clone CI run of commit 1157044 on the earlier core. No nominal run on the merged core was made here to separate the layout from the settings.

The ss_cold samples were run later, at commit 4a76cf3 on the drawing of commit 33bab63, and read 65.77, 66.91, 66.27 and 65.68 dB. Their largest spur is the third harmonic, 65.7 to 66.9 dBc, and g before the SAR window reads about 2 dB lower than the SAR capacitor, so the harmonic comes from the core, as the 66.5 dB of core_linearity at ss_cold on that drawing suggests. The bank offset is at most 0.103 mV (25 MHz spur at 72.9 dBc) and sits on g again. No sample at either corner comes within 5 dB of 60 dB, so the bank offset needed no fix.

## The steering-phase fault on the drawn core

Once the core was drawn, the channel benches simulate its extracted layout, so a fault planted in the tap bank's schematic alone no longer reached them (the signoff run of c9091de reported that function_typical did not fail). The fault is now planted in the schematic and the layout alike, as a designer would draw it, so LVS still matches. The neighbouring slot's phase is not in the same routing channel, so the planted switch takes its bank's fourth phase (phi_t3 in place of phi_t1) and samples two slots late. The function bench reads 7.10 % at tt with it (extracted core, `signoff sim signoff/agas.toml function --corner tt` on a patched copy), against 0.27 % for the clean channel.

## Rejection in one run

The rejection, rejection_mismatch and gain rows are defined by a sine fit over 32 output samples. The rejection bench drives both tones at once, each at half amplitude, for 840 ns and fits both together over 32 outputs from the first settled one. An output counts as settled once it and every later output stay within 1 mV (the wakeup row's band) of the fit over the run's last 32 outputs, or within four times that fit's scatter where the default reltol leaves more (up to 2 mV at ff_hot). Fewer than 32 settled outputs fail the bench. The run leaves two outputs in hand at ss_cold, whose first output with ready high falls at 170.9 ns against 165.5 ns at ff_hot.

A joint fit has a blind spot. 3 x 0.78125 MHz = 2.34375 MHz = 50 - 47.65625 MHz, so the pass tone's third harmonic lands on the alias tone's image at the 50 MS/s output and adds to the alias amplitude. One joint run therefore stands only while it agrees within 0.05 dB with single-tone runs at the same corner, both over 32 outputs. `make rejection-pair` runs the rejection bench and benches/rejection_single.sp (one 840 ns run of each tone alone at 1 Vpp differential, fitted apart) at ff_hot and ss_cold. On the merged core of commit 74e8791 (bench code of commit 4aa2219, where the two decks were named rejection_joint and rejection, extracted core, other blocks as schematics) it gave:

| Corner | joint rejection (dB) | single-tone rejection (dB) | difference (dB) | joint gain (dB) | single-tone gain (dB) | first fitted output (ns) |
|---|---|---|---|---|---|---|
| ff_hot | 24.442 | 24.437 | 0.005 | -1.048 | -1.054 | 165.5 |
| ss_cold | 24.715 | 24.669 | 0.046 | -0.809 | -0.810 | 170.9 |

On that core both corners agreed within 0.05 dB, so the bench kept one joint run, and the model bench's transistor and model sides did the same. The margin is thin at ss_cold, and the pair moves with the core. Exploratory runs of 1000 ns on the core before commit 74e8791 put the joint figure 0.065 dB high at ff_hot (24.673 against 24.608 dB) and 0.205 dB high at ss_cold (24.920 against 24.715 dB), with single-tone figures that moved by no more than 0.02 dB whichever of the first nine outputs the fit started on. The pair should be recorded again whenever the core or the followers change, and the bench turned into two single-tone runs (the rejection_single deck's form) if it misses.

The pair was recorded again on the drawing of commit a817685, where samp's feed crosses the dummy rows on met3 in slots of the plate sheet (`signoff sim records/rejection_pair.toml rejection rejection_single --corner ff_hot,ss_cold --samples 0 -j 4`, the commands of `make rejection-pair` with four runs at a time, in a checkout of 6ee60a3). This time it missed:

| Corner | joint rejection (dB) | single-tone rejection (dB) | difference (dB) | joint gain (dB) | single-tone gain (dB) | first fitted output (ns) |
|---|---|---|---|---|---|---|
| ff_hot | 24.520 | 24.584 | -0.064 | -1.086 | -1.095 | 165.5 (pass tone alone 185.5) |
| ss_cold | 24.782 | 24.699 | 0.083 | -0.813 | -0.815 | 170.9 |

Both differences are over 0.05 dB. The slotted feed was taken back (Core layout note), and the pair has not been recorded on the drawing of 33bab63 that the benches run. Until it is, the rows run on one joint run (signoff/pending, rejection_pair), and on a miss the rejection bench and the model bench's transistor side become two single-tone runs. Both figures keep more than 2.5 dB above the 22 dB limit either way, and at ff_hot the joint figure is the lower one. The joint runs took 370 and 354 s of analysis and the single-tone deck 589 and 577 s for its two runs, four runs sharing the machine.

In none of these runs did an output after ready rise outside the band. At ss_cold the fits start at the first output with ready high (170.9 ns), the residual of every earlier output stayed within 0.7 mV of the sine fitted after it, and the single-tone figure did not move by more than 0.02 dB over starts from 171 to 331 ns. We found no settling after ready in these runs. A fit over fewer outputs, extrapolated back to the first ones, shows an apparent drift instead (up to 4.7 mV at the first output at tt with the fit over the last 20 outputs of the CI run of commit 1157044), which may be what an earlier count of outputs read as settling.

### Cost

The joint run now spans 840 ns against 780 ns, 8 % more per run. In the pair above the joint run took 191 s of analysis at ff_hot and 186 s at ss_cold, and the single-tone deck took 399 s and 393 s for its two runs, 2.1 times as much. Two ways to win time back on this machine did not pass their check (ff_hot, core before commit 74e8791, single-tone runs of 1000 ns):

| Change | analysis time | effect on the figures |
|---|---|---|
| maximum step 250 ps in place of 100 ps | 224 and 236 s against 212 and 217 s | more Newton iterations at the clock edges |
| maximum step 500 ps | 283 and 278 s | as above |
| reltol 2e-3 (ss_cold, 840 ns, merged core) | 310 s against 397 s of wall time | rejection 24.933 against 24.669 dB, a move of 0.26 dB against a tenth of the 2.67 dB margin |

The model bench with the joint fit over 32 settled outputs read rejection_error_db 1.01 dB at tt on the merged core (model 25.40 dB, transistors 24.39 dB, `signoff sim signoff/agas.toml model --corner tt` at commit 29fff08), at 309 s of analysis on a machine shared with other runs, against 193 s in the CI run of commit 1157044. The one-run bench costs 8 % more per run than before, about 220 s over the rejection bench's 13 runs and 90 s over the model bench's five in the CI run of commit 1157044 (2,754 s and 1,137 s).
