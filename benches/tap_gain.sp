AGAS core: tap gains and charge-sharing gain
.include cells/agas_core.spice

* tight tolerance, because the default reltol leaves errors of a few tenths of a mV in the injected charge
.option reltol=1e-5

* supplies
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* Phases: pulse sources through kit inverters, edges at the clock plus a 0.3 ns driver delay.
* Each phi_t rises 0.15 ns after the previous one falls, and phi_h rises 0.5 ns after phi_t3 falls,
* which leaves a moment to read the units before they are shared.
vphase_in source_in 0 pulse(0 {vdd} 2.8n 100p 100p 2.4n 5n)
vphase_t0 source_t0 0 pulse(0 {vdd} 0.65n 100p 100p 4.75n 40n)
vphase_t1 source_t1 0 pulse(0 {vdd} 5.65n 100p 100p 4.75n 40n)
vphase_t2 source_t2 0 pulse(0 {vdd} 10.65n 100p 100p 4.75n 40n)
vphase_t3 source_t3 0 pulse(0 {vdd} 15.65n 100p 100p 4.75n 40n)
vphase_t4 source_t4 0 pulse(0 {vdd} 20.65n 100p 100p 4.75n 40n)
vphase_t5 source_t5 0 pulse(0 {vdd} 25.65n 100p 100p 4.75n 40n)
vphase_t6 source_t6 0 pulse(0 {vdd} 30.65n 100p 100p 4.75n 40n)
vphase_t7 source_t7 0 pulse(0 {vdd} 35.65n 100p 100p 4.75n 40n)
vphase_ha source_ha 0 pulse(0 {vdd} 21n 100p 100p 16.7n 40n)
vphase_hb source_hb 0 pulse(0 {vdd} 1n 100p 100p 16.7n 40n)
vphase_ra source_ra 0 pulse(0 {vdd} 38n 100p 100p 2.3n 40n)
vphase_rb source_rb 0 pulse(0 {vdd} 18n 100p 100p 2.3n 40n)
xbuf_in1 source_in 0 0 vdrive vdrive mid_in sky130_fd_sc_hd__inv_1
xbuf_in2 mid_in 0 0 vdrive vdrive phi_in sky130_fd_sc_hd__inv_2
xbuf_t01 source_t0 0 0 vdrive vdrive mid_t0 sky130_fd_sc_hd__inv_1
xbuf_t02 mid_t0 0 0 vdrive vdrive phi_t0 sky130_fd_sc_hd__inv_2
xbuf_t11 source_t1 0 0 vdrive vdrive mid_t1 sky130_fd_sc_hd__inv_1
xbuf_t12 mid_t1 0 0 vdrive vdrive phi_t1 sky130_fd_sc_hd__inv_2
xbuf_t21 source_t2 0 0 vdrive vdrive mid_t2 sky130_fd_sc_hd__inv_1
xbuf_t22 mid_t2 0 0 vdrive vdrive phi_t2 sky130_fd_sc_hd__inv_2
xbuf_t31 source_t3 0 0 vdrive vdrive mid_t3 sky130_fd_sc_hd__inv_1
xbuf_t32 mid_t3 0 0 vdrive vdrive phi_t3 sky130_fd_sc_hd__inv_2
xbuf_t41 source_t4 0 0 vdrive vdrive mid_t4 sky130_fd_sc_hd__inv_1
xbuf_t42 mid_t4 0 0 vdrive vdrive phi_t4 sky130_fd_sc_hd__inv_2
xbuf_t51 source_t5 0 0 vdrive vdrive mid_t5 sky130_fd_sc_hd__inv_1
xbuf_t52 mid_t5 0 0 vdrive vdrive phi_t5 sky130_fd_sc_hd__inv_2
xbuf_t61 source_t6 0 0 vdrive vdrive mid_t6 sky130_fd_sc_hd__inv_1
xbuf_t62 mid_t6 0 0 vdrive vdrive phi_t6 sky130_fd_sc_hd__inv_2
xbuf_t71 source_t7 0 0 vdrive vdrive mid_t7 sky130_fd_sc_hd__inv_1
xbuf_t72 mid_t7 0 0 vdrive vdrive phi_t7 sky130_fd_sc_hd__inv_2
xbuf_ha1 source_ha 0 0 vdrive vdrive mid_ha sky130_fd_sc_hd__inv_1
xbuf_ha2 mid_ha 0 0 vdrive vdrive phi_ha sky130_fd_sc_hd__inv_2
xbuf_hb1 source_hb 0 0 vdrive vdrive mid_hb sky130_fd_sc_hd__inv_1
xbuf_hb2 mid_hb 0 0 vdrive vdrive phi_hb sky130_fd_sc_hd__inv_2
xbuf_ra1 source_ra 0 0 vdrive vdrive mid_ra sky130_fd_sc_hd__inv_1
xbuf_ra2 mid_ra 0 0 vdrive vdrive phi_ra sky130_fd_sc_hd__inv_2
xbuf_rb1 source_rb 0 0 vdrive vdrive mid_rb sky130_fd_sc_hd__inv_1
xbuf_rb2 mid_rb 0 0 vdrive vdrive phi_rb sky130_fd_sc_hd__inv_2

