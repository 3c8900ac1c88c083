* AGAS phase driver

.subckt agas_phase_driver clk_g slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win pd ready_in
+ phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7 phi_ha phi_hb phi_ra phi_rb sar_sample ready vdd_sw vss

* Own gates use pfet_01v8, because the kit cells' hvt PMOS is 1.5 times weaker at ss (tables/gmid_pfet_01v8*.csv,
* 82 against 56 uA/um at L 0.15 and |vgs| 1.6 V). Each driver takes half its swing in about 0.1 ns at ss,
* with 347 uA/um for nfet_01v8 and 82 uA/um for pfet_01v8 from the same tables.

* retiming latches, open while clk is high
xlatch_slot0 slot0 clk_g vss vss vdd_sw vdd_sw slot0_q slot0_qn sky130_fd_sc_hd__dlxbn_1
xlatch_slot1 slot1 clk_g vss vss vdd_sw vdd_sw slot1_q slot1_qn sky130_fd_sc_hd__dlxbn_1
xlatch_slot2 slot2 clk_g vss vss vdd_sw vdd_sw slot2_q slot2_qn sky130_fd_sc_hd__dlxbn_1
xlatch_slot3 slot3 clk_g vss vss vdd_sw vdd_sw slot3_q slot3_qn sky130_fd_sc_hd__dlxbn_1
xlatch_slot4 slot4 clk_g vss vss vdd_sw vdd_sw slot4_q slot4_qn sky130_fd_sc_hd__dlxbn_1
xlatch_slot5 slot5 clk_g vss vss vdd_sw vdd_sw slot5_q slot5_qn sky130_fd_sc_hd__dlxbn_1
xlatch_slot6 slot6 clk_g vss vss vdd_sw vdd_sw slot6_q slot6_qn sky130_fd_sc_hd__dlxbn_1
xlatch_slot7 slot7 clk_g vss vss vdd_sw vdd_sw slot7_q slot7_qn sky130_fd_sc_hd__dlxbn_1
xlatch_hold_a hold_a clk_g vss vss vdd_sw vdd_sw hold_a_q hold_a_qn sky130_fd_sc_hd__dlxbn_1
xlatch_hold_b hold_b clk_g vss vss vdd_sw vdd_sw hold_b_q hold_b_qn sky130_fd_sc_hd__dlxbn_1
xlatch_sar sar_win clk_g vss vss vdd_sw vdd_sw sar_q sar_qn sky130_fd_sc_hd__dlxbn_1
xlatch_ready ready_in clk_g vss vss vdd_sw vdd_sw ready_q sky130_fd_sc_hd__dlxtn_1
cclk_g clk_g vss 15f $ clk_g spine, estimate

* The half-period copies stay high across the next rising clk edge. They hold the hold phases off
* and the SAR window open while the slot latches change, so that no glitch can pass.
xlatch_slot3_late slot3_q clk_g vss vss vdd_sw vdd_sw slot3_late slot3_late_n sky130_fd_sc_hd__dlxbp_1
xlatch_slot7_late slot7_q clk_g vss vss vdd_sw vdd_sw slot7_late slot7_late_n sky130_fd_sc_hd__dlxbp_1
xlatch_sar_late sar_q clk_g vss vss vdd_sw vdd_sw sar_late sar_late_n sky130_fd_sc_hd__dlxbp_1

