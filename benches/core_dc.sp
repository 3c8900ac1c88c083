AGAS core: static linearity of the held g node at nine DC levels
.include cells/agas_core.spice

.param track = 2.27n

* The figures are 0.1 mV effects on 0.5 V. With the default reltol of 1e-3 the injected charge is
* integrated loosely enough to read -68 dBc at tt where 1e-5 and 1e-6 agree on -94 dBc.
.option reltol=1e-5

* supplies
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* Phases: pulse sources through kit inverters, t_n at n * 5 ns. Orders as the phase driver
* enforces them: phi_t[k] falls 0.4 ns after phi_in and the next one rises 0.25 ns later, and
* phi_h rises 0.5 ns after the bank's last phi_t falls. phi_in tracks for the track window.
vphase_in source_in 0 pulse(0 {vdd} {5.25n - track} 100p 100p {track - 100p} 5n)
vphase_t0 source_t0 0 pulse(0 {vdd} 0.9n 100p 100p 4.65n 40n)
vphase_t1 source_t1 0 pulse(0 {vdd} 5.9n 100p 100p 4.65n 40n)
vphase_t2 source_t2 0 pulse(0 {vdd} 10.9n 100p 100p 4.65n 40n)
vphase_t3 source_t3 0 pulse(0 {vdd} 15.9n 100p 100p 4.65n 40n)
vphase_t4 source_t4 0 pulse(0 {vdd} 20.9n 100p 100p 4.65n 40n)
vphase_t5 source_t5 0 pulse(0 {vdd} 25.9n 100p 100p 4.65n 40n)
vphase_t6 source_t6 0 pulse(0 {vdd} 30.9n 100p 100p 4.65n 40n)
vphase_t7 source_t7 0 pulse(0 {vdd} 35.9n 100p 100p 4.65n 40n)
vphase_ha source_ha 0 pulse(0 {vdd} 21.1n 100p 100p 16.7n 40n)
vphase_hb source_hb 0 pulse(0 {vdd} 1.1n 100p 100p 16.7n 40n)
vphase_ra source_ra 0 pulse(0 {vdd} 38.2n 100p 100p 2.1n 40n)
vphase_rb source_rb 0 pulse(0 {vdd} 18.2n 100p 100p 2.1n 40n)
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

* Inputs through 50 ohm. Level j, x = 0.5 cos(pi j / 8) V differential, is applied in frames
* 2j + 1 and 2j + 2 and read in the second, so that no frame follows a change of level. Each
* change falls 1.5 ns into slot 0, after bank B's last steering switch has opened, because the
* open input switch couples the step onto samp. Frame 0 settles the first level.
vsource_p source_p 0 pwl(0 0.600000
+ 121.5n 0.600000 121.6n 0.580970
+ 201.5n 0.580970 201.6n 0.526777
+ 281.5n 0.526777 281.6n 0.445671
+ 361.5n 0.445671 361.6n 0.350000
+ 441.5n 0.350000 441.6n 0.254329
+ 521.5n 0.254329 521.6n 0.173223
+ 601.5n 0.173223 601.6n 0.119030
+ 681.5n 0.119030 681.6n 0.100000)
vsource_n source_n 0 pwl(0 0.100000
+ 121.5n 0.100000 121.6n 0.119030
+ 201.5n 0.119030 201.6n 0.173223
+ 281.5n 0.173223 281.6n 0.254329
+ 361.5n 0.254329 361.6n 0.350000
+ 441.5n 0.350000 441.6n 0.445671
+ 521.5n 0.445671 521.6n 0.526777
+ 601.5n 0.526777 601.6n 0.580970
+ 681.5n 0.580970 681.6n 0.600000)
rsource_p source_p vinp 50
rsource_n source_n vinn 50
vvcm vcm_source 0 0.35
rvcm vcm_source vcm 50

* core
xcore vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd 0 agas_core

* The followers themselves load g, with their bias, because their gate charge depends on the level
* (55 to 98 fF at 10 MHz in the follower_dc bench). The SAR model is left off: its switch is open
* while a bank shares, and each output keeps only its wiring to the macro edge.
vbench vbench 0 {vdd}
iref reference 0 10u
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpd pd 0 50
rclk clk 0 50
xbias ibias pd clk vdd vdd_sw pbias clk_g rst_n 0 agas_bias
xfollower_p gp outp pbias vdd 0 agas_source_follower
xfollower_n gn outn pbias vdd 0 agas_source_follower
coutp outp 0 30f
coutn outn 0 30f

.control
set num_threads=1
save v(vinp) v(vinn) v(phi_in) v(vdd) v(phi_t0) v(gp) v(gn) v(xcore.xbank_ap.unit_0) v(xcore.xbank_ap.unit_1)
+ v(xcore.xbank_ap.unit_2) v(xcore.xbank_ap.unit_3) v(xcore.xbank_an.unit_0)
+ v(xcore.xbank_an.unit_1) v(xcore.xbank_an.unit_2) v(xcore.xbank_an.unit_3)
tran 10p 778n 0 50p

