# vcm and the input common mode at ff_hot and ss_cold

`make vcm-range` runs the sfdr bench at ff_hot and ss_cold with the fixture's vcm_level, which sets the reset reference and the sfdr input's common mode together, at 0.325 and 0.375 V. ff_hot is the corner where the follower has the least source-drain voltage (follower_linearity is out of reach there), so a lower common mode costs most there. At ss_cold the follower's source sits highest and has the least headroom to vdd, and the core's switches have the least overdrive, so a higher common mode costs most there. Every run is without mismatch, on the extracted core (capacitance only) with the other blocks as schematics.

| Corner | vcm and input common mode (V) | sfdr_db | output at the SAR instant (dB) | g before the SAR window (dB) | largest spur | output common mode (V) | analysis (s) |
|---|---|---|---|---|---|---|---|
| ff_hot | 0.325 | 60.60 | 61.60 | 69.55 | third harmonic (60.6 dBc) | 0.603 to 0.606 | 1498 |
| ff_hot | 0.375 | 65.04 | 66.72 | 76.03 | third harmonic (65.0 dBc) | 0.650 to 0.653 | 1552 |
| ss_cold | 0.325 | 73.65 | 74.01 | 77.93 | third harmonic (73.6 dBc) | 1.035 to 1.036 | 1774 |
| ss_cold | 0.375 | 69.43 | 69.76 | 73.95 | third harmonic (69.4 dBc) | 1.083 to 1.084 | 1765 |

All four runs are of the circuit of commit bc3c475 on the drawing of commit 33bab63: `signoff sim signoff/agas.toml sfdr --corner ff_hot --at vcm_level=0.325,0.375 -j 2` and the same at ss_cold, beside four to eight other simulations. The spur levels were printed by `python3 scripts/spurs.py` on each run folder.

Every point holds the 60 dB limit, so the range that was run, 0.325 to 0.375 V at both corners, is the range the macro supports, but at ff_hot and 0.325 V only by 0.6 dB. At ff_hot a lower common mode costs most, because it leaves the follower less source-drain voltage: the output before the SAR window reads 61.6 dB there against 69.6 dB on g, so the follower sets the figure. Against 62.92 dB at 0.35 V (CI run of bc3c475) the step to 0.325 V costs 2.3 dB. Four mismatch samples at 0.35 V read 62.73 to 63.01 dB at ff_hot (records/sfdr_mismatch.md), within 0.2 dB of the nominal run, and no mismatch run was made at 0.325 V. At ss_cold the third harmonic is already on g and grows by 4.2 dB from 0.325 to 0.375 V, since the steering and sharing switches are not bootstrapped and have less overdrive at a higher common mode. The follower's higher source at ss_cold (1.084 V of output common mode) costs nothing that these runs show.
