* AGAS function bench: 3.125 MHz plus 43.75 MHz input against the ideal mean of four samples
.include cells/agas_channel.spice
.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* input: 0.4 V at 3.125 MHz plus 0.1 V at 43.75 MHz differential, 0.35 V common mode, 50 ohm a side
* The alias-band tone folds to 6.25 MHz at the output, apart from both the low tone and DC. On the
* 50 MHz null it would fold to DC, and at 46.875 MHz onto the low tone, where the fitted offset and
* gain take up most of the error of a tap sampled in the wrong slot.
vinp_low srcp inp_high sin(0.35 0.2 3.125meg 0 0 11)
vinp_high inp_high 0 sin(0 0.05 43.75meg 0 0 40)
vinn_low srcn inn_high sin(0.35 -0.2 3.125meg 0 0 11)
vinn_high inn_high 0 sin(0 -0.05 43.75meg 0 0 40)
rinp srcp vinp 50
rinn srcn vinn 50

* power-down released at 20 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50

* channel and fixture
xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

* threshold probes
* Each switch's threshold is read from a copy of its device whose terminals follow, through a
* unity buffer, the node that the switch opens against: samp for the input switch, its unit for a
* steering switch. The copies carry no current and load nothing, and they see the body effect of
* the real device at every instant.
emain_p probe_main_p 0 xdut.xcore.samp_p 0 1
emain_n probe_main_n 0 xdut.xcore.samp_n 0 1
xvth_main_p probe_main_p probe_main_p probe_main_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xvth_main_n probe_main_n probe_main_n probe_main_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
esteer_p0 probe_p0 0 xdut.xcore.xbank_ap_unit_0 0 1
esteer_p1 probe_p1 0 xdut.xcore.xbank_ap_unit_1 0 1
esteer_p2 probe_p2 0 xdut.xcore.xbank_ap_unit_2 0 1
esteer_p3 probe_p3 0 xdut.xcore.xbank_ap_unit_3 0 1
esteer_p4 probe_p4 0 xdut.xcore.xbank_bp_unit_0 0 1
esteer_p5 probe_p5 0 xdut.xcore.xbank_bp_unit_1 0 1
esteer_p6 probe_p6 0 xdut.xcore.xbank_bp_unit_2 0 1
esteer_p7 probe_p7 0 xdut.xcore.xbank_bp_unit_3 0 1
esteer_n0 probe_n0 0 xdut.xcore.xbank_an_unit_0 0 1
esteer_n1 probe_n1 0 xdut.xcore.xbank_an_unit_1 0 1
esteer_n2 probe_n2 0 xdut.xcore.xbank_an_unit_2 0 1
esteer_n3 probe_n3 0 xdut.xcore.xbank_an_unit_3 0 1
esteer_n4 probe_n4 0 xdut.xcore.xbank_bn_unit_0 0 1
esteer_n5 probe_n5 0 xdut.xcore.xbank_bn_unit_1 0 1
esteer_n6 probe_n6 0 xdut.xcore.xbank_bn_unit_2 0 1
esteer_n7 probe_n7 0 xdut.xcore.xbank_bn_unit_3 0 1
xvth_p0 probe_p0 probe_p0 probe_p0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_p1 probe_p1 probe_p1 probe_p1 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_p2 probe_p2 probe_p2 probe_p2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_p3 probe_p3 probe_p3 probe_p3 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_p4 probe_p4 probe_p4 probe_p4 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_p5 probe_p5 probe_p5 probe_p5 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_p6 probe_p6 probe_p6 probe_p6 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_p7 probe_p7 probe_p7 probe_p7 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n0 probe_n0 probe_n0 probe_n0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n1 probe_n1 probe_n1 probe_n1 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n2 probe_n2 probe_n2 probe_n2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n3 probe_n3 probe_n3 probe_n3 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n4 probe_n4 probe_n4 probe_n4 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n5 probe_n5 probe_n5 probe_n5 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n6 probe_n6 probe_n6 probe_n6 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_n7 probe_n7 probe_n7 probe_n7 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in)
* switch overdrives at the sampling edges, for the order at the devices
save v(xdut.xcore.xbootp_gate) v(xdut.xcore.xbootn_gate) v(xdut.xcore.samp_p) v(xdut.xcore.samp_n)
save v(xdut.phi_t0) v(xdut.phi_t1) v(xdut.phi_t2) v(xdut.phi_t3) v(xdut.phi_t4) v(xdut.phi_t5) v(xdut.phi_t6) v(xdut.phi_t7)
save v(xdut.xcore.xbank_ap_unit_0) v(xdut.xcore.xbank_ap_unit_1) v(xdut.xcore.xbank_ap_unit_2) v(xdut.xcore.xbank_ap_unit_3) v(xdut.xcore.xbank_bp_unit_0) v(xdut.xcore.xbank_bp_unit_1) v(xdut.xcore.xbank_bp_unit_2) v(xdut.xcore.xbank_bp_unit_3)
save v(xdut.xcore.xbank_an_unit_0) v(xdut.xcore.xbank_an_unit_1) v(xdut.xcore.xbank_an_unit_2) v(xdut.xcore.xbank_an_unit_3) v(xdut.xcore.xbank_bn_unit_0) v(xdut.xcore.xbank_bn_unit_1) v(xdut.xcore.xbank_bn_unit_2) v(xdut.xcore.xbank_bn_unit_3)
save @m.xvth_main_p.msky130_fd_pr__nfet_01v8[vth] @m.xvth_main_n.msky130_fd_pr__nfet_01v8[vth]
save @m.xvth_p0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_p1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_p2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_p3.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_p4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_p5.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_p6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_p7.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xvth_n0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_n1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_n2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_n3.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_n4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_n5.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_n6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_n7.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 100p 700n

