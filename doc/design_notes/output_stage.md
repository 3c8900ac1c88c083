# Output stage and the bench SAR model

Each side of the channel ends in a PMOS source follower (`agas_source_follower`) that drives the
SAR converter's 2 pF input. The follower is a pfet_01v8_lvt at L = 0.55 um, W = 540 um in 54
fingers, with its body tied to its source in its own n-well. Its current source is a pfet_01v8 at
L = 0.5 um, W = 260 um, which mirrors the 4 um bias diode in `agas_bias` by 65. That gives about
560 uA a side at tt (1121 uA for both, sfdr bench's supply split at tt) and about 510 uA at ss_cold. The source gates hang on the shared pbias node, which the bias cell feeds from
its diode through 100 kohm of res_high_po.

The SAR converter is not part of the macro. The benches stand in for it with `sar_load` in
benches/sar_load.spice, which is described below, because the follower's hardest job is the kick
that this load gives it at the start of every acquisition.

## Where the follower's distortion comes from

The gain of the follower is gm / (gm + gds + gds_source), and its static HD3 comes from whichever
of the conductances changes over the output range. The body effect is gone because the body is
tied to the source. Two short experiments on the follower_dc deck separate the rest, with the
follower's drain moved from vss to a -1 V source and with the current source replaced by an ideal
530 uA source (diagnosis only, L = 0.5 um, W = 360 um):

| follower_linearity_db | tt | ss_cold | ff_hot |
|---|---|---|---|
| as built | 83.8 | 75.1 | 67.2 |
| drain at -1 V | 90.2 | 77.6 | 96.0 |
| ideal current source | 88.3 | 94.8 | 67.4 |
| both | 103.0 | 100.8 | 103.9 |

At ff_hot the follower's own gds is the cause. Its source-drain voltage is the output itself, 0.43
to 0.90 V there, and its gds rises from 0.19 to 0.29 mS towards the bottom of the range against a
gm of 4.5 mS (drain-induced barrier lowering at L = 0.5 um). The current source sits 1.1 to 1.55 V
from its rail at ff_hot and plays no part. Moving the drain down by only 0.2 V gives 80.8 dB, and by
0.4 V 89.0 dB. At ss_cold it is the other way round. The top output is 1.31 V against 1.62 V, the
source's gds rises from 54 to 96 uS near its dropout, and the follower itself is clean.

The ff_hot figure does not move with width or current, because both raise the overdrive as much as
the source-drain voltage. Over W = 240 to 720 um and 0.5 to 1.1 mA a side it stays at 67.3 dB
within 0.8 dB. Only the length helps, through the barrier lowering: 67.2, 70.3, 72.2, 73.4 and 74.7
dB at L = 0.5, 0.6, 0.7, 0.8 and 1.0 um (W = 360 um). Every extra 0.1 um of length also raises the
top output at ss_cold by 23 to 35 mV, which the current source cannot give up, and the gate area
grows with it.

The gate area matters twice. The kick couples into g through Cgs (see below), and the charge on
the gate is set by Vsg and by Cgs, both of which move with the level where the gain moves. At
ff_hot the input capacitance at 1 MHz of a follower at L = 0.5 um, W = 480 um falls from 81 fF at
the bottom of the range to 59 fF at the top, so the shared g node picks up a distortion of its
own from the follower (see Follower load on g). At ff_hot it is in phase with the core's own, and
in the channel it adds to the follower's output distortion.

## Follower sizing

The length is 0.55 um. Every step in length buys HD3 at ff_hot and costs the kick time constant
and the headroom at ss_cold, and 0.55 um is where both of those rows still hold (see the attempts
below). The current source went from 60 to 70 times the diode for the kick time constant, and the
width went from 360 to 540 um so that the top output at ss_cold stays at 1.32 V. The estimates
below, from follower_dc and kick runs with the 100 kohm filter, show the trade (ff_hot channel
term: the follower's HD3 and its gate-charge term on g added in phase):

| L (um) | W (um) | source | ss_cold (dB) | ff_hot (dB) | ff_hot term (dBc) | kick_tau (ns) |
|---|---|---|---|---|---|---|
| 0.5 | 480 | 67.5 times | 76.2 | 67.1 | -63.8 | 0.666 (50 kohm) |
| 0.55 | 540 | 70 times | 75.4 | 68.8 | -65.0 | 0.689 |
| 0.55 | 600 | 70 times | 76.1 | 68.7 | -64.6 | 0.692 |
| 0.6 | 600 | 67.5 times | 75.1 | 70.2 | -65.8 | 0.763 (50 kohm) |

We checked tables/gmid_pfet_01v8.csv against direct sweeps of a 4 um device and of the 240 um,
24-finger source before sizing the source. At tt and L = 0.5 um the table gives 0.18 uA/um at
|Vgs| = 0.95 V and 2.6 uA/um at 1.15 V, and the direct sweeps agree within 10 %, so the table was
not regenerated. pfet_01v8 at L = 0.5 um simply has a threshold near 1 V at tt and near 1.15 V at
ss_cold, and the bias diode at 2.5 uA/um sits at 1.14 V (tt), 1.25 V (ss_cold) and 0.97 V (ff_hot).

## SAR kick and the bias node

benches/kick.sp takes the time constant on the top level's SAR capacitor from 4 mV to 1 mV short of
the output's held value. At ss_cold the capacitor starts from 0.81 V, the output drops to 0.94 V
when the switch closes, and the source slews it back at about 0.15 V/ns for 2 ns. The 4 mV to 1 mV
window comes well after that, so 0.87 ns was a small-signal figure, not slewing. It was longer than
2 pF times (1/gm plus the switch), about 0.5 ns, for two reasons:

- The kick couples into the source gates through their Cgd (pbias fell by 5 mV). The diode restored
  charge while the output was low, and when the output came back that charge left pbias 0.3 mV high,
  decaying over about 10 ns. This slow tail is common to both sides of a pair.
- g sits on 2 pF and follows the output through the follower's Cgs (57 mV during the kick), which
  lowers the effective gm by Cbank / (Cbank + Cgs).

With an ideal 1 nF on pbias the figure fell to 0.70 ns, with g held stiff to 0.74 ns, with both to
0.61 ns. The SAR model's switch (61 ohm at ss_cold) adds only 0.12 ns, so the model was left alone.
The fix is a 100 kohm resistor between the diode and pbias, which keeps the diode from answering
within the kick, so the gates return with the output, and 17 % more current. The resistor's noise
is common to both sides and cancels in the differential output. Through the resistor the source
gates would settle with about 150 ns of RC after the diode at wake-up, so an NMOS shorts it until
a ramp of a tenth of the leg current has charged 0.47 pF past the threshold of a NOR with pd. In a
short deck of the bias and two followers the short opens about 240 ns after the release at
ff_hot and ff_cold and later than 270 ns at the other corners, when pbias is within 0.2 mV of its
final value.

## SAR input model

The model is what a 10-bit SAR front end at 50 MS/s would have. A bootstrapped nfet_01v8 (20 um,
L = 0.15 um) on the bench supply connects the output to 2 pF of cap_mim_m3_1 while sar_sample is
high. Its gate is boosted from a 0.6 pF capacitor to about vin + 0.9 vdd, in the usual arrangement
(input device, top switch with a pull-down to the bottom plate, recharge device gated by the
boosted gate, and a protected discharge). The gate discharge is driven by one inverter from
sar_sample, so the switch opens about 0.14 ns (tt) to 0.22 ns (ss_cold) after the sar_sample fall, taken where its gate-source voltage falls through zero (sfdr bench, hold measures).

The capacitor is reset to vmid by a transmission gate of lvt devices, because plain devices at
vdd/2 have almost no overdrive at ss_cold. The reset is a NOR of sar_sample and a delayed copy of
it, so it starts 1.1 to 2.9 ns after the fall and ends one gate delay after the next rise, before
the switch gate is boosted again. post.py reads the capacitor 0.3 ns after the fall.

The width of the sampling switch is a compromise. At ss_hot and 1.45 V it needs about 1.8 kohm um
for the 100 ohm limit. Its channel charge, however, sets the model's own SFDR at the low end of the
range at ff_cold, where a 28 um switch gave 74 dB. 20 um gives 90 ohm at ss_hot and 87 dB at
ff_cold.

## Results

All figures are from schematic runs with `signoff sim` and the configuration's KLU header, with
the follower and bias cell described above unless a table says otherwise.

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

benches/follower_dc.sp, the pair with its bias at DC. HD3 is taken from 32 operating points over one
period of a 1 Vpp differential sine. The input capacitance is that of one follower at 10 MHz.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| follower_linearity_db | 84.7 | 75.5 | 78.1 | 88.5 | 68.8 |
| follower_gain_low | 0.955 | 0.959 | 0.954 | 0.956 | 0.942 |
| follower_gain_high | 0.958 | 0.957 | 0.956 | 0.961 | 0.956 |
| follower_output_low_v | 0.655 | 0.842 | 0.587 | 0.678 | 0.423 |
| follower_output_high_v | 1.134 | 1.322 | 1.065 | 1.158 | 0.899 |
| follower_input_low_ff | 69.8 | 54.9 | 75.5 | 65.2 | 97.6 |
| follower_input_high_ff | 63.3 | 56.6 | 70.8 | 57.2 | 76.3 |
| follower_pair_current_ua | 1211 | 1094 | 1226 | 1193 | 1274 |

The previous follower (W = 360 um, 60 times the diode, no resistor) gave 83.8, 75.2, 77.1, 87.3 and
67.0 dB in the same order.

benches/kick.sp, three follower pairs with their own agas_bias, gates held on 2 pF at 0.1 to 0.6 V,
each output loaded by sar_load. The error is the output at the fifth SAR instant against the output
just before the SAR switch closed. The nonlinear part is the largest residual of a straight line
through the six errors. The time constant is taken on the top level's capacitor from 4 mV to 1 mV
short of its final value. Each run takes 9 to 11 s of analysis time.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| kick_held_high_v | 1.134 | 1.322 | 1.065 | 1.158 | 0.899 |
| kick_error_low_mv (0.1 V gate) | -0.026 | -0.182 | -0.051 | 0.200 | 0.842 |
| kick_error_high_mv (0.6 V gate) | -0.048 | -0.209 | -0.253 | 0.146 | 0.644 |
| kick_nonlinear_mv | 0.003 | 0.008 | 0.022 | 0.001 | 0.005 |
| kick_tau_ns | 0.74 | 0.69 | 0.98 | 0.57 | 0.68 |
| kick_pair_current_ua | 1210 | 1094 | 1225 | 1193 | 1272 |

The previous follower gave 0.77, 0.87, 1.04, 0.57 and 0.74 ns, with a nonlinear error of 0.084 mV
at ss_cold. The row is budgeted at ss_cold only.

benches/sfdr.sp, the whole channel, SFDR from 64 outputs read with scripts/post.py's own stages.
The runs are at reltol 1e-4 with the cells of this note, the bypass included.

| Figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| SAR capacitor (sfdr_db) | 77.7 | 71.6 | 60.8 |
| output at the SAR instant | 75.5 | 71.7 | 61.8 |
| output before the SAR switch closes | 75.5 | 71.8 | 61.9 |
| g before the SAR switch closes | 78.6 | 75.9 | 68.2 |
| active_current_ma | 1.485 | 1.478 | 1.624 |
| analysis time (s) | 837 | 685 | 847 |

The previous output stage gave 77.9, 70.6 and 59.9 dB on the capacitor in the clean-clone CI run.
On the way here, the follower at L = 0.5 um, W = 480 um with 67.5 times the diode gave 77.9 dB at
tt and 59.7 dB at ff_hot, so the 0.05 um of length is what lifts ff_hot. active_current is a row at
tt only.

Other channel rows that the output stage and the bias cell touch, with the final cells. Before is
the clean-clone CI run with the previous output stage.

| Bench | Figure | Corner | Value | Before |
|---|---|---|---|---|
| function | fir_error_pct | tt | 0.299 | 0.28 |
| noise | noise_uv at 125 C | ff_hot | 147.8 | 145.4 |
| noise | noise_uv at 125 C | ss_hot | 120.6 | 119.1 |
| noise | noise_uv at 125 C | tt | 134.7 | 132.8 |
| powerdown | pd_current_ua | ff_hot | 0.0134 | 0.012 |
| wakeup | wakeup_ns | ss_cold | 150.75 | 150.8 |
| wakeup | wakeup_ns | ff_hot | 145.43 | 145.4 |

The noise at ff_hot now has 2.2 uV of margin, because the wider follower raises C_g to 112 fF and
the larger source current its share. The powerdown bench's branch copies of the bias cell do not
hold the bypass devices yet, so its branch sum reads 0.0125 uA against 0.0134 uA from the cell.

## Follower load on g

benches/core_dc.sp and benches/tap_gain.sp now load g with the two followers and their bias cell,
each output with 30 fF of wiring, in place of 15 fF. The SAR model is left off because its switch
is open while a bank shares. The follower's input capacitance is 55 to 98 fF over the corners and
the range, and its gate charge follows the follower's own Vsg error (see above).

| Figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| core_linearity_db | 95.0 | 69.4 | 68.8 |
| unit_hd3_dbc | -83.3 | -76.2 | -75.7 |
| steering_hd3_dbc | -79.1 | -77.6 | -77.1 |
| sharing_hd3_dbc | -85.4 | -74.8 | -74.2 |
| share_gain (core_dc) | 0.9496 | 0.9522 | 0.9390 |
| tap_gain_spread_pct | 0.004 | 0.007 | 0.016 |
| share_gain (tap_gain) | 0.9486 | 0.9542 | 0.9372 |
| core_gain_db (tap_gain) | -0.32 | -0.23 | -0.44 |

With the 15 fF estimate the core gave 83.2, 76.6 and 76.0 dB in the same order, and with the
follower at L = 0.5 um, W = 480 um 83.9, 72.4 and 68.1 dB (sharing terms -101.9, -81.4 and
-72.9 dBc). At tt the sharing term is now opposite in phase to the unit term, which is why the
core reads 95 dB there. The sharing term is the follower's gate charge. A small-signal estimate,
from the follower's input capacitance at 1 MHz over the range, gives -90.4, -83.7 and -73.9 dBc
for this follower. ff_hot agrees, but at ss_hot the core_dc figure is 9 dB worse than the
estimate. It is not the filter resistor, since 50 kohm gives the same -74.8 dBc. We have not
found the cause yet. The channel's g node at ss_hot reads 75.9 dB (see the sfdr table), so the
channel does not show it.
core_dc took 91 to 110 s of analysis time at these corners, tap_gain 13 to 14 s.

Three variants of the core_dc deck at ss_cold on the extracted core of commit 58ebead (`signoff sim`
with a scratch configuration, not committed) narrowed the core_linearity figure of 56.7 dB down.
The nine levels applied in the order 0, 8, 1, 7, 2, 6, 3, 5, 4 gave 57.5 dB, so the bench has no
memory from one level to the next. Reading g 7.5 ns after phi_h rises, as the sfdr bench does, in
place of the end of the hold, gave 56.7 dB, so g has settled. A track window of 3.2 ns in place of
2.27 ns removed the 2.8 mV settling error of the sample but made the sampled value's HD3 worse
(-67.1 against -80.7 dBc), because the boost capacitor then has less time to charge. In every
variant the sharing step is the largest term (-59.6 to -60.0 dBc). A cubic fit of g against the
differential level gives +0.020 per V squared. The channel's g before the SAR window in the sfdr run
at ss_cold of the CI run of a82bc32 bends the same way but four times less (+0.005 per V squared,
about -70 dBc of HD3). The static bench therefore did not reproduce the channel's g at ss_cold.
The cause was the bench's own phases. Its kit inverters could not drive the reset lines, so the
units and g kept part of the previous level, and the followers played no part (a linear 56 fF on g
read the same). With the phase driver's own phases the bench agrees with the channel, and the
sharing step falls to -95 dBc at ss_cold (sampler note, Bench phases too weak to reset).

## Attempts on the open rows

### follower_linearity at ff_hot (at least 75 dB)

The three attempts are recorded in records/follower_linearity/, one file each, and the row lists
them as out of reach in signoff/agas.toml. In short: a longer follower on the same source
(best 75.2 dB at ff_hot, 69.5 dB at ss_cold), a longer follower on a stronger source (75.4 dB at
ff_hot, at most 68.9 dB at ss_cold) and a self-cascoded follower (76.8 dB at ff_hot, 46.9 dB at
ss_cold).

The row stays out of reach with this follower. The best figure that keeps every other corner at 75
dB and the kick time constant under 0.7 ns is 68.8 dB at ff_hot, with the chosen L = 0.55 um,
W = 540 um and 70 times the diode. L = 0.6 um and W = 600 um give 70.2 dB with 75.1 dB at ss_cold,
but a kick time constant of 0.76 ns. What it needs is about 0.2 V more source-drain voltage for
the follower at ff_hot, which the input common mode of 0.35 V and a drain at vss do not give, or
a current source that works down to about 0.15 V at ss_cold so that L = 1.0 um fits. A negative
conductance that follows the follower's own gds (for example a small cross-coupled sink between
the two outputs) could cancel the term but has not been tried.

### kick_tau at ss_cold (at most 0.7 ns)

The three attempts are recorded in records/kick_tau/, one file each, and the row lists them as
out of reach in signoff/agas.toml. Decoupling pbias reached 0.704 ns but cost over 300 ns of
wake-up. The filter resistor met the row at 70 times the diode (0.692 ns with 100 kohm), and at the
65 times that the active current row leaves, 400 kohm reaches 0.712 ns. The follower's width has a
flat optimum near 480 um (0.718 ns). The time constant follows the follower current, and 0.7 ns
needs about 68 times the diode, which would draw about 1.63 mA at tt against 1.6 mA. The kick still
settles inside the window. In the CI run of a82bc32, sfdr at ss_cold read 72.9 dB on the SAR
capacitor and 72.4 dB on the output before the SAR switch closes.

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

### Slow tail of the kick from the bias diode
The kick time constant read 0.87 ns at ss_cold where 2 pF times (1/gm plus the switch) is about
0.5 ns. The source gates were on the diode node, and the diode restored the charge that the kick
pulled through the sources' Cgd, so pbias ended 0.3 mV high and took about 10 ns to return. A
resistor (now 100 kohm) separates the diode from the gates.

### A stronger diode made the kick slower
Four times the leg current (a 16 um diode) made the kick time constant 1.03 ns instead of 0.88 ns.
pbias recovered faster but overshot by 0.85 mV, since the diode answered within the kick. The
resistor above is the fix rather than more current.

### Kit model refused a two-finger 2 um NFET
A leg of nfet_01v8 with W = 4 um, L = 1 um and nf = 2 stopped ngspice with "Dsub is negative" in
the ss corner's model bin. Single-finger devices are used for the leg.

### Follower input load left out of the core figure
The core benches loaded g with 15 fF, but the follower presents 47 to 89 fF whose charge follows
its own Vsg error. With the real follower on g, core_linearity falls from 76.0 to 68.1 dB at ff_hot
and from 76.6 to 72.4 dB at ss_hot. The benches now instantiate the followers and their bias.

### Wake-up slowed by the bias filter
With the 50 kohm resistor alone the wakeup bench at ss_cold gave 250.7 ns instead of 150.8 ns, and
the first output with ready high was 113.7 mV from its final value. The source gates settled
through the resistor with about 75 ns of RC, so the followers were still short of current at the
first SAR windows. The resistor is now shorted for the first 250 to 400 ns. With the final cells
the bench gives 150.75 ns at ss_cold and 145.43 ns at ff_hot, as before, with the first output
after ready 0.27 mV and 0.63 mV from its final value.

### Channel SFDR lost to a slow bias start
Before the bypass was added, the sfdr bench at tt gave 71.5 dB on the SAR capacitor and 67.9 dB on
g, against 77.9 and 79.3 dB with the previous output stage. The bench releases pd at 20 ns and
skips only two outputs, so the first outputs were taken while the source gates still settled
through the resistor. The new follower on the old bias cell gave 78.1 dB (g 79.1 dB) and the old
follower on the new bias cell with the bypass 77.8 dB (g 79.3 dB), so the settling was the cause.

### Bypass NOR leaked in power-down
With a plain pfet_01v8 as the NOR's pd device, pd_current at ff_hot rose from 0.012 to 0.108 uA,
because that device holds off vdd with its gate at vdd all through power-down. An hvt device, as in
the clock gate, gives 0.0134 uA.

### Active current over its limit with the drawn core
With the source at 70 times the diode the channel drew 1.65 mA at tt once the core was drawn (sfdr bench, extracted core), against 1.6 mA. A copy of the powerdown bench's split channel with pd released gave the branches at tt: followers 1206 uA, sequencer and driver behind the header 225 uA, bootstrapped switches 161 uA, clock gate 53 uA and bias 16 uA. The layout added the phase lines' wiring (about 1.2 pF switched every frame) and the switches' inner wiring. The source is now 65 times the diode, which gives 1121 uA for the followers and 1.58 mA in all at tt, and kick_tau 0.72 ns at ss_cold (kick bench), so that row is open again. Interpolating between 65 and 70 times, 0.7 ns needs about 68 times, which would draw about 1.63 mA (not run).
