* AGAS wakeup bench: power-down release to a held output within 1 mV of final
.include cells/agas_channel.spice
.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* DC input of 0.3 V differential, 50 ohm a side
vinp srcp 0 0.5
vinn srcn 0 0.2
rinp srcp vinp 50
rinn srcn vinn 50

* Power-down is released 30 ps after the clock edge that crosses vdd/2 at 100.05 ns, so the
* clock gate and the synchroniser see the worst alignment.
vpd pd_source 0 pwl(0 {vdd} 100.03n {vdd} 100.13n 0)
rpd pd_source pd 50

* channel and fixture
xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in) v(pd)
tran 100p 650n

* waveforms for scripts/post.py
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
wrdata pd.txt v(pd)
rusage all
.endc
.end
