AGAS phase bench: sequencer and phase driver on transistors
.include build/sequencer/agas_sequencer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/agas_phase_driver.spice

* t_frame is the first rising clk edge of a frame in steady operation, t_first that of the first frame
.param tclk=5n t_release=11.5n t_first=101.05n t_frame=141.05n

* supplies, one for each block's current
vgate vdd 0 {vdd}
vseq vdd_sw_seq 0 {vdd}
vdrv vdd_sw_drv 0 {vdd}
vpd pd 0 0

* clock through 50 ohm with 100 ps edges, rising at 1 ns + k tclk
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n {tclk})
rclk clk_source clk 50

* The kit NOR2 stands in for the clock gate of the bias block. It drives the sequencer's 8 flops
* and the driver's 15 latches, so it is taken at the kit's largest size.
xgate clk pd 0 0 vdd vdd clk_g sky130_fd_sc_hd__nor2_8

* reset released between clock edges
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rrst rst_source rst_n 50

xseq clk_g rst_n slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win ready_seq
+ vdd_sw_seq 0 agas_sequencer
xdrv clk_g slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win rst_n ready_seq
+ phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7 phi_ha phi_hb phi_ra phi_rb sar_sample ready
+ vdd vdd_sw_drv 0 agas_phase_driver

* Loads are estimates of the core's switch gates plus wiring. phi_in drives the input stages of two
* bootstrapped switches, each phi_t two steering gates of up to 10 um, phi_h and phi_r eight to ten
* switch gates each, and sar_sample the SAR model's first kit inverter.
cload_in phi_in 0 60f
cload_t0 phi_t0 0 70f
cload_t1 phi_t1 0 70f
cload_t2 phi_t2 0 70f
cload_t3 phi_t3 0 70f
cload_t4 phi_t4 0 70f
cload_t5 phi_t5 0 70f
cload_t6 phi_t6 0 70f
cload_t7 phi_t7 0 70f
cload_ha phi_ha 0 150f
cload_hb phi_hb 0 150f
cload_ra phi_ra 0 150f
cload_rb phi_rb 0 150f
xsar_input sar_sample 0 0 vdd vdd sar_sample_n sky130_fd_sc_hd__inv_4
cload_sar sar_sample 0 20f
cload_ready ready 0 20f

.tran 20p 215n
.save v(clk) v(phi_in) v(phi_t0) v(phi_t1) v(phi_t2) v(phi_t3) v(phi_t4) v(phi_t5) v(phi_t6) v(phi_t7) v(phi_ha) v(phi_hb) v(phi_ra) v(phi_rb)
.save v(sar_sample) v(ready) i(vseq) i(vdrv) i(vgate)

* clock edges of the measured frame
.meas tran clk_rise0 when v(clk)='vdd/2' rise=1 td='t_frame+(0-0.5)*tclk'
.meas tran clk_fall0 when v(clk)='vdd/2' fall=1 td='t_frame+0*tclk'
.meas tran clk_rise1 when v(clk)='vdd/2' rise=1 td='t_frame+(1-0.5)*tclk'
.meas tran clk_fall1 when v(clk)='vdd/2' fall=1 td='t_frame+1*tclk'
.meas tran clk_rise2 when v(clk)='vdd/2' rise=1 td='t_frame+(2-0.5)*tclk'
.meas tran clk_fall2 when v(clk)='vdd/2' fall=1 td='t_frame+2*tclk'
.meas tran clk_rise3 when v(clk)='vdd/2' rise=1 td='t_frame+(3-0.5)*tclk'
.meas tran clk_fall3 when v(clk)='vdd/2' fall=1 td='t_frame+3*tclk'
.meas tran clk_rise4 when v(clk)='vdd/2' rise=1 td='t_frame+(4-0.5)*tclk'
.meas tran clk_fall4 when v(clk)='vdd/2' fall=1 td='t_frame+4*tclk'
.meas tran clk_rise5 when v(clk)='vdd/2' rise=1 td='t_frame+(5-0.5)*tclk'
.meas tran clk_fall5 when v(clk)='vdd/2' fall=1 td='t_frame+5*tclk'
.meas tran clk_rise6 when v(clk)='vdd/2' rise=1 td='t_frame+(6-0.5)*tclk'
.meas tran clk_fall6 when v(clk)='vdd/2' fall=1 td='t_frame+6*tclk'
.meas tran clk_rise7 when v(clk)='vdd/2' rise=1 td='t_frame+(7-0.5)*tclk'
.meas tran clk_fall7 when v(clk)='vdd/2' fall=1 td='t_frame+7*tclk'
.meas tran clk_rise8 when v(clk)='vdd/2' rise=1 td='t_frame+(8-0.5)*tclk'
.meas tran clk_fall8 when v(clk)='vdd/2' fall=1 td='t_frame+8*tclk'
.meas tran clk_rise9 when v(clk)='vdd/2' rise=1 td='t_frame+(9-0.5)*tclk'
.meas tran clk_fall9 when v(clk)='vdd/2' fall=1 td='t_frame+9*tclk'

