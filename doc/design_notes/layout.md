# Core layout

The sampling core is drawn by a gdstk script, layout/agas_core.py, with the device, via and MIM
primitives in layout/primitives.py. `make layout` writes build/layout/agas_core.gds, which is never
committed. The drawing follows cells/agas_core.spice device for device, so LVS compares it with the
schematic as it stands, and the extracted netlist replaces the schematic in every channel bench.
`klayout -zz -r layout/snapshot.py` redraws the picture below.

![agas_core](layout.png)

## Floor plan

The core is 377.9 by 87.6 um (33,101 um2). In its own coordinates it spans x = 0.2 to 378.1 um and
y = -9.1 to 78.5 um. From left to right it holds the p-side unit array, the g and vss trunks and the
samp trunk, the p-side bootstrapped switch, the middle trunks, the n-side switch and the mirrored
n side. The n side is the p side mirrored about the core's centre line, so every p-side wire has an
equal n-side twin.

Each array is six by four tiles of 19.4 by 17.2 um. The eight units of one side (banks A and B) take
the middle two rows and columns 1 to 4, and a ring of dummy units surrounds them:

| Row | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| 2 | B0 | A1 | B2 | A3 |
| 1 | A0 | B1 | A2 | B3 |

Both banks have their centroid at the middle of the array. A tile holds one 15.7 by 15.7 um
cap_mim_m3_1 unit, and its steering, sharing and reset switches are placed under it. The unit's
top plate reaches its three drains through one via stack (met4, an island of met3, met2, met1) and
one met1 strap. The 8 um steering switch is drawn as two 4 um fingers, which LVS merges back into one
device. The g-node reset switches sit under the dummy units at the inner end of the active rows.

Row 1 is drawn as the mirror image of row 2 about the array's middle line. The two rows' routing
channels meet in the middle, and each row's switches face the dummy row beyond them, across which
samp arrives. Every unit therefore sees the same wiring, mirrored for row 1.

Beyond each array's top and bottom edge a 4 um met4 bus and a 4 um met4 spine carry samp. They keep
1.34 um from the nearest MIM (capm.11). They took the core from 72.1 to 87.6 um in height.

## Input path

The input path of each side runs from the vin port through the main switch and the samp wiring to
the sixteen steering switches of that side's two banks. It is drawn wide and with many cuts, so that
its resistance stays far below the main switch's 60 ohm at ss_cold and 92 ohm at ss_hot.

vin enters at the top edge on met3 and runs down on met3 and met4 (3.81 um wide, joined by via3 at
both ends) to the main switch's drain spine. The main switch's sources join on a met2 spine below
the device, which goes up through via2 and via3 to a met4 down-wire of the same width. The down-wire
meets the met4 samp trunk (3.5 um wide) only at the array's middle line, from where the trunk runs up
and down to the spines of rows 2 and 1. Each spine feeds its row's bus at the middle of the four units,
between columns 2 and 3. From the bus a met2 drop per unit runs across the dummy row under the
plate sheet, crosses the unit's top-plate strap and ends as a plate over the steering switch's two
source columns, where 11 via1 a column meet the sources.

The bus sees columns 2 and 3 at 9.7 um from the feed and columns 1 and 4 at 29.1 um. The drops to
columns 1 and 4 are 2.10 um wide against 1.83 um for columns 2 and 3, which takes back the bus's
extra 0.23 ohm. The table gives the series resistance of each tap path from the drawn geometry, with
the kit's sheet resistances (met1 and met2 0.125 ohm a square, met3 and met4 0.047) and its contact
figures (via1 4.5 ohm, via2 and via3 3.41 ohm a cut), from the extraction section of the kit's Magic
technology file. Parallel cuts are divided, a run along a line of cuts is taken at a third of its
length, and the main switch's and the steering switch's own contacts (licon and mcon) count as part
of the device. Row 1 and the n side are mirror images of the p side's row 2, so the table holds for
all sixteen units.

