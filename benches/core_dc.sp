AGAS core: static linearity of the held g node at nine DC levels
.include cells/agas_core.spice
.include cells/agas_phase_driver.spice

* The figures are 0.1 mV effects on 0.5 V. With the default reltol of 1e-3 the injected charge is
* integrated loosely enough to read -68 dBc at tt where 1e-5 and 1e-6 agree on -94 dBc.
.option reltol=1e-5

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock through 50 ohm with 100 ps edges, rising through vdd/2 at 50 ps + n * 5 ns, so t_n = n * 5 ns
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_source clk 50
rpd pd 0 50

* bias, clock gate, header and rail-good reset
iref reference 0 10u
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias ibias pd clk vdd vdd_sw pbias clk_g rst_n 0 agas_bias

* The phases come from the phase driver itself, because its output stages set how far the resets
* get at the 1.62 V corners. Kit inverters with fixed edges left the units and g up to 0.13 V short
* of vcm at ss_cold. Bench sources stand in for the sequencer, whose outputs are levels set at the
* falling clk edge that the driver's latches take half a period later.
vslot0 source_s0 0 pulse(0 {vdd} 37.9n 100p 100p 4.9n 40n)
vslot1 source_s1 0 pulse(0 {vdd} 2.9n 100p 100p 4.9n 40n)
vslot2 source_s2 0 pulse(0 {vdd} 7.9n 100p 100p 4.9n 40n)
vslot3 source_s3 0 pulse(0 {vdd} 12.9n 100p 100p 4.9n 40n)
vslot4 source_s4 0 pulse(0 {vdd} 17.9n 100p 100p 4.9n 40n)
vslot5 source_s5 0 pulse(0 {vdd} 22.9n 100p 100p 4.9n 40n)
vslot6 source_s6 0 pulse(0 {vdd} 27.9n 100p 100p 4.9n 40n)
vslot7 source_s7 0 pulse(0 {vdd} 32.9n 100p 100p 4.9n 40n)
vhold_a source_ha 0 pulse(0 {vdd} 17.9n 100p 100p 19.9n 40n)
vhold_b source_hb 0 pulse(0 {vdd} 37.9n 100p 100p 19.9n 40n)
vwindow source_win 0 pulse(0 {vdd} 2.9n 100p 100p 9.9n 20n)
vready source_ready 0 {vdd}
xlogic_s0a source_s0 0 0 vdd_sw vdd_sw mid_s0 sky130_fd_sc_hd__clkinv_1
xlogic_s0b mid_s0 0 0 vdd_sw vdd_sw slot0 sky130_fd_sc_hd__clkinv_1
xlogic_s1a source_s1 0 0 vdd_sw vdd_sw mid_s1 sky130_fd_sc_hd__clkinv_1
xlogic_s1b mid_s1 0 0 vdd_sw vdd_sw slot1 sky130_fd_sc_hd__clkinv_1
xlogic_s2a source_s2 0 0 vdd_sw vdd_sw mid_s2 sky130_fd_sc_hd__clkinv_1
xlogic_s2b mid_s2 0 0 vdd_sw vdd_sw slot2 sky130_fd_sc_hd__clkinv_1
xlogic_s3a source_s3 0 0 vdd_sw vdd_sw mid_s3 sky130_fd_sc_hd__clkinv_1
xlogic_s3b mid_s3 0 0 vdd_sw vdd_sw slot3 sky130_fd_sc_hd__clkinv_1
xlogic_s4a source_s4 0 0 vdd_sw vdd_sw mid_s4 sky130_fd_sc_hd__clkinv_1
xlogic_s4b mid_s4 0 0 vdd_sw vdd_sw slot4 sky130_fd_sc_hd__clkinv_1
xlogic_s5a source_s5 0 0 vdd_sw vdd_sw mid_s5 sky130_fd_sc_hd__clkinv_1
xlogic_s5b mid_s5 0 0 vdd_sw vdd_sw slot5 sky130_fd_sc_hd__clkinv_1
xlogic_s6a source_s6 0 0 vdd_sw vdd_sw mid_s6 sky130_fd_sc_hd__clkinv_1
xlogic_s6b mid_s6 0 0 vdd_sw vdd_sw slot6 sky130_fd_sc_hd__clkinv_1
xlogic_s7a source_s7 0 0 vdd_sw vdd_sw mid_s7 sky130_fd_sc_hd__clkinv_1
xlogic_s7b mid_s7 0 0 vdd_sw vdd_sw slot7 sky130_fd_sc_hd__clkinv_1
xlogic_haa source_ha 0 0 vdd_sw vdd_sw mid_ha sky130_fd_sc_hd__clkinv_1
xlogic_hab mid_ha 0 0 vdd_sw vdd_sw hold_a sky130_fd_sc_hd__clkinv_1
xlogic_hba source_hb 0 0 vdd_sw vdd_sw mid_hb sky130_fd_sc_hd__clkinv_1
xlogic_hbb mid_hb 0 0 vdd_sw vdd_sw hold_b sky130_fd_sc_hd__clkinv_1
xlogic_wa source_win 0 0 vdd_sw vdd_sw mid_win sky130_fd_sc_hd__clkinv_1
xlogic_wb mid_win 0 0 vdd_sw vdd_sw sar_win sky130_fd_sc_hd__clkinv_1
xlogic_ra source_ready 0 0 vdd_sw vdd_sw mid_ready sky130_fd_sc_hd__clkinv_1
xlogic_rb mid_ready 0 0 vdd_sw vdd_sw ready_in sky130_fd_sc_hd__clkinv_1

