# Outputs, sar_sample and ready with the clock stopped and in power-down

`make idle-states` runs benches/idle_states.sp at tt at commit 29fff08 (core extracted, other blocks as schematics). The input is 0.2 V differential DC about 0.35 V. pd is released at 20 ns, the clock is gated off while low from 402.55 ns to 602.7 ns (200 ns, 40 periods), pd is asserted from 800 ns to 1000 ns, and the run ends at 1300 ns. Analysis took 222 s.

| Figure | Value |
|---|---|
| held differential output before the stop (395 ns) | 180.09 mV |
| output common mode before the stop | 0.866 V |
| output 5 ns into the stop and 5 ns before the restart | 180.51 and 180.52 mV |
| sar_sample and ready during the stop | both high (1.80 V), ready never below 1.789 V |
| vdd current with the clock stopped | 1.130 mA |
| first sar_sample fall after the restart | 2.92 ns after the gate opens, at the first rising clk edge plus d |
| output at that SAR instant | 180.47 mV |
| ready after the restart, lowest up to 700 ns | 1.760 V |
| ready fall after pd rises | 0.49 ns |
| ready and sar_sample in power-down | 0 V (sar_sample peaks at 50 mV as pd rises, ready at 0.9 mV) |
| voutp and voutn in power-down (990 ns) | 1.5 and 1.2 mV |
| SAR capacitors in power-down | 0.90 V, the SAR model's vdd/2 reset |
| pd release to ready rise, second wake-up | 125.8 ns |
| held output after the second wake-up (1295 ns) | 180.09 mV |

The clock stopped inside bank A's SAR window, so sar_sample stayed high for the whole stop. sar_sample and ready held their levels while clk was low, the SAR kept tracking a held output that moved by 0.01 mV in 200 ns, and its instant came at the first rising clk edge after the restart. ready stayed high. In power-down the followers' sources are off and both outputs fall to vss, while ready and sar_sample are held low, so a SAR sees no sampling instant and an output near 0 V. The second wake-up after 200 ns of power-down took 125.8 ns to ready, against about 145 ns from a long power-down in the wakeup bench, and gave the same output as before.
