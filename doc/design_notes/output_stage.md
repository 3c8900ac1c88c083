# Output stage and the bench SAR model

Each side of the channel ends in a PMOS source follower (`agas_source_follower`) that drives the
SAR converter's 2 pF input. The follower is a pfet_01v8_lvt at L = 0.5 um, W = 360 um, with its body
tied to its source in its own n-well, and a pfet_01v8 current source at L = 0.5 um, W = 240 um, which
mirrors the 4 um bias diode in `agas_bias` by 60. That gives about 500 uA a side at tt. The
current source's gate comes from the shared pbias node, so the bias cell is unchanged.

The SAR converter is not part of the macro. The benches stand in for it with `sar_load` in
benches/sar_load.spice, which is described below, because the follower's hardest job is the kick
that this load gives it at the start of every acquisition.

## Follower sizing

Three things pull the sizes in different directions.

The SAR capacitor is reset to vdd/2 while sar_sample is low, so when its switch closes the output is
pulled towards vdd/2. At ss_cold the output sits 0.03 to 0.5 V above vdd/2, so the kick is upward,
the follower turns off and only the current source recharges the 2 pF. The slew time is 2 pF times
the step over the source current, and it is followed by the small-signal tail. Both shrink with
more current, which is why the source went from 35 to 60 times the diode.

The kick also couples into the held gate node through the follower's Cgs. The gate sits on the
2 pF of the shared bank, so a large gate area lets g follow the output error and slows the tail.
That is why the follower is no longer than ff_hot needs. Its gate area is 180 um2, against 42 um2
in the first cut.

At ff_hot the lvt device at L = 0.35 um has a gds/ID near 1 /V at the bottom of the range, where
its source-drain voltage is only 0.37 V. Its gain then moves from 0.868 at 0.1 V to 0.915 at 0.6 V,
which is the -59.6 dBc of the first cut. L = 0.5 um roughly halves gds/ID and gains 7.4 dB. A longer
channel would gain more (L = 0.7 um gives -72 dBc, L = 2 um -78 dBc), but its higher threshold
pushes the top output at ss_cold past 1.35 V, where the current source drops out of saturation and
ss_cold falls below -72 dBc. It also multiplies the gate area. The top output at ss_cold is 1.32 V
with the chosen size, which leaves 0.30 V across the current source.

## SAR input model

The model is what a 10-bit SAR front end at 50 MS/s would have. A bootstrapped nfet_01v8 (20 um,
L = 0.15 um) on the bench supply connects the output to 2 pF of cap_mim_m3_1 while sar_sample is
high. Its gate is boosted from a 0.6 pF capacitor to about vin + 0.9 vdd, in the usual arrangement
(input device, top switch with a pull-down to the bottom plate, recharge device gated by the
boosted gate, and a protected discharge). The gate discharge is driven by one inverter from
sar_sample, so the switch opens 0.1 to 0.2 ns after the sar_sample fall.

The capacitor is reset to vmid by a transmission gate of lvt devices, because plain devices at
vdd/2 have almost no overdrive at ss_cold. The reset is a NOR of sar_sample and a delayed copy of
it, so it starts 1.1 to 2.9 ns after the fall and ends one gate delay after the next rise, before
the switch gate is boosted again. post.py reads the capacitor 0.3 ns after the fall.

The width of the sampling switch is a compromise. At ss_hot and 1.45 V it needs about 1.8 kohm um
for the 100 ohm limit. Its channel charge, however, sets the model's own SFDR at the low end of the
range at ff_cold, where a 28 um switch gave 74 dB. 20 um gives 90 ohm at ss_hot and 87 dB at
ff_cold.

## Results

All figures are from schematic runs with `signoff sim` and the configuration's KLU header.

