* AGAS powerdown bench: mean vdd current with pd high and the clock running
.include cells/agas_channel.spice
.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* input at mid-scale, 50 ohm a side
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

.control
set num_threads=1
save i(vdd) v(clk)
tran 100p 450n

* mean over 80 clock periods after the first 50 ns
meas tran supply avg i(vdd) from=50n to=450n
let pd_current_ua = -supply * 1e6
echo "pd_current_ua = $&pd_current_ua"
rusage all
.endc
.end
