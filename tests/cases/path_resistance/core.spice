* a two-unit core a side, resistances chosen for exact answers
.subckt agas_core vinp vinn gp gn vss
Rw0 vinp vinp__t0 2
X0 vinp__t0 xbootp_gate samp_p__t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Rw1 samp_p__t0 samp_p__n1 1
Rw2 samp_p__n1 samp_p__t1 3
Rw3 samp_p__n1 samp_p__t2 6
X1 xbank_ap_unit_0 phi_t0 samp_p__t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X2 xbank_ap_unit_1 phi_t1 samp_p__t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Rw4 vinn vinn__t0 1
X3 samp_n__t0 xbootn_gate vinn__t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Rw5 samp_n__t0 samp_n__t1 4
Rw6 samp_n__t0 samp_n__t1 4
X4 samp_n__t1 phi_t0 xbank_an_unit_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Rw7 gp gp__n1 2
Rw8 gp__n1 gp__t1 1
Rw9 gp__n1 gp__t2 3
X5 xbank_ap_unit_0 phi_ha gp__t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X6 gp__t2 phi_hb xbank_bp_unit_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X7 gp__t1 phi_ra vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw10 gn gn__t1 2
X8 xbank_an_unit_0 phi_ha gn__t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends agas_core
