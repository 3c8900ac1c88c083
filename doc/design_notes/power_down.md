# Power-down

With pd high the channel must draw at most 2 uA from vdd at ff_hot with the bench clock running. Everything that switches sits behind the pfet_01v8_hvt header on vdd_sw (sequencer and phase driver), and the header's own leakage is taken to vss by the discharge NMOS, so vdd_sw stays near 0 V. What remains on the always-on vdd is the bias block (pd inverter, mirror, pull-up, clock gate and its two buffers, rail-good detector and reset), the phase driver's clear inverter, the bootstrapped switches and the followers' current sources. Each of those is either off or holds a static level.

## Branch currents

benches/powerdown.sp measures the vdd pin of the real channel (pd_current_ua, the specification's row) and, in the same run, a copy of the channel top and of the bias block with each branch on its own supply source. The copy repeats the cells device for device, and the sum of its branches is printed next to the real current, so a copy that has drifted from the cells shows at once. The branches are the header (and everything behind it), the followers' current sources, the clock gate and its buffers, the bootstrapped switches, the clear inverter that drives the clamps, the bias mirror with the pd inverter, and the rail-good detector with the reset gate.

| Branch, ff_hot (uA) | first cut | now |
|---|---|---|
| header and vdd_sw | 0.0100 | 0.0096 |
| follower current sources | 0.0005 | 0.0005 |
| clock gate and buffers | 2.354 | -0.016 |
| bootstrapped switches | 0.0059 | 0.0059 |
| clear inverter and clamps | 0.0002 | 0.0002 |
| bias mirror and pd inverter | 0.375 | 0.0009 |
| rail-good detector and reset | 0.0112 | 0.0112 |
| sum of branches | 2.757 | 0.0126 |
| pd_current_ua, real channel | 2.757 | 0.0126 |

Both columns come from `signoff sim signoff/agas.toml powerdown --corner ff_hot` on the schematic, the first with the first cut's bias block in the split copy (the clear inverter was then the driver's pd-driven clamps, so its branch is the same 0.2 nA). Each run took 111 to 139 s of analysis time.

The clock gate branch is slightly negative now. In power-down the running clock still moves the NOR's clk PMOS, and its coupling pushes nor_mid above vdd on each rising edge, where the junction to the n-well returns the charge to vdd. The bench clock supplies that energy, so it is a real current, but it is 16 nA and the row figure is positive.

## Design failure notes

### The clock buffers leaked 2.35 uA at ff_hot

The first cut put the NOR clock gate and its two buffers on the always-on vdd with pfet_01v8. In power-down the NOR holds clk_n low, so the second buffer's 12 um PMOS is off with the full vdd across it, and the pd device of the NOR is off whenever clk is low. Together they leaked 2.35 of the 2.76 uA. The pd inverter's 2 um PMOS added most of the bias branch's 0.375 uA. The three PMOS that are off in power-down are now pfet_01v8_hvt, widened 1.5 times where they set a clock edge (56 against 82 uA/um at ss from tables/gmid_pfet_01v8*.csv), and the total fell to 0.013 uA.

### Clock buffers behind the header disturbed single frames

Moving the clock buffers onto vdd_sw also cured the leakage, but the wakeup bench at ss_cold then read 411 and 451 ns against 251 ns before. The differential output at the SAR instant, which alternates between 276.0 and 277.0 mV by bank with the buffers on vdd, dropped by up to 1.5 mV in single frames, and the SAR capacitor drifted by 2 mV over the last 300 ns. We did not find the path, but the same run with only the buffers moved back to vdd was clean again (250.7 ns). The buffers stay on vdd with hvt pull-ups.

### The mirror leg switch is back at its first size

With the buffers behind the header, the mirror leg's series switch was also made 1 um long to cut the bias branch. The wake-up regression above came with both changes, and we did not run them apart. The switch is back at 0.15 um, because the hvt pd inverter alone brings that branch to 0.9 nA.