* inputs through 50 ohm: 0.1 and 0.6 V a side, swapped between frame 1 and frame 2
vsource_p source_p 0 pwl(0 0.1 61n 0.1 61.1n 0.6)
vsource_n source_n 0 pwl(0 0.6 61n 0.6 61.1n 0.1)
rsource_p source_p vinp 50
rsource_n source_n vinn 50
vvcm vcm_source 0 0.35
rvcm vcm_source vcm 50

* core
xcore vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd 0 agas_core

* g loaded by the followers' gate, 55 to 98 fF over the range at 10 MHz (follower_dc bench). The
* tap spread sees C_g only through the common gain, so the middle of that range stands in, and the
* bench stays on the core alone for the drawn core's own configuration.
cfollower_p gp 0 75f
cfollower_n gn 0 75f

.control
set num_threads=1
save v(gp) v(gn) v(xcore.xbank_ap.unit_0) v(xcore.xbank_ap.unit_1) v(xcore.xbank_ap.unit_2) v(xcore.xbank_ap.unit_3)
tran 10p 117n 0 50p

* bank A units, p side, held before sharing in frame 1 (0.1 V) and frame 2 (0.6 V)
meas tran low_0 find v(xcore.xbank_ap.unit_0) at=60.85n
meas tran high_0 find v(xcore.xbank_ap.unit_0) at=100.85n
let tap_gain_0 = (high_0 - low_0) / 0.5
echo "tap_gain_0 = $&tap_gain_0"
meas tran low_1 find v(xcore.xbank_ap.unit_1) at=60.85n
meas tran high_1 find v(xcore.xbank_ap.unit_1) at=100.85n
let tap_gain_1 = (high_1 - low_1) / 0.5
echo "tap_gain_1 = $&tap_gain_1"
meas tran low_2 find v(xcore.xbank_ap.unit_2) at=60.85n
meas tran high_2 find v(xcore.xbank_ap.unit_2) at=100.85n
let tap_gain_2 = (high_2 - low_2) / 0.5
echo "tap_gain_2 = $&tap_gain_2"
meas tran low_3 find v(xcore.xbank_ap.unit_3) at=60.85n
meas tran high_3 find v(xcore.xbank_ap.unit_3) at=100.85n
let tap_gain_3 = (high_3 - low_3) / 0.5
echo "tap_gain_3 = $&tap_gain_3"
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let tap_mean = (tap_gain_0 + tap_gain_1 + tap_gain_2 + tap_gain_3) / 4
let tap_max = larger(larger(tap_gain_0, tap_gain_1), larger(tap_gain_2, tap_gain_3))
let tap_min = smaller(smaller(tap_gain_0, tap_gain_1), smaller(tap_gain_2, tap_gain_3))
let spread = (tap_max - tap_min) / tap_mean * 100
echo "tap_gain_spread_pct = $&spread"

* gp at the SAR instant against the mean of the units
meas tran g_low find v(gp) at=75.3n
meas tran g_high find v(gp) at=115.3n
let share = (g_high - g_low) / (0.5 * tap_mean)
echo "share_gain = $&share"
let core_gain = 20 * log10(tap_mean * share)
echo "core_gain_db = $&core_gain"
rusage all
.endc
.end
