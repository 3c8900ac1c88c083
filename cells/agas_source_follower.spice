* AGAS output follower, one side

.subckt agas_source_follower g out pbias vdd vss

* Follower: about 580 uA at 1.2 uA/um (tables/gmid_pfet_01v8_lvt.csv, ss L 0.5: |Vgs| 0.72 V,
* gm/ID near 13), so the top output at ss_cold is 1.31 V. W 480 rather than 360 keeps that top
* below the source's dropout at the higher current. L stays 0.5 because the gate area couples the
* kick into g through Cgs; longer L buys HD3 at ff_hot but costs kick_tau and ss_cold headroom.
xfollower vss g out out sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=48 ad=69.6 as=72.5 pd=494 ps=515

* current source: 67.5 times the bias diode at its L, saturation voltage near 0.15 V at ss_cold
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=270 l=0.5 nf=27 ad=40.6 as=40.6 pd=288 ps=288

* own n-well of the follower and output wiring, estimate
cwell out vss 90f
cout_wire out vss 10f

.ends agas_source_follower
