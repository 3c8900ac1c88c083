* AGAS sfdr bench: 3.90625 MHz, 1 Vpp differential, 64 coherent outputs, and the mean vdd current
.include cells/agas_channel.spice
.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* input: 1 Vpp differential at 3.90625 MHz (5 cycles in 64 outputs) about the fixture's vcm, 50 ohm a side
vinp srcp 0 sin({vcm_level} 0.25 3.90625meg 0 0 7)
vinn srcn 0 sin({vcm_level} -0.25 3.90625meg 0 0 7)
rinp srcp vinp 50
rinn srcn vinn 50

* power-down released at 20 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50

* channel and fixture
xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

* Numerics. The harmonics are 0.1 mV on 0.5 V. At the default reltol of 1e-3 the held outputs
* carry integration error that read 50.6 dB at tt where 1e-4 reads 77.3 dB, so this deck is tighter.
* A row may set either through its conditions: sfdr_low_vdd takes 25 ps steps at the default reltol.
.param sfdr_reltol=1e-4
.param sfdr_step=100p
.csparam sfdr_reltol={sfdr_reltol}
.csparam sfdr_step={sfdr_step}

.control
set num_threads=1
option reltol=$&sfdr_reltol
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in) i(vdd)
save v(xdut.gp) v(xdut.gn)
* the SAR switch gates and the banks' hold phases, for the hold margin at the SAR instant
save v(xfix.xsarp.gate) v(xfix.xsarn.gate) v(xdut.phi_ha) v(xdut.phi_hb)
tran $&sfdr_step 1560n

* mean vdd current over 200 clock periods while running
meas tran supply avg i(vdd) from=500n to=1500n
let active_current_ma = -supply * 1e3
echo "active_current_ma = $&active_current_ma"

* waveforms for scripts/post.py
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
wrdata stages.txt v(xdut.gp)-v(xdut.gn)
wrdata hold.txt v(xfix.xsarp.gate)-v(capp) v(xfix.xsarn.gate)-v(capn) v(xdut.phi_ha) v(xdut.phi_hb)
wrdata common.txt (v(voutp)+v(voutn))/2
rusage all
.endc
.end
