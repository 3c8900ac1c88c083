* AGAS output follower, one side

.subckt agas_source_follower g out pbias vdd vss

* follower: 350 uA at gm/ID near 11 (tables/gmid_pfet_01v8_lvt.csv, ss L 0.35: 2.9 uA/um), 1/gm about 260 ohm at ss_cold
xfollower vss g out out sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=18 as=21 pd=146 ps=170

* current source: 35 times the bias diode, 2.5 uA/um at L 0.5 for a saturation voltage near 0.2 V (tables/gmid_pfet_01v8.csv)
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 ad=21 as=24 pd=166 ps=190

* own n-well of the follower and output wiring, estimate
cwell out vss 20f
cout_wire out vss 10f

.ends agas_source_follower
