* AGAS rejection bench: 0.78125 MHz and 47.65625 MHz in one run, two-tone fit, and the gain
.include cells/agas_channel.spice
.include benches/fixture.spice

* Both tones at half amplitude, so the sum stays inside 0.1 to 0.6 V a side, fitted together over 32
* settled outputs. The pass tone's third harmonic lands on the alias tone's image at the 50 MS/s
* output, where a joint fit cannot tell them apart. Against single-tone runs of the same length the
* joint figure read 0.005 dB high at ff_hot and 0.046 dB high at ss_cold (make rejection-pair).
.param pass_frequency=0.78125meg
.param alias_frequency=47.65625meg

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* input: two tones in series a side, 50 ohm source
vpass_p srcp tone_p sin(0.35 0.125 {pass_frequency} 0 0 20)
valias_p tone_p 0 sin(0 0.125 {alias_frequency} 0 0 0)
vpass_n srcn tone_n sin(0.35 -0.125 {pass_frequency} 0 0 20)
valias_n tone_n 0 sin(0 -0.125 {alias_frequency} 0 0 0)
rinp srcp vinp 50
rinn srcn vinn 50

* power-down released at 20 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50

* channel and fixture
xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

* The last of 34 outputs falls near 831 ns at ss_cold, so the run keeps two outputs in hand for the
* settling measure in scripts/post.py.
* At the default reltol single held outputs carried up to 1.5 mV of integration error, beyond the 1 mV
* settling band, and the fit lost its settled outputs; at 1e-4 they scatter by about 0.02 mV.
.option reltol=1e-4
.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in)
tran 100p 840n
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
rusage all
.endc
.end
