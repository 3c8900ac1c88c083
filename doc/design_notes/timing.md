# Sequencer and phase driver

The channel's timing comes from two blocks on vdd_sw. The sequencer (rtl/agas_sequencer.sv, mapped to sky130_fd_sc_hd cells) decides which slot of the frame comes next. The phase driver (cells/agas_phase_driver.spice) turns that into the thirteen switch phases, sar_sample and ready, with every edge on a clock edge and every order of the timing table held by an interlock rather than by a delay.

Both blocks run on clk_g, the inverted clock from the clock gate in the bias block. The sequencer's flops load on the rising edge of clk_g, which is the falling edge of clk, so each slot signal is stable half a period before the rising clk edge at which it is used. The phase driver latches it on that rising edge, and the latch output starts the phase. No decode lies between a clock edge and a phase.

## Sequencer

A 4-bit Johnson counter walks the eight states of a frame. Bit 2 takes the majority of bits 0 to 2 instead of bit 1, which leaves the legal cycle unchanged and brings any illegal state back onto it within four clocks. The counter runs one state ahead of the slot register, so that the registered decode loads slot k at the falling clk edge inside slot k-1.

After reset the counter runs two idle laps (16 clocks) while the follower bias settles, then the first frame, then normal frames. In the first frame bank B has never been sampled, so its hold and its SAR window stay off, while its reset at the end of slot 3 still runs and clears g before bank A's first hold. ready is set together with slot 7 of the first frame.

| Flop | Count | Content |
|---|---|---|
| sync | 2 | reset synchroniser, cleared by rst_n, its output clears every other flop |
| johnson | 4 | self-correcting Johnson counter |
| laps | 2 | 0 and 1 idle laps, 2 first frame, 3 running |
| slot | 8 | one-hot slot, loaded half a period ahead |
| hold_a, hold_b | 2 | bank hold windows (slots 4 to 7 and 0 to 3), hold_b off in the first frame |
| sar_win | 1 | slots 1, 2, 5 and 6, slots 1 and 2 off in the first frame |
| ready | 1 | set with slot 7 of the first frame, cleared only by reset |

Yosys maps it to 20 dfrtp_1 flops and 24 gates (tt Liberty, lpflow and probe cells excluded).

| Port | Direction | Description |
|---|---|---|
| clk_g | in | inverted clock, flops load on its rising edge |
| rst_n | in | asynchronous reset, active low, on vdd_sw levels |
| slot0 .. slot7 | out | one-hot slot, half a period ahead of use |
| hold_a, hold_b | out | bank hold windows, half a period ahead of use |
| sar_win | out | SAR window slots, half a period ahead of use |
| ready | out | goes to the phase driver's ready_in |
| vdd_sw, vss | supply | |

The SPICE netlist is built from source by

    python3 scripts/map_sequencer.py

