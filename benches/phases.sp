AGAS phase bench: bias block, routed sequencer and phase driver on transistors, driving the core
.include cells/agas_core.spice
.include cells/agas_phase_driver.spice
.include benches/fixture.spice

* supplies, one for each block's current
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbias vdd_bias 0 {vdd}

* power-down released at 5 ns through 50 ohm
vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_source pd 50

* inputs at the common mode through 50 ohm
vinp inp_source 0 0.35
vinn inn_source 0 0.35
rinp inp_source vinp 50
rinn inn_source vinn 50

* bias, clock gate, header and rail-good reset
xbias ibias pd clk vdd_bias vdd_sw pbias clk_g rst_n 0 agas_bias

* sequencer and phase driver on vdd_sw, each behind its own current probe
vseq vdd_sw vdd_sw_seq 0
vdrv vdd_sw vdd_sw_drv 0
xseq clk_g rst_n slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win ready_in
+ vdd_sw_seq 0 agas_sequencer
xdrv clk_g slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win rst_n ready_in
+ phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7 phi_ha phi_hb phi_ra phi_rb sar_sample ready
+ vdd vdd_sw_drv 0 agas_phase_driver
cready ready 0 20f

* the core, g loaded by the followers and the SAR models as in the channel
xcore vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd 0 agas_core
xfollower_p gp voutp pbias vdd 0 agas_source_follower
xfollower_n gn voutn pbias vdd 0 agas_source_follower
cvoutp_wire voutp 0 30f
cvoutn_wire voutn 0 30f
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

.control
set num_threads=1
save v(clk) v(clk_g) v(rst_n) v(phi_in) v(phi_t0) v(phi_t1) v(phi_t2) v(phi_t3) v(phi_t4) v(phi_t5)
save v(phi_t6) v(phi_t7) v(phi_ha) v(phi_hb) v(phi_ra) v(phi_rb) v(sar_sample) v(ready) v(vdd)
save v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(slot5) v(slot6) v(slot7) v(hold_a) v(hold_b)
save v(sar_win) i(vseq) i(vdrv) i(vbias)
tran 20p 205n

* The first frame starts at the clk edge before the first phi_t0, which the rail-good release
* places a clock earlier or later by corner. The measured frame is the one after it.
meas tran supply_v find v(vdd) at=1n
let half = supply_v / 2
let tclk = 5e-9
meas tran t_release when v(rst_n)=$&half rise=1
meas tran first_t0_rise when v(phi_t0)=$&half rise=1 td=$&t_release
let td = first_t0_rise - tclk
meas tran t_first when v(clk)=$&half rise=1 td=$&td
let t_frame = t_first + 8 * tclk

* clock edges of the measured frame
foreach k 0 1 2 3 4 5 6 7 8 9
  let td = t_frame + ($k - 0.5) * tclk
  meas tran clk_rise{$k} when v(clk)=$&half rise=1 td=$&td
  let td = t_frame + $k * tclk
  meas tran clk_fall{$k} when v(clk)=$&half fall=1 td=$&td
  let td = t_frame + ($k - 0.5) * tclk
  meas tran clkg_fall{$k} when v(clk_g)=$&half fall=1 td=$&td
  let td = t_frame + $k * tclk
  meas tran clkg_rise{$k} when v(clk_g)=$&half rise=1 td=$&td
end

* phase edges
foreach k 0 1 2 3 4 5 6 7
  let td = t_frame + ($k - 0.4) * tclk
  meas tran t{$k}_rise when v(phi_t{$k})=$&half rise=1 td=$&td
  let td = t_frame + ($k + 0.6) * tclk
  meas tran t{$k}_fall when v(phi_t{$k})=$&half fall=1 td=$&td
  meas tran in_fall{$k} when v(phi_in)=$&half fall=1 td=$&td
  let td = t_frame + ($k + 1.25) * tclk
  meas tran in_rise{$k} when v(phi_in)=$&half rise=1 td=$&td
end
let td = t_frame + 7.6 * tclk
meas tran t0_rise_next when v(phi_t0)=$&half rise=1 td=$&td
let td = t_frame + 3.6 * tclk
meas tran ha_rise when v(phi_ha)=$&half rise=1 td=$&td
meas tran rb_fall when v(phi_rb)=$&half fall=1 td=$&td
let td = t_frame + 6.6 * tclk
meas tran ha_fall when v(phi_ha)=$&half fall=1 td=$&td
meas tran ra_rise when v(phi_ra)=$&half rise=1 td=$&td
meas tran sar_a_fall when v(sar_sample)=$&half fall=1 td=$&td
let td = t_frame + 7.6 * tclk
meas tran ra_fall when v(phi_ra)=$&half fall=1 td=$&td
meas tran hb_rise when v(phi_hb)=$&half rise=1 td=$&td
let td = t_frame + 10.6 * tclk
meas tran hb_fall when v(phi_hb)=$&half fall=1 td=$&td
meas tran rb_rise_next when v(phi_rb)=$&half rise=1 td=$&td
meas tran sar_b_fall when v(sar_sample)=$&half fall=1 td=$&td
let td = t_frame + 2.6 * tclk
meas tran rb_rise when v(phi_rb)=$&half rise=1 td=$&td
let td = t_frame + 4.6 * tclk
meas tran sar_a_rise when v(sar_sample)=$&half rise=1 td=$&td
let td = t_frame + 8.6 * tclk
meas tran sar_b_rise when v(sar_sample)=$&half rise=1 td=$&td

