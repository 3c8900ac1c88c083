# vcm and the input common mode at ff_hot and ss_cold

`make vcm-range` runs the sfdr bench at ff_hot and ss_cold with the fixture's vcm_level, which sets the reset reference and the sfdr input's common mode together, at 0.325 and 0.375 V. ff_hot is the corner where the follower has the least source-drain voltage (follower_linearity is out of reach there), so a lower common mode costs most there. At ss_cold the follower's source sits highest and has the least headroom to vdd, and the core's switches have the least overdrive, so a higher common mode costs most there. Every run is without mismatch, on the extracted core (capacitance only) with the other blocks as schematics.

| Corner | vcm and input common mode (V) | sfdr_db | output at the SAR instant (dB) | g before the SAR window (dB) | largest spur | output common mode (V) | analysis (s) | commit and core drawing |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 0.325 | 64.11 | 65.86 | 89.98 | third harmonic | 0.605 to 0.609 | 1442 | 29fff08, drawing of 74e8791 |
| ff_hot | 0.375 | 72.92 | 76.82 | 75.84 | third harmonic (72.9 dBc) | 0.651 to 0.654 | 1501 | bbf72ed, drawing of 33bab63 |
| ss_cold | 0.325 | 68.09 | 67.84 | 65.96 | third harmonic (68.1 dBc) | 1.035 to 1.036 | 1627 | bbf72ed, drawing of 33bab63 |
| ss_cold | 0.375 | 66.52 | 66.34 | 64.17 | third harmonic (66.5 dBc) | 1.083 to 1.084 | 1715 | bbf72ed, drawing of 33bab63 |

The runs were `signoff sim signoff/agas.toml sfdr --corner ff_hot --at vcm_level=0.325` at commit 29fff08, and at commit bbf72ed `signoff sim signoff/agas.toml sfdr --corner ss_cold --at vcm_level=0.325,0.375 -j 1` and the same at ff_hot with vcm_level=0.375, one run at a time. The spur levels of the bbf72ed runs were printed by `python3 scripts/spurs.py` on each run folder.

Every point holds the 60 dB limit, so the range that was run, 0.325 to 0.375 V at both corners, is the range the macro supports. At ff_hot the common mode moves sfdr by 8.8 dB over the 50 mV, because a higher common mode gives the follower more source-drain voltage. Note that the two ff_hot points are on different drawings (the 0.325 V run predates the drawing of 33bab63, and there g read 90 dB, with the third harmonic from the follower), so part of that step may be the drawing. At ss_cold the third harmonic is already on g before the SAR window and grows by 1.8 dB from 0.325 to 0.375 V, since the steering and sharing switches are not bootstrapped and have less overdrive at a higher common mode. The follower's higher source at ss_cold (1.084 V of output common mode) costs nothing that these runs show, since the output at the SAR instant reads 2.2 dB above g. The runs are without mismatch. Against the four mismatch samples at 0.35 V on the same drawing (65.7 to 66.9 dB at ss_cold, records/sfdr_mismatch.md) the ss_cold ends hold about 6 dB above the limit.
