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
* Each switch's threshold is read from a copy of its device whose terminals follow samp through a
* unity buffer. The copies carry no current and load nothing, and they see the body effect of the
* real devices at every instant. A steering switch opens against samp and its unit, which agree
* while it conducts, and samp is a named net of the core in every extraction where unit nets may
* not be.
eprobe_p probe_p 0 xdut.xcore.samp_p 0 1
eprobe_n probe_n 0 xdut.xcore.samp_n 0 1
xvth_main_p probe_p probe_p probe_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xvth_main_n probe_n probe_n probe_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xvth_steer_p probe_p probe_p probe_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xvth_steer_n probe_n probe_n probe_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in)
* switch overdrives at the sampling edges, for the order at the devices
save v(xdut.xcore.xbootp_gate) v(xdut.xcore.xbootn_gate) v(xdut.xcore.samp_p) v(xdut.xcore.samp_n)
save v(xdut.phi_t0) v(xdut.phi_t1) v(xdut.phi_t2) v(xdut.phi_t3) v(xdut.phi_t4) v(xdut.phi_t5) v(xdut.phi_t6) v(xdut.phi_t7)
save @m.xvth_main_p.msky130_fd_pr__nfet_01v8[vth] @m.xvth_main_n.msky130_fd_pr__nfet_01v8[vth]
save @m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 100p 700n

* waveforms for scripts/post.py
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)

* gate over its source plus threshold, main switches and then steering switches a side
let main_p = v(xdut.xcore.xbootp_gate)-v(xdut.xcore.samp_p)-@m.xvth_main_p.msky130_fd_pr__nfet_01v8[vth]
let main_n = v(xdut.xcore.xbootn_gate)-v(xdut.xcore.samp_n)-@m.xvth_main_n.msky130_fd_pr__nfet_01v8[vth]
let steer_p0 = v(xdut.phi_t0)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p1 = v(xdut.phi_t1)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p2 = v(xdut.phi_t2)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p3 = v(xdut.phi_t3)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p4 = v(xdut.phi_t4)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p5 = v(xdut.phi_t5)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p6 = v(xdut.phi_t6)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_p7 = v(xdut.phi_t7)-v(xdut.xcore.samp_p)-@m.xvth_steer_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n0 = v(xdut.phi_t0)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n1 = v(xdut.phi_t1)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n2 = v(xdut.phi_t2)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n3 = v(xdut.phi_t3)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n4 = v(xdut.phi_t4)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n5 = v(xdut.phi_t5)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n6 = v(xdut.phi_t6)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let steer_n7 = v(xdut.phi_t7)-v(xdut.xcore.samp_n)-@m.xvth_steer_n.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata edges.txt main_p main_n steer_p0 steer_p1 steer_p2 steer_p3 steer_p4 steer_p5 steer_p6 steer_p7 steer_n0 steer_n1 steer_n2 steer_n3 steer_n4 steer_n5 steer_n6 steer_n7
rusage all
.endc
.end