* orderings, signed margins in ns, positive when met
let ord_in_fall_to_t0_fall_ns = (t0_fall - in_fall0) * 1e9
let ord_t0_fall_to_in_rise_ns = (in_rise0 - t0_fall) * 1e9
let ord_t1_rise_to_in_rise_ns = (in_rise0 - t1_rise) * 1e9
let ord_t0_fall_to_t1_rise_ns = (t1_rise - t0_fall) * 1e9
let ord_in_fall_to_t1_fall_ns = (t1_fall - in_fall1) * 1e9
let ord_t1_fall_to_in_rise_ns = (in_rise1 - t1_fall) * 1e9
let ord_t2_rise_to_in_rise_ns = (in_rise1 - t2_rise) * 1e9
let ord_t1_fall_to_t2_rise_ns = (t2_rise - t1_fall) * 1e9
let ord_in_fall_to_t2_fall_ns = (t2_fall - in_fall2) * 1e9
let ord_t2_fall_to_in_rise_ns = (in_rise2 - t2_fall) * 1e9
let ord_t3_rise_to_in_rise_ns = (in_rise2 - t3_rise) * 1e9
let ord_t2_fall_to_t3_rise_ns = (t3_rise - t2_fall) * 1e9
let ord_in_fall_to_t3_fall_ns = (t3_fall - in_fall3) * 1e9
let ord_t3_fall_to_in_rise_ns = (in_rise3 - t3_fall) * 1e9
let ord_t4_rise_to_in_rise_ns = (in_rise3 - t4_rise) * 1e9
let ord_t3_fall_to_t4_rise_ns = (t4_rise - t3_fall) * 1e9
let ord_in_fall_to_t4_fall_ns = (t4_fall - in_fall4) * 1e9
let ord_t4_fall_to_in_rise_ns = (in_rise4 - t4_fall) * 1e9
let ord_t5_rise_to_in_rise_ns = (in_rise4 - t5_rise) * 1e9
let ord_t4_fall_to_t5_rise_ns = (t5_rise - t4_fall) * 1e9
let ord_in_fall_to_t5_fall_ns = (t5_fall - in_fall5) * 1e9
let ord_t5_fall_to_in_rise_ns = (in_rise5 - t5_fall) * 1e9
let ord_t6_rise_to_in_rise_ns = (in_rise5 - t6_rise) * 1e9
let ord_t5_fall_to_t6_rise_ns = (t6_rise - t5_fall) * 1e9
let ord_in_fall_to_t6_fall_ns = (t6_fall - in_fall6) * 1e9
let ord_t6_fall_to_in_rise_ns = (in_rise6 - t6_fall) * 1e9
let ord_t7_rise_to_in_rise_ns = (in_rise6 - t7_rise) * 1e9
let ord_t6_fall_to_t7_rise_ns = (t7_rise - t6_fall) * 1e9
let ord_in_fall_to_t7_fall_ns = (t7_fall - in_fall7) * 1e9
let ord_t7_fall_to_in_rise_ns = (in_rise7 - t7_fall) * 1e9
let ord_t0_rise_to_in_rise_ns = (in_rise7 - t0_rise_next) * 1e9
let ord_t7_fall_to_t0_rise_ns = (t0_rise_next - t7_fall) * 1e9
let ord_ra_fall_to_t0_rise_ns = (t0_rise_next - ra_fall) * 1e9
let ord_rb_fall_to_t4_rise_ns = (t4_rise - rb_fall) * 1e9
let ord_t3_fall_to_ha_rise_ns = (ha_rise - t3_fall) * 1e9
let ord_rb_fall_to_ha_rise_ns = (ha_rise - rb_fall) * 1e9
let ord_t7_fall_to_hb_rise_ns = (hb_rise - t7_fall) * 1e9
let ord_ra_fall_to_hb_rise_ns = (hb_rise - ra_fall) * 1e9
let ord_ha_fall_to_ra_rise_ns = (ra_rise - ha_fall) * 1e9
let ord_hb_fall_to_rb_rise_ns = (rb_rise_next - hb_fall) * 1e9
let ord_sar_fall_to_ha_fall_ns = (ha_fall - sar_a_fall) * 1e9
let ord_sar_fall_to_hb_fall_ns = (hb_fall - sar_b_fall) * 1e9
let ord_min_ns = 1e3
foreach name in_fall_to_t0_fall t0_fall_to_in_rise t1_rise_to_in_rise t0_fall_to_t1_rise
+ in_fall_to_t1_fall t1_fall_to_in_rise t2_rise_to_in_rise t1_fall_to_t2_rise
+ in_fall_to_t2_fall t2_fall_to_in_rise t3_rise_to_in_rise t2_fall_to_t3_rise
+ in_fall_to_t3_fall t3_fall_to_in_rise t4_rise_to_in_rise t3_fall_to_t4_rise
+ in_fall_to_t4_fall t4_fall_to_in_rise t5_rise_to_in_rise t4_fall_to_t5_rise
+ in_fall_to_t5_fall t5_fall_to_in_rise t6_rise_to_in_rise t5_fall_to_t6_rise
+ in_fall_to_t6_fall t6_fall_to_in_rise t7_rise_to_in_rise t6_fall_to_t7_rise
+ in_fall_to_t7_fall t7_fall_to_in_rise t0_rise_to_in_rise t7_fall_to_t0_rise
+ ra_fall_to_t0_rise rb_fall_to_t4_rise t3_fall_to_ha_rise rb_fall_to_ha_rise
+ t7_fall_to_hb_rise ra_fall_to_hb_rise ha_fall_to_ra_rise hb_fall_to_rb_rise
+ sar_fall_to_ha_fall sar_fall_to_hb_fall
  let value = ord_{$name}_ns
  print ord_{$name}_ns
  if value < ord_min_ns
    let ord_min_ns = value
  end
