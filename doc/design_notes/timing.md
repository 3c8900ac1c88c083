# Sequencer and phase driver

The channel's timing comes from two blocks on vdd_sw. The sequencer (rtl/agas_sequencer.sv, routed in sky130_fd_sc_hd cells) decides which slot of the frame comes next. The phase driver (cells/agas_phase_driver.spice) turns that into the thirteen switch phases, sar_sample and ready, with every edge on a clock edge and every order of the timing table held by an interlock rather than by a delay.

Both blocks run on clk_g, the inverted clock from the clock gate in the bias block. The sequencer's flops load on the rising edge of clk_g, which is the falling edge of clk, and its outputs are small decodes of those flops, so each signal has settled well before the next rising clk edge, half a period later. The phase driver's latches are open while clk is high. They take each signal at that rising edge and start the phase from it, so no decode lies between a clock edge and a phase.

## Sequencer

A 4-bit Johnson counter is the slot itself. Bit 2 takes the majority of bits 0 to 2 instead of bit 1, which leaves the legal cycle unchanged and brings any illegal state back onto it within four clocks. Each slot is the AND of two adjacent counter bits (slot 0 is both end bits low, slot 4 both high), gated by the lap counter.

| State | Johnson bits 3..0 | Decode |
|---|---|---|
| slot 0 | 0000 | not bit 3 and not bit 0 |
| slot 1 | 0001 | bit 0 and not bit 1 |
| slot 2 | 0011 | bit 1 and not bit 2 |
| slot 3 | 0111 | bit 2 and not bit 3 |
| slot 4 | 1111 | bit 3 and bit 0 |
| slot 5 | 1110 | bit 1 and not bit 0 |
| slot 6 | 1100 | bit 2 and not bit 1 |
| slot 7 | 1000 | bit 3 and not bit 2 |

A 2-bit lap counter counts the frames since reset: 0 and 1 are idle laps (16 clocks) while the follower bias settles, 2 is the first frame, 3 is normal running. It steps as the counter leaves slot 7 and stops at 3. Every output is gated by it.

| Output | Decode |
|---|---|
| slot0 .. slot7 | the slot, from the first frame on |
| hold_a | Johnson bit 3 (slots 4 to 7), from the first frame on |
| hold_b | not bit 3 (slots 0 to 3), from the second frame on |
| sar_win | slots 5 and 6 from the first frame on, slots 1 and 2 from the second |
| ready | slot 7 of the first frame and every slot after it |

In the first frame bank B has never been sampled, so its hold and its SAR window stay off, while its reset at the end of slot 3 still runs and clears g before bank A's first hold. ready goes to the driver during slot 7 of the first frame, and the driver raises it after bank A's first SAR instant.

Yosys maps it to 8 dfrtp_1 flops (two for the reset synchroniser, four for the counter, two for the laps) and 24 gates, 375 transistors (tt Liberty, lpflow and probe cells excluded). The registered one-hot decode that it replaces had 20 flops and 24 gates, 711 transistors. After placement, repair and routing the block has 32 cells with 228 transistors and the tie cell's two resistors (Sequencer flow and logic bench). The outputs now change up to two gates after the flops, which the driver does not see, because its latches are closed while clk is low. Every phase bench ordering stays positive at all five corners (see Results).

| Port | Direction | Description |
|---|---|---|
| clk_g | in | inverted clock, flops load on its rising edge |
| rst_n | in | asynchronous reset, active low, on vdd levels, released through a two-flop synchroniser |
| slot0 .. slot7 | out | one-hot slot, half a period ahead of use |
| hold_a, hold_b | out | bank hold windows, half a period ahead of use |
| sar_win | out | SAR window slots, half a period ahead of use |
| ready | out | goes to the phase driver's ready_in |
| vdd_sw, vss | supply | |

The SPICE netlist is built from source by `make sequencer`, which routes the block with the stock OpenROAD flow and then runs

    python3 scripts/map_sequencer.py build/flow/results/sky130hd/agas_sequencer/base/6_final.v

