# ibias at the ends of its tolerance

`make ibias-ends` runs the sfdr bench at tt with 10.2 uA into ibias and at ss_cold with 9.8 uA, the ends of the datasheet's 2 % tolerance, through the fixture's ibias_current. Both ran at commit 29fff08 on the merged core of commit 74e8791, extracted core, other blocks as schematics.

| Run | active_current_ma | sfdr_db | g before the SAR window (dB) | largest spur | sar_hold_margin_ns | output common mode (V) | analysis (s) |
|---|---|---|---|---|---|---|---|
| tt, 10.2 uA | 1.593 | 67.45 | 67.18 | third harmonic, 67.4 dBc | 2.16 | 0.868 to 0.869 | 918 |
| ss_cold, 9.8 uA | 1.379 | 65.20 | 63.40 | third harmonic | 2.03 | 1.059 to 1.060 | 1441 |

At the top of the tolerance the active_current row (at most 1.6 mA at tt) holds with 7 uA to spare, against 1.566 mA at 10 uA in the clean-clone CI run of commit 1157044. At the bottom the kick still settles, and sfdr at ss_cold holds the 60 dB limit by 5.2 dB. The third harmonic is already on g at 63.4 dB there, so the core and not the follower's lower current sets it. The earlier core read 77.2 dB at ss_cold and 10 uA in that CI run, and no 10 uA run of the merged core at ss_cold was made here.
