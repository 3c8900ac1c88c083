* AGAS rejection bench: 32 outputs at 0.78125 MHz and at 47.65625 MHz, sine fit, and the gain
.include cells/agas_channel.spice
.include benches/fixture.spice

.param frequency=0.78125meg

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* input: 1 Vpp differential, 50 ohm a side
vinp srcp 0 sin(0.35 0.25 {frequency} 0 0 20)
vinn srcn 0 sin(0.35 -0.25 {frequency} 0 0 20)
rinp srcp vinp 50
rinn srcn vinn 50

* power-down released at 20 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50

* channel and fixture
xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in)

* pass band
tran 100p 900n
wrdata wave_low.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
* reset clears the run statistics, so they are printed for each run
rusage all

* alias band, the same circuit and mismatch sample
alterparam frequency=47.65625meg
reset
tran 100p 900n
wrdata wave_high.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
rusage all
.endc
.end
