* SAR input model of the benches: a kit transmission gate and 2 pF, reset to vmid while not sampling
* cap holds the sampled value from 0.1 ns to at least 0.6 ns after the sar_sample fall

.subckt sar_load out cap sar_sample vmid vdd vss

* switch drive
xin_n sample_n sar_sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p sample_n sar_sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_n sample sample_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon_p sample sample_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* transmission gate, 100 ohm or less over 0.7 to 1.4 V at ss_cold
xgate_n out sample cap vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xgate_p out sample_n cap vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6

* sampling capacitor
xcap cap vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* reset, delayed by slow inverters after the gate opens
xdelay1_n delay1 sample_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay1_p delay1 sample_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cdelay1 delay1 vss 20f
xdelay2_n reset delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay2_p reset delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cdelay2 reset vss 20f
xreset cap reset vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends sar_load
