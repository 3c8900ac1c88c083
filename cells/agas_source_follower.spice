* AGAS output follower, one side

.subckt agas_source_follower g out pbias vdd vss

* Follower: about 510 uA at ss_cold, 0.95 uA/um (tables/gmid_pfet_01v8_lvt.csv, ss L 0.5: |Vgs|
* 0.72 V, gm/ID near 13), so the top output at ss_cold is 1.32 V. L 0.55 rather than 0.5 gains
* 1.7 dB of HD3 at ff_hot, and W 540 keeps the top output below the source's dropout. Longer L
* costs kick_tau, because the gate area couples the kick into g through Cgs, and headroom.
xfollower vss g out out sky130_fd_pr__pfet_01v8_lvt w=540 l=0.55 nf=54 ad=78.3 as=81.2 pd=556 ps=576

* Current source: 65 times the bias diode at its L, saturation voltage near 0.15 V at ss_cold. 70
* times met kick_tau (0.69 ns) but took active_current to 1.65 mA at tt with the drawn core's phase
* wiring. At 65 times the channel draws 1.57 mA at tt, and kick_tau is 0.72 ns at ss_cold.
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=0.5 nf=26 ad=37.7 as=40.6 pd=268 ps=286

* own n-well of the follower and output wiring, estimate
cwell out vss 100f
cout_wire out vss 10f

.ends agas_source_follower
