# Core layout

The sampling core is drawn by a gdstk script, layout/agas_core.py, with the device, via and MIM
primitives in layout/primitives.py. `make layout` writes build/layout/agas_core.gds, which is never
committed. The drawing follows cells/agas_core.spice device for device, so LVS compares it with the
schematic as it stands and the extracted netlist replaces the schematic in every channel bench.

![agas_core](layout.png)

## Floor plan

The core is 367.2 by 72.2 um (26,494 um2). From left to right it holds the p-side unit array, the
p-side connector trunks, the p-side bootstrapped switch, the middle trunks, the n-side switch, the
n-side connector trunks and the n-side array. The n side is a mirrored copy of the p side, so gp and
gn, samp_p and samp_n, and the two switches see the same wiring (gp 75.8 fF against gn 75.7 fF
after extraction). The two switches sit beside the middle, so phi_in, vdd and vss are one short
met2 line each from switch to switch (phi_in carries 31 fF of wire).

Each array is six by four tiles of 19.4 by 17.2 um. The eight units of one side (banks A and B) take
the middle two rows and columns 1 to 4, and a ring of dummy units surrounds them:

| Row | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| 2 | B0 | A1 | B2 | A3 |
| 1 | A0 | B1 | A2 | B3 |

Both banks have their centroid at the middle of the array. A tile holds one 15.7 by 15.7 um
cap_mim_m3_1 unit, and its steering, sharing and reset switches are placed under it. The unit's
top plate reaches its three drains through one via stack (met4, an island of met3, met2, met1) and
one met1 strap, and that path is the same in every tile, so each unit carries the same wiring. In
extraction the sixteen units carry 34.51 to 34.53 fF of wiring each.

The 8 um steering switch is drawn as two 4 um fingers, which LVS merges back into one device. The
g-node reset switches sit under the dummy units at the inner end of the active rows.

## Dummies

Each dummy unit has its top plate tied to the met3 sheet, which is the bottom plate of every unit
and is on vss. LVS sees the 32 dummies as shorted capacitors and drops them, so they are not in
the schematic.

## Routing

Every active row has a channel of met2 tracks under its units, at 0.6 um pitch. The switches' met1
stubs run straight down to their tracks, so no two stubs cross.

| Track order, top down | Why |
|---|---|
| samp, vcm | |
| vss, phi_t, phi_t, vss, phi_t, phi_t, vss | each steering phase has one phase and one vss track beside it |
| phi_ha, phi_hb, phi_ra, phi_rb | |
| vss, g, vss | g sits between shields with 0.4 um of extra space |

The steering-phase tracks run the whole row although each serves one unit, so that the eight phi_t
lines carry the same wire (91.6 to 93.1 fF). Left to its own length each track reached from its unit
to the middle, and the tap gains spread 0.85 % (tap_gain bench, tt) because the four phases fell at
different times. The vss tracks are tied to the sheet above them in every tile.

g leaves the rows beside its array, next to its reset switches, through a trunk with a vss shield
between it and samp. In the first cut g shared a track neighbour with samp and picked up 11.9 fF of
coupling from it, which lets the other bank's samples leak into the held value.

The bootstrapped switch is one row of single-finger devices, n-type from the main switch on, then
the vdd well and the boost_top well, then the 14 by 14 um boost capacitor. Its channel packs the
tracks so that local nets share rows. gate, phi_in, hold, top_gate, track_late and hold_late take
the top rows, which keeps their stubs short. The main switch has a full-height substrate tap beside
it to keep its far end within 15 um of a tap (LU.2).

## Ports

Every port is labelled on met1 (68/16 pin and 68/5 text) at the top edge, y = 72.4 um.

| Port | x (um) | Port | x (um) |
|---|---|---|---|
| vinp | 119.30 | phi_t3 | 184.46 |
| vinn | 247.81 | phi_t4 | 185.25 |
| gp | 116.90 | phi_t5 | 186.06 |
| gn | 250.21 | phi_t6 | 186.85 |
| vcm | 178.06 | phi_t7 | 187.66 |
| phi_in | 188.46 | phi_ha | 180.46 |
| phi_t0 | 182.06 | phi_hb | 181.25 |
| phi_t1 | 182.85 | phi_ra | 178.85 |
| phi_t2 | 183.66 | phi_rb | 179.66 |
| vdd | 189.25 | vss | 177.25 |

## Extraction

signoff/core.toml lists agas_core with parasitics = "c" and judges the spread of the four tap
gains on the extracted core. signoff/agas.toml lists agas_core as the drawn cell in place of
agas_bootstrap_switch and agas_tap_bank. The estimated wire loads left the three cells with the
layout, because Magic now supplies them:

| Estimate | Extracted wire |
|---|---|
| samp_p, samp_n 15 fF | 74.6, 74.7 fF |
| gp, gn 15 fF | 75.8, 75.7 fF |
| unit top plate 3 fF | 34.5 fF |
| boost_bottom 8 fF | 41.7 fF |
| gate 4 fF | 12.9 fF |
| boost_top well 10 fF | not extracted |

Note that Magic draws the MIM top plate in the met3 plane, so it counts the top plate's area over
the switches and tracks below it as wire capacitance, although the bottom plate shields it. The
unit figure is pessimistic by that share, but it is the same in every tile. Magic extracts no
well-to-substrate junction, so the 10 fF estimate on boost_top is gone and not replaced. The
boost_top well is 4.2 by 6.4 um.

## Results

Each figure below is from `signoff sim signoff/agas.toml BENCH --corner CORNER` with agas_core
extracted (parasitics = "c"), against the schematic figure of the same bench and corner from the
clean-clone run of a594308, which still had the wire estimates.

| Figure | Bench, corner | Extracted | Schematic |
|---|---|---|---|
| tap_gain_spread_pct | tap_gain, tt | 0.092 % | 0.004 % |
| core_gain_db | tap_gain, tt | -0.23 dB | |
| core_linearity_db | core_dc, tt | 82.8 dB | 83.2 dB |
| fir_error_pct | function, tt | 0.368 % | 0.28 % |
| fir_error_pct | function, ss_cold | 0.396 % | 0.17 % |
| fir_error_pct | function, ff_cold | 0.380 % | 0.18 % |
| fir_error_pct | function, ff_hot | 0.300 % | 0.12 % |
| sfdr_db | sfdr, tt | 70.8 dB | 77.9 dB |
| active_current_ma | sfdr, tt | 1.46 mA | 1.31 mA |

The sfdr spur at tt is the third harmonic, and it is already on g before the SAR window opens
(sfdr_g_open_db 70.0 dB), while the static core stays at 82.8 dB. The order of the sampling edge
holds at tt: the main switch's gate is 0.5 V above samp 0.26 ns after phi_in falls through vdd/2,
and the steering switch opens 0.11 to 0.19 ns later (sfdr deck cut to 400 ns, tt). The gate's turn-off
moves by 9 ps over the input range, which is of the size that sets the third harmonic at 3.9 MHz.

The extra current at tt is the phase lines' wire (91.6 to 93.1 fF on each phi_t, 147 to 152 fF on
phi_h and phi_r), which the phase driver now charges every frame.

DRC (Magic full rules and the kit's KLayout deck) reports no violation and LVS matches 114 devices
and 20 ports. `signoff extract` takes about 2 s and DRC with LVS about 8 s.