* phase driver, its SAR and ready pins loaded as in the channel
xdriver clk_g slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win rst_n ready_in
+ phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7 phi_ha phi_hb phi_ra phi_rb sar_sample ready
+ vdd vdd_sw 0 agas_phase_driver
csar sar_sample 0 30f
cready ready 0 20f

* Inputs through 50 ohm. Level j, x = 0.5 cos(pi j / 8) V differential, is applied in frames
* 2j + 1 and 2j + 2 and read in the second, so that no frame follows a change of level. Each
* change falls 4 ns into slot 0, while a unit of the frame that is not read tracks and well after
* bank B's last steering switch has opened, because the input switch couples the step onto samp.
* Frame 0 settles the first level.
vsource_p source_p 0 pwl(0 0.600000
+ 124.0n 0.600000 124.1n 0.580970
+ 204.0n 0.580970 204.1n 0.526777
+ 284.0n 0.526777 284.1n 0.445671
+ 364.0n 0.445671 364.1n 0.350000
+ 444.0n 0.350000 444.1n 0.254329
+ 524.0n 0.254329 524.1n 0.173223
+ 604.0n 0.173223 604.1n 0.119030
+ 684.0n 0.119030 684.1n 0.100000)
vsource_n source_n 0 pwl(0 0.100000
+ 124.0n 0.100000 124.1n 0.119030
+ 204.0n 0.119030 204.1n 0.173223
+ 284.0n 0.173223 284.1n 0.254329
+ 364.0n 0.254329 364.1n 0.350000
+ 444.0n 0.350000 444.1n 0.445671
+ 524.0n 0.445671 524.1n 0.526777
+ 604.0n 0.526777 604.1n 0.580970
+ 684.0n 0.580970 684.1n 0.600000)
rsource_p source_p vinp 50
rsource_n source_n vinn 50
vvcm vcm_source 0 0.35
rvcm vcm_source vcm 50

* core
xcore vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd 0 agas_core

* The followers themselves load g, because their gate charge depends on the level (55 to 98 fF
* at 10 MHz in the follower_dc bench). g is read before the SAR window opens, so the SAR model is
* left off and each output keeps only its wiring to the macro edge.
xfollower_p gp outp pbias vdd 0 agas_source_follower
xfollower_n gn outn pbias vdd 0 agas_source_follower
coutp outp 0 30f
coutn outn 0 30f

.control
set num_threads=1
save v(vinp) v(vinn) v(phi_in) v(vdd) v(phi_t0) v(phi_t7) v(phi_ha) v(sar_sample) v(gp) v(gn) v(xcore.xbank_ap.unit_0) v(xcore.xbank_ap.unit_1)
+ v(xcore.xbank_ap.unit_2) v(xcore.xbank_ap.unit_3) v(xcore.xbank_an.unit_0)
+ v(xcore.xbank_an.unit_1) v(xcore.xbank_an.unit_2) v(xcore.xbank_an.unit_3)
tran 10p 778n 0 50p

* Each level is read at four points of bank A in frame 2j + 2. Unit 0 is compared with the input
* as phi_in starts to fall (half the differential error, since the edge kicks both sides alike) and
* read again once the input switch is open but its steering switch still fully on. The mean of the
* four units is read as phi_ha starts to rise, and g just before bank A's SAR window opens. Bank B's
* g is read before its own window in the next frame.
let g = v(gp) - v(gn)
let short = (v(vinp) - v(vinn) - v(xcore.xbank_ap.unit_0) + v(xcore.xbank_an.unit_0)) / 2
let sample = v(xcore.xbank_ap.unit_0) - v(xcore.xbank_an.unit_0)
let units = (v(xcore.xbank_ap.unit_0) + v(xcore.xbank_ap.unit_1) + v(xcore.xbank_ap.unit_2)
+ + v(xcore.xbank_ap.unit_3) - v(xcore.xbank_an.unit_0) - v(xcore.xbank_an.unit_1)
+ - v(xcore.xbank_an.unit_2) - v(xcore.xbank_an.unit_3)) / 4
define larger(a, b) (a + b + abs(a - b)) / 2
meas tran supply find v(vdd) at=1n
let threshold = 0.9 * supply
let half = 0.5 * supply
let low = 0.1 * supply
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
  let from_edge = frame + 4n
  let from_hold = frame + 15n
  let from_a = frame + 25n
  let from_b = frame + 45n
  let steer_edge = -1
  let track_edge = -1
  let units_edge = -1
  let window_a = -1
  let window_b = -1
  meas tran steer_edge when v(phi_t0)=$&threshold fall=1 from=$&from_edge
  meas tran track_edge when v(phi_in)=$&threshold fall=1 from=$&from_edge
  meas tran units_edge when v(phi_ha)=$&low rise=1 from=$&from_hold
  meas tran window_a when v(sar_sample)=$&half rise=1 from=$&from_a
  meas tran window_b when v(sar_sample)=$&half rise=1 from=$&from_b
  let missing = missing + (steer_edge lt frame) + (track_edge lt frame) + (units_edge lt frame)
  let missing = missing + (window_a lt frame) + (window_b lt frame)
  if j > 0
    let change = frame - 36n
    let from_change = change - 4.5n
    let last_steer = -1
    meas tran last_steer when v(phi_t7)=$&low fall=1 from=$&from_change
    let missing = missing + (last_steer lt from_change) + (last_steer gt change)
  end
  let at_a = window_a - 0.1n
  let at_b = window_b - 0.1n
  let short_found = 10
  meas tran short_found find short at=$&track_edge
  let settle[j] = 1000 * abs(short_found)
  let sample_found = 1e3
  let units_found = 1e3
  let g_a_found = 1e3
  let g_b_found = 1e3
  meas tran sample_found find sample at=$&steer_edge
  meas tran units_found find units at=$&units_edge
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