to write build/sequencer/agas_sequencer.spice from the routed netlist (one .subckt of kit cells, pins in the RTL's port order and each cell's pins in the kit's own .subckt order, VPWR and VPB on vdd_sw, VGND and VNB on vss, fill and tap cells dropped). It stops with a message and a non-zero exit on any cell or pin that it can't map, and its first line names the routed netlist with its SHA-256, which the flow bench checks.

### Kit cells with junction areas

The kit's SPICE for sky130_fd_sc_hd gives its transistors no ad, as, pd or ps, so the sequencer would run with no junction capacitance. `make sequencer` therefore also runs

    python3 scripts/kit_cells.py

which has Magic extract exactly the cells that the routed netlist uses from the kit's own layouts (libs.ref/sky130_fd_sc_hd/mag, with the kit's Magic technology file) and writes them to build/kit_cells/sky130_fd_sc_hd_extracted.spice. Every transistor gets its junction areas and perimeters, and every cell keeps its own wiring capacitance (about 40 capacitors a cell, 870 for the 20 cells of the routed block). The file is never committed. The script fails the build when a cell's pins differ in name or order from the kit's .subckt line, when an extracted transistor or poly resistor differs from the kit's SPICE in model, W, L or nets (the kit's SPICE was extracted from the same layouts, so its internal net names match), when a transistor lacks a junction area, or when the written file does not read back with the kit's pin order.

signoff/agas.toml includes this file in place of the kit's sky130_fd_sc_hd.spice. signoff also writes the kit's own copy of each cell that a deck reaches into the run's cells.spice, but that comes after the header, and ngspice keeps the first definition of a subcircuit (the run logs of the unrouted mapping showed "redefinition of .subckt ..., ignored" for each of its 13 cells). The run folders of the phases bench on the routed block hold no kit cell in cells.spice, so there the extracted cells are the only copy. The bench-side kit cells (the inverters of the block benches and the SAR model) that are not in the sequencer still come from the kit's SPICE.

The RTL was checked in Icarus with a self-checking testbench outside the project. It compares every output with the expected frame for four frames after release, checks that no output is unknown once rst_n has fallen, finds the first slot 18 clk_g cycles after release (two for the synchroniser, sixteen idle), and forces each of the sixteen Johnson states. All checks passed, and every illegal state was back on the legal cycle within four clocks. The frame checks also passed on the mapped Verilog with the kit's cell models. The project's logic bench now makes these checks inside the channel model (Sequencer flow and logic bench).

## Phase driver

Twelve sequencer outputs are retimed by latches that are open while clk is high, and three latches that are open while clk is low make half-period copies of slot 3, slot 7 and sar_win. The latches are our own transmission-gate latches on nfet_01v8 and pfet_01v8 with junction areas, not kit cells (see the design failure notes). One local inverter makes clk_gb for all of them. Everything else is our own transistors with pfet_01v8, because the kit cells' hvt PMOS is 1.5 times weaker at ss and the rising edges set the interlock delays.

| Phase | Built from | Interlock |
|---|---|---|
| phi_in | clk_g and "steering done" | rises only when the phi_t of the latched slot is high |
| phi_t[k] | latched slot k, held by itself while phi_in_late (phi_in after two inverters) is high | sets only when phi_t[k-1] and its bank's phi_r are low, falls only after phi_in_late is low, so only once the main switch's gate is down (sampler note) |
| phi_ha | latched hold_a, ended by slot 7 and clk_g | rises only when phi_t3 and phi_rb are low |
| phi_ra | latched slot 7 and clk_g | rises only when phi_ha is low |
| sar_sample | latched sar_win and clk_g | |
| ready | latched ready | rises only after sar_sample has fallen, then holds itself |

Bank B is the same with slot 3, phi_t7 and phi_ra. Because phi_t[k] can only set once phi_t[k-1] is low, "the incoming phi_t is high" also means "the outgoing one is low", so phi_in needs only the first condition.

### Phases with an edge on each clock edge