* phase edges
.meas tran t0_rise when v(phi_t0)='vdd/2' rise=1 td='t_frame+(0-0.4)*tclk'
.meas tran t0_fall when v(phi_t0)='vdd/2' fall=1 td='t_frame+(0+0.6)*tclk'
.meas tran t1_rise when v(phi_t1)='vdd/2' rise=1 td='t_frame+(1-0.4)*tclk'
.meas tran t1_fall when v(phi_t1)='vdd/2' fall=1 td='t_frame+(1+0.6)*tclk'
.meas tran t2_rise when v(phi_t2)='vdd/2' rise=1 td='t_frame+(2-0.4)*tclk'
.meas tran t2_fall when v(phi_t2)='vdd/2' fall=1 td='t_frame+(2+0.6)*tclk'
.meas tran t3_rise when v(phi_t3)='vdd/2' rise=1 td='t_frame+(3-0.4)*tclk'
.meas tran t3_fall when v(phi_t3)='vdd/2' fall=1 td='t_frame+(3+0.6)*tclk'
.meas tran t4_rise when v(phi_t4)='vdd/2' rise=1 td='t_frame+(4-0.4)*tclk'
.meas tran t4_fall when v(phi_t4)='vdd/2' fall=1 td='t_frame+(4+0.6)*tclk'
.meas tran t5_rise when v(phi_t5)='vdd/2' rise=1 td='t_frame+(5-0.4)*tclk'
.meas tran t5_fall when v(phi_t5)='vdd/2' fall=1 td='t_frame+(5+0.6)*tclk'
.meas tran t6_rise when v(phi_t6)='vdd/2' rise=1 td='t_frame+(6-0.4)*tclk'
.meas tran t6_fall when v(phi_t6)='vdd/2' fall=1 td='t_frame+(6+0.6)*tclk'
.meas tran t7_rise when v(phi_t7)='vdd/2' rise=1 td='t_frame+(7-0.4)*tclk'
.meas tran t7_fall when v(phi_t7)='vdd/2' fall=1 td='t_frame+(7+0.6)*tclk'
.meas tran t0_rise_next when v(phi_t0)='vdd/2' rise=1 td='t_frame+7.6*tclk'
.meas tran in_fall0 when v(phi_in)='vdd/2' fall=1 td='t_frame+(0+0.6)*tclk'
.meas tran in_rise0 when v(phi_in)='vdd/2' rise=1 td='t_frame+(0+1.25)*tclk'
.meas tran in_fall1 when v(phi_in)='vdd/2' fall=1 td='t_frame+(1+0.6)*tclk'
.meas tran in_rise1 when v(phi_in)='vdd/2' rise=1 td='t_frame+(1+1.25)*tclk'
.meas tran in_fall2 when v(phi_in)='vdd/2' fall=1 td='t_frame+(2+0.6)*tclk'
.meas tran in_rise2 when v(phi_in)='vdd/2' rise=1 td='t_frame+(2+1.25)*tclk'
.meas tran in_fall3 when v(phi_in)='vdd/2' fall=1 td='t_frame+(3+0.6)*tclk'
.meas tran in_rise3 when v(phi_in)='vdd/2' rise=1 td='t_frame+(3+1.25)*tclk'
.meas tran in_fall4 when v(phi_in)='vdd/2' fall=1 td='t_frame+(4+0.6)*tclk'
.meas tran in_rise4 when v(phi_in)='vdd/2' rise=1 td='t_frame+(4+1.25)*tclk'
.meas tran in_fall5 when v(phi_in)='vdd/2' fall=1 td='t_frame+(5+0.6)*tclk'
.meas tran in_rise5 when v(phi_in)='vdd/2' rise=1 td='t_frame+(5+1.25)*tclk'
.meas tran in_fall6 when v(phi_in)='vdd/2' fall=1 td='t_frame+(6+0.6)*tclk'
.meas tran in_rise6 when v(phi_in)='vdd/2' rise=1 td='t_frame+(6+1.25)*tclk'
.meas tran in_fall7 when v(phi_in)='vdd/2' fall=1 td='t_frame+(7+0.6)*tclk'
.meas tran in_rise7 when v(phi_in)='vdd/2' rise=1 td='t_frame+(7+1.25)*tclk'
.meas tran ha_rise when v(phi_ha)='vdd/2' rise=1 td='t_frame+3.6*tclk'
.meas tran ha_fall when v(phi_ha)='vdd/2' fall=1 td='t_frame+6.6*tclk'
.meas tran ra_rise when v(phi_ra)='vdd/2' rise=1 td='t_frame+6.6*tclk'
.meas tran ra_fall when v(phi_ra)='vdd/2' fall=1 td='t_frame+7.6*tclk'
.meas tran hb_rise when v(phi_hb)='vdd/2' rise=1 td='t_frame+7.6*tclk'
.meas tran hb_fall when v(phi_hb)='vdd/2' fall=1 td='t_frame+10.6*tclk'
.meas tran rb_rise when v(phi_rb)='vdd/2' rise=1 td='t_frame+2.6*tclk'
.meas tran rb_fall when v(phi_rb)='vdd/2' fall=1 td='t_frame+3.6*tclk'
.meas tran rb_rise_next when v(phi_rb)='vdd/2' rise=1 td='t_frame+10.6*tclk'
.meas tran sar_a_rise when v(sar_sample)='vdd/2' rise=1 td='t_frame+4.6*tclk'
.meas tran sar_a_fall when v(sar_sample)='vdd/2' fall=1 td='t_frame+6.6*tclk'
.meas tran sar_b_rise when v(sar_sample)='vdd/2' rise=1 td='t_frame+8.6*tclk'
.meas tran sar_b_fall when v(sar_sample)='vdd/2' fall=1 td='t_frame+10.6*tclk'

