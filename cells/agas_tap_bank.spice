* AGAS tap bank

.subckt agas_tap_bank samp g vcm phi_t0 phi_t1 phi_t2 phi_t3 phi_h phi_r vss

* units, 0.50 pF each, top plate first, bottom plate (met3) on vss
* Separate instances so that each draws its own mismatch. Keep them so.
xunit_0 unit_0 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xunit_1 unit_1 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xunit_2 unit_2 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xunit_3 unit_3 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* top-plate wiring to the three switches, estimate
cunit_0_wire unit_0 vss 3f
cunit_1_wire unit_1 vss 3f
cunit_2_wire unit_2 vss 3f
cunit_3_wire unit_3 vss 3f

* steering
* Near 200 ohm at mid-scale (switch_ron.csv, lvt, tt: 911 ohm um at 0.35 V). A wider switch
* injects more channel charge as the input falls and raises the tap gain. The lvt flavour
* halves the resistance at the top of the range at ss_cold (1921 against 3618 ohm um at 0.6 V),
* so a unit still settles to 0.1 mV in the track window there.
xsteer_0 samp phi_t0 unit_0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsteer_1 samp phi_t1 unit_1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsteer_2 samp phi_t2 unit_2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsteer_3 samp phi_t3 unit_3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sharing
* 960 ohm at ss_cold and 0.6 V (switch_ron.csv, lvt), so units equalise with 0.5 ns against the
* 7.5 ns before the SAR window. Kept small because every drain adds to C_g.
xshare_0 g phi_h unit_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshare_1 g phi_h unit_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshare_2 g phi_h unit_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshare_3 g phi_h unit_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* 320 ohm at ss_cold and vcm (switch_ron.csv, 1275 ohm um), 0.2 ns with the unit, settled in 2 ns
xreset_0 vcm phi_r unit_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_1 vcm phi_r unit_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_2 vcm phi_r unit_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_3 vcm phi_r unit_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends agas_tap_bank