phi_h, phi_r and sar_sample each have one edge on a rising clk and one on a falling clk. None of the falling-edge events is launched by the sequencer on that edge. Each is the AND of a signal latched at the previous rising edge (so it has been stable for half a period) and clk_g itself, and a half-period copy keeps the phase on across the next rising edge while the slot latches change. For example sar_sample rises as clk_g rises in slot 5, behind sar_win latched at t_5, and falls at t_7 when the latched sar_win goes low, with sar_late bridging t_6. The sequencer's delay after the falling edge therefore never reaches a phase, and a signal launched a period early never passes a transparent latch. The timing table held at all five corners (sar_sample width 7.43 to 7.58 ns against 7.5 ns, its rise 0.28 to 0.64 ns after t_5 + 2.5 ns, phi_r width 2.10 to 2.37 ns against 2.5 ns). Those figures came from the earlier deck with a stand-in kit nor2_8 for the clock gate, whose hvt PMOS made clk_g slow to rise at ss_cold. With the bias block's own gate the sar_sample width is 7.62 to 7.81 ns and phi_r 2.45 to 2.49 ns wide (Results).

### Reset and power-up

The driver takes rst_n from the bias block and makes its inverse, clear, with an inverter on the always-on vdd. clear empties every latch and drives the output clamps (NMOS to vss on every output, sar_sample and ready included). Because both sit on vdd and follow the rail-good reset, they hold while the header is still bringing vdd_sw up and let go only when vdd_sw is above 80 % of vdd. With every latch empty no phi_t is latched, so "steering done" is low, phi_in stays low and every steering keeper lets go. ready's own hold needs ready_q, so it cannot hold either. No other node holds state. The sequencer's flops stay reset two clk_g cycles longer, so the latches are refilled with zeros before the first slot.

| Port | Direction | Description |
|---|---|---|
| clk_g | in | inverted clock from the clock gate |
| slot0 .. slot7, hold_a, hold_b, sar_win | in | the sequencer's outputs, by the same names |
| rst_n | in | rail-good reset from the bias block, active low, on vdd levels |
| ready_in | in | the sequencer's ready |
| phi_in | out | input switch phase, high while tracking |
| phi_t0 .. phi_t7 | out | steering phases |
| phi_ha, phi_hb | out | bank hold (charge sharing) |
| phi_ra, phi_rb | out | bank and g-node reset |
| sar_sample | out | SAR window, its falling edge is the SAR instant |
| ready | out | high from the first valid SAR instant on |
| vdd | supply | always-on, for the clear inverter only |
| vdd_sw, vss | supply | |

clk_g carries the sequencer's 8 flops (the routed block has no clock tree of its own) and the driver's latches, clock inverter and gates. The bias block's NOR gate and two buffers drive it. Their rise follows the falling clk edge by 0.14 to 0.24 ns and their fall the rising edge by 0.12 to 0.23 ns, so clk_g is high for 2.476 ns at ss_cold and 2.485 to 2.507 ns elsewhere (Results), and the flow's SDC takes the shortest.

## Results

benches/phases.sp runs the channel's timing path as it is built: the bias block makes clk_g, vdd_sw and rst_n (ibias from the fixture's kit PMOS mirror, pd released at 5 ns through 50 ohm), the routed sequencer and the phase driver sit on vdd_sw, each behind its own current probe, and the driver drives the core with the followers and the fixture's SAR models on g and sar_sample. signoff substitutes the core's extraction (capacitance only), so each phase sees the drawn core's gates and wiring. The clock comes from the fixture, through 50 ohm with 100 ps edges. The deck finds the first frame from the first phi_t0 after the rst_n release, because the release moves by a clock between corners, and measures the frame after it.

The table comes from the phases runs of the clean-clone CI run of commit bc3c475 (routed sequencer, extracted core, the other blocks as schematics). Orderings are signed margins, positive when met, and each row gives the worst event of its kind in the measured frame. d is measured from the clk edge at the bias block's input to the 50 % point of the phase.

