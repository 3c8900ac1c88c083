AGAS latch timing: set-up and hold of the phase driver's slot latches
.include cells/agas_bias.spice
.include cells/agas_phase_driver.spice

* clk rises through vdd/2 at 1.05 ns + k tclk, cycles 10 to 17 are measured
.param tclk=5n t_first=51.05n

* supply, and pd released at 5 ns so that the rail-good reset empties the latches first
vsupply vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_source pd 50

* clock through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n {tclk})
rclk clk_source clk 50

* 10 uA into ibias from a kit PMOS mirror
iref reference 0 10u
xmref reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias ibias pd clk vdd vdd_sw pbias clk_g rst_n 0 agas_bias
cclk_sequencer clk_g 0 5f $ the sequencer's clock root buffer and its wire, estimate

xdrv clk_g slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 0 0 0 rst_n 0
+ phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7 phi_ha phi_hb phi_ra phi_rb sar_sample ready
+ vdd vdd_sw 0 agas_phase_driver

* phase loads as in the phases bench
cload_phi_in phi_in 0 60f
cload_phi_t0 phi_t0 0 70f
cload_phi_t1 phi_t1 0 70f
cload_phi_t2 phi_t2 0 70f
cload_phi_t3 phi_t3 0 70f
cload_phi_t4 phi_t4 0 70f
cload_phi_t5 phi_t5 0 70f
cload_phi_t6 phi_t6 0 70f
cload_phi_t7 phi_t7 0 70f
cload_phi_ha phi_ha 0 150f
cload_phi_hb phi_hb 0 150f
cload_phi_ra phi_ra 0 150f
cload_phi_rb phi_rb 0 150f
cload_sar_sample sar_sample 0 20f
cload_ready ready 0 20f