end

* windows
let sar_a_width_ns = (sar_a_fall - sar_a_rise) * 1e9
let sar_b_width_ns = (sar_b_fall - sar_b_rise) * 1e9
let hold_to_sar_ns = (sar_a_rise - ha_rise) * 1e9
let ra_width_ns = (ra_fall - ra_rise) * 1e9
let rb_width_ns = (rb_fall - rb_rise) * 1e9
let track_width_ns = (in_fall1 - in_rise0) * 1e9

* driver delay d from the clk edge at the clock gate's input
let d_t0_rise_ns = (t0_rise - clk_rise0) * 1e9
let d_t1_rise_ns = (t1_rise - clk_rise1) * 1e9
let d_t2_rise_ns = (t2_rise - clk_rise2) * 1e9
let d_t3_rise_ns = (t3_rise - clk_rise3) * 1e9
let d_t4_rise_ns = (t4_rise - clk_rise4) * 1e9
let d_t5_rise_ns = (t5_rise - clk_rise5) * 1e9
let d_t6_rise_ns = (t6_rise - clk_rise6) * 1e9
let d_t7_rise_ns = (t7_rise - clk_rise7) * 1e9
let d_in_fall_ns = (in_fall0 - clk_rise1) * 1e9
let d_in_rise_ns = (in_rise0 - clk_fall1) * 1e9
let d_ha_rise_ns = (ha_rise - clk_rise4) * 1e9
let d_ha_fall_ns = (ha_fall - clk_fall7) * 1e9
let d_ra_rise_ns = (ra_rise - clk_fall7) * 1e9
let d_ra_fall_ns = (ra_fall - clk_rise8) * 1e9
let d_sar_rise_ns = (sar_a_rise - clk_fall5) * 1e9
let d_sar_fall_ns = (sar_a_fall - clk_rise7) * 1e9
let d_max_ns = 0
foreach name t0_rise t1_rise t2_rise t3_rise t4_rise t5_rise t6_rise t7_rise in_fall in_rise
+ ha_rise ha_fall ra_rise ra_fall sar_rise sar_fall
  let value = d_{$name}_ns
  if value > d_max_ns
    let d_max_ns = value
  end
end

* The SAR instant of each bank after the clk edge that ends its window (t_7 for bank A, t_3 of the
* next frame for bank B)
let sar_fall_a_ns = (sar_a_fall - clk_rise7) * 1e9
let sar_fall_b_ns = (sar_b_fall - t_frame - 11 * tclk) * 1e9
let sar_fall_ns = max(sar_fall_a_ns, sar_fall_b_ns)

* clk_g against clk in slot 1, and its shortest high time over the frame
let clkg_rise_after_clk_ns = (clkg_rise1 - clk_fall1) * 1e9
let clkg_fall_after_clk_ns = (clkg_fall1 - clk_rise1) * 1e9
let clkg_high_ns = 1e3
foreach k 1 2 3 4 5 6 7 8
  let value = (clkg_fall{$k} - clkg_rise{$k} + tclk) * 1e9
  if value < clkg_high_ns
    let clkg_high_ns = value
  end
