* AGAS idle-state record: the outputs, sar_sample and ready while clk stops and in power-down
.include cells/agas_channel.spice
.include benches/sar_load.spice

* The fixture's clock runs without a break, so this deck has its own clock, gated off and on while
* it is low. Everything else is as in benches/fixture.spice.
.param stop_start=402.7n
.param stop_end=602.7n
.param pd_start=800n
.param pd_end=1000n

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* 200 MHz clock through 50 ohm, 100 ps edges, stopped low for 200 ns from 402.55 ns
vclk_run clock_run 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
vclk_gate clock_gate 0 pwl(0 1 {stop_start} 1 {stop_start+100p} 0 {stop_end} 0 {stop_end+100p} 1)
bclk clk_source 0 v=v(clock_run)*v(clock_gate)
rclk clk_source clk 50

* reset reference, bias current and SAR loads as in the fixture
vvcm vcm_source 0 0.35
rvcm vcm_source vcm 50
iref reference 0 10u
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmid mid 0 {vdd/2}
xsarp voutp capp sar_sample mid vbench 0 sar_load
xsarn voutn capn sar_sample mid vbench 0 sar_load

* DC input of 0.2 V differential, 50 ohm a side
vinp srcp 0 0.45
vinn srcn 0 0.25
rinp srcp vinp 50
rinn srcn vinn 50

* power-down released at 20 ns, asserted again from 800 ns to 1000 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {pd_start} 0 {pd_start+100p} {vdd} {pd_end} {vdd} {pd_end+100p} 0)
rpd pd_source pd 50

xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel

.control
set num_threads=1
save v(clk) v(pd) v(sar_sample) v(ready) v(voutp) v(voutn) v(capp) v(capn) i(vdd)
tran 100p 1300n
let out_diff = v(voutp)-v(voutn)
let out_cm = (v(voutp)+v(voutn))/2
let cap_diff = v(capp)-v(capn)

* running, before the clock stops
meas tran run_out_v find out_diff at=395n
meas tran run_cm_v find out_cm at=395n
meas tran run_cap_v find cap_diff at=395n

* clock stopped: levels 5 ns in and 5 ns before the restart
meas tran stop_ready_start_v find v(ready) at=407n
meas tran stop_sar_start_v find v(sar_sample) at=407n
meas tran stop_out_start_v find out_diff at=407n
meas tran stop_ready_end_v find v(ready) at=597n
meas tran stop_sar_end_v find v(sar_sample) at=597n
meas tran stop_out_end_v find out_diff at=597n
meas tran stop_cm_end_v find out_cm at=597n
meas tran stop_ready_min_v min v(ready) from=403n to=602n
meas tran stop_ready_max_v max v(ready) from=403n to=602n
meas tran stop_current avg i(vdd) from=420n to=600n
let stop_current_ma = -stop_current * 1e3
echo "stop_current_ma = $&stop_current_ma"

* after the restart: the first SAR instant and the output there
meas tran restart_sar_fall when v(sar_sample)=0.9 fall=1 td=603n
meas tran restart_ready_v find v(ready) at=restart_sar_fall
meas tran restart_out_v find out_diff at=restart_sar_fall
meas tran restart_ready_min_v min v(ready) from=603n to=700n
let restart_sar_ns = (restart_sar_fall - 602.7e-9) * 1e9
echo "restart_to_sar_fall_ns = $&restart_sar_ns"

* running again, then power-down from 800 ns
meas tran rerun_out_v find out_diff at=795n
meas tran pd_ready_v find v(ready) at=990n
meas tran pd_sar_v find v(sar_sample) at=990n
meas tran pd_sar_max_v max v(sar_sample) from=801n to=1000n
meas tran pd_ready_max_v max v(ready) from=801n to=1000n
meas tran pd_outp_v find v(voutp) at=990n
meas tran pd_outn_v find v(voutn) at=990n
meas tran pd_capp_v find v(capp) at=990n
meas tran pd_capn_v find v(capn) at=990n
meas tran pd_ready_fall when v(ready)=0.9 fall=1 td=800n
let pd_ready_fall_ns = (pd_ready_fall - 800e-9) * 1e9
echo "pd_to_ready_fall_ns = $&pd_ready_fall_ns"

* second wake-up
meas tran wake_ready_rise when v(ready)=0.9 rise=1 td=1000n
let wake_ready_ns = (wake_ready_rise - 1000e-9) * 1e9
echo "release_to_ready_ns = $&wake_ready_ns"
meas tran wake_out_v find out_diff at=1295n

wrdata idle_states.txt v(clk) v(pd) v(sar_sample) v(ready) v(voutp) v(voutn) v(capp) v(capn)
rusage all
.endc
.end