| Figure | tt | ss_cold | ff_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| phi_t[k] falls after phi_in falls (ns) | 0.54 | 0.74 | 0.39 | 0.79 | 0.45 |
| outgoing phi_t low before phi_in rises (ns) | 1.96 | 1.79 | 2.12 | 1.70 | 2.03 |
| incoming phi_t high before phi_in rises (ns) | 1.65 | 1.28 | 1.89 | 1.30 | 1.82 |
| phi_t[k] rises after phi_t[k-1] falls (ns) | 0.29 | 0.49 | 0.21 | 0.38 | 0.20 |
| phi_t0, phi_t4 rise after their bank's phi_r falls (ns) | 0.41 | 0.63 | 0.29 | 0.58 | 0.31 |
| phi_h rises after the bank's last phi_t falls (ns) | 0.30 | 0.49 | 0.22 | 0.41 | 0.22 |
| phi_h rises after the other bank's phi_r falls (ns) | 0.41 | 0.62 | 0.28 | 0.59 | 0.32 |
| phi_r rises after its phi_h falls (ns) | 0.26 | 0.39 | 0.19 | 0.36 | 0.20 |
| sar_sample falls before phi_h falls (ns) | 2.41 | 2.37 | 2.46 | 2.36 | 2.44 |
| ord_min_ns | 0.260 | 0.393 | 0.191 | 0.363 | 0.203 |
| d_max_ns (phi_t and phi_h rising) | 1.13 | 1.64 | 0.83 | 1.60 | 0.92 |
| d of the sampling edge, phi_in fall (ns) | 0.28 | 0.37 | 0.20 | 0.38 | 0.24 |
| sar_sample rise after t_5 + 2.5 ns (ns) | 0.36 | 0.53 | 0.29 | 0.49 | 0.31 |
| sar_sample fall after t_7 or t_3, later bank (sar_fall_ns) | 0.565 | 0.790 | 0.414 | 0.798 | 0.471 |
| sar_sample width, both banks (ns) | 7.70 | 7.76 | 7.62 | 7.81 | 7.66 |
| phi_h rise to sar_sample rise (ns) | 6.73 | 6.40 | 6.97 | 6.39 | 6.88 |
| phi_r width (ns) | 2.48 | 2.44 | 2.47 | 2.48 | 2.49 |
| phi_in track width (ns) | 2.49 | 2.45 | 2.48 | 2.48 | 2.50 |
| clk_g rise after the clk fall (ns) | 0.165 | 0.242 | 0.136 | 0.219 | 0.138 |
| clk_g fall after the clk rise (ns) | 0.166 | 0.219 | 0.121 | 0.226 | 0.144 |
| clk_g high time, shortest in the frame (ns) | 2.499 | 2.476 | 2.485 | 2.507 | 2.506 |
| sequencer settle margin, seq_margin_ns | 1.74 | 1.14 | 1.97 | 1.29 | 1.96 |
| ready rise after the first sar_sample fall (ns) | 0.21 | 0.33 | 0.16 | 0.29 | 0.16 |
| rst_n release to the first phi_t0 (ns) | 88.4 | 92.3 | 88.9 | 87.6 | 88.6 |
| first phi_t0 to ready (ns) | 35.2 | 35.3 | 35.2 | 35.3 | 35.2 |
| sequencer vdd_sw current (mA) | 0.055 | 0.048 | 0.060 | 0.050 | 0.063 |
| phase driver vdd_sw current (mA) | 0.178 | 0.152 | 0.195 | 0.162 | 0.234 |
| bias block's own vdd current (mA) | 0.065 | 0.057 | 0.071 | 0.059 | 0.076 |
| analysis time (s) | 217 | 206 | 169 | 153 | 156 |

seq_margin_ns is the smallest time from a sequencer output edge (every slot edge, both holds and sar_win in the frame) to the clk_g fall that opens the latch taking it. It is the transistor-level counterpart of the flow's setup slack, with the routed netlist and the real clk_g. The bias block's figure is its vdd current less the vdd_sw current that its header passes (clock gate and buffers, the 10 uA leg, the rail-good detector).

In the first frame phi_hb stays below 19 mV and sar_sample below 1.4 mV at every corner, so bank B's hold and SAR window are suppressed as intended, and phi_in stays below 2 mV through the idle laps. phi_hb's few millivolts are coupling from the core's switching, which the estimated capacitors of the earlier deck did not have. The interlock margins are one or two gate delays, as an interlock gives, and the worst, 0.19 ns at ff_cold, is phi_r rising after its phi_h falls.