* Each slot input comes from a kit buf_2 on the sequencer's vdd_sw, the cell that the flow puts at
* every output, with 10 fF of wire. Every latch sees its own offset, so one run covers 16 offsets a case,
* a coarse set of eight and a fine set around the edge.
vslot0 slot0_source 0 pwl(0 0 {t_first+0*tclk-0.900n-50p} 0 {t_first+0*tclk-0.900n+50p} {vdd} {t_first+1*tclk-0.900n-50p} {vdd} {t_first+1*tclk-0.900n+50p} 0 {t_first+2*tclk-0.136n-50p} 0 {t_first+2*tclk-0.136n+50p} {vdd} {t_first+3*tclk+0.092n-50p} {vdd} {t_first+3*tclk+0.092n+50p} 0 {t_first+4*tclk+2.5n-0.600n-50p} 0 {t_first+4*tclk+2.5n-0.600n+50p} {vdd} {t_first+5*tclk+2.5n-0.600n-50p} {vdd} {t_first+5*tclk+2.5n-0.600n+50p} 0 {t_first+6*tclk+2.5n-0.204n-50p} 0 {t_first+6*tclk+2.5n-0.204n+50p} {vdd} {t_first+7*tclk+2.5n-0.006n-50p} {vdd} {t_first+7*tclk+2.5n-0.006n+50p} 0)
xbuffer_slot0 slot0_source 0 0 vdd_sw vdd_sw slot0 sky130_fd_sc_hd__buf_2
cwire_slot0 slot0 0 10f
vslot1 slot1_source 0 pwl(0 0 {t_first+0*tclk-0.800n-50p} 0 {t_first+0*tclk-0.800n+50p} {vdd} {t_first+1*tclk-0.800n-50p} {vdd} {t_first+1*tclk-0.800n+50p} 0 {t_first+2*tclk-0.111n-50p} 0 {t_first+2*tclk-0.111n+50p} {vdd} {t_first+3*tclk+0.117n-50p} {vdd} {t_first+3*tclk+0.117n+50p} 0 {t_first+4*tclk+2.5n-0.500n-50p} 0 {t_first+4*tclk+2.5n-0.500n+50p} {vdd} {t_first+5*tclk+2.5n-0.500n-50p} {vdd} {t_first+5*tclk+2.5n-0.500n+50p} 0 {t_first+6*tclk+2.5n-0.174n-50p} 0 {t_first+6*tclk+2.5n-0.174n+50p} {vdd} {t_first+7*tclk+2.5n+0.009n-50p} {vdd} {t_first+7*tclk+2.5n+0.009n+50p} 0)
xbuffer_slot1 slot1_source 0 0 vdd_sw vdd_sw slot1 sky130_fd_sc_hd__buf_2
cwire_slot1 slot1 0 10f
vslot2 slot2_source 0 pwl(0 0 {t_first+0*tclk-0.700n-50p} 0 {t_first+0*tclk-0.700n+50p} {vdd} {t_first+1*tclk-0.700n-50p} {vdd} {t_first+1*tclk-0.700n+50p} 0 {t_first+2*tclk-0.086n-50p} 0 {t_first+2*tclk-0.086n+50p} {vdd} {t_first+3*tclk+0.142n-50p} {vdd} {t_first+3*tclk+0.142n+50p} 0 {t_first+4*tclk+2.5n-0.400n-50p} 0 {t_first+4*tclk+2.5n-0.400n+50p} {vdd} {t_first+5*tclk+2.5n-0.400n-50p} {vdd} {t_first+5*tclk+2.5n-0.400n+50p} 0 {t_first+6*tclk+2.5n-0.144n-50p} 0 {t_first+6*tclk+2.5n-0.144n+50p} {vdd} {t_first+7*tclk+2.5n+0.024n-50p} {vdd} {t_first+7*tclk+2.5n+0.024n+50p} 0)
xbuffer_slot2 slot2_source 0 0 vdd_sw vdd_sw slot2 sky130_fd_sc_hd__buf_2
cwire_slot2 slot2 0 10f
vslot3 slot3_source 0 pwl(0 0 {t_first+0*tclk-0.600n-50p} 0 {t_first+0*tclk-0.600n+50p} {vdd} {t_first+1*tclk-0.600n-50p} {vdd} {t_first+1*tclk-0.600n+50p} 0 {t_first+2*tclk-0.061n-50p} 0 {t_first+2*tclk-0.061n+50p} {vdd} {t_first+3*tclk+0.167n-50p} {vdd} {t_first+3*tclk+0.167n+50p} 0 {t_first+4*tclk+2.5n-0.300n-50p} 0 {t_first+4*tclk+2.5n-0.300n+50p} {vdd} {t_first+5*tclk+2.5n-0.300n-50p} {vdd} {t_first+5*tclk+2.5n-0.300n+50p} 0 {t_first+6*tclk+2.5n-0.114n-50p} 0 {t_first+6*tclk+2.5n-0.114n+50p} {vdd} {t_first+7*tclk+2.5n+0.039n-50p} {vdd} {t_first+7*tclk+2.5n+0.039n+50p} 0)
xbuffer_slot3 slot3_source 0 0 vdd_sw vdd_sw slot3 sky130_fd_sc_hd__buf_2
cwire_slot3 slot3 0 10f
vslot4 slot4_source 0 pwl(0 0 {t_first+0*tclk-0.500n-50p} 0 {t_first+0*tclk-0.500n+50p} {vdd} {t_first+1*tclk-0.500n-50p} {vdd} {t_first+1*tclk-0.500n+50p} 0 {t_first+2*tclk-0.036n-50p} 0 {t_first+2*tclk-0.036n+50p} {vdd} {t_first+3*tclk+0.192n-50p} {vdd} {t_first+3*tclk+0.192n+50p} 0 {t_first+4*tclk+2.5n-0.200n-50p} 0 {t_first+4*tclk+2.5n-0.200n+50p} {vdd} {t_first+5*tclk+2.5n-0.200n-50p} {vdd} {t_first+5*tclk+2.5n-0.200n+50p} 0 {t_first+6*tclk+2.5n-0.084n-50p} 0 {t_first+6*tclk+2.5n-0.084n+50p} {vdd} {t_first+7*tclk+2.5n+0.054n-50p} {vdd} {t_first+7*tclk+2.5n+0.054n+50p} 0)
xbuffer_slot4 slot4_source 0 0 vdd_sw vdd_sw slot4 sky130_fd_sc_hd__buf_2
cwire_slot4 slot4 0 10f
vslot5 slot5_source 0 pwl(0 0 {t_first+0*tclk-0.400n-50p} 0 {t_first+0*tclk-0.400n+50p} {vdd} {t_first+1*tclk-0.400n-50p} {vdd} {t_first+1*tclk-0.400n+50p} 0 {t_first+2*tclk-0.011n-50p} 0 {t_first+2*tclk-0.011n+50p} {vdd} {t_first+3*tclk+0.217n-50p} {vdd} {t_first+3*tclk+0.217n+50p} 0 {t_first+4*tclk+2.5n-0.100n-50p} 0 {t_first+4*tclk+2.5n-0.100n+50p} {vdd} {t_first+5*tclk+2.5n-0.100n-50p} {vdd} {t_first+5*tclk+2.5n-0.100n+50p} 0 {t_first+6*tclk+2.5n-0.054n-50p} 0 {t_first+6*tclk+2.5n-0.054n+50p} {vdd} {t_first+7*tclk+2.5n+0.069n-50p} {vdd} {t_first+7*tclk+2.5n+0.069n+50p} 0)
xbuffer_slot5 slot5_source 0 0 vdd_sw vdd_sw slot5 sky130_fd_sc_hd__buf_2
cwire_slot5 slot5 0 10f
vslot6 slot6_source 0 pwl(0 0 {t_first+0*tclk-0.300n-50p} 0 {t_first+0*tclk-0.300n+50p} {vdd} {t_first+1*tclk-0.300n-50p} {vdd} {t_first+1*tclk-0.300n+50p} 0 {t_first+2*tclk+0.014n-50p} 0 {t_first+2*tclk+0.014n+50p} {vdd} {t_first+3*tclk+0.242n-50p} {vdd} {t_first+3*tclk+0.242n+50p} 0 {t_first+4*tclk+2.5n+0.000n-50p} 0 {t_first+4*tclk+2.5n+0.000n+50p} {vdd} {t_first+5*tclk+2.5n+0.000n-50p} {vdd} {t_first+5*tclk+2.5n+0.000n+50p} 0 {t_first+6*tclk+2.5n-0.024n-50p} 0 {t_first+6*tclk+2.5n-0.024n+50p} {vdd} {t_first+7*tclk+2.5n+0.084n-50p} {vdd} {t_first+7*tclk+2.5n+0.084n+50p} 0)
xbuffer_slot6 slot6_source 0 0 vdd_sw vdd_sw slot6 sky130_fd_sc_hd__buf_2
cwire_slot6 slot6 0 10f
vslot7 slot7_source 0 pwl(0 0 {t_first+0*tclk-0.200n-50p} 0 {t_first+0*tclk-0.200n+50p} {vdd} {t_first+1*tclk-0.200n-50p} {vdd} {t_first+1*tclk-0.200n+50p} 0 {t_first+2*tclk+0.039n-50p} 0 {t_first+2*tclk+0.039n+50p} {vdd} {t_first+3*tclk+0.267n-50p} {vdd} {t_first+3*tclk+0.267n+50p} 0 {t_first+4*tclk+2.5n+0.100n-50p} 0 {t_first+4*tclk+2.5n+0.100n+50p} {vdd} {t_first+5*tclk+2.5n+0.100n-50p} {vdd} {t_first+5*tclk+2.5n+0.100n+50p} 0 {t_first+6*tclk+2.5n+0.006n-50p} 0 {t_first+6*tclk+2.5n+0.006n+50p} {vdd} {t_first+7*tclk+2.5n+0.099n-50p} {vdd} {t_first+7*tclk+2.5n+0.099n+50p} 0)
xbuffer_slot7 slot7_source 0 0 vdd_sw vdd_sw slot7 sky130_fd_sc_hd__buf_2
cwire_slot7 slot7 0 10f

