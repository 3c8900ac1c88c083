* AGAS powerdown bench: mean vdd current with pd high and the clock running, and its branches
.include cells/agas_channel.spice
.include benches/fixture.spice

* The split copies below repeat agas_channel and agas_bias device for device, with each branch on its
* own supply pin. The real channel gives pd_current_ua, and the copies give the branches. Their sum
* is printed next to the real current, so a copy that has drifted from the cells shows at once.

.subckt agas_bias_split ibias pd clk vdd_header vdd_clock vdd_bias vdd_reset vdd_sw pbias clk_g rst_n vss

* pd inverse
xpd_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p pd_n pd vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and mirror leg
xreference ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg leg_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg_switch diode pd_n leg_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode diode diode vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfilter diode pbias vss sky130_fd_pr__res_high_po w=0.35 l=100
xpull_up pbias pd_n vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpbias_wire pbias vss 40f

* filter bypass after the release
xbypass diode bypass pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_source ramp diode vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp_reset ramp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xbypass_p1 bypass_mid pd vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_p2 bypass ramp bypass_mid vdd_bias sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_n1 bypass pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_n2 bypass ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* header
xheader vdd_sw pd vdd_header vdd_header sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=15 as=17 pd=123 ps=140
xdischarge vdd_sw pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecap_0 vdd_sw vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecap_1 vdd_sw vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* clock gate
xnor_pd nor_mid pd vdd_clock vdd_clock sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnor_clk clk_n clk nor_mid vdd_clock sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_n0 clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_n1 clk_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer1_n clk_b clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer1_p clk_b clk_n vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer2_n clk_g clk_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuffer2_p clk_g clk_b vdd_clock vdd_clock sky130_fd_pr__pfet_01v8_hvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* rail-good detector and reset
xdetect_p rail_low vdd_sw vdd_reset vdd_reset sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetect_n rail_low vdd_sw detect_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdetect_en detect_mid pd_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p0 reset_mid pd vdd_reset vdd_reset sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p1 rst_n rail_low reset_mid vdd_reset sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_n0 rst_n rail_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n1 rst_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends agas_bias_split

.subckt agas_channel_split vinp vinn voutp voutn vcm ibias clk pd sar_sample ready
+ vdd_header vdd_clock vdd_bias vdd_reset vdd_clamp vdd_core vdd_follower vss
xbias ibias pd clk vdd_header vdd_clock vdd_bias vdd_reset vdd_sw pbias clk_g rst_n vss agas_bias_split
xsequencer clk_g rst_n slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win ready_in
+ vdd_sw vss agas_sequencer
xdriver clk_g slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win rst_n ready_in
+ phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7 phi_ha phi_hb phi_ra phi_rb sar_sample ready
+ vdd_clamp vdd_sw vss agas_phase_driver
xcore vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd_core vss agas_core
xfollower_p gp voutp pbias vdd_follower vss agas_source_follower
xfollower_n gn voutn pbias vdd_follower vss agas_source_follower
cvoutp_wire voutp vss 30f
cvoutn_wire voutn vss 30f
.ends agas_channel_split

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vheader vdd_header 0 {vdd}
vclock vdd_clock 0 {vdd}
vbias vdd_bias 0 {vdd}
vreset vdd_reset 0 {vdd}
vclamp vdd_clamp 0 {vdd}
vcore vdd_core 0 {vdd}
vfollower vdd_follower 0 {vdd}

* input at mid-scale, 50 ohm a side, shared by both channels
vinp srcp 0 sin(0.35 0.25 3.90625meg)
vinn srcn 0 sin(0.35 -0.25 3.90625meg)
rinp srcp vinp 50
rinn srcn vinn 50

* power-down held high
vpd pd_source 0 {vdd}
rpd pd_source pd 50

* channel and fixture
xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

* split copy with its own fixture
xsplit vinp vinn split_voutp split_voutn split_vcm split_ibias split_clk pd split_sar_sample split_ready
+ vdd_header vdd_clock vdd_bias vdd_reset vdd_clamp vdd_core vdd_follower 0 agas_channel_split
xsplit_fix split_clk split_vcm split_ibias split_voutp split_voutn split_capp split_capn split_sar_sample
+ vbench 0 agas_fixture

.control
set num_threads=1
save i(vdd) v(clk) i(vheader) i(vclock) i(vbias) i(vreset) i(vclamp) i(vcore) i(vfollower)
tran 100p 450n

* mean over 80 clock periods after the first 50 ns
meas tran supply avg i(vdd) from=50n to=450n
meas tran header avg i(vheader) from=50n to=450n
meas tran clock avg i(vclock) from=50n to=450n
meas tran bias avg i(vbias) from=50n to=450n
meas tran reset avg i(vreset) from=50n to=450n
meas tran clamp avg i(vclamp) from=50n to=450n
meas tran core avg i(vcore) from=50n to=450n
meas tran follower avg i(vfollower) from=50n to=450n
let pd_current_ua = -supply * 1e6
let pd_header_ua = -header * 1e6
let pd_clock_gate_ua = -clock * 1e6
let pd_bias_ua = -bias * 1e6
let pd_reset_ua = -reset * 1e6
let pd_clamp_ua = -clamp * 1e6
let pd_bootstrap_ua = -core * 1e6
let pd_follower_ua = -follower * 1e6
let pd_branch_sum_ua = pd_header_ua + pd_clock_gate_ua + pd_bias_ua + pd_reset_ua + pd_clamp_ua + pd_bootstrap_ua + pd_follower_ua
echo "pd_current_ua = $&pd_current_ua"
echo "pd_header_ua = $&pd_header_ua"
echo "pd_follower_ua = $&pd_follower_ua"
echo "pd_clock_gate_ua = $&pd_clock_gate_ua"
echo "pd_bootstrap_ua = $&pd_bootstrap_ua"
echo "pd_clamp_ua = $&pd_clamp_ua"
echo "pd_bias_ua = $&pd_bias_ua"
echo "pd_reset_ua = $&pd_reset_ua"
echo "pd_branch_sum_ua = $&pd_branch_sum_ua"
rusage all
.endc
.end