| Segment | Drawn as | Columns 2 and 3 (ohm) | Columns 1 and 4 (ohm) |
|---|---|---|---|
| vin plate | met3 and met4, 3.81 um wide, 20.2 um long | 0.16 | 0.16 |
| vin to the drain spine | via2, 36 cuts | 0.10 | 0.10 |
| drain spine and columns | met2, four 0.26 um columns | 0.11 | 0.11 |
| drain contacts | via1, 24 cuts | 0.19 | 0.19 |
| source contacts | via1, 30 cuts | 0.15 | 0.15 |
| source columns and spine | met2, five 0.26 um columns | 0.09 | 0.09 |
| spine to met4 | via2 and via3, 36 cuts each | 0.19 | 0.19 |
| down-wire | met4, 3.81 um wide, 19.7 um | 0.24 | 0.24 |
| jog to the trunk | met4, 3 um wide, 4.4 um | 0.07 | 0.07 |
| trunk | met4, 3.5 um wide, 41.5 um | 0.56 | 0.56 |
| spine | met4, 4 um wide, 69 um | 0.81 | 0.81 |
| bus | met4, 4 um wide, 9.7 or 29.1 um | 0.14 | 0.37 |
| bus to the drop | via3 and via2, 40 or 50 cuts each | 0.17 | 0.14 |
| drop | met2, 1.83 or 2.10 um wide, 19.9 um | 1.36 | 1.18 |
| plate | met2, 1.83 um wide | 0.22 | 0.22 |
| steering sources | via1, 22 cuts | 0.20 | 0.20 |
| path from vin to the steering switch | | 4.76 | 4.77 |

Every tap path is 4.8 ohm of wiring, a twelfth of the main switch at ss_cold, and the four taps
agree within 1 %. The first cut's 0.16 um met2 tracks put 107, 85, 77 and 55 ohm on the paths to A0
to A3 (design review, R22).

Magic's resistance extraction of the same drawing (records/rc_extraction.toml, `signoff extract`)
gives a larger figure, which includes the contacts to diffusion. `python3 scripts/path_resistance.py
build/extracted/agas_core.spice` reads its network and solves each path with the main switch's
sources shorted together and each unit's steering sources shorted together:

| Path | 3dcf566 (taken back) | 93430ee and 33bab63 | First cut (8b3456c) |
|---|---|---|---|
| vinp to the main switch's drains | 6.71 ohm | 9.84 ohm | 27.3 ohm |
| main switch's sources to a unit's steering sources | 20.88 to 20.90 ohm | 25.21 to 25.23 ohm | 72.0 to 123.9 ohm |
| vin port to a unit's steering sources | 27.59 to 27.61 ohm | 35.05 to 35.07 ohm | 99.3 to 151.3 ohm |
| spread over the sixteen units | 0.07 % | 0.05 % | 52 % |

At the kit's 185 ohm a licon on n diffusion the contacts alone make about 22 ohm of the 35.1 ohm:
7.7 ohm at the main switch's 24 drain contacts, 6.2 ohm at its 30 source contacts and 8.4 ohm at
the 22 source contacts of a steering switch. The rest, about 13 ohm, is Magic's figure for the metal
and vias, against the hand sum of 4.8 ohm. The eight short fingers share their inner columns, so
they have fewer contacts than the first cut's single finger (54 against 94). Two rows of contacts a
column (3dcf566) took the path to 27.6 ohm, but the added capacitance cost more than the resistance
gained in every run (records/rc_extraction.md), and the change was taken back in 93430ee.

## Main switch

The main switch is eight 2 um fingers sharing diffusion, with the sources (samp) at both ends. The
eight gates run into a poly bar above and below the diffusion. Each bar carries licons along its
whole length under an li strip, and a met1 rail at each end joins the two strips and goes down to the
switch's gate track, so every finger is driven from both ends. The schematic keeps one 16 um device,
which netgen matches with the eight fingers. The drawn junctions are smaller than the schematic's,
because the inner columns are shared (extracted as 0.29 um2 a side a finger, 2.3 and 2.9 um2 for
drains and sources against 4.64 um2 in the schematic).

| Gate | First cut | Now |
|---|---|---|
| poly from the contact to the far end | 106.7 squares, 5.1 kohm | 13.3 squares a finger, 0.64 kohm |
| contacted at | one end | both ends of every finger |
| distributed gate resistance | 1.7 kohm (a third of the line) | 6.7 ohm (a twelfth of each finger, eight in parallel) |
| bars, li strips and licons | none | about 13 ohm |
| in all | about 1.7 kohm | about 20 ohm |

Poly is 48.2 ohm a square, li 12.8 ohm a square and a poly licon 152 ohm, all from the kit's Magic
technology file. With 28 fF of gate the time constant falls from about 48 ps to under 1 ps.

## Shield

A met5 sheet on vss covers each unit array from edge to edge, so that the held top plates face only
vss from above (design review, R27). Each dummy unit's tie pad, which joins its top plate to the met3
sheet on vss, carries one via4 to the sheet, so each sheet is tied down at 32 places. The sheet adds
about 21 fF from every unit's top plate to vss (55.4 fF of wire a unit against 34.5 fF without it),
the same in every unit. The layers that the core uses and blocks are listed in the datasheet
(Layers).

