# vcm and the input common mode at ff_hot

`make vcm-range` runs the sfdr bench at ff_hot with the fixture's vcm_level, which sets the reset reference and the sfdr input's common mode together, at 0.325 and 0.375 V. ff_hot is the corner where the follower has the least source-drain voltage (follower_linearity is out of reach there), so a lower common mode costs most there. Only the low end was run, at commit 29fff08 (`signoff sim signoff/agas.toml sfdr --corner ff_hot --at vcm_level=0.325`), extracted core, other blocks as schematics. The high end at ff_hot and the high end at ss_cold, where the follower's source has the least headroom, were not run.

| vcm and input common mode (V) | sfdr_db | output at the SAR instant (dB) | g before the SAR window (dB) | largest spur | output common mode (V) | analysis (s) |
|---|---|---|---|---|---|---|
| 0.325 | 64.11 | 65.86 | 89.98 | third harmonic | 0.605 to 0.609 | 1442 |

At 0.325 V the held g node is clean (90 dB) and the third harmonic comes from the follower, as the follower_linearity row predicts. The 60 dB limit holds with 4.1 dB to spare. Against the four mismatch samples at 0.35 V on the same core (68.2 to 68.8 dB, records/sfdr_mismatch.md) the 25 mV step costs about 4 dB, so a further 25 mV would bring sfdr close to the limit. The datasheet therefore allows vcm and the input common mode 0.325 to 0.35 V as verified, with 0.375 V not run.
