* AGAS bench fixture: clock, reset reference, bias current and SAR loads around the channel
.include benches/sar_load.spice

* Settings that the records sweep with signoff sim --at. The clock's flat top of 2.4 ns and its
* 100 ps edges give 2.5 ns high at vdd/2, a 50 % duty cycle.
.param clk_flat_top=2.4n
.param vcm_level=0.35
.param ibias_current=10u

.subckt agas_fixture clk vcm ibias voutp voutn capp capn sar_sample vbench vss

* 200 MHz clock through 50 ohm, 100 ps edges, rising through vdd/2 at 50 ps + n * 5 ns
vclk clk_source vss pulse(0 {vdd} 0 100p 100p {clk_flat_top} 5n)
rclk clk_source clk 50

* reset reference through 50 ohm
vvcm vcm_source vss {vcm_level}
rvcm vcm_source vcm 50

* ibias_current into ibias from a kit PMOS mirror on the bench supply
iref reference vss {ibias_current}
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SAR input model a side, reset to vdd/2
vmid mid vss {vdd/2}
xsarp voutp capp sar_sample mid vbench vss sar_load
xsarn voutn capn sar_sample mid vbench vss sar_load

.ends agas_fixture