Against the earlier deck (stand-in kit nor2_8 for the clock gate, the unrouted mapping, 70 fF on each phi_t and 150 fF on each phi_h and phi_r) the phases that drive the core's gates are slower. d of phi_t and phi_h rising grew from 1.26 to 1.64 ns at ss_cold and from 0.87 to 1.13 ns at tt, so the architecture's range for d (0.2 to 1.3 ns) is exceeded by the rising steering and hold edges at both ss corners. Those edges only start tracking and sharing, and every order they take part in still holds with 0.2 ns or more. The sampling edge (phi_in falling) lags clk by 0.20 to 0.38 ns. The sar_sample width grew from 7.43 to 7.58 ns to 7.62 to 7.81 ns and the phi_r width from 2.10 to 2.37 ns to 2.44 to 2.49 ns, because the bias block's clk_g rises faster than the stand-in's hvt PMOS did. Each run took 153 to 217 s of analysis in that CI run, where each shared the machine with seven other runs, and the earlier deck 72 to 94 s.

The channel benches were run on the routed sequencer from the same build with `signoff sim signoff/agas.toml BENCH --corner CORNER` (extracted core, the other blocks as schematics). The other benches and corners were not run on it here.

| Bench, corner | Routed sequencer | Last CI run (unrouted mapping) | Analysis time (s) |
|---|---|---|---|
| function, tt | fir_error_pct 0.289 | 0.281 | 197 |
| function, ss_cold | fir_error_pct 0.350 | 0.352 | 197 |
| wakeup, ss_cold | wakeup_ns 150.75, ready 5.0 mV and sar_sample 4.9 mV glitch | 150.8 | 351 |

The sequencer's vdd_sw current at tt is 0.055 mA on the routed block, as on the unrouted mapping (0.053 mA with the earlier deck), so the active current row keeps its margin. The sfdr bench, which prints it, was not run on the routed block.

### Extracted kit cells

These runs were made on the earlier phase deck (stand-in clock gate, estimated loads) with the unrouted Yosys mapping of the sequencer. The table compares the phase bench with the kit's SPICE of the sequencer's cells (no junction areas) against the cells extracted by scripts/kit_cells.py, from `signoff sim signoff/agas.toml phases --corner CORNER` on the schematic. Newton iterations come from the same generated deck rerun by hand with `rusage all` added, which prints the same figures.

| Figure | tt, kit | tt, extracted | ss_hot, kit | ss_hot, extracted | ff_cold, kit | ff_cold, extracted |
|---|---|---|---|---|---|---|
| ord_min_ns | 0.229 | 0.229 | 0.313 | 0.312 | 0.168 | 0.168 |
| sar_sample width, bank A (ns) | 7.533 | 7.526 | 7.565 | 7.556 | 7.511 | 7.506 |
| sar_sample width, bank B (ns) | 7.544 | 7.537 | 7.583 | 7.574 | 7.517 | 7.512 |
| phi_r width (ns) | 2.309 | 2.303 | 2.239 | 2.230 | 2.354 | 2.349 |
| d_max_ns | 0.872 | 0.875 | 1.218 | 1.223 | 0.646 | 0.648 |
| sequencer vdd_sw current (mA) | 0.025 | 0.053 | 0.023 | 0.048 | 0.029 | 0.058 |
| iterations an accepted time point | 3.37 | 3.34 | 3.36 | 3.28 | 3.50 | 3.42 |
| analysis time (s) | 79 | 103 | 68 | 111 | 86 | 134 |

The phases hardly move, because every phase edge comes from the driver's own latches and gates, and the sequencer's outputs reach those latches half a period before they open. What moves is the sequencer itself. Its latest output after the falling clk edge at the clock gate's input (slot 3 falling, measured in a copy of the phase deck) comes 1.05 ns after that edge at ss_hot with the kit's SPICE, 1.13 ns with junction areas alone and 1.52 ns with the cells' wiring capacitance as well. At ss_cold it is 1.22 ns against 1.76 ns. Of the extracted figures, the stand-in clock gate takes 0.27 ns at ss_hot and 0.37 ns at ss_cold, so from the rising clk_g edge at the sequencer's clock pin the outputs settle within 1.25 and 1.39 ns. That is inside the 1.5 ns that the architecture gives the sequencer at the slow corner, with 0.11 ns left at ss_cold, where the kit's SPICE had left 0.63 ns (0.87 ns after a 0.36 ns gate delay). Measured from the clk pin the 1.5 ns is exceeded, although the driver's latches still open 0.74 ns after the last slot has settled. The sequencer's supply current doubles for the same reason, to 0.058 mA at ff_cold, which is still within its 0.10 mA share.

