* AGAS bootstrapped input switch

.subckt agas_bootstrap_switch vin samp phi_in vdd vss

* Local phases. hold follows phi_in by one inverter, track_late by two. hold_late is
* delayed a further 0.3 to 0.5 ns so that the bottom plate is released only once the
* boosted gate is up, and grounded only once the gate is down.

* inv1 drives the gate discharge, inv2 and the bottom switch chain
xinv1_n hold phi_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p hold phi_in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inv2 drives the top pull-down, 40 ps at ss_cold into about 8 fF
xinv2_n track_late hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p track_late hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inv3 has a weak 0.35 um pull-down into a MOS capacitor, so only the release edge is slow
xinv3_n delay_a track_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p delay_a track_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_cap vss delay_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inv4 and inv5 restore the edge, inv5 drives the 8 um bottom switch
xinv4_n delay_b delay_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p delay_b delay_a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5_n hold_late delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5_p hold_late delay_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main switch
* switch_ron.csv, ss, gate at vs + vdd: 850 ohm um, so 53 ohm ideal and 60 ohm with the real boost at ss_cold
xmain vin gate samp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* boost capacitor
* 0.40 pF, eight times the gate node, for a boost of about 0.9 vdd
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* input side of the boost capacitor
* small on purpose: the gate then rises behind samp, which keeps the main gate-to-samp voltage under vdd
xinput vin gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* recharge to vdd in hold
* Gated by the boosted gate itself. As the gate falls at the sampling edge this device
* pulls boost_top back to vdd, which keeps the top switch and itself within vdd. The hvt
* flavour turns it on later in that edge, after the input device has opened.
xcharge vdd gate boost_top boost_top sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* holds boost_bottom within 0.03 V of vss against the gate-charging current at track start
xbottom boost_bottom hold_late vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boosted gate in track
* gmid_pfet_01v8_hvt.csv, ss: 56 uA/um at 1.6 V, gate node up in 0.3 ns at ss_cold; hvt for power-down leakage
xtop gate top_gate boost_top boost_top sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* minimum: its channel charge lands on the floating top_gate when phi_in rises
xtop_up top_gate phi_in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Series pull-down of top_gate to boost_bottom. It conducts only from track_late rising,
* after the gate discharge is off, to phi_in falling, before top_gate is pulled up.
xtop_down_a top_gate track_late top_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_down_b top_mid phi_in boost_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeps top_mid at vdd in hold; left floating it was pushed below vss
xtop_keep top_mid phi_in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate discharge in hold
* xprotect keeps the drain of xdischarge below vdd while the gate is boosted; gate falls in 0.15 ns
xprotect gate vdd discharge_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdischarge discharge_mid hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends agas_bootstrap_switch
