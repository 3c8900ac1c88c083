# Sampler: bootstrapped switches and tap banks

The sampling core (`agas_core`) holds one bootstrapped switch per side and four tap banks. The
bootstrapped switch fixes every sampling instant, so the four taps of a bank share one edge. Behind
it, samp_p (samp_n) fans out to eight units, four in bank A and four in bank B. A steering switch
connects one unit at a time to samp, the four units of the holding bank are shorted onto gp (gn),
and the reset switches return the units and the g node to vcm before the bank samples again.

## Bootstrapped switch

In hold (phi_in low) the boost capacitor is charged to vdd between boost_top and boost_bottom,
and the main gate is held at vss through a protection device. In track the top switch connects
boost_top to the gate, and the input device connects boost_bottom to vin, so the gate sits near
vin + 0.9 vdd and the main switch sees an almost constant gate-source voltage.

The order of the internal edges is what keeps every device within vdd, so it is worth walking
through once. The switch makes its own three phases from phi_in: hold (one inverter), track_late
(two) and hold_late (three more, with a slow falling edge).

| Edge | Sequence |
|---|---|
| Track start | phi_in rises and pulls top_mid to boost_bottom. hold falls and the gate discharge opens. track_late rises, top_gate follows top_mid down and the top switch charges the gate from boost_top while xbottom still holds boost_bottom at vss. About 0.3 ns later hold_late falls, and the input device lifts boost_bottom (and with it the gate) by vin. |
| Sampling edge | phi_in falls, top_gate is pulled to vdd and the top switch opens. hold rises and discharges the gate, which opens the main switch and the input device. As the gate falls, xcharge (gated by the gate node) pulls boost_top back to vdd, and the floating bottom plate follows it down to near vss. hold_late then grounds boost_bottom, and the capacitor recharges for the rest of hold. |

xbottom must not be released before the gate is up, or the gate-charging current drags the floating
bottom plate (and top_gate with it) below vss. It must not be closed before the gate is down either,
because the input device would then short vin to vss at the sampling instant.

In power-down phi_in is clamped low, so the switch sits in hold. The leakage from vdd is 3.0 nA a
switch at ff_hot (scratch transient with phi_in held low, 0.6 V input), against a share of 0.3 uA
for both.

### Internal nodes

| Node | Meaning |
|---|---|
| gate | main switch gate, boosted in track |
| boost_top, boost_bottom | top and bottom plates of the boost capacitor (top plate is the MIM c1 terminal) |
| top_gate | gate of the top switch (boost_top to gate) |
| top_mid | middle of the top_gate pull-down stack |
| discharge_mid | between the protection device and the gate discharge |
| hold, track_late, hold_late | local phases |
| delay_a, delay_b | delay chain for hold_late |

From the channel top they are probed as, for example, `v(xcore.xbootp.gate)` or
`v(xcore.xbootn.boost_top)`.

## Tap bank and core

Each bank has four 0.50 pF cap_mim_m3_1 units (15.7 by 15.7 um) with the bottom plate on vss. The
units are four separate instances, `xunit_0` to `xunit_3`, with top plates `unit_0` to `unit_3`
(probe `v(xcore.xbank_ap.unit_2)`). The core names its banks xbank_ap, xbank_bp, xbank_an and
xbank_bn, and its internal nets samp_p, samp_n.

The steering switches are nfet_01v8_lvt. A plain nfet_01v8 of 200 ohm at mid-scale has 720 ohm at
ss_cold with a 0.6 V input and does not settle in the track window (see the failures below). The lvt
device has the same channel charge per width, so the same injection, at half the resistance there.
The sharing switches are lvt for the same reason. The reset switches only see vcm and stay
nfet_01v8.

## Device sizes

Widths per um come from the tables that scripts/sizing.py sweeps, each on one 5 um finger. All
lengths are 0.15 um unless given.

