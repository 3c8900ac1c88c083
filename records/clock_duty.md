# Clock duty cycle at ss_hot

`make clock-duty` runs the sfdr and function benches at ss_hot with the fixture's clock flat top (clk_flat_top, 2.4 ns for the 50 % of every CI bench) at 2.15 ns and 2.65 ns. With 100 ps edges that is clk high for 2.25 ns and low for 2.75 ns (45/55 high/low), and high for 2.75 ns and low for 2.25 ns (55/45). The input switch tracks while clk is low, so 55/45 takes 0.25 ns off the track window. The runs are of the circuit of commit bc3c475 on the drawing of commit 33bab63 (`signoff sim signoff/agas.toml sfdr --corner ss_hot --at clk_flat_top=2.15n,2.65n -j 2` and the same for function), extracted core, other blocks as schematics, beside four to eight other simulations.

| Figure | 45/55 | 55/45 | limit |
|---|---|---|---|
| sfdr_db | 75.86 | 62.76 | at least 60 |
| largest spur | third harmonic | third harmonic | |
| g before the SAR window (dB) | 83.72 | 64.18 | |
| fir_error_pct | 0.275 | 0.294 | at most 1 |
| sampling_edge_margin_ns | 0.313 | 0.316 | at least 0 |
| sar_hold_margin_ns | 1.76 | 2.26 | at least 0 |
| sar_width_min_ns | 8.06 | 7.56 | |
| sfdr analysis time (s) | 1602 | 1494 | |

Every row holds at both ends. At 55/45 the track window is 0.25 ns shorter, the unit settles less far before phi_in falls, and the third harmonic is already on g (64.2 dB), so the figure falls 6.0 dB under the 68.76 dB of the 50 % run in the clean-clone CI run of bc3c475 and holds the limit by 2.8 dB. At 45/55 the longer window gains 7.1 dB. The SAR window opens on the clk fall, so it is 8.06 ns long at 45/55 and the hold before it is shorter, which the hold margin shows.
