* AGAS tap bank

.subckt agas_tap_bank samp g vcm phi_t0 phi_t1 phi_t2 phi_t3 phi_h phi_r vss

* units, 0.50 pF each, top plate first, bottom plate (met3) on vss
* Separate instances so that each draws its own mismatch. Keep them so.
xunit_0 unit_0 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xunit_1 unit_1 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xunit_2 unit_2 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xunit_3 unit_3 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* steering
* 8 um sets the balance of the two static errors (core_dc bench, schematic). A narrower switch
* leaves the unit short of its input at the end of the track window at ss_hot, because the step
* from vcm settles through the switch's signal-dependent resistance (5 um: 1.05 mV and -65 dBc).
* A wider one injects more signal-dependent charge as it opens, which sets HD3 at ff_hot (10 um:
* -73 dBc). At 8 um the worst is -75.0 dBc at ff_hot and the error at ss_hot is 0.22 mV. lvt
* halves the resistance at the top of the range against nfet_01v8 (switch_ron.csv, ss_cold).
xsteer_0 samp phi_t0 unit_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsteer_1 samp phi_t1 unit_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsteer_2 samp phi_t2 unit_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsteer_3 samp phi_t3 unit_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sharing
* 4 um, 480 ohm at ss_cold and 0.6 V (switch_ron.csv, lvt), so units equalise in 0.25 ns against
* the 7.5 ns before the SAR window. The width is set by the gain. Its drains add 12 fF to C_g
* against 2 um, which takes the core gain 0.08 dB further below the -0.2 dB channel ceiling at
* ss_cold, where the 8 um steering switches put the taps at +0.24 dB. Their channel charge is drawn
* at the shared voltage and adds no distortion of note (core_dc, -104 dBc or less).
xshare_0 g phi_h unit_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_1 g phi_h unit_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_2 g phi_h unit_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_3 g phi_h unit_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset
* 320 ohm at ss_cold and vcm (switch_ron.csv, 1275 ohm um), 0.2 ns with the unit, settled in 2 ns
xreset_0 vcm phi_r unit_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_1 vcm phi_r unit_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_2 vcm phi_r unit_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_3 vcm phi_r unit_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends agas_tap_bank
