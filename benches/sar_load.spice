* SAR input model of the benches: bootstrapped NMOS switch and 2 pF, reset to vmid while not sampling

.subckt sar_load out cap sar_sample vmid vdd vss

* switch drive: hold is the inverse of sar_sample, track a delayed copy
xhold_n hold sar_sample vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_p hold sar_sample vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrack_n track hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_p track hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling switch
* Gate at vs plus 0.9 vdd gives about 1.8 kohm um at 1.45 V and ss_hot. No wider, because its
* channel charge sets the SFDR at the low end of the range at ff_cold.
xswitch out gate cap vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=3.2 as=3.7 pd=23 ps=25.6

* boost capacitor, 0.6 pF against about 60 fF on the gate
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
cbottom bottom vss 15f

* recharge in hold
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbottom bottom hold vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=3.2 as=3.7 pd=23 ps=25.6

* boosted gate while sampling
xinput out gate bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop gate top_gate top top sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtop_up top_gate sar_sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_down top_gate track bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_follow top_gate gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwell top vss 15f

* gate discharge, open 0.1 to 0.2 ns after the sar_sample fall
xprotect gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.56 as=2.96 pd=19 ps=21.6
xdischarge discharge hold vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.56 as=2.96 pd=19 ps=21.6

* sampling capacitor and its bottom plate
xcap cap vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
ccap_bottom cap vss 20f

* Reset from a NOR of sar_sample and its delayed copy. It starts 0.6 ns or more after the
* sar_sample fall and ends one gate after the rise, before the switch gate is boosted again.
xdelay1_n delay1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1_p delay1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cdelay1 delay1 vss 5f
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cdelay2 delay2 vss 5f
xlate_n late delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_p late delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_p1 nor_mid late vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_p2 reset sar_sample nor_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnor_n1 reset late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_n2 reset sar_sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_inv_n reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_inv_p reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switch, low threshold because vmid sits in the dead band of plain devices at ss_cold
xreset_n cap reset vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=3.2 as=3.7 pd=23 ps=25.6
xreset_p cap reset_n vmid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=6.4 as=7.4 pd=46 ps=51

.ends sar_load
