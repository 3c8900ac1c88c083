* AGAS bias, power-down header, clock gate and rail-good reset

.subckt agas_bias ibias pd clk vdd vdd_sw pbias clk_g rst_n vss

* pd inverse on the always-on supply
xpd_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p pd_n pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, off in power-down

* ibias reference, connected in power-down too: 5 uA/um at L 1 keeps the pin near 0.6 V
xreference ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror leg, 10 uA, opened by a series switch in power-down
xleg leg_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg_switch diode pd_n leg_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, 1/65 of each follower's current source (same L, W 4 against 260)
xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The followers' source gates hang on pbias behind about 100 kohm. The SAR kick couples into them
* through Cgd, and with the diode on the node it restored charge that came back as a slow tail of
* the output. Behind the resistor the gates keep their charge over the kick and return with it.
xfilter diode pbias vss sky130_fd_pr__res_high_po w=0.35 l=100
xpull_up pbias pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpbias_wire pbias vss 40f

* The resistor is shorted for 250 to 400 ns after pd falls, so that pbias settles at the diode's
* own speed before the first SAR windows. Through the resistor it took 100 ns longer. The time is a
* ramp of a tenth of the leg current on 0.47 pF, so it starts only once the diode conducts. The pd
* device of the NOR is hvt because it holds off vdd in power-down.
xbypass diode bypass pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_source ramp diode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp_reset ramp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xbypass_p1 bypass_mid pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_p2 bypass ramp bypass_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_n1 bypass pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_n2 bypass ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* header for sequencer and phase drivers: about 2.5 kohm um in triode, 25 ohm, 10 mV at 0.35 mA average
xheader vdd_sw pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=15 as=17 pd=123 ps=140
xdischarge vdd_sw pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vdd_sw decoupling, 10 pF for the drivers' edges
xdecap_0 vdd_sw vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap_1 vdd_sw vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Clock gate: NOR of clk and pd with the pd device at the rail end, so that the running clock
* charges no internal node in power-down. The pd device is hvt, 1.5 times wider for the same pull-up,
* because in power-down it holds off vdd whenever clk is low.
xnor_pd nor_mid pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor_clk clk_n clk nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_n0 clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_n1 clk_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Two inverters drive the clock spine. The second one's PMOS is off in power-down and is hvt,
* 1.5 times wider, because at 12 um of pfet_01v8 it leaked most of 2.3 uA at ff_hot. The buffers
* stay on vdd: behind the header they disturbed single frames at ss_cold.
xbuffer1_n clk_b clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer1_p clk_b clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer2_n clk_g clk_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuffer2_p clk_g clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Rail-good detector: a skewed inverter trips near 80% of vdd, its pull-down opened in power-down
xdetect_p rail_low vdd_sw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetect_n rail_low vdd_sw detect_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdetect_en detect_mid pd_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: NOR of rail_low and pd
xreset_p0 reset_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p1 rst_n rail_low reset_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_n0 rst_n rail_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n1 rst_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends agas_bias
