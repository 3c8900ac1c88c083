# Clock duty cycle at ss_hot

`make clock-duty` runs the sfdr and function benches at ss_hot with the fixture's clock flat top (clk_flat_top, 2.4 ns for the 50 % of every CI bench) at 2.15 ns and 2.65 ns. With 100 ps edges that is clk high for 2.25 ns and low for 2.75 ns (45/55 high/low), and high for 2.75 ns and low for 2.25 ns (55/45). The input switch tracks while clk is low, so 55/45 takes 0.25 ns off the track window. The runs were made at commit 29fff08 with the same commands run one at a time (signoff sim signoff/agas.toml sfdr --corner ss_hot --at clk_flat_top=2.15n, then function at both values, then sfdr at 2.65n), extracted core, other blocks as schematics.

| Figure | 45/55 | 55/45 | limit |
|---|---|---|---|
| sfdr_db | 71.60 | 69.63 | at least 60 |
| largest spur | third harmonic | third harmonic | |
| fir_error_pct | 0.287 | 0.322 | at most 1 |
| sampling_edge_margin_ns | 0.216 | 0.218 | at least 0 |
| sar_hold_margin_ns | 1.76 | 2.26 | at least 0 |
| sar_width_min_ns | 8.06 | 7.56 | |
| active_current_ma | 1.547 | 1.548 | |
| sfdr analysis time (s) | 959 | 1195 | |

Every row holds at both ends. The SAR window opens on the clk fall, so it is 8.06 ns long at 45/55 and the hold before it is shorter, which the hold margin shows. No 50 % run of the merged core at ss_hot was made for this record. The clean-clone CI run of commit 1157044, on the core before commit 74e8791, read sfdr 90.3 dB and fir_error_pct 0.326 % at ss_hot, so the redrawn core's third harmonic and not the duty cycle may set the figures above.