The wakeup bench at ss_hot (whole channel, `signoff sim signoff/agas.toml wakeup --corner ss_hot`) gives 145.8 ns with the extracted cells against 150.8 ns with the kit's SPICE. The difference is exactly one clock. The rail-good release falls close to a clk_g edge at that corner, so the synchroniser takes it one cycle earlier, which is the normal behaviour of an asynchronous release. The glitch peaks of ready and sar_sample move from 9.3 and 9.8 mV to 9.6 and 9.7 mV, and the iterations an accepted time point are 5.04 with either set of cells (analysis 287 s against 308 s).

The function bench at ff_cold (`signoff sim signoff/agas.toml function --corner ff_cold`) read 0.346 % with the extracted cells against 0.177 % with the kit's SPICE, with 8.17 against 8.50 iterations an accepted time point. The same two generated decks rerun by hand at reltol 1e-4 read 0.036 % and 0.033 % (5.13 and 5.19 iterations an accepted time point, 441 and 407 s). The held outputs at the default tolerance scatter by 1 to 3 mV from the fitted line, so the gap between 0.18 and 0.35 % is integration error of the bench and not the cells.

The analysis times were taken on a shared machine with four to six other ngspice runs, and the same deck took 86 s in one run and 154 s in another, so they compare poorly. The iteration counts are exact. By them the extracted cells cost nothing in convergence. The wiring capacitors add no nodes, and a copy of the cells without them ran the tt deck in 37,813 iterations against 37,658 with them (82.8 s against 92.5 s), so we keep them.

## Wake-up

On release of pd the header brings vdd_sw up, the rail-good detector releases rst_n, and the driver's latches and clamps let go with it. The sequencer's synchroniser releases its counter two clk_g cycles later, the idle laps take 16 clocks, and ready rises after bank A's first SAR instant, 35 ns after the first frame starts. The wakeup bench (benches/wakeup.sp) releases pd 30 ps after a rising clk edge with a DC input and prints, besides the row's figures, the peaks of ready and sar_sample from the release to half a clock before their first legal edges.

| Figure | tt | ss_cold | ff_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ready_glitch_v (V) | 0.0065 | 0.0044 | 0.0060 | 0.0098 | 0.0095 |
| sar_glitch_v (V) | 0.0078 | 0.0057 | 0.0070 | 0.0102 | 0.0128 |
| release to the first frame (ns) | 90.5 | 95.9 | 90.4 | 95.8 | 90.4 |
| ready_ns | 145.5 | 150.7 | 145.3 | 150.7 | 145.4 |
| wakeup_ns | 145.5 | 270.7 | 165.3 | 150.7 | 145.4 |
| first_ready_error_mv | 0.51 | 5.72 | 1.18 | 0.19 | 0.20 |
| analysis time (s) | 120 | 158 | 194 | 123 | 136 |

All from `signoff sim signoff/agas.toml wakeup --corner CORNER` on the schematic. Run with the new measures by the same command, the first cut gives ready and sar_sample peaks of 1.61 and 1.66 V at ss_cold, 0.48 and 0.12 V at tt, and 0.51 and 0.12 V at ff_cold, and wakeup_ns of 235.7, 150.4 and 150.3 ns (first_ready_error_mv 6.39, 0.21 and 0.94). The 476 ns at ss_cold that the design review of the first cut reports (R13) was not reproduced, so the later wakeup_ns at ss_cold is no gain over the first cut, and the figure there moves by tens of nanoseconds with small changes (see below). The glitch peaks stay under 13 mV at every corner, against a tenth of vdd (162 mV at 1.62 V).

