# Core layout

The sampling core is drawn by a gdstk script, layout/agas_core.py, with the device, via and MIM
primitives in layout/primitives.py. `make layout` writes build/layout/agas_core.gds, which is never
committed. The drawing follows cells/agas_core.spice device for device, so LVS compares it with the
schematic as it stands, and the extracted netlist replaces the schematic in every channel bench.
`klayout -zz -r layout/snapshot.py` redraws the picture below.

![agas_core](layout.png)

## Floor plan

The core is 370.0 by 72.2 um (26,693 um2). From left to right it holds the p-side unit array, the
p-side connector trunks, the p-side bootstrapped switch, the middle trunks, the n-side switch, the
n-side connector trunks and the n-side array. The n side is a mirrored copy of the p side, so gp and
gn, samp_p and samp_n, and the two switches see the same wiring. The two switches sit beside the
middle, so phi_in, vdd and vss are one short met2 line each from switch to switch.

Each array is six by four tiles of 19.4 by 17.2 um. The eight units of one side (banks A and B) take
the middle two rows and columns 1 to 4, and a ring of dummy units surrounds them:

| Row | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| 2 | B0 | A1 | B2 | A3 |
| 1 | A0 | B1 | A2 | B3 |

Both banks have their centroid at the middle of the array. A tile holds one 15.7 by 15.7 um
cap_mim_m3_1 unit, and its steering, sharing and reset switches are placed under it. The unit's
top plate reaches its three drains through one via stack (met4, an island of met3, met2, met1) and
one met1 strap, and that path is the same in every tile, so each unit carries the same wiring. The
8 um steering switch is drawn as two 4 um fingers, which LVS merges back into one device. The g-node
reset switches sit under the dummy units at the inner end of the active rows.

The area is set by the units. The space under the two switches and between the arrays holds only
the channel tracks on their way to the middle, so a later cut can pull the arrays in by stacking
the switches above them.

## Dummies

Each dummy unit has its top plate tied to the met3 sheet, which is the bottom plate of every unit
and is on vss. LVS sees the 32 dummies as shorted capacitors and drops them, so they are not in
the schematic.

## Routing

Every active row has a channel of met2 tracks under its units at 0.6 um pitch. The tracks are
0.16 um wide with pads at the vias, which keeps their sidewall capacitance down. The switches' met1
stubs run straight down to their tracks, so no two stubs cross.

| Tracks, top down | Why |
|---|---|
| samp, vcm | |
| vss, phi_t, phi_t, vss, phi_t, phi_t, vss | each steering phase has one phase and one vss track beside it |
| phi_ha, phi_hb, phi_ra, phi_rb | |
| vss, g, vss | g sits between shields with 0.4 um of extra space |

The steering-phase tracks run the whole row although each serves one unit, so that the eight phi_t
lines carry the same wire. The vss tracks are tied to the sheet above them in every tile. g leaves
the rows beside its array, next to its reset switches, through a trunk with a vss shield between it
and samp.

The bootstrapped switch is one row of single-finger devices. The main switch and the devices on
gate and boost_top sit left of the 14 by 14 um boost capacitor, and the phase inverters and the vdd
well right of it, next to the middle where phi_in arrives. Its channel packs the tracks so that
local nets share rows, and gate, phi_in, hold, top_gate, track_late and hold_late take the top rows
to keep their stubs short. A full-height substrate tap beside the main switch keeps its far end
within 15 um of a tap (LU.2).

## Ports

Every port is labelled on met1 (68/16 pin and 68/5 text) at the top edge, y = 72.4 um.

| Port | x (um) | Port | x (um) |
|---|---|---|---|
| vinp | 119.30 | phi_t3 | 185.83 |
| vinn | 250.56 | phi_t4 | 186.63 |
| gp | 116.90 | phi_t5 | 187.43 |
| gn | 252.96 | phi_t6 | 188.23 |
| vcm | 179.43 | phi_t7 | 189.03 |
| phi_in | 189.83 | phi_ha | 181.83 |
| phi_t0 | 183.43 | phi_hb | 182.63 |
| phi_t1 | 184.23 | phi_ra | 180.23 |
| phi_t2 | 185.03 | phi_rb | 181.03 |
| vdd | 190.63 | vss | 178.63 |

## Extraction

signoff/core.toml lists agas_core with parasitics = "c" and holds the spread of the four tap gains
on the extracted core at tt, ss_cold and ff_hot. signoff/agas.toml lists agas_core as the drawn
cell in place of agas_bootstrap_switch and agas_tap_bank, and keeps agas_tap_bank as a schematic
cell for the noise estimate alone. The wire estimates left the three cells with the layout,
because Magic now supplies them:

| Net | Estimate | Extracted wire |
|---|---|---|
| samp_p, samp_n | 15 fF | 69.4, 69.5 fF |
| gp, gn | 15 fF | 71.6, 71.4 fF |
| each unit top plate | 3 fF | 34.51 to 34.53 fF |
| boost_bottom | 8 fF | 39.0 fF |
| boost_top | 10 fF (well) | 33.2 fF, of which 18.7 fF to boost_bottom |
| gate | 4 fF | 8.1 fF |
| phi_in | none | 18.2 fF |
| each phi_t | none | 79.0 to 80.4 fF |
| phi_ha, phi_hb, phi_ra, phi_rb | none | 128 to 133 fF |