* orderings, signed margins in ns, positive when met
.meas tran ord_in_fall_to_t0_fall_ns param='(t0_fall-in_fall0)*1e9'
.meas tran ord_t0_fall_to_in_rise_ns param='(in_rise0-t0_fall)*1e9'
.meas tran ord_t1_rise_to_in_rise_ns param='(in_rise0-t1_rise)*1e9'
.meas tran ord_t0_fall_to_t1_rise_ns param='(t1_rise-t0_fall)*1e9'
.meas tran ord_in_fall_to_t1_fall_ns param='(t1_fall-in_fall1)*1e9'
.meas tran ord_t1_fall_to_in_rise_ns param='(in_rise1-t1_fall)*1e9'
.meas tran ord_t2_rise_to_in_rise_ns param='(in_rise1-t2_rise)*1e9'
.meas tran ord_t1_fall_to_t2_rise_ns param='(t2_rise-t1_fall)*1e9'
.meas tran ord_in_fall_to_t2_fall_ns param='(t2_fall-in_fall2)*1e9'
.meas tran ord_t2_fall_to_in_rise_ns param='(in_rise2-t2_fall)*1e9'
.meas tran ord_t3_rise_to_in_rise_ns param='(in_rise2-t3_rise)*1e9'
.meas tran ord_t2_fall_to_t3_rise_ns param='(t3_rise-t2_fall)*1e9'
.meas tran ord_in_fall_to_t3_fall_ns param='(t3_fall-in_fall3)*1e9'
.meas tran ord_t3_fall_to_in_rise_ns param='(in_rise3-t3_fall)*1e9'
.meas tran ord_t4_rise_to_in_rise_ns param='(in_rise3-t4_rise)*1e9'
.meas tran ord_t3_fall_to_t4_rise_ns param='(t4_rise-t3_fall)*1e9'
.meas tran ord_in_fall_to_t4_fall_ns param='(t4_fall-in_fall4)*1e9'
.meas tran ord_t4_fall_to_in_rise_ns param='(in_rise4-t4_fall)*1e9'
.meas tran ord_t5_rise_to_in_rise_ns param='(in_rise4-t5_rise)*1e9'
.meas tran ord_t4_fall_to_t5_rise_ns param='(t5_rise-t4_fall)*1e9'
.meas tran ord_in_fall_to_t5_fall_ns param='(t5_fall-in_fall5)*1e9'
.meas tran ord_t5_fall_to_in_rise_ns param='(in_rise5-t5_fall)*1e9'
.meas tran ord_t6_rise_to_in_rise_ns param='(in_rise5-t6_rise)*1e9'
.meas tran ord_t5_fall_to_t6_rise_ns param='(t6_rise-t5_fall)*1e9'
.meas tran ord_in_fall_to_t6_fall_ns param='(t6_fall-in_fall6)*1e9'
.meas tran ord_t6_fall_to_in_rise_ns param='(in_rise6-t6_fall)*1e9'
.meas tran ord_t7_rise_to_in_rise_ns param='(in_rise6-t7_rise)*1e9'
.meas tran ord_t6_fall_to_t7_rise_ns param='(t7_rise-t6_fall)*1e9'
.meas tran ord_in_fall_to_t7_fall_ns param='(t7_fall-in_fall7)*1e9'
.meas tran ord_t7_fall_to_in_rise_ns param='(in_rise7-t7_fall)*1e9'
.meas tran ord_t0_rise_to_in_rise_ns param='(in_rise7-t0_rise_next)*1e9'
.meas tran ord_t7_fall_to_t0_rise_ns param='(t0_rise_next-t7_fall)*1e9'
.meas tran ord_ra_fall_to_t0_rise_ns param='(t0_rise_next-ra_fall)*1e9'
.meas tran ord_rb_fall_to_t4_rise_ns param='(t4_rise-rb_fall)*1e9'
.meas tran ord_t3_fall_to_ha_rise_ns param='(ha_rise-t3_fall)*1e9'
.meas tran ord_rb_fall_to_ha_rise_ns param='(ha_rise-rb_fall)*1e9'
.meas tran ord_t7_fall_to_hb_rise_ns param='(hb_rise-t7_fall)*1e9'
.meas tran ord_ra_fall_to_hb_rise_ns param='(hb_rise-ra_fall)*1e9'
.meas tran ord_ha_fall_to_ra_rise_ns param='(ra_rise-ha_fall)*1e9'
.meas tran ord_hb_fall_to_rb_rise_ns param='(rb_rise_next-hb_fall)*1e9'
.meas tran ord_sar_fall_to_ha_fall_ns param='(ha_fall-sar_a_fall)*1e9'
.meas tran ord_sar_fall_to_hb_fall_ns param='(hb_fall-sar_b_fall)*1e9'
.meas tran ord_min_ns param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(ord_in_fall_to_t0_fall_ns,ord_t0_fall_to_in_rise_ns),ord_t1_rise_to_in_rise_ns),ord_t0_fall_to_t1_rise_ns),ord_in_fall_to_t1_fall_ns),ord_t1_fall_to_in_rise_ns),ord_t2_rise_to_in_rise_ns),ord_t1_fall_to_t2_rise_ns),ord_in_fall_to_t2_fall_ns),ord_t2_fall_to_in_rise_ns),ord_t3_rise_to_in_rise_ns),ord_t2_fall_to_t3_rise_ns),ord_in_fall_to_t3_fall_ns),ord_t3_fall_to_in_rise_ns),ord_t4_rise_to_in_rise_ns),ord_t3_fall_to_t4_rise_ns),ord_in_fall_to_t4_fall_ns),ord_t4_fall_to_in_rise_ns),ord_t5_rise_to_in_rise_ns),ord_t4_fall_to_t5_rise_ns),ord_in_fall_to_t5_fall_ns),ord_t5_fall_to_in_rise_ns),ord_t6_rise_to_in_rise_ns),ord_t5_fall_to_t6_rise_ns),ord_in_fall_to_t6_fall_ns),ord_t6_fall_to_in_rise_ns),ord_t7_rise_to_in_rise_ns),ord_t6_fall_to_t7_rise_ns),ord_in_fall_to_t7_fall_ns),ord_t7_fall_to_in_rise_ns),ord_t0_rise_to_in_rise_ns),ord_t7_fall_to_t0_rise_ns),ord_ra_fall_to_t0_rise_ns),ord_rb_fall_to_t4_rise_ns),ord_t3_fall_to_ha_rise_ns),ord_rb_fall_to_ha_rise_ns),ord_t7_fall_to_hb_rise_ns),ord_ra_fall_to_hb_rise_ns),ord_ha_fall_to_ra_rise_ns),ord_hb_fall_to_rb_rise_ns),ord_sar_fall_to_ha_fall_ns),ord_sar_fall_to_hb_fall_ns)'