* Each level is read at four points of bank A in frame 2j + 2. Unit 0 is compared with the input
* as phi_in starts to fall (half the differential error, since the edge kicks both sides alike) and
* read again once the input switch is open but its steering switch still fully on. The mean of the
* four units is read once the last steering switch is open, and g at the end of the hold. Bank B's
* g is read at the end of its hold in the next frame.
let g = v(gp) - v(gn)
let short = (v(vinp) - v(vinn) - v(xcore.xbank_ap.unit_0) + v(xcore.xbank_an.unit_0)) / 2
let sample = v(xcore.xbank_ap.unit_0) - v(xcore.xbank_an.unit_0)
let units = (v(xcore.xbank_ap.unit_0) + v(xcore.xbank_ap.unit_1) + v(xcore.xbank_ap.unit_2)
+ + v(xcore.xbank_ap.unit_3) - v(xcore.xbank_an.unit_0) - v(xcore.xbank_an.unit_1)
+ - v(xcore.xbank_an.unit_2) - v(xcore.xbank_an.unit_3)) / 4
define larger(a, b) (a + b + abs(a - b)) / 2
meas tran supply find v(vdd) at=1n
let threshold = 0.9 * supply
let level = vector(9)
let sampled = vector(9)
let held = vector(9)
let g_a = vector(9)
let g_b = vector(9)
let settle = vector(9)
let missing = 0
let j = 0
while j < 9
  let level[j] = 0.5 * cos(pi * j / 8)
  let frame = 40n * (2 * j + 2)
  let from_edge = frame + 5n
  let at_units = frame + 21n
  let at_a = frame + 37.6n
  let at_b = frame + 57.6n
  let steer_edge = -1
  let track_edge = -1
  meas tran steer_edge when v(phi_t0)=$&threshold fall=1 from=$&from_edge
  meas tran track_edge when v(phi_in)=$&threshold fall=1 from=$&from_edge
  let missing = missing + (steer_edge lt frame) + (track_edge lt frame)
  let short_found = 10
  meas tran short_found find short at=$&track_edge
  let settle[j] = 1000 * abs(short_found)
  let sample_found = 1e3
  let units_found = 1e3
  let g_a_found = 1e3
  let g_b_found = 1e3
  meas tran sample_found find sample at=$&steer_edge
  meas tran units_found find units at=$&at_units
  meas tran g_a_found find g at=$&at_a
  meas tran g_b_found find g at=$&at_b
  let sampled[j] = sample_found
  let held[j] = units_found
  let g_a[j] = g_a_found
  let g_b[j] = g_b_found
  let j = j + 1
end
let missing = missing + (vecmax(abs(sampled)) gt 1) + (vecmax(abs(held)) gt 1)
let missing = missing + (vecmax(abs(g_a)) gt 1) + (vecmax(abs(g_b)) gt 1)
let missing = missing + (vecmax(settle) gt 1e3)

* Levels at cos(pi j / 8) are a 16-point sampled cosine, so these cosine sums are that cosine's
* spectrum through the static transfer, and bin 3 over bin 1 is its HD3.
let weight = vector(9) * 0 + 2
let weight[0] = 1
let weight[8] = 1
let phase = pi * vector(9) / 8
define harmonic(curve, m) 9 * mean(weight * curve * cos(m * phase))
define hd3(curve) 20 * log10(abs(harmonic(curve, 3)) / abs(harmonic(curve, 1)))
define gain(curve) mean(level * curve) / mean(level * level)
define residual(curve) 1000 * vecmax(abs(curve - mean(curve) - gain(curve) * level))

if missing = 0
  let sample_hd3 = hd3(sampled)
  let unit_hd3 = hd3(held)
  let steering_hd3 = 20 * log10(abs(harmonic(held, 3) - harmonic(sampled, 3)) / abs(harmonic(held, 1)))
  let sharing_hd3 = 20 * log10(abs(harmonic(g_a, 3) / harmonic(g_a, 1) - harmonic(held, 3) / harmonic(held, 1)))
  let core_hd3 = larger(hd3(g_a), hd3(g_b))
  let core_residual = larger(residual(g_a), residual(g_b))
  let tap_gain = gain(held)
  let core_gain = gain(g_a)
  let share_gain = core_gain / tap_gain
  let settle_max = vecmax(settle)
  echo "settle_error_mv = $&settle_max"
  echo "sample_hd3_dbc = $&sample_hd3"
  echo "steering_hd3_dbc = $&steering_hd3"
  echo "unit_hd3_dbc = $&unit_hd3"
  echo "sharing_hd3_dbc = $&sharing_hd3"
  echo "core_hd3_dbc = $&core_hd3"
  let core_linearity = -core_hd3
  echo "core_linearity_db = $&core_linearity"
  echo "core_residual_mv = $&core_residual"
  echo "tap_gain = $&tap_gain"
  echo "share_gain = $&share_gain"
else
  echo "core_dc: $&missing measures found no value, no figure printed"
end
rusage
quit
.endc
.end