benches/sar.sp, the model alone, fed through 10 ohm and 50 fF a side. Acquisition resistance is
taken over 0.35 to 1.45 V, SFDR from 64 SAR instants of a 3.90625 MHz, 1 Vpp differential sine
around 0.6, 0.9 and 1.2 V (the worst of the three is sar_sfdr_db). The deck uses the default time
step of the channel benches. The table is from runs with reltol = 1e-4 added to the configuration's
options, for the reason given under the design failures.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sar_ron_max_ohm | 53.2 | 60.9 | 90.2 | 26.7 | 58.9 |
| sar_sfdr_db | 90.6 | 93.4 | 97.6 | 83.7 | 88.9 |
| sar_hold_step_uv (0.2 to 0.6 ns) | 0.3 | 7.1 | 7.2 | 1.0 | 0.5 |
| sar_reset_delay_ns | 1.73 | 2.68 | 2.85 | 1.14 | 1.37 |
| sar_reset_error_uv | 0.13 | 67.0 | 0.15 | 0.49 | 0.22 |

With the configuration's present options (KLU alone, so reltol = 1e-3) sar_sfdr_db is 78.2, 91.0,
97.3, 76.9 and 86.9 dB in the same order, so tt and ff_cold fail the 80 dB.

benches/kick.sp, three follower pairs with their own agas_bias, gates held on 2 pF at 0.1 to 0.6 V,
each output loaded by sar_load. The error is the output at the fifth SAR instant against the output
just before the SAR switch closed. The nonlinear part is the largest residual of a straight line
through the six errors. The time constant is taken on the top level's capacitor from 4 mV to 1 mV
short of its final value.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| kick_held_high_v | 1.132 | 1.320 | 1.067 | 1.155 | 0.902 |
| kick_error_low_mv (0.1 V gate) | -0.063 | -0.508 | -0.117 | 0.233 | 1.127 |
| kick_error_high_mv (0.6 V gate) | -0.102 | -0.573 | -0.369 | 0.159 | 0.896 |
| kick_nonlinear_mv | 0.020 | 0.084 | 0.047 | 0.011 | 0.012 |
| kick_tau_ns | 0.77 | 0.87 | 1.04 | 0.57 | 0.74 |
| kick_pair_current_ua | 1038 | 937 | 1053 | 1024 | 1122 |

With the first-cut follower (L = 0.35 um, W = 120 um, 35 times the diode) the same bench gave a
nonlinear error of 0.49 mV at ss_cold, and the top level was still more than 1 mV short at the
SAR instant, so no time constant could be taken.

benches/follower_dc.sp, the pair with its bias at DC. HD3 is taken from 32 operating points over one
period of a 1 Vpp differential sine. The input capacitance is that of one follower at 10 MHz.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| follower_hd3_dbc | -83.8 | -75.2 | -77.1 | -87.3 | -67.0 |
| follower_gain_low | 0.950 | 0.955 | 0.949 | 0.952 | 0.933 |
| follower_gain_high | 0.954 | 0.954 | 0.951 | 0.957 | 0.951 |
| follower_output_low_v | 0.656 | 0.842 | 0.591 | 0.677 | 0.429 |
| follower_output_high_v | 1.132 | 1.320 | 1.067 | 1.154 | 0.902 |
| follower_input_low_ff | 44.4 | 34.2 | 48.6 | 41.0 | 65.0 |
| follower_input_high_ff | 39.3 | 33.6 | 44.6 | 34.9 | 48.4 |
| follower_pair_current_ua | 1039 | 939 | 1055 | 1024 | 1123 |

The first cut gave -78.0, -75.9, -73.7, -77.8 and -59.6 dBc in the same order.

benches/sfdr.sp, the whole channel with this follower and SAR model, SFDR from 64 outputs read
with scripts/post.py's own stages. The second pair of columns adds reltol = 1e-4 to the options.

| Figure | tt | ss_cold | tt, 1e-4 | ss_cold, 1e-4 |
|---|---|---|---|---|
| SAR capacitor (sfdr_db) | 60.3 | 53.6 | 79.1 | 70.4 |
| output at the SAR instant | 68.0 | 61.1 | 77.0 | 70.9 |
| output before the SAR switch closes | 68.1 | 61.1 | 77.0 | 70.8 |
| active_current_ma | 1.351 | 1.201 | 1.351 | 1.202 |
| analysis time (s) | 751 | 744 | 1360 | 1612 |

