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

* The 1 mV settling band is within the default reltol's error on a held value, which made the two
* banks' outputs differ by 2.2 mV at tt and the figure read 505 ns. 1e-4 reads 145.5 ns there.
.option reltol=1e-4

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in) v(pd)
save v(vbench) v(xdut.phi_t0)
tran 100p 650n

* Glitches after the release. The first frame starts with phi_t0. ready may rise only after bank A's
* first SAR instant (t_7), and sar_sample only at t_5 + 2.5 ns of that frame, so each peak is taken
* up to half a clock before its first legal edge.
meas tran supply_v find v(vbench) at=1n
let half = supply_v / 2
meas tran release_s when v(pd)=$&half fall=1
meas tran first_frame_s when v(xdut.phi_t0)=$&half rise=1 td=$&release_s
let ready_end = first_frame_s + 32.5e-9
let sar_end = first_frame_s + 25e-9
meas tran ready_peak max v(ready) from=$&release_s to=$&ready_end
meas tran sar_peak max v(sar_sample) from=$&release_s to=$&sar_end
let first_frame_ns = (first_frame_s - release_s) * 1e9
echo "release_to_first_frame_ns = $&first_frame_ns"
echo "ready_glitch_v = $&ready_peak"
echo "sar_glitch_v = $&sar_peak"

* waveforms for scripts/post.py
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
wrdata pd.txt v(pd)
rusage all
.endc
.end