The extracted core holds 2008 fF of wiring capacitance. Note that Magic draws the MIM top plate in
the met3 plane, so it counts the top plate's area over the switches and tracks below it as wire
capacitance, although the bottom plate shields it. The unit figure, and the unit's coupling to samp
(1.4 fF) and g (1.0 fF), are pessimistic by that share, but they are the same in every tile. Magic
extracts no well-to-substrate junction, so the 10 fF estimate on the boost_top well is gone and not
replaced. That well is 4.2 by 6.4 um.

## Results

Each figure below is from `signoff sim signoff/agas.toml BENCH --corner CORNER` with agas_core
extracted, against the schematic figure of the same bench and corner from the clean-clone run of
a594308, which still had the wire estimates. The tap_gain rows are from `signoff run
signoff/core.toml`.

| Figure | Bench, corner | Extracted | Schematic |
|---|---|---|---|
| tap_gain_spread_pct | tap_gain, tt | 0.249 % | 0.004 % |
| tap_gain_spread_pct | tap_gain, ss_cold | 0.342 % | 0.006 % |
| tap_gain_spread_pct | tap_gain, ff_hot | 0.272 % | 0.015 % |
| sfdr_db | sfdr, tt | 72.1 dB | 77.9 dB |
| sfdr_db | sfdr, ss_hot | 74.2 dB | 70.6 dB |
| sfdr_db | sfdr, ff_hot | 64.5 dB | 59.9 dB |
| active_current_ma | sfdr, tt | 1.45 mA | 1.31 mA |
| fir_error_pct | function, tt | 0.324 % | 0.28 % |
| fir_error_pct | function, ss_cold | 0.381 % | 0.17 % |
| fir_error_pct | function, ff_cold | 0.294 % | 0.18 % |
| fir_error_pct | function, ff_hot | 0.254 % | 0.12 % |

The tap_gain bench reads unit 3 only 0.35 ns after its steering switch opens, and units 0 to 2 after
the later units and bank B's first unit have switched samp. With each unit read 0.35 ns after its
own edge, the four tap gains at tt agree within 0.027 % (a scratch copy of the bench's tt deck), so
the units themselves match, and the spread in the bench comes from the charge that samp's later
steps couple into the held units.

At ff_hot the follower still sets the figure (sfdr_g_open_db 95.7 dB on g, 66.3 dB at the output),
and at ss_hot the core gives 80.7 dB on g. At tt the sfdr spur is the third harmonic and is already
on g before the SAR window opens (sfdr_g_open_db 71.4 dB), while the static core stays at 82.8 dB
(core_dc, tt, on the first cut of the layout).
The order of the sampling edge holds: at tt the main switch's gate is 0.5 V above samp 0.26 ns after
phi_in falls through vdd/2, and the steering switch opens 0.11 to 0.19 ns later. The gate's
turn-off moves by 9 ps over the input range, which is of the size that sets the third harmonic at
3.9 MHz. In scratch runs of the sfdr deck at tt on the first cut, dropping the phi_in wire (then
31 fF) from the extracted netlist gave 87.3 dB, dropping the eight phi_t wires 77.4 dB, and
dropping the switch's inner wires 81.6 dB, against 70.8 dB with all of them. phi_in's edge at the
switch is the lever. The layout took phi_in from 31 to 18 fF, which gave the 72.1 dB above, and the
rest would need phi_in buffered at each switch or a stronger phi_in driver.

The extra current is the phase lines' wire, which the phase driver now charges every frame.

DRC (Magic full rules and the kit's KLayout deck) reports no violation and LVS matches 114 devices
and 20 ports. `signoff extract` takes about 2 s, and the whole `signoff run signoff/core.toml`
about 22 s of wall time, of which DRC is 6 s, LVS 2 s and the three tap_gain runs 19 s.

## Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| LVS refused the schematic | the wire estimates in the three cells are ideal capacitors, which can't be drawn | the estimates were removed, since extraction now supplies the wiring |
| 416 Magic errors met3.3d, 64 KLayout m3.3cd | the met3 sheet is wider than 3 um, so it needs 0.4 um to the via islands, not 0.3 um | the holes around the islands grew to 0.45 um |
| LU.2 at the far end of the main switch | a 1 um substrate tap left its top 15.8 um from any tap | the tap beside the main switch runs its full 16 um height |
| gp coupled 11.9 fF to samp_p | g shared a track edge with samp along both rows | g moved between two vss tracks with 0.4 um of extra space (0.76 fF left) |
| gp 3.8 fF above gn, samp_p 5.9 fF above samp_n | the n array was a translated copy, so its tracks ran a different length to the middle | the n side became a mirrored copy of the p side |
| tap spread 0.85 % (tap_gain, tt) | each phi_t track ran from its unit to the middle, so the four phases carried 47 to 74 fF and fell at different times | the steering-phase tracks run the whole row |
| sfdr 70.8 dB at tt against 77.9 dB on the schematic | phi_in carried 31 fF of wire across the core and through the switches | the switches moved beside the middle and their phase inverters next to it (18 fF, 72.1 dB); still open |
| noise bench refused to run | it instantiates agas_tap_bank, which left the list of cells | agas_tap_bank stays listed as a schematic cell with bench = "noise" |