end

* The sequencer's outputs move after the clk_g rise in mid-slot and must settle before the clk_g
* fall that opens the driver's latches. The margin is the smallest over every output edge of the
* frame.
foreach k 0 1 2 3 4 5 6 7
  let td = t_frame + ($k - 0.5) * tclk
  meas tran slot{$k}_rise when v(slot{$k})=$&half rise=1 td=$&td
  let td = t_frame + ($k + 0.5) * tclk
  meas tran slot{$k}_fall when v(slot{$k})=$&half fall=1 td=$&td
end
let td = t_frame + 3.5 * tclk
meas tran hold_a_rise when v(hold_a)=$&half rise=1 td=$&td
meas tran hold_b_fall when v(hold_b)=$&half fall=1 td=$&td
let td = t_frame + 7.5 * tclk
meas tran hold_a_fall when v(hold_a)=$&half fall=1 td=$&td
meas tran hold_b_rise when v(hold_b)=$&half rise=1 td=$&td
let td = t_frame + 4.5 * tclk
meas tran win_rise when v(sar_win)=$&half rise=1 td=$&td
let td = t_frame + 6.5 * tclk
meas tran win_fall when v(sar_win)=$&half fall=1 td=$&td
let seq_margin_ns = 1e3
foreach k 0 1 2 3 4 5 6 7
  let value = (clkg_fall{$k} - slot{$k}_rise) * 1e9
  if value < seq_margin_ns
    let seq_margin_ns = value
  end
  let value = (clkg_fall{$k} + tclk - slot{$k}_fall) * 1e9
  if value < seq_margin_ns
    let seq_margin_ns = value
  end
end
let seq_hold_a_rise_ns = (clkg_fall4 - hold_a_rise) * 1e9
let seq_hold_b_fall_ns = (clkg_fall4 - hold_b_fall) * 1e9
let seq_hold_a_fall_ns = (clkg_fall8 - hold_a_fall) * 1e9
let seq_hold_b_rise_ns = (clkg_fall8 - hold_b_rise) * 1e9
let seq_win_rise_ns = (clkg_fall5 - win_rise) * 1e9
let seq_win_fall_ns = (clkg_fall7 - win_fall) * 1e9
foreach name hold_a_rise hold_b_fall hold_a_fall hold_b_rise win_rise win_fall
  let value = seq_{$name}_ns
  if value < seq_margin_ns
    let seq_margin_ns = value
  end
end

* wake-up and the first frame
let release_to_frame_ns = (first_t0_rise - t_release) * 1e9
let td = t_release + 10e-9
let to = t_first - 1e-9
meas tran idle_in_max_v max v(phi_in) from=$&td to=$&to
let td = t_first - 3e-9
let to = t_first + 20e-9
meas tran first_hb_max_v max v(phi_hb) from=$&td to=$&to
meas tran first_sar_max_v max v(sar_sample) from=$&t_first to=$&to
meas tran ready_rise when v(ready)=$&half rise=1 td=$&t_release
meas tran sar_first_fall when v(sar_sample)=$&half fall=1 td=$&t_release
let ready_after_sar_fall_ns = (ready_rise - sar_first_fall) * 1e9
let ready_after_frame_ns = (ready_rise - first_t0_rise) * 1e9

* Mean supply currents over one frame. The bias block's figure is its own, without the vdd_sw
* current that its header passes: mostly the clock gate and its buffers, and the 10 uA leg.
let to = t_frame + 8 * tclk
meas tran seq_supply avg i(vseq) from=$&t_frame to=$&to
meas tran drv_supply avg i(vdrv) from=$&t_frame to=$&to
meas tran bias_supply avg i(vbias) from=$&t_frame to=$&to
let seq_current_ma = seq_supply * 1e3
let drv_current_ma = drv_supply * 1e3
let bias_current_ma = -(bias_supply + seq_supply + drv_supply) * 1e3

print ord_min_ns sar_a_width_ns sar_b_width_ns hold_to_sar_ns ra_width_ns rb_width_ns track_width_ns
print d_t0_rise_ns d_t1_rise_ns d_t2_rise_ns d_t3_rise_ns d_t4_rise_ns d_t5_rise_ns d_t6_rise_ns d_t7_rise_ns
print d_in_fall_ns d_in_rise_ns d_ha_rise_ns d_ha_fall_ns d_ra_rise_ns d_ra_fall_ns d_sar_rise_ns d_sar_fall_ns
print d_max_ns sar_fall_a_ns sar_fall_b_ns sar_fall_ns clkg_rise_after_clk_ns clkg_fall_after_clk_ns clkg_high_ns
print seq_margin_ns release_to_frame_ns ready_after_sar_fall_ns ready_after_frame_ns
print seq_current_ma drv_current_ma bias_current_ma
rusage all
.endc
.end
