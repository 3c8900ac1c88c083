# The model's rejection under the mismatch set

`make model-mismatch` (records/model_mismatch.toml) runs the model_params bench at tt under the eight fixed seeds of the rejection_mismatch row, with one worker, at commit 29fff08. Each sample's block runs (the unit capacitances by AC, the core run and the follower sweep, with the core extracted from its layout and the kit's mismatch switched on) write that sample's parameter file, and the model's rejection comes from it with kT/C off. The seeds are the rejection_mismatch samples' seeds, but the block decks hold other devices in another order than the channel deck, so a sample's draws are not those of the transistor sample with the same seed.

| Run | model_rejection_db | weight_spread_pct | tap_spread_pct |
|---|---|---|---|
| nominal | 25.399 | 0.002 | 0.116 |
| sample 1 | 25.404 | 0.074 | 0.125 |
| sample 2 | 25.410 | 0.098 | 0.104 |
| sample 3 | 25.386 | 0.076 | 0.107 |
| sample 4 | 25.405 | 0.096 | 0.117 |
| sample 5 | 25.391 | 0.083 | 0.083 |
| sample 6 | 25.416 | 0.107 | 0.133 |
| sample 7 | 25.390 | 0.136 | 0.116 |
| sample 8 | 25.405 | 0.115 | 0.142 |

Every sample holds the 22 dB limit with 3.4 dB to spare, and the spread over the samples is 0.03 dB. The units' capacitance moves by about 0.1 % under the kit's mismatch (0.47 % over the square root of the area in um2), so the model loses almost nothing to it. The transistor samples of rejection_mismatch read 24.65 to 24.83 dB in the clean-clone CI run of commit 1157044 (joint fit over 28 outputs, core before commit 74e8791), so the model's 0.6 to 0.7 dB lead over the transistors stays under mismatch.