The output at the SAR instant now equals the output before the SAR switch closes to within 0.1 dB,
so the kick no longer costs SFDR (the first cut lost 6.9 dB at tt and 16.3 dB at ss_cold). The
ss_cold run at 1e-4 comes within 3 minutes of signoff's 30 minute limit.

## Open points

Two targets are not met yet. The time constant is 0.87 ns at ss_cold and 1.04 ns at ss_hot against
0.7 ns, although the error that is not linear in the held value stays below 0.12 mV at every
corner. HD3 of the follower at ff_hot is -67 dBc against -75 dBc. The time constant wants more
current or a smaller gate area, and ff_hot wants a longer channel, which needs a larger gate area
to keep the ss_cold headroom. The 1.6 mA limit (1.35 mA measured) leaves little room for both.

The follower's input capacitance is now 34 to 65 fF, where the tap_gain bench assumes 15 fF, so the
charge-sharing gain drops by roughly 1 %. The follower's own gain rose from 0.92 to 0.95 at tt,
which moves the channel gain up by about 0.2 dB net.

## Design failures

### Held value set by the solver's tolerance
The whole-channel sfdr bench at tt gave 68.0 dB on the output at the SAR instant but 60.3 dB on the
SAR capacitor, and at ss_cold 61.1 against 53.6 dB. The capacitor differed from the output by up to
2.6 mV from sample to sample, with no relation to the signal or to the previous sample, and the
spectrum of that difference was flat over the odd bins. The sar bench shows the same thing. With the
default time step and reltol = 1e-3 it gives 78 dB at tt, with a 20 ps step 95 dB, and with
reltol = 1e-4 at the default step 90.6 dB in a third less time. The floating capacitor keeps
whatever charge error the integration leaves at the switch's turn-off. The sar bench therefore runs
with the channel benches' default step, and the configuration needs reltol = 1e-4.

The whole-channel sfdr bench at tt with reltol = 1e-4 gives 79.1 dB on the capacitor and 77.0 dB on
the output at the SAR instant, against 60.3 and 68.0 dB at 1e-3, and the capacitor then follows
the output within 0.055 mV peak to peak after a straight-line fit. It took 1360 s of analysis time
against 751 s.

### SAR switch reset fought the follower
In the first model the reset switch was released two slow inverters after the sampling switch
closed, so the follower drove into vmid for up to a nanosecond at every acquisition. The reset is
now a NOR of sar_sample and its delayed copy, which drops one gate after the sar_sample rise.

### Reset never reached vmid at ss_cold
A plain 20 um NMOS reset switch with its gate at vdd has almost no overdrive at vdd/2 and ss_cold.
The capacitor was still 0.58 V away from vmid when the next acquisition started. A transmission gate
of lvt devices brings it within 70 uV.

### Timestep too small at ss_hot
The sar bench stopped at ss_hot on the first sar_sample fall with a time step of 1e-23 s at the
staircase source. The same deck ran in a standalone ngspice, so the failure depends on the solver's
exact path. The source nodes had no capacitance at all. 50 fF at each source output, like the
follower's own node, removed it.

### Wide sampling switch limited the model's SFDR
A 28 um sampling switch gave 74 dB at ff_cold for outputs of 0.35 to 0.85 V. The cause is the
switch's channel charge, about 20 mV on the capacitor, whose slope steepens at the low end of the
range. A slower gate discharge made it worse. Tying the body to the input gained 7 dB, but it
forward biases the junction to the capacitor whenever the output is a diode drop above vmid. A
20 um switch gives 87 dB and still meets 100 ohm at ss_hot.

### Control vectors lost between analyses
In follower_dc.sp the results of the ac analyses were lost when the next analysis opened a new
plot. The deck now keeps such results in control variables.

### Kick time constant at the fast corners
At ff_hot the top output (0.90 V) lies below vdd/2 (0.99 V), so the capacitor falls to it and the
rising-edge measure found nothing. The measure now follows the direction of the kick.