## Dummies

Each dummy unit has its top plate tied to the met3 sheet, which is the bottom plate of every unit
and is on vss. LVS sees the 32 dummies as shorted capacitors and drops them, so they are not in
the schematic.

## Routing

Every active row has a channel of met2 tracks under its units at 0.6 um pitch. The tracks are
0.16 um wide with pads at the vias, which keeps their sidewall capacitance down. The switches' met1
stubs run straight down to their tracks, so no two stubs cross. samp no longer runs in the channels.

| Tracks, from the devices away | Why |
|---|---|
| vcm | |
| vss, phi_t, phi_t, vss, phi_t, phi_t, vss | each steering phase has one phase and one vss track beside it |
| phi_ha, phi_hb, phi_ra, phi_rb | |
| vss, g, vss | g sits between shields with 0.4 um of extra space |

The steering-phase tracks run the whole row although each serves one unit, so that the eight phi_t
lines carry the same wire. The vss tracks are tied to the sheet above them in every tile. g leaves
the rows beside its array, next to its reset switches, on a met1 trunk with the vss trunk between it
and the samp trunk. The vss trunk runs up to the row 2 spine for that reason. The spine of row 2
crosses the g trunk on met4.

The bootstrapped switch is one row of devices. The main switch and the devices on gate and
boost_top sit left of the 14 by 14 um boost capacitor, and the phase inverters and the vdd well right
of it, next to the middle where phi_in arrives. Its channel packs the tracks so that local nets share
rows, and gate, phi_in, hold, top_gate, track_late and hold_late take the top rows to keep their
stubs short. The input device's drain goes up to the main switch's vin spine.

## Ports

Every port is at the top edge, y = 78.3 um, labelled on met1 (68/16 pin and 68/5 text), except
vinp and vinn, which are on met3 (70/16 and 70/5) over the vin plate.

| Port | x (um) | Port | x (um) |
|---|---|---|---|
| vinp | 124.41 | phi_t3 | 189.93 |
| vinn | 253.86 | phi_t4 | 190.73 |
| gp | 116.90 | phi_t5 | 191.53 |
| gn | 261.36 | phi_t6 | 192.33 |
| vcm | 183.53 | phi_t7 | 193.13 |
| phi_in | 193.93 | phi_ha | 185.93 |
| phi_t0 | 187.53 | phi_hb | 186.73 |
| phi_t1 | 188.33 | phi_ra | 184.33 |
| phi_t2 | 189.13 | phi_rb | 185.13 |
| vdd | 194.73 | vss | 182.73 |

## Extraction

