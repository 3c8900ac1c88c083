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

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in)
tran 100p 700n

* waveforms for scripts/post.py
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
rusage all
.endc
.end
