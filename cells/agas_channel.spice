* AGAS differential channel: bias, sequencer, phase driver, sampling core and followers
.include cells/agas_core.spice

.subckt agas_channel vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd vss

* bias, power-down, clock gate and rail-good reset
xbias ibias pd clk vdd vdd_sw pbias clk_g rst_n vss agas_bias

* sequencer on vdd_sw, kit cells
xsequencer clk_g rst_n slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win ready_in
+ vdd_sw vss agas_sequencer

* phases
xdriver clk_g slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 hold_a hold_b sar_win rst_n ready_in
+ phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7 phi_ha phi_hb phi_ra phi_rb sar_sample ready
+ vdd vdd_sw vss agas_phase_driver

* sampling core
xcore vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd vss agas_core

* followers
xfollower_p gp voutp pbias vdd vss agas_source_follower
xfollower_n gn voutn pbias vdd vss agas_source_follower

* output wiring to the macro edge, estimate
cvoutp_wire voutp vss 30f
cvoutn_wire voutn vss 30f

.ends agas_channel
