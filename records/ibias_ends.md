# ibias at the ends of its tolerance

`make ibias-ends` runs the sfdr bench at tt with 10.2 uA into ibias and at ss_cold with 9.8 uA, the ends of the datasheet's 2 % tolerance, through the fixture's ibias_current. Both ran on the circuit of commit bc3c475 on the drawing of commit 33bab63, extracted core, other blocks as schematics (`signoff sim signoff/agas.toml sfdr --corner tt --at ibias_current=10.2u` and the same at ss_cold with 9.8u), beside eight other simulations.

| Run | active_current_ma | sfdr_db | g before the SAR window (dB) | largest spur | sar_hold_margin_ns | output common mode (V) | analysis (s) |
|---|---|---|---|---|---|---|---|
| tt, 10.2 uA | 1.6008 | 87.07 | 86.33 | third harmonic, 87.1 dBc | 2.16 | 0.867 to 0.867 | 1749 |
| ss_cold, 9.8 uA | 1.379 | 71.83 | 76.50 | third harmonic, 71.8 dBc | 2.03 | 1.057 to 1.058 | 1721 |

At the top of the tolerance the active current is 1.6008 mA, 0.8 uA over the active_current row's 1.6 mA (a row set at 10 uA, where the clean-clone CI run of bc3c475 read 1.578 mA). The two inverters that delay the steering release raised the phase driver's current by about 7 uA at tt (timing note), which took the last of the margin; the excess stands in signoff/pending (active_current_ibias_high). At the bottom the kick still settles, and sfdr at ss_cold holds the 60 dB limit by 11.8 dB, within 0.1 dB of the 10 uA figure of that CI run.