which writes build/sequencer/agas_sequencer.spice (one .subckt of kit cells, pins in the kit's own .subckt order, VPWR and VPB on vdd_sw, VGND and VNB on vss), the mapped Verilog and the Yosys log. It stops with a message and a non-zero exit on any cell or pin that it can't map. A deck that uses it also includes the kit's sky130_fd_sc_hd.spice.

## Phase driver

Twelve sequencer outputs are retimed by dlxbn_1 and dlxtn_1 latches that are open while clk is high. Three dlxbp_1 latches, open while clk is low, make half-period copies of slot 3, slot 7 and sar_win. Everything else is our own transistors with pfet_01v8, because the kit cells' hvt PMOS is 1.5 times weaker at ss and the rising edges set the interlock delays.

| Phase | Built from | Interlock |
|---|---|---|
| phi_in | clk_g and "steering done" | rises only when the phi_t of the latched slot is high |
| phi_t[k] | latched slot k, held by itself while phi_in is high | sets only when phi_t[k-1] and its bank's phi_r are low, falls only after phi_in is low |
| phi_ha | latched hold_a, ended by slot 7 and clk_g | rises only when phi_t3 and phi_rb are low |
| phi_ra | latched slot 7 and clk_g | rises only when phi_ha is low |
| sar_sample | latched sar_win and clk_g | |
| ready | latched ready | rises only after sar_sample has fallen, then holds itself |

Bank B is the same with slot 3, phi_t7 and phi_ra. Because phi_t[k] can only set once phi_t[k-1] is low, "the incoming phi_t is high" also means "the outgoing one is low", so phi_in needs only the first condition. The falling-edge events (end of hold, start of reset, start of the SAR window) take clk_g directly, and the half-period copies keep the hold off and the SAR window open across the next rising clk edge, while the slot latches change.

Every output has an NMOS clamp to vss driven by pd. With vdd_sw left floating and pd high, no output rose above 0.4 mV (scratch run at tt, schematic).

| Port | Direction | Description |
|---|---|---|
| clk_g | in | inverted clock from the clock gate |
| slot0 .. slot7, hold_a, hold_b, sar_win | in | the sequencer's outputs, by the same names |
| pd | in | power-down on vdd levels, drives the output clamps only |
| ready_in | in | the sequencer's ready |
| phi_in | out | input switch phase, high while tracking |
| phi_t0 .. phi_t7 | out | steering phases |
| phi_ha, phi_hb | out | bank hold (charge sharing) |
| phi_ra, phi_rb | out | bank and g-node reset |
| sar_sample | out | SAR window, its falling edge is the SAR instant |
| ready | out | high from the first valid SAR instant on |
| vdd_sw, vss | supply | |

clk_g carries about 88 fF from both blocks together (charge per rising edge at tt, schematic). The clock gate in the bias block must drive that. The phase bench uses the kit's nor2_8 in its place, and with it clk_g rises 0.45 ns after clk falls at ss_cold, which is the largest share of d on the falling-edge events.

## Results

From benches/phases.sp on the schematic (mapped sequencer and phase driver as transistors), clock through 50 ohm with 100 ps edges, loads as labelled estimates of the core's switch gates. Orderings are signed margins, positive when met, and each row gives the worst event of its kind in one steady frame. d is measured from the clk edge at the clock gate's input to the 50% point of the phase.

| Figure | tt | ss_cold | ff_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| phi_t[k] falls after phi_in falls (ns) | 0.39 | 0.63 | 0.29 | 0.60 | 0.32 |
| outgoing phi_t low before phi_in rises (ns) | 2.33 | 2.35 | 2.39 | 2.19 | 2.33 |
| incoming phi_t high before phi_in rises (ns) | 2.08 | 1.98 | 2.21 | 1.86 | 2.14 |
| phi_t[k] rises after phi_t[k-1] falls (ns) | 0.23 | 0.36 | 0.17 | 0.31 | 0.17 |
| phi_t0, phi_t4 rise after their bank's phi_r falls (ns) | 0.31 | 0.49 | 0.22 | 0.43 | 0.23 |
| phi_h rises after the bank's last phi_t falls (ns) | 0.26 | 0.38 | 0.19 | 0.36 | 0.20 |
| phi_h rises after the other bank's phi_r falls (ns) | 0.31 | 0.49 | 0.22 | 0.46 | 0.24 |
| phi_r rises after its phi_h falls (ns) | 0.25 | 0.38 | 0.18 | 0.36 | 0.20 |
| sar_sample falls before phi_h falls (ns) | 2.65 | 2.79 | 2.63 | 2.66 | 2.62 |
| ord_min_ns | 0.23 | 0.36 | 0.17 | 0.31 | 0.17 |
| d_max_ns | 0.89 | 1.31 | 0.65 | 1.31 | 0.74 |
| d of the sampling edge, phi_in fall (ns) | 0.24 | 0.29 | 0.18 | 0.34 | 0.22 |
| sar_sample width (ns) | 7.51 | 7.42 | 7.49 | 7.58 | 7.53 |
| phi_h rise to sar_sample rise (ns) | 7.01 | 6.88 | 7.16 | 6.74 | 7.07 |
| phi_r width (ns) | 2.26 | 2.04 | 2.31 | 2.21 | 2.33 |
| phi_in track width (ns) | 2.27 | 2.01 | 2.32 | 2.20 | 2.34 |
| ready rise after the first sar_sample fall (ns) | 0.19 | 0.29 | 0.15 | 0.27 | 0.15 |
| rst_n release to the first phi_t0 (ns) | 95.2 | 95.6 | 95.0 | 95.5 | 95.0 |
| first phi_t0 to ready (ns) | 35.0 | 34.9 | 35.0 | 35.0 | 35.0 |
| sequencer vdd_sw current (mA) | 0.053 | 0.044 | 0.061 | 0.047 | 0.071 |
| phase driver vdd_sw current (mA) | 0.179 | 0.155 | 0.197 | 0.163 | 0.237 |

In the first frame phi_hb and sar_sample stay below 2 mV at every corner, so bank B's hold and SAR window are suppressed as intended. The interlock margins are one or two gate delays, which is what an interlock gives. The fixed windows lose a little to the difference between clk_g's slow rise and its fast fall, so the reset window is 2.0 ns rather than 2.5 ns at ss_cold.

The sequencer was checked in Icarus with a self-checking testbench outside the project (the project's logic bench comes later). It compares every output against the expected frame for six frames after release, checks that no output is unknown from the moment rst_n falls before any clock edge, forces each of the eight illegal Johnson states, and asserts rst_n in mid-frame. All checks passed, and each illegal state was back on the legal cycle within four clocks. The same testbench, without the forced states, passed on the mapped Verilog with the kit's cell models.

## Reusing the measures

The measure block of benches/phases.sp can go into a whole-channel deck as it is. Set t_frame to the first rising clk edge of a frame in steady operation (slot 0, at least one full frame after the first), t_first to that of the first frame, t_release to the release of rst_n, and tclk to the clock period. Inside a channel top the phase nets need their instance path, for example v(xdut.phi_t0).

## Design failure notes

### Every batch run was simulated twice

The first full phase bench took 20 minutes and printed every measure twice, the second time with "insertnumber: fails" and failed param measures. ngspice 45 in batch mode ran the analysis once for the `tran` (or `run`) command in the .control block and again at the end of the deck. We now put `.tran` in the netlist and keep only `set num_threads=1` in the .control block, and the bench runs once in about 3 minutes. A .control block that runs an analysis must end with `quit` to avoid the second run.

### Slot signals went through the retiming latches a slot early

In a driver-only scratch bench the slot sources were timed from clk, 0.4 ns after its falling edge. clk_g from a kit nor2_2 rose 0.6 ns after that edge, so the latches were still open and passed the next slot at once. The real sequencer runs on clk_g itself and can't race its own clock this way, and the full bench with the mapped sequencer showed no such fault. The stand-in clock gate is now nor2_8, and the clock gate in the bias block must drive about 88 fF.

### Kit-cell interlocks were too slow at ss_cold

The first driver used kit cells for every gate. At tt its longest edge was 1.5 ns after the clock and the reset window was 1.7 ns of 2.5 ns. The cause was the series hvt PMOS of nor3 and nor4 on every rising edge. A second draft with our own gates still had a half-period latch in the path of each falling-edge event, and at ss_cold it reached 2.0 ns with a 1.46 ns reset window. The gates are now our own with pfet_01v8, the hold gate is NAND-based so that its critical edges go through NMOS stacks, and the falling-edge events take clk_g directly while the half-period copies only bridge the rising clk edge. d is now 1.31 ns and the reset window 2.04 ns at ss_cold.

### ready raced the SAR instant

ready and the end of sar_sample came from latches on the same clk edge, and at ff_hot ready rose 0.7 ps before sar_sample fell. A SAR that registers ready at its sampling edge would then see either value. ready now rises only after sar_sample has fallen and holds itself from then on, so the first SAR instant after wake-up sees ready low and the next one sees it high. It now follows the fall by 0.15 to 0.29 ns.

### Reset check reported unknown outputs that were known

In the Icarus testbench a function that returned `!$isunknown(...)` of the outputs gave unknown results while every output was 0. We compare against a continuous assignment of the same expression instead, and a copy of the RTL with one flop left out of reset now fails the check as it should.
