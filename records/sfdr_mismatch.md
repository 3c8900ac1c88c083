# SFDR under mismatch at ff_hot

`make sfdr-mismatch` (records/sfdr_mismatch.toml) runs the sfdr deck at ff_hot and ss_cold under four fixed-seed mismatch samples, on the core extracted from its layout (capacitance only) with the other blocks as schematics. Only ff_hot was run for this record, at commit 29fff08 on the merged core of commit 74e8791, one run at a time (`signoff sim records/sfdr_mismatch.toml sfdr_samples --corner ff_hot -j 1`). The four ss_cold samples were not run, because the session's two simulation slots went to the other records first. The spur columns are from an FFT of the same 64 held values that sfdr_db takes, without a window.

| Sample | sfdr_db (SAR capacitor) | output at the SAR instant (dB) | g before the SAR window (dB) | third harmonic (dBc) | 21.09 MHz (dBc) | 25 MHz (dBc) | bank_offset_mv | bank_offset_g_mv | analysis (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 68.30 | 69.98 | 69.87 | 68.3 | 70.0 | 78.2 | -0.054 | -0.055 | 966 |
| 2 | 68.18 | 68.53 | 68.38 | 68.6 | 68.2 | | -0.019 | -0.021 | 877 |
| 3 | 68.25 | 70.76 | 72.68 | 68.2 | 72.8 | 85.6 | 0.023 | 0.023 | 1488 |
| 4 | 68.79 | 70.62 | 70.52 | 68.8 | 70.8 | 72.6 | 0.103 | 0.110 | 1048 |

Every sample holds the 60 dB limit by 8.2 dB or more. A blank spur entry lies below the fourth largest spur. The bank offset is no larger than 0.11 mV at ff_hot, where it puts the 25 MHz spur at 72.6 dBc in the worst sample, and it is already on g before the SAR window in every sample (the g and held offsets agree within 0.007 mV), so it comes from the core and not from the follower or the SAR model. The spur at 21.09 MHz, 25 MHz less the tone, is the tone's image from a gain difference between the banks, 0.06 to 0.08 % (twice the image over the tone), and it too is on g. The third harmonic is the same in every sample, so it is not a mismatch term.