The wakeup figure is taken on the bench's SAR capacitor. At ss_cold the pins settle by about 250 ns, but the capacitor sits 15 mV above the pins and still creeps for another 100 ns, which is the SAR model's acquisition at that corner rather than the channel. ready still rises before the output is within 1 mV at ss_cold and ff_cold, because the follower bias is still settling. pbias slews about 1.25 V on the followers' 1.3 pF of gate with the 10 uA leg, which takes about 100 ns at ss_cold. A trial with a four times larger leg and diode (same current density, 30 uA more active current) settled the pins within 1 mV by 251 ns, but the SAR capacitor then sat 30 mV above the pins instead of 15 mV and crept for longer (wakeup 310.7 ns at ss_cold). We did not find why and did not keep it.

## Reusing the measures

The measures of benches/phases.sp are control-block commands after the `tran`, so they can go into a whole-channel deck that runs its analysis the same way. The deck finds t_release (rst_n rising), the first phi_t0 after it and t_first (the clk edge before that phi_t0) itself, and measures the frame that starts at t_frame = t_first + 8 tclk. Inside a channel top the nets need their instance path, for example v(xdut.phi_t0), and the current probes of the sequencer and the driver have no counterpart.

## Design failure notes

### Every batch run was simulated twice

The first full phase bench took 20 minutes and printed every measure twice, the second time with "insertnumber: fails" and failed param measures. ngspice 45 in batch mode ran the analysis once for the `tran` (or `run`) command in the .control block and again at the end of the deck. We now put `.tran` in the netlist and keep only `set num_threads=1` in the .control block, and the bench runs once. A .control block that runs an analysis must end with `quit` to avoid the second run.

### Slot signals went through the retiming latches a slot early

In a driver-only scratch bench the slot sources were timed from clk, 0.4 ns after its falling edge. clk_g from a kit nor2_2 rose 0.6 ns after that edge, so the latches were still open and passed the next slot at once. The real sequencer runs on clk_g itself and can't race its own clock this way, and the full bench with the mapped sequencer showed no such fault. The stand-in clock gate is nor2_8.

### Kit-cell interlocks were too slow at ss_cold

The first driver used kit cells for every gate. At tt its longest edge was 1.5 ns after the clock and the reset window was 1.7 ns of 2.5 ns. The cause was the series hvt PMOS of nor3 and nor4 on every rising edge. A second draft with our own gates still had a half-period latch in the path of each falling-edge event, and at ss_cold it reached 2.0 ns with a 1.46 ns reset window. The gates are now our own with pfet_01v8, the hold gate is NAND-based so that its critical edges go through NMOS stacks, and the falling-edge events take clk_g directly while the half-period copies only bridge the rising clk edge. d was then 1.31 ns and the reset window 2.04 ns at ss_cold.

### ready raced the SAR instant

ready and the end of sar_sample came from latches on the same clk edge, and at ff_hot ready rose 0.7 ps before sar_sample fell. A SAR that registers ready at its sampling edge would then see either value. ready now rises only after sar_sample has fallen and holds itself from then on, so the first SAR instant after wake-up sees ready low and the next one sees it high. It now follows the fall by 0.15 to 0.29 ns.

### Reset check reported unknown outputs that were known

In the Icarus testbench a function that returned `!$isunknown(...)` of the outputs gave unknown results while every output was 0. We compare against a continuous assignment of the same expression instead, and a copy of the RTL with one flop left out of reset now fails the check as it should.

### Newton iterations at ff_cold

On a 200 ns cut of the sequencer alone behind the stand-in clock gate (`tran 100p`), ngspice needed 7.25 Newton iterations a time point at ff_cold against 4.16 at tt, with 111 rejected time points against none. The phase bench cut showed the same (8.25 against 4.78 iterations an accepted time point, 88 against 44 s). A chain of our own inverters showed no such difference (3.70 against 3.57), so the corner alone is not the cause. In a scratch copy of the kit cells with the special_nfet_01v8 pass devices (W 0.36 um, in the transmission gates of every kit flop and latch) swapped for nfet_01v8 at 0.42 um, the sequencer cut fell to 4.68 at ff_cold (4.21 at tt). Junction areas by rule on the kit cells brought it only to 5.56, and an ideal clk_g with 100 ps edges to 5.0. The kit's special_nfet_01v8 at ff_cold, switched hard by the fast clk_g edge, is therefore the main cause. Those devices are the kit's and are simulated as they are, so we cut their number instead: the driver's 15 kit latches are now our own, and the sequencer keeps 8 of its 20 flops.