* windows
.meas tran sar_a_width_ns param='(sar_a_fall-sar_a_rise)*1e9'
.meas tran sar_b_width_ns param='(sar_b_fall-sar_b_rise)*1e9'
.meas tran hold_to_sar_ns param='(sar_a_rise-ha_rise)*1e9'
.meas tran ra_width_ns param='(ra_fall-ra_rise)*1e9'
.meas tran rb_width_ns param='(rb_fall-rb_rise)*1e9'
.meas tran track_width_ns param='(in_fall1-in_rise0)*1e9'

* driver delay d from the clk edge at the clock gate's input
.meas tran d_t0_rise_ns param='(t0_rise-clk_rise0)*1e9'
.meas tran d_t1_rise_ns param='(t1_rise-clk_rise1)*1e9'
.meas tran d_t2_rise_ns param='(t2_rise-clk_rise2)*1e9'
.meas tran d_t3_rise_ns param='(t3_rise-clk_rise3)*1e9'
.meas tran d_t4_rise_ns param='(t4_rise-clk_rise4)*1e9'
.meas tran d_t5_rise_ns param='(t5_rise-clk_rise5)*1e9'
.meas tran d_t6_rise_ns param='(t6_rise-clk_rise6)*1e9'
.meas tran d_t7_rise_ns param='(t7_rise-clk_rise7)*1e9'
.meas tran d_in_fall_ns param='(in_fall0-clk_rise1)*1e9'
.meas tran d_in_rise_ns param='(in_rise0-clk_fall1)*1e9'
.meas tran d_ha_rise_ns param='(ha_rise-clk_rise4)*1e9'
.meas tran d_ha_fall_ns param='(ha_fall-clk_fall7)*1e9'
.meas tran d_ra_rise_ns param='(ra_rise-clk_fall7)*1e9'
.meas tran d_ra_fall_ns param='(ra_fall-clk_rise8)*1e9'
.meas tran d_sar_rise_ns param='(sar_a_rise-clk_fall5)*1e9'
.meas tran d_sar_fall_ns param='(sar_a_fall-clk_rise7)*1e9'
.meas tran d_max_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(d_t0_rise_ns,d_t1_rise_ns),d_t2_rise_ns),d_t3_rise_ns),d_t4_rise_ns),d_t5_rise_ns),d_t6_rise_ns),d_t7_rise_ns),d_in_fall_ns),d_in_rise_ns),d_ha_rise_ns),d_ha_fall_ns),d_ra_rise_ns),d_ra_fall_ns),d_sar_rise_ns),d_sar_fall_ns)'