| Device | Size (um) | Reason |
|---|---|---|
| xmain | nfet_01v8, 16 | switch_ron.csv, ss, gate at vs + vdd: 850 ohm um, so 60 ohm with the real boost at ss_cold, against 100 |
| xboost | MIM 14 x 14 (0.40 pF) | eight times the gate node, boost about 0.9 vdd |
| xinput | nfet_01v8, 2 | small, so the gate rises behind samp and the main gate-to-samp voltage stays under vdd |
| xcharge | pfet_01v8_hvt, 6 | recharge with xbottom, 3 mV short of vdd at the end of hold at ss_cold |
| xbottom | nfet_01v8, 8 | holds boost_bottom within 0.03 V of vss while the gate charges |
| xtop | pfet_01v8_hvt, 6 | gmid_pfet_01v8_hvt.csv, ss: 56 uA/um at 1.6 V, gate up in 0.3 ns at ss_cold |
| xtop_up, xtop_keep | pfet_01v8_hvt, 0.42 | minimum, since their channel charge lands on floating nodes |
| xtop_down_a, xtop_down_b | nfet_01v8, 2 | pull top_gate to boost_bottom in 50 ps |
| xprotect, xdischarge | nfet_01v8, 3 and 3 | gate falls in 0.15 ns at the sampling edge |
| xinv3_n, xdelay_cap | nfet_01v8, 0.42 (L 0.35) and 2 (L 1) | 0.3 to 0.5 ns delay on the release of boost_bottom only |
| xsteer | nfet_01v8_lvt, 8 | balance of settling at ss_hot against signal-dependent injection at ff_hot (core_dc bench, see Static linearity) |
| xshare | nfet_01v8_lvt, 4 | 480 ohm at ss_cold, 0.25 ns equalising against 7.5 ns, sized by the gain ceiling (C_g 108 fF at tt with the followers' gate, noise bench at 125 C) |
| xreset (units) | nfet_01v8, 4 | 320 ohm at ss_cold, settled within 2 ns |
| xreset_pa .. nb (g) | nfet_01v8, 1 | 0.1 ns into C_g, small drain on C_g |

The cells carry no wire loads. The core is drawn (Core layout), and the channel benches simulate
its extracted netlist. Before the layout the cells carried estimates of 15 fF on each of samp_p,
samp_n, gp and gn, 3 fF on each unit top plate, 4 fF on the gate node, 10 fF for the n-well on
boost_top and 8 fF for the boost capacitor's bottom plate, which the results below still include.

## Results

All figures come from the schematic, with the kit header of each corner, in plain ngspice runs of
the two decks in benches/ (a copy with the kit header prepended). The follower cell did not exist
when these were run, so tap_gain.sp loads gp and gn with a 15 fF estimate of the follower input.

benches/bootstrap.sp:

| Figure | tt | ss_cold | ff_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| ron_max_ohm | 57.3 | 60.0 | 29.7 | 66.9 | 92.1 |
| ron_spread_ohm | 5.3 | 7.7 | 1.9 | 4.7 | 10.8 |
| vterm_max_v | 1.930 | 1.774 | 2.126 | 2.133 | 1.760 |
| vterm_phase_max_v | 1.800 | 1.621 | 1.980 | 1.980 | 1.621 |
| supply_current_ua | 41.9 | 35.0 | 44.8 | 48.1 | 39.3 |

vterm_max_v is taken at every time point and vterm_phase_max_v 0.2 ns before each clock edge. The
settled figure is the corner's vdd within 1 mV. The gap of 0.13 to 0.15 V is edge overshoot of the
logic nodes (track_late, hold, and the bench's own phi_in from a kit inv_4 at 0.09 V above vdd),
which ordinary kit inverters show as well. The devices on boosted nodes stay within 0.16 V of vdd on
edges and within vdd once settled. In the full core (tap_gain.sp) the main switch's gate-to-samp
voltage peaks at 1.77 V at ff_cold and 1.50 V at ss_cold.
A rerun of the bootstrap bench at ff_cold through `signoff sim` gives vterm_max_v = 2.122 V and
vterm_phase_max_v = 1.980 V, so the settled figure is still the corner's vdd.

benches/tap_gain.sp, rerun with 8 um steering and 4 um sharing switches (`signoff sim`, schematic):

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| tap_gain_0 | 1.0162 | 1.0277 | 1.0152 |
| tap_gain_3 | 1.0161 | 1.0278 | 1.0152 |
| tap_gain_spread_pct | 0.004 | 0.006 | 0.001 |
| share_gain | 0.9664 | 0.9695 | 0.9634 |
| core_gain_db | -0.157 | -0.032 | -0.193 |

The bench now runs with reltol 1e-5 (see Static linearity), and ss_hot and ff_hot were not rerun.
Taps 1 and 2 equal tap 0 to four digits. The tap gain above one is the steering injection, +0.14 dB
at tt and +0.24 dB at ss_cold with the wider switch. The 4 um sharing switches raised C_g from 46 to
58 fF with the follower of that time (noise bench, tt at 125 C), which cost 0.08 dB of share_gain.
With today's follower (W 540 um, L 0.55 um) C_g is 108 fF (noise bench in the CI run of project
commit 1157044), and share_gain above is taken with that follower on g. With the follower's -0.3 dB the
channel lands near -0.46 dB at tt and -0.33 dB at ss_cold, so the -0.2 dB ceiling keeps 0.13 dB of
margin. The tap weights are equal in the schematic by construction. Their spread after layout
depends on matched wiring on the units.

## Static linearity

benches/core_dc.sp holds nine DC levels, x = 0.5 cos(pi j / 8) V differential, each for two frames,
and reads bank A at three points: unit 0 just after the input switch opens, the mean of the four
units after the last steering switch opens, and g at the end of the hold (bank B's g too). Because
the levels are a sampled cosine, bin 3 over bin 1 of their cosine sums is the HD3 of a full-scale
sine through the static transfer. The bench loads g with the followers and their bias, whose gate
charge adds its own distortion (Output stage), and reads g 0.1 ns before the bank's SAR window
opens, as the sfdr bench reads its g stage. The phases come from the phase driver itself, with clk_g,
vdd_sw and the reset from the bias block, and bench sources stand in for the sequencer's slot, hold
and window levels. The driver's output stages decide how completely the resets act at the 1.62 V
corners, so the phases must be the driver's own (see Bench phases too weak to reset, below).

The table below is from the first cut of the bench, with pulse sources through kit inverters in
place of the driver and a 15 fF estimate of the follower input on g (plain ngspice runs with the kit
header of each corner, scripts/kit.py, schematic, 8 um steering and 4 um sharing switches). Those
phases had slow edges, which hid the steering term that the driver's own edges show.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_error_mv | 0.010 | 0.052 | 0.225 | 0.033 | 0.028 |
| sample_hd3_dbc | -87.2 | -78.4 | -91.6 | -88.0 | -89.6 |
| steering_hd3_dbc | -79.4 | -77.5 | -77.8 | -79.5 | -78.0 |
| unit_hd3_dbc | -83.8 | -96.6 | -76.2 | -83.6 | -76.0 |
| sharing_hd3_dbc | -110.8 | -110.1 | -106.3 | -105.1 | -112.3 |
| core_hd3_dbc | -83.0 | -94.9 | -76.5 | -82.9 | -76.0 |
| core_residual_mv | 0.037 | 0.016 | 0.072 | 0.047 | 0.075 |

settle_error_mv is half the differential shortfall of unit 0 as phi_in starts to fall. The stage
figures are each increment's third harmonic against the fundamental, so stages of opposite sign
can sum to less than either (ss_cold). The worst corner is ff_hot at -76.0 dBc, against -75 dBc for
the core's share of the SFDR budget. With reltol 1e-6 the same deck gives -75.7 dBc at ff_hot and
-76.5 dBc at ss_hot, so the margin is under 1 dB. The settling error meets 0.1 mV at ss_cold but
is 0.22 mV at ss_hot, the price of the narrower switch.

Two errors pull the steering width in opposite ways. The unit is reset to vcm every frame, so even
a DC input is a step, and it settles through the steering switch, whose resistance rises with the
input. At ss_hot a 5 um switch leaves the unit 1.05 mV short at full scale and the core at
-65 dBc. A wider switch settles (10 um: 0.10 mV) but dumps more channel charge on the unit as it
opens, and the part of it that depends on the signal sets ff_hot (10 um: -73 dBc). 8 um is the
balance. The sharing switches contribute -104 dBc or less at 2 and 4 um, because their channel
charge is drawn at the shared voltage.

A longer track window would free the steering width. With phi_in rising 0.93 ns earlier (a 3.2 ns
window), 6.5 um steering and 2 um sharing switches, ss_hot reads -85.7 dBc and ff_hot -77.0 dBc, with a settling
error of 0.053 mV at ss_hot (scratch runs of the same deck, schematic).

With the real followers, their bias and 2 pF on the outputs in place of the 15 fF estimate (8 um
steering and 2 um sharing switches), g reads -64.2 dBc at tt and -66.4 dBc at ss_hot, while the
units stay at -83.6 and -76.6 dBc. The increment from units to g, -65 and -70 dBc, is charge that
the follower's gate takes from g, so it belongs to the follower's share rather than the core's.

## Design failures

### Bottom plate pulled below vss at track start
With xbottom on hold, the bottom plate floated from the moment hold fell until the input device
conducted. The gate-charging current through the boost capacitor pulled it to -0.3 V, and top_gate
followed it through the pull-down, which put 2.1 V across xtop_up at tt. xbottom now switches on
hold_late, released only after the gate is up, and is 8 um wide so that the charging current moves
boost_bottom by less than 0.03 V.

### Long-channel inverter as a delay kicked its own output
A delay stage made of L = 1 um devices drove xbottom directly. Its large gate-drain capacitance
coupled the fast input edge onto the lightly loaded output, which swung 0.2 V above vdd and 0.5 V
below vss. The delay is now a weak 0.35 um pull-down into a 2 um by 1 um MOS capacitor with a
strong pull-up, followed by two ordinary inverters, so only the release edge is slow and every
output is driven hard.

### Floating node in the top_gate pull-down stack
The middle of the two-device stack floated in hold and was coupled to -0.27 V, putting vdd plus
0.27 V across the upper device for the whole hold phase at ff_cold. The stack was reordered
(track_late device at top_gate, phi_in device at boost_bottom) and a minimum PMOS keeper on phi_in
now holds top_mid at vdd in hold.

### Top_gate kicked by the channel charge of its pull-up
When phi_in rises, xtop_up opens and its channel charge lands on top_gate, which floats until
track_late pulls it down. A 1 um pull-up raised top_gate 0.1 V above vdd. The pull-up is at the
minimum width now, and xtop's own gate (6 um) holds the node.

### Slow gate rise at ss_cold
With a 2 um top switch the gate took 0.6 ns to reach 1.5 V at ss_cold, hold_late released the
bottom plate while the gate was at 0.7 V, and the unit had only 1.75 ns left to track. A 6 um top
switch brings the gate up in 0.3 ns.

### Steering switch did not settle at ss_hot
The 5 um lvt steering switch settled at ss_cold but not at ss_hot, where the unit was 1.05 mV short
of a full-scale input at the end of the track window (core_dc). A DC test does not rule settling out,
because the unit starts every frame from vcm. The switch is 8 um now (0.22 mV at ss_hot), see Static
linearity.

### Default tolerance read as distortion
The first core_dc runs gave -68 dBc at tt with the default reltol of 1e-3. With 1e-5 and 1e-6 the
same deck gives -94 and -95 dBc. The injected charge is a 0.1 mV effect, which the loose tolerance
integrates with errors of the same size. core_dc and tap_gain now set reltol to 1e-5.

### Level steps reached samp through the open input switch
In the first core_dc timing each level changed 0.5 ns into slot 0, while bank B's last steering
switch was still on. The step coupled through the open 16 um input switch onto samp and the unit,
and offset bank B by 1.9 mV at mid-scale. The change now falls 1.5 ns into the slot.

### Steering switch did not settle at ss_cold
An nfet_01v8 steering switch of 5 um (205 ohm at mid-scale, tt) has 720 ohm at ss_cold with a 0.6 V
input. The unit was 1.5 to 4 mV short of the input at the sampling instant, and the shortfall was
concentrated at the top of the range. A wider nfet_01v8 would have raised the injection gain. The
lvt device of the same width settles to 0.1 mV there with the same injection.

### Bench phases too weak to reset
With its phases from kit inverters (inv_1 into inv_2) the core_dc bench read 56.7 dB at ss_cold,
against about 70 dBc of HD3 on the channel's own g in the sfdr bench. A copy of the deck with the
followers replaced by a linear 56 fF still read 58.8 dB, and with only the phi_r buffers on 1.98 V
72.8 dB, which pointed at the resets. The waveforms showed it: the inv_2 rose into the reset lines'
load in about 2 ns, so phi_ra peaked at 1.40 V inside its 2.1 ns pulse, and the units and g stayed
up to 0.13 V short of vcm when the bank sampled again. That residual, through a reset resistance that
depends on the level, was the "sharing" term. The phase driver drives each reset line with a 12 um
PMOS, and with it the bench reads 70.4 dB at ss_cold with the sharing term at -95 dBc. The bench now
takes its phases from the driver (see Static linearity).

### Steering phase fell too fast
With the driver's own phases core_dc read 69.8 dB at tt, 70.4 dB at ss_cold and 71.4 dB at ff_cold,
and the steering increment was the largest term at tt and ff_cold. The sfdr bench agreed, with its
third harmonic already on g at tt. The phi_t drivers pulled down with 2 um, so phi_t fell in about
0.1 ns, and the share of the steering switch's channel charge left on the unit followed the input.
Scratch copies of the core_dc deck on the extracted core with only the eight pull-downs changed gave:

| phi_t pull-down | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2 um | 69.8 | 70.4 | 81.6 | 71.4 | 85.1 |
| 1.3 um | 72.2 | | | | 93.3 |
| 1 um | 77.1 | 78.1 | 99.2 | 84.9 | 76.0 |
| 0.65 um | 86.6 | 85.0 | | 85.9 | 62.9 |

The term changes sign between a fast and a slow fall, and at ff_hot it turns over early, so the
sfdr bench with 0.65 um read 86.0 dB at tt but 58.4 dB at ff_hot. 1 um is the pull-down now. The
narrower steering switch (6 um, 75.0 dB at ss_cold but 69.0 dB at tt) and a shorter bootstrap
release delay (70.1 dB at ss_cold) did not help. ss_hot at 1 um is from `signoff sim` with the
committed deck, the other figures from the copies, whose levels changed 2 ns into slot 0.

### Edge overshoot in the terminal-voltage figure
The worst instantaneous terminal voltage never came below vdd plus about 0.1 V, even when every
boosted path was clean, because logic nodes overshoot the rail on edges. The bench therefore prints
the settled figure (vterm_phase_max_v) beside the instantaneous one, so that the two effects can
be told apart.

### The wide samp feed cost core linearity
The redrawn core feeds samp through a met4 bus and matched met2 drops, 4.8 ohm on every tap path
(Core layout note), where the first cut's tracks had 55 to 107 ohm in series. core_dc at ss_cold
fell from 78.6 to 66.5 dB on the C-only extraction, and the channel's sfdr from 77.2 to 66.7 dB at
ss_cold (`signoff sim`, extracted core, drawing of commit 33bab63). At tt the drawing of commit
74e8791, with its feed under the dummy rows and 200 fF on samp, read 67.4 dB against 80.5 dB. The unit's own term (unit_hd3_dbc) took the loss, while the settling error fell from 4.96 to
1.3 mV. The first cut extracted with wire resistance read 78.0 dB (core_dc, ss_cold, the RC
configuration on commit 8b3456c), so the tracks' resistance had not been hiding the loss. What
changed is samp's capacitance, 156 fF against 69 fF, which the steering switch opens against.
The phi_t fall that balances the steering switch's charge moves with it:

| phi_t pull-down | core_dc at ss_cold (dB) |
|---|---|
| 0.8 um | 69.4 |
| 1 um (drawn) | 66.5 |
| 1.3 um | 64.8 |

A slower fall helps at ss_cold, but the earlier sweep showed ff_hot turning over below 1 um, so the
pull-down stays at 1 um.

The drawing of a817685 (taken back in 0464eb3, see below) took samp from 156 to 127 fF (Core layout note, Extraction). The plate sheet
is slotted over every drop, the drops cross the dummy rows on met3 in the middle of the slots, and
the plate over each steering switch is two strips. Every tap path stays at 4.9 ohm. core_dc and the
channel's sfdr read as follows on it (`signoff sim`, C-only extraction of a817685):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle_error_mv | 0.019 | 1.263 | 2.411 | 0.003 | 0.001 |
| sample_hd3_dbc | -76.8 | -69.7 | -76.3 | -81.9 | -93.9 |
| steering_hd3_dbc | -77.5 | -83.0 | -68.9 | -88.7 | -76.3 |
| unit_hd3_dbc | -71.2 | -68.0 | -73.6 | -78.6 | -75.3 |
| sharing_hd3_dbc | -99.5 | -102.7 | -81.5 | -96.6 | -77.5 |
| core_linearity_db | 70.11 | 67.63 | 76.68 | 75.99 | 84.00 |
| sfdr_db (sfdr bench) | 70.33 | 67.63 | | | |

At ss_cold core_dc gained 1.2 dB on 33bab63 and sfdr 0.9 dB. The sample term, the largest at
ss_cold, is read while the steering switch is still fully on, so the loss comes before the steering
switch opens. A scratch copy of the same deck that ran the first 128 ns and saved samp and the main
gate shows it at level 0 (vinp at 0.6 V). As the main gate falls, in about 0.2 ns, samp drops by
33 mV and the unit, still joined to it through the steering switch, by 20 mV. About 15 fC, as much
as the main switch's whole channel charge by hand, lands on the samp side, and the share that samp
takes at the edge depends on the level. A larger samp should take more of it, which agrees with the
loss following samp's capacitance. The first cut had 55 to 107 ohm of track between the main switch
and most of samp's capacitance, which is a likely reason why it read 78.6 dB. At tt the sample and
steering terms are about equal and add.

Two circuit changes were tried in scratch copies of the a817685 deck with only the named devices
changed in its netlist (the ff_hot copy has the ff_hot kit header in place of ss_cold's):

| Change | ss_cold | ff_hot | What moved at ss_cold |
|---|---|---|---|
| steering switch 10 um (two 5 um fingers) | 69.33 dB | 82.25 dB | settle error 1.26 to 0.81 mV, sample term -69.1 dBc |
| gate discharge (xdischarge) 1.5 um in place of 3 um | 62.71 dB | not run | sample term -70.0 dBc, steering term -68.5 dBc |

The wider steering switch settles faster but leaves the sample term where it was, so the unit's
settling is not what limits the core. The slower gate fall should leave more of the main switch's
charge on the vin side, and the sample term did gain 0.3 dB, but the steering term rose to
-68.5 dBc, probably because the main switch now opened so late that phi_t's fall overlapped it.
The two edges would have to move together (phi_t's fall started later as well), which was not
tried. The slot alone (7358a9c, 145 fF on samp) was not run through core_dc. core_linearity stands
open in the pending list. Every sfdr run on the redrawn core still meets 60 dB.

The slotted feed was taken back in 0464eb3. In the clean-clone CI run of 0d3485d, the rejection
bench and the model bench at tt found only 27 outputs that settled within their band, against the
32 that the rows fit, so neither gave a figure. The core is the drawing of 33bab63 again, and the
sample term at the main switch's opening is still the open part of core_linearity.

### Steering phase fell while the main switch's charge was still moving

With fast transistors at 1.62 V and -40 C, a crossing of the specification's ranges that the five
sign-off corners leave out, core_dc read 59.3 dB with the steering keepers letting go on phi_in
itself (`signoff sim signoff/agas.toml core_dc --corner ff_cold --at vdd=1.62`, extracted core),
with the steering term at -64.3 dBc and the sample term at -67.8 dBc.

Cause. A scratch copy of that deck, cut to the first 92 ns with samp, the main gate, unit 0 and
phi_t saved, showed it at the sampling edge of level 0 (0.6 V on the p side, 0.1 V on the n
side). phi_t0 started to fall about 0.3 ns after phi_in, when the main gate had come only about
halfway down. While the gate falls, the main switch's channel charge flows onto samp, and the
steering switch carries the unit's share of it with up to 15 mV across its channel. The falling
phi_t weakened the steering switch before samp and the unit had equalised, so the share that
reached the unit followed the steering switch's resistance, and with it the level: the unit ended
31.1 mV below its input on the p side and 38.4 mV on the n side, 7.3 mV of differential error.

Fix. The keepers let go on phi_in_late, phi_in after two inverters in the phase driver, so phi_t
starts to fall once the gate is down. The delay was chosen from scratch copies of the phase driver
with nothing else changed (core_dc, extracted core):

| Keeper release | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff, 1.62 V, -40 C |
|---|---|---|---|---|---|---|
| phi_in | 69.10 | 66.48 | 76.45 | 74.64 | 82.91 | 59.27 |
| phi_in after 2 inverters | 81.57 | 78.94 | 68.76 | 88.28 | 74.15 | 72.40 |
| phi_in after 4 inverters | 93.89 | 74.85 | 66.53 | 89.45 | 71.51 | 80.23 |
| phi_in after 6 inverters | 90.09 | 71.50 | 64.32 | 90.43 | 70.95 | 88.07 |

The five corners of the first line are the clean-clone CI run of 0464eb3, those of the second line the
clean-clone CI run of bc3c475, and the rest scratch runs. More delay helps the crossing
but not ss_hot, where the unit is still 2.1 mV short of its input when phi_in falls
(settle_error_mv, unit term -71.2 dBc with two inverters), nor ff_hot, where the followers' gate
charge on g is the largest term (sharing term -77.4 dBc). The early fall had partly cancelled both.
Two inverters keep the highest worst case of the six conditions, 68.8 dB at ss_hot against 59.3 dB
before, and core_linearity stays open in the pending list.

The channel follows the core. In the clean-clone CI run of bc3c475 the sfdr bench read 79.4 dB at
the crossing (row sfdr_low_vdd), 71.9 dB at ss_cold, 68.8 dB at ss_hot and 62.9 dB at ff_hot, where
the followers' own third harmonic (follower_linearity, open) now adds to the core's instead of
partly cancelling it. Typical transistors at 1.62 V and -40 C read 79.6 dB (crossings note).

With the delay the rejection bench at ngspice's default tolerance lost its fit at ff_cold and
ff_hot: single held outputs carried up to 1.5 mV of integration error, against the 1 mV band within
which an output counts as settled. The rejection deck and the model bench's channel run therefore
take reltol 1e-4, where the residuals are about 0.02 mV.