| Phase bench cut, `tran 100p 215n` | tt | ff_cold |
|---|---|---|
| first cut, iterations an accepted time point | 4.78 | 8.25 |
| first cut, analysis time (s) | 43.5 | 88.3 |
| own latches and 8 flops, iterations an accepted time point | 4.71 | 7.92 |
| own latches and 8 flops, analysis time (s) | 21.4 | 40.4 |

The wakeup bench, the whole channel over 650 ns at ff_cold with KLU, went from 8.49 to 7.73 iterations an accepted time point and from 514 to 194 s of analysis time. At tt it went from 5.03 to 4.72 and from 242 to 120 s, at ss_cold from 5.76 to 5.08 and from 260 to 158 s. The time falls by more than half, but the ratio between the corners does not close. With no special_nfet_01v8 left at all and an ideal clk_g, the phase bench cut still needs 6.0 iterations an accepted time point at ff_cold against 4.4 at tt. The rest comes from our own driver gates while the phases run (during the idle laps it is 4.4 against 3.9) and has not been traced further. With the 20 ps maximum step of the phase bench there is no ff_cold penalty at all (3.34 against 3.31 on the sequencer cut), so the extra iterations come from large steps across the fast edges of that corner. None of this was done by loosening a tolerance.

With the kit cells extracted (junction areas and wiring capacitance) we cut the function deck to its first 250 ns (the generated deck of the ff_cold_high_rc crossing, rerun by hand with its transistor models, temperature or supply changed, and with typical resistors and capacitors at tt only) and counted again.

| Function deck, first 250 ns, `tran 100p` | iterations an accepted time point | accepted (rejected) time points | analysis time (s) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 4.78 | 4104 (538) | 53 |
| ff, 1.98 V, 125 C | 4.63 | 4111 (592) | 68 |
| ff, 1.98 V, -40 C | 6.94 | 4478 (568) | 74 |
| ff, 1.62 V, -40 C | 5.57 | 4197 (669) | 79 |
| ss, 1.62 V, -40 C | 4.92 | 4005 (608) | 44 |
| ff, 1.98 V, -40 C, 20 ps maximum step | 3.51 | 13143 (46) | 132 |

The same models at 125 C show no penalty, and at -40 C it grows with the supply and from ss to ff. So it comes with cold, strongly driven gates, whose edges are the fastest and whose subthreshold slope is the steepest, taken in long steps. The share of rejected time points hardly changes, so the cost is in the Newton iterations of each accepted point rather than in repeated steps. A 20 ps maximum step brings ff_cold to the iterations of tt but costs 1.8 times the analysis time, so the default step stays. The wakeup deck runs at reltol 1e-4, which keeps its steps short, and shows 5.02 iterations an accepted time point at ff_cold_high_rc against 4.87 to 5.08 at the other crossings. The analysis times in the table come from a shared machine and compare only roughly.

### ready and sar_sample glitched at wake-up

At ss_cold, ready and sar_sample went high for about 2 ns soon after pd was released (ready reached 1.61 V), and at ff_cold the first cut's wakeup bench still shows ready at 0.51 V and sar_sample at 0.12 V. The output clamps followed pd, so they let go at once, while the hvt header was still bringing vdd_sw up and the kit latches and the steering keepers powered up in arbitrary states. ready's latch and self-hold could start high. The clamps and every latch are now held by clear, the inverse of the rail-good reset, made on the always-on vdd inside the driver, and nothing else in the driver holds state once the latches are empty. The peaks from the release to the first legal edge are now 4 to 7 mV (wakeup bench).

### Extracted kit cells differed from build to build

Two runs of scripts/kit_cells.py wrote the same 542 capacitors in a different order and with other numbers, because Magic writes a cell's coupling capacitors in no fixed order. The circuit was the same, but a file that changes with every build hides real changes in a diff and can move a figure in its last digits. The script now sorts each cell's capacitors by their nodes and numbers them in that order, and two builds give the same file byte for byte.
