* AGAS sampling core

.include cells/agas_bootstrap_switch.spice
.include cells/agas_tap_bank.spice

.subckt agas_core vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd vss

* input switches
xbootp vinp samp_p phi_in vdd vss agas_bootstrap_switch
xbootn vinn samp_n phi_in vdd vss agas_bootstrap_switch

* banks, A on slots 0 to 3 and B on slots 4 to 7
xbank_ap samp_p gp vcm phi_t0 phi_t1 phi_t2 phi_t3 phi_ha phi_ra vss agas_tap_bank
xbank_bp samp_p gp vcm phi_t4 phi_t5 phi_t6 phi_t7 phi_hb phi_rb vss agas_tap_bank
xbank_an samp_n gn vcm phi_t0 phi_t1 phi_t2 phi_t3 phi_ha phi_ra vss agas_tap_bank
xbank_bn samp_n gn vcm phi_t4 phi_t5 phi_t6 phi_t7 phi_hb phi_rb vss agas_tap_bank

* g-node reset
* 1300 ohm at ss_cold (switch_ron.csv) into C_g, 0.1 ns. Minimum width, as its drain adds to C_g.
xreset_pa vcm phi_ra gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_pb vcm phi_rb gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_na vcm phi_ra gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_nb vcm phi_rb gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends agas_core