* steering done
xsteer0_n0 steer0_s0 phi_t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer0_n1 steer0_n slot0_q steer0_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer0_n2 steer0_s1 phi_t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer0_n3 steer0_n slot1_q steer0_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer0_p0 steer0_s2 slot0_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer0_p1 steer0_s2 phi_t0 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer0_p2 steer0_n slot1_q steer0_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer0_p3 steer0_n phi_t1 steer0_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer1_n0 steer1_s0 phi_t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer1_n1 steer1_n slot2_q steer1_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer1_n2 steer1_s1 phi_t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer1_n3 steer1_n slot3_q steer1_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer1_p0 steer1_s2 slot2_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer1_p1 steer1_s2 phi_t2 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer1_p2 steer1_n slot3_q steer1_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer1_p3 steer1_n phi_t3 steer1_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer2_n0 steer2_s0 phi_t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer2_n1 steer2_n slot4_q steer2_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer2_n2 steer2_s1 phi_t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer2_n3 steer2_n slot5_q steer2_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer2_p0 steer2_s2 slot4_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer2_p1 steer2_s2 phi_t4 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer2_p2 steer2_n slot5_q steer2_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer2_p3 steer2_n phi_t5 steer2_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer3_n0 steer3_s0 phi_t6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer3_n1 steer3_n slot6_q steer3_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer3_n2 steer3_s1 phi_t7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer3_n3 steer3_n slot7_q steer3_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteer3_p0 steer3_s2 slot6_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer3_p1 steer3_s2 phi_t6 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer3_p2 steer3_n slot7_q steer3_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteer3_p3 steer3_n phi_t7 steer3_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xsteered_n0 steered_s0 steer0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xsteered_n1 steered_s1 steer1_n steered_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xsteered_n2 steered_s2 steer2_n steered_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xsteered_n3 steered steer3_n steered_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xsteered_p0 steered steer0_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteered_p1 steered steer1_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteered_p2 steered steer2_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xsteered_p3 steered steer3_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* input switch phase
xin_gate_n0 in_gate_s0 steered vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series, drives 8 um
xin_gate_n1 phi_in_n clk_g in_gate_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series, drives 8 um
xin_gate_p0 phi_in_n steered vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 8 um
xin_gate_p1 phi_in_n clk_g vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 8 um
xdrive_in_n phi_in phi_in_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 fF in 0.1 ns
xdrive_in_p phi_in phi_in_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 fF in 0.1 ns
xclamp_phi_in phi_in pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* Each steering phase sets once its slot is latched and its neighbour and its bank reset are low,
* and then holds itself until phi_in has opened the input switch.
* steering phase 0
xset0_n0 set0 slot0_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset0_n1 set0 phi_ra vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset0_n2 set0 phi_t7 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset0_p0 set0_s0 slot0_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset0_p1 set0_s1 phi_ra set0_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset0_p2 set0 phi_t7 set0_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep0_n0 keep0_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep0_n1 phi_t0_n phi_t0 keep0_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep0_n2 phi_t0_n set0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep0_p0 keep0_s1 phi_t0 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep0_p1 keep0_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep0_p2 phi_t0_n set0 keep0_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t0_n phi_t0 phi_t0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t0_p phi_t0 phi_t0_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t0 phi_t0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* steering phase 1
xset1_n0 set1 slot1_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset1_n1 set1 phi_ra vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset1_n2 set1 phi_t0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset1_p0 set1_s0 slot1_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset1_p1 set1_s1 phi_ra set1_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset1_p2 set1 phi_t0 set1_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep1_n0 keep1_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep1_n1 phi_t1_n phi_t1 keep1_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep1_n2 phi_t1_n set1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep1_p0 keep1_s1 phi_t1 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep1_p1 keep1_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep1_p2 phi_t1_n set1 keep1_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t1_n phi_t1 phi_t1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t1_p phi_t1 phi_t1_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t1 phi_t1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* steering phase 2
xset2_n0 set2 slot2_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset2_n1 set2 phi_ra vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset2_n2 set2 phi_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset2_p0 set2_s0 slot2_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset2_p1 set2_s1 phi_ra set2_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset2_p2 set2 phi_t1 set2_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep2_n0 keep2_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep2_n1 phi_t2_n phi_t2 keep2_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep2_n2 phi_t2_n set2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep2_p0 keep2_s1 phi_t2 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep2_p1 keep2_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep2_p2 phi_t2_n set2 keep2_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t2_n phi_t2 phi_t2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t2_p phi_t2 phi_t2_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t2 phi_t2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* steering phase 3
xset3_n0 set3 slot3_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset3_n1 set3 phi_ra vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset3_n2 set3 phi_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset3_p0 set3_s0 slot3_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset3_p1 set3_s1 phi_ra set3_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset3_p2 set3 phi_t2 set3_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep3_n0 keep3_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep3_n1 phi_t3_n phi_t3 keep3_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep3_n2 phi_t3_n set3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep3_p0 keep3_s1 phi_t3 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep3_p1 keep3_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep3_p2 phi_t3_n set3 keep3_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t3_n phi_t3 phi_t3_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t3_p phi_t3 phi_t3_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t3 phi_t3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* steering phase 4
xset4_n0 set4 slot4_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset4_n1 set4 phi_rb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset4_n2 set4 phi_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset4_p0 set4_s0 slot4_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset4_p1 set4_s1 phi_rb set4_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset4_p2 set4 phi_t3 set4_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep4_n0 keep4_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep4_n1 phi_t4_n phi_t4 keep4_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep4_n2 phi_t4_n set4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep4_p0 keep4_s1 phi_t4 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep4_p1 keep4_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep4_p2 phi_t4_n set4 keep4_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t4_n phi_t4 phi_t4_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t4_p phi_t4 phi_t4_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t4 phi_t4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* steering phase 5
xset5_n0 set5 slot5_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset5_n1 set5 phi_rb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset5_n2 set5 phi_t4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset5_p0 set5_s0 slot5_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset5_p1 set5_s1 phi_rb set5_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset5_p2 set5 phi_t4 set5_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep5_n0 keep5_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep5_n1 phi_t5_n phi_t5 keep5_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep5_n2 phi_t5_n set5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep5_p0 keep5_s1 phi_t5 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep5_p1 keep5_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep5_p2 phi_t5_n set5 keep5_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t5_n phi_t5 phi_t5_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t5_p phi_t5 phi_t5_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t5 phi_t5 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* steering phase 6
xset6_n0 set6 slot6_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset6_n1 set6 phi_rb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset6_n2 set6 phi_t5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset6_p0 set6_s0 slot6_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset6_p1 set6_s1 phi_rb set6_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset6_p2 set6 phi_t5 set6_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep6_n0 keep6_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep6_n1 phi_t6_n phi_t6 keep6_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep6_n2 phi_t6_n set6 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep6_p0 keep6_s1 phi_t6 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep6_p1 keep6_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep6_p2 phi_t6_n set6 keep6_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t6_n phi_t6 phi_t6_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t6_p phi_t6 phi_t6_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t6 phi_t6 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* steering phase 7
xset7_n0 set7 slot7_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset7_n1 set7 phi_rb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset7_n2 set7 phi_t6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xset7_p0 set7_s0 slot7_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset7_p1 set7_s1 phi_rb set7_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xset7_p2 set7 phi_t6 set7_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, drives 4 um
xkeep7_n0 keep7_s0 phi_in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep7_n1 phi_t7_n phi_t7 keep7_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xkeep7_n2 phi_t7_n set7 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single
xkeep7_p0 keep7_s1 phi_t7 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep7_p1 keep7_s1 phi_in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xkeep7_p2 phi_t7_n set7 keep7_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xdrive_t7_n phi_t7 phi_t7_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF in 0.1 ns
xdrive_t7_p phi_t7 phi_t7_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 70 fF in 0.1 ns
xclamp_phi_t7 phi_t7 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* bank A hold
xend_a_n0 end_a_s0 slot7_q vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xend_a_n1 end_a_n clk_g end_a_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xend_a_p0 end_a_n slot7_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xend_a_p1 end_a_n clk_g vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xfree_a_n0 free_a phi_rb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xfree_a_n1 free_a phi_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xfree_a_p0 free_a_s0 phi_rb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xfree_a_p1 free_a phi_t3 free_a_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xwindow_a_n0 window_a hold_a_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xwindow_a_n1 window_a slot7_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xwindow_a_p0 window_a_s0 hold_a_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xwindow_a_p1 window_a slot7_late window_a_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xhold_a_n0 hold_a_s0 window_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xhold_a_n1 hold_a_s1 end_a_n hold_a_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xhold_a_n2 phi_ha_n free_a hold_a_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xhold_a_p0 phi_ha_n window_a vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 um
xhold_a_p1 phi_ha_n end_a_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 um
xhold_a_p2 phi_ha_n free_a vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 um
xdrive_ha_n phi_ha phi_ha_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 150 fF in 0.12 ns
xdrive_ha_p phi_ha phi_ha_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 150 fF in 0.12 ns
xsense_ha_n phi_ha_b phi_ha vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xsense_ha_p phi_ha_b phi_ha vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xclamp_phi_ha phi_ha pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* bank B hold
xend_b_n0 end_b_s0 slot3_q vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xend_b_n1 end_b_n clk_g end_b_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xend_b_p0 end_b_n slot3_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xend_b_p1 end_b_n clk_g vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xfree_b_n0 free_b phi_ra vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xfree_b_n1 free_b phi_t7 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xfree_b_p0 free_b_s0 phi_ra vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xfree_b_p1 free_b phi_t7 free_b_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xwindow_b_n0 window_b hold_b_qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xwindow_b_n1 window_b slot3_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xwindow_b_p0 window_b_s0 hold_b_qn vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xwindow_b_p1 window_b slot3_late window_b_s0 vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xhold_b_n0 hold_b_s0 window_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xhold_b_n1 hold_b_s1 end_b_n hold_b_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xhold_b_n2 phi_hb_n free_b hold_b_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xhold_b_p0 phi_hb_n window_b vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 um
xhold_b_p1 phi_hb_n end_b_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 um
xhold_b_p2 phi_hb_n free_b vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 um
xdrive_hb_n phi_hb phi_hb_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 150 fF in 0.12 ns
xdrive_hb_p phi_hb phi_hb_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 150 fF in 0.12 ns
xsense_hb_n phi_hb_b phi_hb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ logic
xsense_hb_p phi_hb_b phi_hb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
xclamp_phi_hb phi_hb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* bank A reset
xreset_a_n0 reset_a_s0 phi_ha_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_a_n1 reset_a_s1 clk_g reset_a_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_a_n2 reset_a_s1 slot7_late reset_a_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_a_n3 phi_ra_n slot7_q reset_a_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_a_p0 phi_ra_n slot7_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single, drives 15 um
xreset_a_p1 phi_ra_n phi_ha_b vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single, drives 15 um
xreset_a_p2 reset_a_s2 slot7_late vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, drives 15 um
xreset_a_p3 phi_ra_n clk_g reset_a_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, drives 15 um
xdrive_ra_n phi_ra phi_ra_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 150 fF in 0.12 ns
xdrive_ra_p phi_ra phi_ra_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 150 fF in 0.12 ns
xclamp_phi_ra phi_ra pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* bank B reset
xreset_b_n0 reset_b_s0 phi_hb_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_b_n1 reset_b_s1 clk_g reset_b_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_b_n2 reset_b_s1 slot3_late reset_b_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_b_n3 phi_rb_n slot3_q reset_b_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, drives 15 um
xreset_b_p0 phi_rb_n slot3_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single, drives 15 um
xreset_b_p1 phi_rb_n phi_hb_b vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single, drives 15 um
xreset_b_p2 reset_b_s2 slot3_late vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, drives 15 um
xreset_b_p3 phi_rb_n clk_g reset_b_s2 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, drives 15 um
xdrive_rb_n phi_rb phi_rb_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 150 fF in 0.12 ns
xdrive_rb_p phi_rb phi_rb_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 150 fF in 0.12 ns
xclamp_phi_rb phi_rb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* SAR window
xsar_n0 sar_s0 clk_g vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xsar_n1 sar_s0 sar_late vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xsar_n2 sar_sample_n sar_q sar_s0 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series
xsar_p0 sar_s1 sar_late vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xsar_p1 sar_sample_n clk_g sar_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xsar_p2 sar_sample_n sar_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single
xdrive_sar_n sar_sample sar_sample_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF in 0.1 ns
xdrive_sar_p sar_sample sar_sample_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 fF in 0.1 ns
xclamp_sar_sample sar_sample pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

* ready rises only once the SAR instant that it comes with is over, then holds itself
xsense_sar_n sar_sample_b sar_sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xsense_sar_p sar_sample_b sar_sample vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xready_n0 ready_s0 sar_sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two in series
xready_n1 ready_s0 ready vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two in series
xready_n2 ready_n ready_q ready_s0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two in series
xready_p0 ready_s1 ready vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xready_p1 ready_n sar_sample_b ready_s1 vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xready_p2 ready_n ready_q vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single
xdrive_ready_n ready ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 20 fF pin load, not timing-critical
xdrive_ready_p ready ready_n vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF pin load, not timing-critical
xclamp_ready ready pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds against leakage only

.ends agas_phase_driver
