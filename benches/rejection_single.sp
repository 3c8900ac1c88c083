* AGAS single-tone rejection record: 0.78125 MHz and 47.65625 MHz in one run each
.include cells/agas_channel.spice
.include benches/fixture.spice

* Each tone runs alone at 1 Vpp differential and is fitted over 32 settled outputs. This deck is the
* single-tone side of the recorded pair against the rejection bench (make rejection-pair), not a CI bench.
.param pass_frequency=0.78125meg
.param alias_frequency=47.65625meg
.param pass_amplitude=0.25
.param alias_amplitude=0

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* input: both tone sources in series a side, one of them at zero, 50 ohm source
vpass_p srcp tone_p sin(0.35 {pass_amplitude} {pass_frequency} 0 0 20)
valias_p tone_p 0 sin(0 {alias_amplitude} {alias_frequency} 0 0 0)
vpass_n srcn tone_n sin(0.35 {-pass_amplitude} {pass_frequency} 0 0 20)
valias_n tone_n 0 sin(0 {-alias_amplitude} {alias_frequency} 0 0 0)
rinp srcp vinp 50
rinn srcn vinn 50

* power-down released at 20 ns
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50

* channel and fixture
xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

* The last of 34 outputs falls near 831 ns at ss_cold, so each run keeps two outputs in hand for
* the settling measure in scripts/post.py.
* the rejection bench's numerics
.option reltol=1e-4
.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in)
tran 100p 840n
wrdata pass.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
* reset clears the analysis time, so each run prints its own
rusage all

* alias tone alone
alterparam pass_amplitude=0
alterparam alias_amplitude=0.25
reset
tran 100p 840n
wrdata alias.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
rusage all
.endc
.end