.tran 10p 93n
.save v(clk_g) v(rst_n) v(vdd_sw) v(slot0) v(xdrv.slot0_q) v(slot1) v(xdrv.slot1_q) v(slot2) v(xdrv.slot2_q) v(slot3) v(xdrv.slot3_q) v(slot4) v(xdrv.slot4_q) v(slot5) v(xdrv.slot5_q) v(slot6) v(xdrv.slot6_q) v(slot7) v(xdrv.slot7_q)

.control
set num_threads=1
.endc

* reset released before the first measured cycle
.meas tran rst_n_rise when v(rst_n)='vdd/2' rise=1

* clk_g edges at the driver, 20 to 80 %
.meas tran clk_g_fall_20 when v(clk_g)='0.2*vdd' fall=1 td='t_first-1n'
.meas tran clk_g_fall_80 when v(clk_g)='0.8*vdd' fall=1 td='t_first-1n'
.meas tran clk_g_rise_20 when v(clk_g)='0.2*vdd' rise=1 td='t_first'
.meas tran clk_g_rise_80 when v(clk_g)='0.8*vdd' rise=1 td='t_first'
.meas tran clk_g_fall_ns param='(clk_g_fall_20-clk_g_fall_80)*1e9'
.meas tran clk_g_rise_ns param='(clk_g_rise_80-clk_g_rise_20)*1e9'