* wake-up and the first frame
.meas tran first_t0_rise when v(phi_t0)='vdd/2' rise=1 td=t_release
.meas tran release_to_frame_ns param='(first_t0_rise-t_release)*1e9'
.meas tran idle_in_max_v max v(phi_in) from='t_release+10n' to='t_first-1n'
.meas tran first_hb_max_v max v(phi_hb) from='t_first-3n' to='t_first+20n'
.meas tran first_sar_max_v max v(sar_sample) from='t_first' to='t_first+20n'
.meas tran ready_rise when v(ready)='vdd/2' rise=1 td=t_release
.meas tran sar_first_fall when v(sar_sample)='vdd/2' fall=1 td=t_release
.meas tran ready_after_sar_fall_ns param='(ready_rise-sar_first_fall)*1e9'
.meas tran ready_after_frame_ns param='(ready_rise-first_t0_rise)*1e9'

* mean supply currents over one frame
.meas tran seq_current_ma avg par('-i(vseq)*1e3') from=t_frame to='t_frame+8*tclk'
.meas tran drv_current_ma avg par('-i(vdrv)*1e3') from=t_frame to='t_frame+8*tclk'
.meas tran gate_current_ma avg par('-i(vgate)*1e3') from=t_frame to='t_frame+8*tclk'

.control
set num_threads=1
.endc
.end
