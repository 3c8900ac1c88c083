# SFDR under mismatch at ff_hot and ss_cold

`make sfdr-mismatch` (records/sfdr_mismatch.toml) runs the sfdr deck at ff_hot and ss_cold under four fixed-seed mismatch samples (seeds 1 to 4), on the core extracted from its layout (capacitance only) with the other blocks as schematics. The two corners were run apart, on different commits and drawings, as each section says. The spur columns are from an FFT of the same 64 held values that sfdr_db takes, without a window. A blank spur entry lies below the fourth largest spur.

## ff_hot

ff_hot was run at commit 29fff08 on the merged core of commit 74e8791, one run at a time (`signoff sim records/sfdr_mismatch.toml sfdr_samples --corner ff_hot -j 1`).

| Sample | sfdr_db (SAR capacitor) | output at the SAR instant (dB) | g before the SAR window (dB) | third harmonic (dBc) | 21.09 MHz (dBc) | 25 MHz (dBc) | bank_offset_mv | bank_offset_g_mv | analysis (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 68.30 | 69.98 | 69.87 | 68.3 | 70.0 | 78.2 | -0.054 | -0.055 | 966 |
| 2 | 68.18 | 68.53 | 68.38 | 68.6 | 68.2 | | -0.019 | -0.021 | 877 |
| 3 | 68.25 | 70.76 | 72.68 | 68.2 | 72.8 | 85.6 | 0.023 | 0.023 | 1488 |
| 4 | 68.79 | 70.62 | 70.52 | 68.8 | 70.8 | 72.6 | 0.103 | 0.110 | 1048 |

Every sample holds the 60 dB limit by 8.2 dB or more. The bank offset is no larger than 0.11 mV at ff_hot, where it puts the 25 MHz spur at 72.6 dBc in the worst sample, and it is already on g before the SAR window in every sample (the g and held offsets agree within 0.007 mV), so it comes from the core and not from the follower or the SAR model. The spur at 21.09 MHz, 25 MHz less the tone, is the tone's image from a gain difference between the banks, 0.06 to 0.08 % (twice the image over the tone), and it too is on g. The third harmonic is the same in every sample, so it is not a mismatch term.

## ss_cold

ss_cold was run at commit 4a76cf3, whose core drawing is that of commit 33bab63, one run at a time (`signoff sim records/sfdr_mismatch.toml sfdr_samples --corner ss_cold -j 1 --out build/records/sfdr_mismatch_ss_cold`). The spur columns were printed by `python3 scripts/spurs.py` on each sample's run folder.

| Sample | sfdr_db (SAR capacitor) | output at the SAR instant (dB) | g before the SAR window (dB) | third harmonic (dBc) | 21.09 MHz (dBc) | 25 MHz (dBc) | bank_offset_mv | bank_offset_g_mv | analysis (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 65.77 | 65.55 | 63.70 | 65.8 | 70.1 | 72.9 | -0.103 | -0.108 | 1477 |
| 2 | 66.91 | 66.71 | 64.82 | 66.9 | 76.1 | 80.2 | 0.044 | 0.045 | 1797 |
| 3 | 66.27 | 66.08 | 64.36 | 66.3 | 80.5 | 84.8 | 0.026 | 0.028 | 1740 |
| 4 | 65.68 | 65.53 | 63.73 | 65.7 | 74.3 | | -0.007 | -0.011 | 1598 |

Every sample holds the 60 dB limit, by 5.7 dB in the worst one (sample 4). The largest spur is the third harmonic in every sample, and it is larger on g before the SAR window than on the SAR capacitor, so it comes from the core ahead of the follower. On this drawing core_linearity reads 66.5 dB at ss_cold (core_dc), and the harmonic is of that size, so it is the core's nonlinearity and not a mismatch term. The bank offset is no larger than 0.103 mV (sample 1), where it puts the 25 MHz spur at 72.9 dBc, and the g and held offsets agree within 0.005 mV, so it again comes from the core. The 21.09 MHz image reads 70.1 to 80.5 dBc, a gain difference between the banks of 0.02 to 0.06 %.

No sample at either corner misses 60 dB, and the bank offset takes no more than 0.11 mV, so the spur it makes stays at least 12 dB below the limit's level. The margin at ss_cold is set by the core's third harmonic and not by mismatch.