* set-up, D rises, offset set 0
.meas tran open_s0_rise when v(clk_g)='vdd/2' fall=1 td='t_first+0*tclk-1n'
.meas tran d_s0_rise_slot0 when v(slot0)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot0 when v(xdrv.slot0_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot0 param='(open_s0_rise-d_s0_rise_slot0)*1e9'
.meas tran delay_s0_rise_slot0 param='(q_s0_rise_slot0-open_s0_rise)*1e9'
.meas tran d_s0_rise_slot1 when v(slot1)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot1 when v(xdrv.slot1_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot1 param='(open_s0_rise-d_s0_rise_slot1)*1e9'
.meas tran delay_s0_rise_slot1 param='(q_s0_rise_slot1-open_s0_rise)*1e9'
.meas tran d_s0_rise_slot2 when v(slot2)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot2 when v(xdrv.slot2_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot2 param='(open_s0_rise-d_s0_rise_slot2)*1e9'
.meas tran delay_s0_rise_slot2 param='(q_s0_rise_slot2-open_s0_rise)*1e9'
.meas tran d_s0_rise_slot3 when v(slot3)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot3 when v(xdrv.slot3_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot3 param='(open_s0_rise-d_s0_rise_slot3)*1e9'
.meas tran delay_s0_rise_slot3 param='(q_s0_rise_slot3-open_s0_rise)*1e9'
.meas tran d_s0_rise_slot4 when v(slot4)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot4 when v(xdrv.slot4_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot4 param='(open_s0_rise-d_s0_rise_slot4)*1e9'
.meas tran delay_s0_rise_slot4 param='(q_s0_rise_slot4-open_s0_rise)*1e9'
.meas tran d_s0_rise_slot5 when v(slot5)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot5 when v(xdrv.slot5_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot5 param='(open_s0_rise-d_s0_rise_slot5)*1e9'
.meas tran delay_s0_rise_slot5 param='(q_s0_rise_slot5-open_s0_rise)*1e9'
.meas tran d_s0_rise_slot6 when v(slot6)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot6 when v(xdrv.slot6_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot6 param='(open_s0_rise-d_s0_rise_slot6)*1e9'
.meas tran delay_s0_rise_slot6 param='(q_s0_rise_slot6-open_s0_rise)*1e9'
.meas tran d_s0_rise_slot7 when v(slot7)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran q_s0_rise_slot7 when v(xdrv.slot7_q)='vdd/2' rise=1 td='t_first+0*tclk-1.5n'
.meas tran lead_s0_rise_slot7 param='(open_s0_rise-d_s0_rise_slot7)*1e9'
.meas tran delay_s0_rise_slot7 param='(q_s0_rise_slot7-open_s0_rise)*1e9'
* set-up, D falls, offset set 0
.meas tran open_s0_fall when v(clk_g)='vdd/2' fall=1 td='t_first+1*tclk-1n'
.meas tran d_s0_fall_slot0 when v(slot0)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot0 when v(xdrv.slot0_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot0 param='(open_s0_fall-d_s0_fall_slot0)*1e9'
.meas tran delay_s0_fall_slot0 param='(q_s0_fall_slot0-open_s0_fall)*1e9'
.meas tran d_s0_fall_slot1 when v(slot1)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot1 when v(xdrv.slot1_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot1 param='(open_s0_fall-d_s0_fall_slot1)*1e9'
.meas tran delay_s0_fall_slot1 param='(q_s0_fall_slot1-open_s0_fall)*1e9'
.meas tran d_s0_fall_slot2 when v(slot2)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot2 when v(xdrv.slot2_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot2 param='(open_s0_fall-d_s0_fall_slot2)*1e9'
.meas tran delay_s0_fall_slot2 param='(q_s0_fall_slot2-open_s0_fall)*1e9'
.meas tran d_s0_fall_slot3 when v(slot3)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot3 when v(xdrv.slot3_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot3 param='(open_s0_fall-d_s0_fall_slot3)*1e9'
.meas tran delay_s0_fall_slot3 param='(q_s0_fall_slot3-open_s0_fall)*1e9'
.meas tran d_s0_fall_slot4 when v(slot4)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot4 when v(xdrv.slot4_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot4 param='(open_s0_fall-d_s0_fall_slot4)*1e9'
.meas tran delay_s0_fall_slot4 param='(q_s0_fall_slot4-open_s0_fall)*1e9'
.meas tran d_s0_fall_slot5 when v(slot5)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot5 when v(xdrv.slot5_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot5 param='(open_s0_fall-d_s0_fall_slot5)*1e9'
.meas tran delay_s0_fall_slot5 param='(q_s0_fall_slot5-open_s0_fall)*1e9'
.meas tran d_s0_fall_slot6 when v(slot6)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot6 when v(xdrv.slot6_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot6 param='(open_s0_fall-d_s0_fall_slot6)*1e9'
.meas tran delay_s0_fall_slot6 param='(q_s0_fall_slot6-open_s0_fall)*1e9'
.meas tran d_s0_fall_slot7 when v(slot7)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran q_s0_fall_slot7 when v(xdrv.slot7_q)='vdd/2' fall=1 td='t_first+1*tclk-1.5n'
.meas tran lead_s0_fall_slot7 param='(open_s0_fall-d_s0_fall_slot7)*1e9'
.meas tran delay_s0_fall_slot7 param='(q_s0_fall_slot7-open_s0_fall)*1e9'
* set-up, D rises, offset set 1
.meas tran open_s1_rise when v(clk_g)='vdd/2' fall=1 td='t_first+2*tclk-1n'
.meas tran d_s1_rise_slot0 when v(slot0)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot0 when v(xdrv.slot0_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot0 param='(open_s1_rise-d_s1_rise_slot0)*1e9'
.meas tran delay_s1_rise_slot0 param='(q_s1_rise_slot0-open_s1_rise)*1e9'
.meas tran d_s1_rise_slot1 when v(slot1)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot1 when v(xdrv.slot1_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot1 param='(open_s1_rise-d_s1_rise_slot1)*1e9'
.meas tran delay_s1_rise_slot1 param='(q_s1_rise_slot1-open_s1_rise)*1e9'
.meas tran d_s1_rise_slot2 when v(slot2)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot2 when v(xdrv.slot2_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot2 param='(open_s1_rise-d_s1_rise_slot2)*1e9'
.meas tran delay_s1_rise_slot2 param='(q_s1_rise_slot2-open_s1_rise)*1e9'
.meas tran d_s1_rise_slot3 when v(slot3)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot3 when v(xdrv.slot3_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot3 param='(open_s1_rise-d_s1_rise_slot3)*1e9'
.meas tran delay_s1_rise_slot3 param='(q_s1_rise_slot3-open_s1_rise)*1e9'
.meas tran d_s1_rise_slot4 when v(slot4)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot4 when v(xdrv.slot4_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot4 param='(open_s1_rise-d_s1_rise_slot4)*1e9'
.meas tran delay_s1_rise_slot4 param='(q_s1_rise_slot4-open_s1_rise)*1e9'
.meas tran d_s1_rise_slot5 when v(slot5)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot5 when v(xdrv.slot5_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot5 param='(open_s1_rise-d_s1_rise_slot5)*1e9'
.meas tran delay_s1_rise_slot5 param='(q_s1_rise_slot5-open_s1_rise)*1e9'
.meas tran d_s1_rise_slot6 when v(slot6)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot6 when v(xdrv.slot6_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot6 param='(open_s1_rise-d_s1_rise_slot6)*1e9'
.meas tran delay_s1_rise_slot6 param='(q_s1_rise_slot6-open_s1_rise)*1e9'
.meas tran d_s1_rise_slot7 when v(slot7)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran q_s1_rise_slot7 when v(xdrv.slot7_q)='vdd/2' rise=1 td='t_first+2*tclk-1.5n'
.meas tran lead_s1_rise_slot7 param='(open_s1_rise-d_s1_rise_slot7)*1e9'
.meas tran delay_s1_rise_slot7 param='(q_s1_rise_slot7-open_s1_rise)*1e9'
* set-up, D falls, offset set 1
.meas tran open_s1_fall when v(clk_g)='vdd/2' fall=1 td='t_first+3*tclk-1n'
.meas tran d_s1_fall_slot0 when v(slot0)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot0 when v(xdrv.slot0_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot0 param='(open_s1_fall-d_s1_fall_slot0)*1e9'
.meas tran delay_s1_fall_slot0 param='(q_s1_fall_slot0-open_s1_fall)*1e9'
.meas tran d_s1_fall_slot1 when v(slot1)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot1 when v(xdrv.slot1_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot1 param='(open_s1_fall-d_s1_fall_slot1)*1e9'
.meas tran delay_s1_fall_slot1 param='(q_s1_fall_slot1-open_s1_fall)*1e9'
.meas tran d_s1_fall_slot2 when v(slot2)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot2 when v(xdrv.slot2_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot2 param='(open_s1_fall-d_s1_fall_slot2)*1e9'
.meas tran delay_s1_fall_slot2 param='(q_s1_fall_slot2-open_s1_fall)*1e9'
.meas tran d_s1_fall_slot3 when v(slot3)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot3 when v(xdrv.slot3_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot3 param='(open_s1_fall-d_s1_fall_slot3)*1e9'
.meas tran delay_s1_fall_slot3 param='(q_s1_fall_slot3-open_s1_fall)*1e9'
.meas tran d_s1_fall_slot4 when v(slot4)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot4 when v(xdrv.slot4_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot4 param='(open_s1_fall-d_s1_fall_slot4)*1e9'
.meas tran delay_s1_fall_slot4 param='(q_s1_fall_slot4-open_s1_fall)*1e9'
.meas tran d_s1_fall_slot5 when v(slot5)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot5 when v(xdrv.slot5_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot5 param='(open_s1_fall-d_s1_fall_slot5)*1e9'
.meas tran delay_s1_fall_slot5 param='(q_s1_fall_slot5-open_s1_fall)*1e9'
.meas tran d_s1_fall_slot6 when v(slot6)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot6 when v(xdrv.slot6_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot6 param='(open_s1_fall-d_s1_fall_slot6)*1e9'
.meas tran delay_s1_fall_slot6 param='(q_s1_fall_slot6-open_s1_fall)*1e9'
.meas tran d_s1_fall_slot7 when v(slot7)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran q_s1_fall_slot7 when v(xdrv.slot7_q)='vdd/2' fall=1 td='t_first+3*tclk-1.5n'
.meas tran lead_s1_fall_slot7 param='(open_s1_fall-d_s1_fall_slot7)*1e9'
.meas tran delay_s1_fall_slot7 param='(q_s1_fall_slot7-open_s1_fall)*1e9'
* hold, D rises after the latch closes, offset set 0
.meas tran close_h0_rise when v(clk_g)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran d_h0_rise_slot0 when v(slot0)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot0 param='(d_h0_rise_slot0-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot0 max v(xdrv.slot0_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
.meas tran d_h0_rise_slot1 when v(slot1)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot1 param='(d_h0_rise_slot1-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot1 max v(xdrv.slot1_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
.meas tran d_h0_rise_slot2 when v(slot2)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot2 param='(d_h0_rise_slot2-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot2 max v(xdrv.slot2_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
.meas tran d_h0_rise_slot3 when v(slot3)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot3 param='(d_h0_rise_slot3-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot3 max v(xdrv.slot3_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
.meas tran d_h0_rise_slot4 when v(slot4)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot4 param='(d_h0_rise_slot4-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot4 max v(xdrv.slot4_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
.meas tran d_h0_rise_slot5 when v(slot5)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot5 param='(d_h0_rise_slot5-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot5 max v(xdrv.slot5_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
.meas tran d_h0_rise_slot6 when v(slot6)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot6 param='(d_h0_rise_slot6-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot6 max v(xdrv.slot6_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
.meas tran d_h0_rise_slot7 when v(slot7)='vdd/2' rise=1 td='t_first+4*tclk+1.5n'
.meas tran lag_h0_rise_slot7 param='(d_h0_rise_slot7-close_h0_rise)*1e9'
.meas tran q_h0_rise_slot7 max v(xdrv.slot7_q) from='t_first+4*tclk+2n' to='t_first+5*tclk-0.2n'
* hold, D falls after the latch closes, offset set 0
.meas tran close_h0_fall when v(clk_g)='vdd/2' rise=1 td='t_first+5*tclk+1.5n'
.meas tran d_h0_fall_slot0 when v(slot0)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot0 param='(d_h0_fall_slot0-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot0 min par('v(xdrv.slot0_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
.meas tran d_h0_fall_slot1 when v(slot1)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot1 param='(d_h0_fall_slot1-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot1 min par('v(xdrv.slot1_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
.meas tran d_h0_fall_slot2 when v(slot2)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot2 param='(d_h0_fall_slot2-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot2 min par('v(xdrv.slot2_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
.meas tran d_h0_fall_slot3 when v(slot3)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot3 param='(d_h0_fall_slot3-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot3 min par('v(xdrv.slot3_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
.meas tran d_h0_fall_slot4 when v(slot4)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot4 param='(d_h0_fall_slot4-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot4 min par('v(xdrv.slot4_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
.meas tran d_h0_fall_slot5 when v(slot5)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot5 param='(d_h0_fall_slot5-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot5 min par('v(xdrv.slot5_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
.meas tran d_h0_fall_slot6 when v(slot6)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot6 param='(d_h0_fall_slot6-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot6 min par('v(xdrv.slot6_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
.meas tran d_h0_fall_slot7 when v(slot7)='vdd/2' fall=1 td='t_first+5*tclk+1.5n'
.meas tran lag_h0_fall_slot7 param='(d_h0_fall_slot7-close_h0_fall)*1e9'
.meas tran q_h0_fall_slot7 min par('v(xdrv.slot7_q)-v(vdd_sw)') from='t_first+5*tclk+2n' to='t_first+6*tclk-0.2n'
* hold, D rises after the latch closes, offset set 1
.meas tran close_h1_rise when v(clk_g)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran d_h1_rise_slot0 when v(slot0)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot0 param='(d_h1_rise_slot0-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot0 max v(xdrv.slot0_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
.meas tran d_h1_rise_slot1 when v(slot1)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot1 param='(d_h1_rise_slot1-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot1 max v(xdrv.slot1_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
.meas tran d_h1_rise_slot2 when v(slot2)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot2 param='(d_h1_rise_slot2-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot2 max v(xdrv.slot2_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
.meas tran d_h1_rise_slot3 when v(slot3)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot3 param='(d_h1_rise_slot3-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot3 max v(xdrv.slot3_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
.meas tran d_h1_rise_slot4 when v(slot4)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot4 param='(d_h1_rise_slot4-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot4 max v(xdrv.slot4_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
.meas tran d_h1_rise_slot5 when v(slot5)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot5 param='(d_h1_rise_slot5-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot5 max v(xdrv.slot5_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
.meas tran d_h1_rise_slot6 when v(slot6)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot6 param='(d_h1_rise_slot6-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot6 max v(xdrv.slot6_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
.meas tran d_h1_rise_slot7 when v(slot7)='vdd/2' rise=1 td='t_first+6*tclk+1.5n'
.meas tran lag_h1_rise_slot7 param='(d_h1_rise_slot7-close_h1_rise)*1e9'
.meas tran q_h1_rise_slot7 max v(xdrv.slot7_q) from='t_first+6*tclk+2n' to='t_first+7*tclk-0.2n'
* hold, D falls after the latch closes, offset set 1
.meas tran close_h1_fall when v(clk_g)='vdd/2' rise=1 td='t_first+7*tclk+1.5n'
.meas tran d_h1_fall_slot0 when v(slot0)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot0 param='(d_h1_fall_slot0-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot0 min par('v(xdrv.slot0_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'
.meas tran d_h1_fall_slot1 when v(slot1)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot1 param='(d_h1_fall_slot1-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot1 min par('v(xdrv.slot1_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'
.meas tran d_h1_fall_slot2 when v(slot2)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot2 param='(d_h1_fall_slot2-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot2 min par('v(xdrv.slot2_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'
.meas tran d_h1_fall_slot3 when v(slot3)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot3 param='(d_h1_fall_slot3-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot3 min par('v(xdrv.slot3_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'
.meas tran d_h1_fall_slot4 when v(slot4)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot4 param='(d_h1_fall_slot4-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot4 min par('v(xdrv.slot4_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'
.meas tran d_h1_fall_slot5 when v(slot5)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot5 param='(d_h1_fall_slot5-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot5 min par('v(xdrv.slot5_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'
.meas tran d_h1_fall_slot6 when v(slot6)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot6 param='(d_h1_fall_slot6-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot6 min par('v(xdrv.slot6_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'
.meas tran d_h1_fall_slot7 when v(slot7)='vdd/2' fall=1 td='t_first+7*tclk+1.5n'
.meas tran lag_h1_fall_slot7 param='(d_h1_fall_slot7-close_h1_fall)*1e9'
.meas tran q_h1_fall_slot7 min par('v(xdrv.slot7_q)-v(vdd_sw)') from='t_first+7*tclk+2n' to='t_first+8*tclk-0.2n'

.end
