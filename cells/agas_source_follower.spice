* AGAS output follower, one side

.subckt agas_source_follower g out pbias vdd vss

* Follower: about 500 uA at 1.3 uA/um (tables/gmid_pfet_01v8_lvt.csv, ss L 0.5: |Vgs| 0.74 V,
* gm/ID near 13), so the top output at ss_cold is 1.32 V. L 0.5 halves gds/ID at ff_hot
* against L 0.35, and the gate area is kept down because the kick couples into g through Cgs.
xfollower vss g out out sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=370 ps=391

* current source: 60 times the bias diode at its L, saturation voltage near 0.15 V at ss_cold
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=268

* own n-well of the follower and output wiring, estimate
cwell out vss 70f
cout_wire out vss 10f

.ends agas_source_follower