* waveforms for scripts/post.py
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)

* gate over its source plus threshold, main switches and then steering switches a side
let main_p = v(xdut.xcore.xbootp_gate)-v(xdut.xcore.samp_p)-@m.xvth_main_p.msky130_fd_pr__nfet_01v8[vth]
let main_n = v(xdut.xcore.xbootn_gate)-v(xdut.xcore.samp_n)-@m.xvth_main_n.msky130_fd_pr__nfet_01v8[vth]
let steer_p0 = v(xdut.phi_t0)-v(xdut.xcore.xbank_ap_unit_0)-@m.xvth_p0.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p1 = v(xdut.phi_t1)-v(xdut.xcore.xbank_ap_unit_1)-@m.xvth_p1.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p2 = v(xdut.phi_t2)-v(xdut.xcore.xbank_ap_unit_2)-@m.xvth_p2.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p3 = v(xdut.phi_t3)-v(xdut.xcore.xbank_ap_unit_3)-@m.xvth_p3.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p4 = v(xdut.phi_t4)-v(xdut.xcore.xbank_bp_unit_0)-@m.xvth_p4.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p5 = v(xdut.phi_t5)-v(xdut.xcore.xbank_bp_unit_1)-@m.xvth_p5.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p6 = v(xdut.phi_t6)-v(xdut.xcore.xbank_bp_unit_2)-@m.xvth_p6.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p7 = v(xdut.phi_t7)-v(xdut.xcore.xbank_bp_unit_3)-@m.xvth_p7.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n0 = v(xdut.phi_t0)-v(xdut.xcore.xbank_an_unit_0)-@m.xvth_n0.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n1 = v(xdut.phi_t1)-v(xdut.xcore.xbank_an_unit_1)-@m.xvth_n1.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n2 = v(xdut.phi_t2)-v(xdut.xcore.xbank_an_unit_2)-@m.xvth_n2.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n3 = v(xdut.phi_t3)-v(xdut.xcore.xbank_an_unit_3)-@m.xvth_n3.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n4 = v(xdut.phi_t4)-v(xdut.xcore.xbank_bn_unit_0)-@m.xvth_n4.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n5 = v(xdut.phi_t5)-v(xdut.xcore.xbank_bn_unit_1)-@m.xvth_n5.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n6 = v(xdut.phi_t6)-v(xdut.xcore.xbank_bn_unit_2)-@m.xvth_n6.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n7 = v(xdut.phi_t7)-v(xdut.xcore.xbank_bn_unit_3)-@m.xvth_n7.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata edges.txt main_p main_n steer_p0 steer_p1 steer_p2 steer_p3 steer_p4 steer_p5 steer_p6 steer_p7 steer_n0 steer_n1 steer_n2 steer_n3 steer_n4 steer_n5 steer_n6 steer_n7
rusage all
.endc
.end