signoff/core.toml lists agas_core with parasitics = "c" and holds the spread of the four tap gains
on the extracted core at tt, ss_cold and ff_hot. signoff/agas.toml lists agas_core as the drawn
cell in place of agas_bootstrap_switch and agas_tap_bank, and keeps agas_tap_bank as a schematic
cell for the noise estimate alone. The wiring that Magic extracts from the drawing of 93430ee (the same as 33bab63's):

| Net | First cut | Now |
|---|---|---|
| samp_p, samp_n | 69.4, 69.5 fF | 155.6 fF each |
| gp, gn | 71.6, 71.4 fF | 69.2 fF each |
| each unit top plate | 34.51 to 34.53 fF | 55.4 fF (met5 shield) |
| vinp, vinn | not listed | 13.0 fF each |
| boost_bottom | 39.0 fF | 39.1 fF |
| boost_top | 33.2 fF, of which 18.7 fF to boost_bottom | 33.2 fF, of which 18.7 fF to boost_bottom |
| gate | 8.1 fF | 13.1 fF |
| phi_in | 18.2 fF | 19.2 fF |
| each phi_t | 79.0 to 80.4 fF | 80.2 to 82.0 fF |
| phi_ha, phi_hb, phi_ra, phi_rb | 128 to 133 fF | 129 to 134 fF |

The extracted core holds 2545 fF of wiring capacitance. samp couples 7.1 fF to vin (the main
switch's interleaved met2 columns), 2.5 fF to each unit and 0.35 fF to g. Note that Magic draws the
MIM top plate in the met3 plane, so it counts the top plate's area over the switches and tracks below
it as wire capacitance, although the bottom plate shields it. The unit figure is pessimistic by that
share, but it is the same in every tile. Magic extracts no well-to-substrate junction, so the boost_top
well (4.2 by 6.4 um) carries no junction capacitance in the extracted netlist.

## Results

Every figure below is from the extracted core with capacitance only, and the other blocks as
schematics. The tap_gain rows are from `signoff run signoff/core.toml`, the others from `signoff sim
signoff/agas.toml BENCH --corner CORNER`. The first cut's figures are from the clean-clone CI run of
1157044, as the datasheet gives them.

| Figure | Bench, corner | Drawing | Now | First cut |
|---|---|---|---|---|
| tap_gain_spread_pct | tap_gain, tt | 93430ee | 0.203 % | 0.241 % |
| tap_gain_spread_pct | tap_gain, ss_cold | 93430ee | 0.333 % | 0.367 % |
| tap_gain_spread_pct | tap_gain, ff_hot | 93430ee | 0.228 % | 0.259 % |
| phase_order (ns) | phases, tt | 33bab63 | 0.251 | |
| sfdr_db | sfdr, ss_hot | 8e4a3ef | 79.54 dB | 90.3 dB |
| sfdr_db | sfdr, ff_hot | 8e4a3ef | 66.90 dB | 63.39 dB |
| core_linearity_db | core_dc, ss_cold | 8e4a3ef | 66.46 dB | 78.58 dB |
| core_linearity_db | core_dc, ss_cold | 74e8791 | 64.30 dB | |

The drawings of 33bab63, 8e4a3ef and 93430ee are the same. The phases bench drives fixed loads, so its figure does not depend on the drawing. The sfdr runs at
ff_hot read 1.72 mA of active current, which is bound at tt alone (1.6 mA) and was not run there.

core_linearity at ss_cold misses 75 dB on the new drawings, and it stands in the pending list. The
row was not run at the other corners, where the first cut read 79.1 dB at tt and 75.9 dB at ff_hot. The
static core at ss_cold is limited by how far each unit settles in the track window, and the figure
follows samp's capacitance closely. With the core_dc deck of the 74e8791 drawing and only samp's
capacitance to vss changed in its netlist, it read 75.6 dB with none, 68.1 dB with 70 fF, 65.8 dB
with 120 fF and 64.3 dB with the extracted 200 fF. Setting samp's coupling to the units to zero in
the 33bab63 deck moved it by 0.8 dB only, and taking the shield's 21 fF off every unit (with samp at
zero) took it from 75.6 to 73.7 dB. The first cut's 78.58 dB came with 69 fF on samp and none of the
55 to 107 ohm of track that lay in series with it. A wide path brings capacitance with it, and the
feed on met4 beyond the arrays is the least that we found for a path under 6 ohm. The margin must
come from the circuit (a longer track window or a faster settling unit), which this note does not
cover.

`signoff extract` takes about 2 s, and the whole `signoff run signoff/core.toml` about 20 s of wall
time. DRC (Magic full rules and the kit's KLayout deck) reports no violation and netgen matches 134
devices and 60 nets, once the fingers of each switch are merged.

## Resistance extraction

records/rc_extraction.md compares sfdr at ss_hot and ff_hot and core_dc at ss_cold on the core
extracted with and without wire resistance (`make rc-record`, records/rc_extraction.toml). On the
drawing of 8e4a3ef (the same as 33bab63's) the RC runs read 69.84 dB of sfdr at ss_hot against
79.54 dB with capacitance only and 65.11 dB of core_linearity at ss_cold against 66.46 dB. Copies of
the RC netlist with one group of nets' resistors taken out put the loss in the input path (samp, vin
and the unit top plates), not on g or phi_t, and a wide g feed (58f4a1e, taken back) did not move
it. Most of the input path's resistance in Magic's network is contacts to diffusion, on the main
switch and on both sides of each steering switch. The loss stays open (signoff/pending).

## The slotted samp feed (a817685, taken back)

A second samp feed was drawn in a817685 and taken back in 0464eb3. The plate sheet was cut away over
every drop, the drops crossed the dummy rows on met3 in the middle of the slots, and each plate over
a steering switch became two 0.32 um strips. Every tap path stayed at 4.9 ohm by the hand sum of
the Input path section (25.3 ohm from the main switch in Magic's network, 0.07 % spread). For each
drawing a scratch copy of the flattened GDS had samp cut into labelled pieces, and Magic extracted
it with the same script as `signoff extract` (one side, capacitance to every other net):

| Part of samp_p | 33bab63 | a817685 |
|---|---|---|
| drops across the dummy rows, with their steps and landings | 59.6 fF (met2 under the sheet) | 39.6 fF (met3 in the slots) |
| plates over the steering switches | 22.9 fF | 14.7 fF (two strips) |
| steering switches' source columns (met1 and contacts) | 18.0 fF | 17.7 fF |
| buses of rows 1 and 2 (met4) | 18.1 fF | 17.9 fF |
| spines of rows 1 and 2 (met4) | 13.0 fF | 13.3 fF |
| trunk (met4) | 12.3 fF | 12.3 fF |
| down-wire (met4) | 2.9 fF | 2.9 fF |
| main switch's source columns and spine | 7.7 fF | 7.7 fF |
| sum | 154.6 fF | 126.2 fF |

The met4 parts are mostly edge capacitance, so narrower met4 would gain little. On a817685 core_dc
read 70.11, 67.63, 76.68, 75.99 and 84.00 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, and sfdr
70.33 dB at tt and 67.63 dB at ss_cold (`signoff sim`, C-only extraction, sampler note). With wire
resistance sfdr at ss_hot read 71.45 against 76.87 dB and core_dc at ss_cold 65.00 against 67.63 dB
(records/rc_extraction.md). In the clean-clone CI run of 0d3485d the rejection bench and the model
bench found only 27 outputs at tt that settled within their band, against the 32 that the rows fit,
so both gave no figure and the run failed. The drawing went back to 33bab63's until the bench's
settling on it is understood.

## Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| LVS refused the schematic | the wire estimates in the three cells are ideal capacitors, which can't be drawn | the estimates were removed, since extraction now supplies the wiring |
| 416 Magic errors met3.3d, 64 KLayout m3.3cd | the met3 sheet is wider than 3 um, so it needs 0.4 um to the via islands, not 0.3 um | the holes around the islands grew to 0.45 um |
| LU.2 at the far end of the main switch | a 1 um substrate tap left its top 15.8 um from any tap | the tap beside the main switch ran its full 16 um height (now 4 um beside the 2 um fingers) |
| gp coupled 11.9 fF to samp_p | g shared a track edge with samp along both rows | g moved between two vss tracks with 0.4 um of extra space (0.76 fF left) |
| gp 3.8 fF above gn, samp_p 5.9 fF above samp_n | the n array was a translated copy, so its tracks ran a different length to the middle | the n side became a mirrored copy of the p side |
| tap spread 0.85 % (tap_gain, tt) | each phi_t track ran from its unit to the middle, so the four phases carried 47 to 74 fF and fell at different times | the steering-phase tracks run the whole row |
| sfdr 70.8 dB at tt against 77.9 dB on the schematic | phi_in carried 31 fF of wire across the core and through the switches | the switches moved beside the middle and their phase inverters next to it (18 fF, 72.1 dB) |
| noise bench refused to run | it instantiates agas_tap_bank, which left the list of cells | agas_tap_bank stays listed as a schematic cell with bench = "noise" |
| 55 to 107 ohm of series track on samp (design review, R22) | 0.16 um met2 tracks and single vias from the trunk to the steering sources | samp feeds every unit through met4 and a met2 drop of matched resistance, 4.8 ohm a path |
| 16 Magic errors met1.3b, 16 KLayout m1.3ab | a met1 drop wider than 3 um came 0.2 um from the via island, where 0.28 um is needed | the drop started 0.1 um higher (that drop has since gone) |
| core_linearity 64.3 dB at ss_cold (core_dc) | a met1 feed tree under the dummy rows put 240 fF on samp, under the plate sheet | the feed moved to met4 beyond the arrays (156 fF, 66.5 dB), still open |
| 16 KLayout capm.2b_a, 20 Magic capm.11 | the met4 bus's met3 landings came 1.15 um from the dummies' MIM | bus and spine moved out to 1.45 um from the MIM |
| sfdr 9.7 dB lower at ss_hot with wire resistance (records/rc_extraction.md) | 35 ohm in Magic's input path, 22 ohm of it contacts to diffusion | the main switch got two rows of contacts a column (27.6 ohm, no change in the loss, taken back), and g moved to a band of 38.6 to 41.2 ohm (RC 69.6 dB against 76.8 dB, no change, taken back); the input path's contacts are still open |
| gp coupled 1.45 fF to samp_p | the met1 spine ended 0.55 um from the g trunk | the spine ended 1.35 um from it and the vss trunk ran up between g and samp (1.02 fF, 0.35 fF on met4) |
| core_linearity 66.5 dB at ss_cold (core_dc) | 156 fF on samp, 60 fF of it in the met2 drops under the plate sheet | slotted sheet and met3 drops (a817685, 127 fF, 67.6 dB), taken back because the rejection bench found only 27 settled outputs at tt; still open |
