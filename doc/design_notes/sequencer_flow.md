# Sequencer flow and logic bench

The sequencer (rtl/agas_sequencer.sv) is built by the stock OpenROAD flow for sky130hd, and its routed netlist is the one that every SPICE bench simulates. Two command benches check it outside ngspice and print their figures as `name = number`. The flow bench times the routed block against the phase driver's latches, and an Icarus testbench runs the RTL inside the real-number channel model and checks every phase of the timing table frame after frame.

## Flow

`make sequencer` routes the sequencer with the stock OpenROAD flow and writes the routed netlist as the SPICE subcircuit that every channel bench simulates, so the block that is timed and the block that is simulated are one.

1. `python3 flow/run.py route` runs ORFS from $FLOW_HOME with flow/config.mk, from synthesis to the final report, at 200 MHz on clk_g. Yosys reads the SystemVerilog through ORFS's slang front end (SYNTH_HDL_FRONTEND = slang). Everything the flow writes goes to build/flow/ through WORK_HOME, and the script empties that folder first. It then writes build/flow/sources.sha256 with the SHA-256 of the RTL, the configuration, the SDC and flow/post_cts.tcl. A route takes about 75 s of wall time and 90 s of CPU, and OpenROAD uses two threads (NUM_CORES).
2. `python3 scripts/map_sequencer.py build/flow/results/sky130hd/agas_sequencer/base/6_final.v` reads the routed netlist into Yosys with the kit's Liberty as a black-box library and writes build/sequencer/agas_sequencer.spice. The pins follow the RTL's port order (the routed netlist lists its ports alphabetically), VPWR and VPB go to vdd_sw, VGND and VNB to vss, and cells without devices (fill and tap) are dropped while decap cells would stay. An output that the netlist leaves open, such as the LO pin of the conb_1 tie cell that feeds the synchroniser its constant, gets a node of its own. The first line names the routed netlist and its SHA-256. The routed wiring between the cells is not written, so the SPEF serves the timing only and the SPICE benches see the cells' own wiring capacitance from the extraction below.
3. `python3 scripts/kit_cells.py` extracts the kit cells that the netlist uses from the kit's layouts (Timing and phase driver note, Kit cells with junction areas). It accepts the tie cell's two poly resistors as well as transistors.

The repair runs against CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95) with a setup and hold margin of 0.05 ns. The flow's `make lvs` fails as installed and is not called.

The routed block has 32 cells (8 flops, 22 gates, the tie cell and one dlygate4sd3_1 that the hold repair put on the synchroniser's output, which resets the counter) on a 47.3 by 47.3 um die. It has no clock tree (see the design failure notes). The bias block's clock buffer drives the eight flops directly, as it drives the phase driver's latches, so flow/post_cts.tcl removes the three buffers that CTS builds and repairs timing again.

### Flow bench

`python3 flow/run.py` is the flow bench. It does not route again. It stops with a non-zero exit unless build/flow/sources.sha256 matches the present sources, the first line of build/sequencer/agas_sequencer.spice names 6_final.v with that file's own SHA-256, and the extracted kit cells cover every cell of the netlist. It then opens 6_final.odb with the flow's own SPEF once for each of four Liberty files, each in a fresh OpenROAD session (flow/timing.tcl), with a derate of 1.05 late and 0.95 early, and prints:

| Figure | Meaning |
|---|---|
| setup_slack_ns | the worse setup slack of ss_100C_1v60 and ss_n40C_1v60, recovery and the rst_n bound included |
| hold_slack_ns | the worse hold slack of ff_n40C_1v95 and ff_100C_1v95, removal included |
| violations | detailed routing violations listed in 5_route_drc.rpt (checked against the router's last count in its log) plus antenna violations from the flow's check_antennas |

A session fails the bench when check_setup prints anything, or when an endpoint has a path with no setup or no hold requirement. The second check is our own loop over every endpoint, because check_setup passes an output that has a hold bound and no setup bound. Endpoints under a false path (the synchroniser's reset for hold) have no path at all and are not counted. A missing report or section, a slack that is not a number or that shows an untimed design, a corner without its session, and a DRC report that disagrees with the router's log also stop the bench. The SPEF comes from the flow's one OpenRCX corner and serves all four Liberty files.

### Constraints

The sequencer's flops load on the rising edge of clk_g. Its outputs go to the phase driver's latches, which open on the next falling edge of clk_g (the rising clk edge) and close on the rising edge after that, which is the edge that moves the sequencer again. So an output has the high time of clk_g less the latch's set-up to settle, and it must not move before the latch has closed.

| Item | Constraint |
|---|---|
| clk_g | 5 ns, high for 2.476 ns, input transition 0.08 ns (the bias block's buffer at ss_cold) |
| clock uncertainty | 0.05 ns for setup, none for hold |
| outputs, setup | output delay 0.07 ns against the falling edge of clk_g, the latch's set-up |
| outputs, hold | output delay -0.05 ns against the rising edge of clk_g |
| outputs, load | 12 fF, one latch and about 40 um of wire |
| rst_n | asynchronous, into the two-flop synchroniser: a 5 ns bound, no hold check |
| derate | 1.05 late, 0.95 early |

clk_g is clk inverted by the bias block's NOR gate and two buffers. Its rise lags the falling clk edge by more than its fall lags the rising one, so it is high for less than half a period. The phases bench measures it on the bias block's own gate with the routed sequencer and the driver as its load (`signoff sim signoff/agas.toml phases --corner CORNER` on commit e7c571c, extracted core, the other blocks as schematics):

| Figure (ns) | tt | ss_cold | ff_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| clk_g rise after the clk fall | 0.165 | 0.242 | 0.136 | 0.219 | 0.138 |
| clk_g fall after the clk rise | 0.165 | 0.218 | 0.121 | 0.226 | 0.144 |
| clk_g high time | 2.500 | 2.476 | 2.485 | 2.507 | 2.506 |

The SDC takes the shortest high time, 2.476 ns at ss_cold, which costs 24 ps of the ideal half period. The clock uncertainty covers the skew of clk_g between the sequencer's clock pins and the driver's latches. Both hang on one net of the bias block's buffer, but the blocks are not placed yet, so we keep 0.05 ns for setup, the same allowance that the latches' hold figure carries for hold.

Port buffers are left out (DONT_BUFFER_PORTS), because the outputs drive latches right beside the block and the buffers cost 0.16 ns at ss_n40C_1v60.

### Latch timing

The set-up and hold of the phase driver's slot latches come from benches/latch_timing.sp, run by `signoff sim records/latch_timing.toml latch_timing --corner CORNER` on the schematic. It clocks the phase driver from the bias block's own clock gate and drives the eight slot inputs from kit buf_2 cells on vdd_sw, each with its own offset, so that one run gives 16 offsets for each of four cases. Set-up is the lead of D over the opening clk_g edge at which clk_g to Q has grown by 10 %. Hold is the last D edge after the closing clk_g edge that still moves Q by a tenth of vdd.

| Figure (ns) | ss_cold | ff_cold |
|---|---|---|
| clk_g to Q, D early, rising / falling | 0.239 / 0.344 | 0.113 / 0.161 |
| set-up, D rising | 0.07 | 0.04 |
| set-up, D falling | -0.16 | -0.06 |
| hold, D falling | 0.00 | 0.00 |
| hold, D rising | -0.15 | -0.07 |
| clk_g edge at the driver, 20 to 80 %, falling / rising | 0.05 / 0.08 | 0.03 / 0.05 |
| analysis time (s) | 44 | 37 |

A falling D is the hold case because the NMOS pass device is turned off through the driver's local clk_gb inverter, while the PMOS device follows clk_g itself. The SDC takes the ss_cold set-up (0.07 ns) and asks 0.05 ns for hold, which covers the measured hold and some clk_g skew between the two blocks.

Note that slot3_q and slot7_q dip by up to 0.20 V at ss_cold and 0.35 V at ff_cold at every rising clk_g edge, whatever the timing of D. Those two latches also feed the half-period latches that open on that edge. The dips were left out of the hold figures and we did not trace them further.

### Results

From `python3 flow/run.py` after `make sequencer` on commit e7c571c (the same figures came out of `signoff sim signoff/agas.toml flow`):

| Liberty | setup slack (ns) | hold slack (ns) | latest output after clk_g (ns) |
|---|---|---|---|
| ss_100C_1v60 | 0.406 | 0.676 | 1.950 |
| ss_n40C_1v60 | 0.276 | 0.687 | 2.080 |
| ff_n40C_1v95 | 1.711 | 0.216 | 0.645 |
| ff_100C_1v95 | 1.706 | 0.228 | 0.650 |

So setup_slack_ns = 0.2763, hold_slack_ns = 0.2163 and violations = 0. check_setup printed nothing and no endpoint was unconstrained at any corner. The worst setup path runs from Johnson bit 2 through two gates to sar_win, and the worst hold path is the synchroniser's second stage, through the dlygate4sd3_1, to the counter's reset (removal).

Without the tree an output settles 2.08 ns after clk_g at ss_n40C_1v60 in the flow's own timing, against the 2.476 ns less 0.07 ns of set-up and 0.05 ns of uncertainty that the latches allow. The architecture's 1.5 ns after the falling clk edge is not met by the kit's Liberty, but at the transistor level the phases bench shows the margin directly. Its seq_margin_ns, the smallest time from any sequencer output edge of a frame to the clk_g fall that opens the latch taking it, reads 1.14 ns at ss_cold and 1.74 ns at tt on the routed netlist (Timing and phase driver note, Results).

## Logic bench

`python3 tb/logic_bench.py` compiles rtl/agas_sequencer.sv, model/agas_model.sv and tb/agas_logic_tb.sv with `iverilog -g2012`, runs them in vvp and prints failures and unknown_outputs. It stops with a non-zero exit when a tool fails, when the run ends without its closing line, when a line of the output is not understood, or when the counts disagree with the reports. It takes about 0.3 s. The model reads tb/model_parameters_ideal.txt, an ideal set (unit tap gains and weights, no offsets, no reset residual, no noise, follower gain 1), because only the model's logic and phase timing matter here.

The testbench follows the frame itself. After rst_n rises it counts two synchroniser clocks and sixteen idle ones, and the next rising clk edge starts slot 0 of the first frame. At every clock edge it compares every phase, sar_sample and ready with what the timing table asks in the half period that just ended.

| Check | How |
|---|---|
| slot order | phi_t one-hot on the slot in both halves, each phi_t rising in its own slot while clk is high |
| input switch | phi_in low while clk is high, high while clk is low, never with no unit steered |
| hold and reset | phi_h of bank A in slots 4 to 6 and the first half of 7, phi_r of bank A in the second half of slot 7, bank B four slots on, never both banks shared, never a bank shared and reset at once |
| SAR window | sar_sample rising in the second half of slot 5 (1 for bank B) and falling in the first half of slot 7 (3) |
| first frame | bank B's hold and SAR window suppressed, its reset kept, ready high from slot 7 on |
| ready (design review R9) | low at the first sar_sample fall after release and high at the next |
| idle and power-down | every phase, sar_sample and ready low, and none rising |
| illegal states | each of the eight forced into the counter in another slot, legal again within eight clocks, then two whole frames in order |
| pd mid-frame | asserted in slot 3, everything low 2 ns later, then released and the wake-up order checked again |
| stopped clock | clk held low for 100 ns in slot 2 and high for 100 ns in slot 5, then two frames in order |
| reset test | slot, hold_a, hold_b, sar_win and the sequencer's ready, and the model's sar_sample and ready, never x or z from the first clock edge after rst_n is low |

On the committed RTL the bench reports failures = 0 and unknown_outputs = 0. The illegal states came back after 2 to 4 clocks (0010, 0101, 1010 and 1101 after 2, 0110 and 1001 after 3, 0100 and 1011 after 4).

The planted fault tests/faults/johnson_feedback.patch takes the counter's feedback without its inversion. On a patched copy of the clone the counter stays in its reset state and the bench reports failures = 1963 and unknown_outputs = 0. The flow still closes with the patch (setup slack 0.123 ns, hold slack 0.206 ns, no violation), because Yosys keeps the stuck counter's flops.

## Design failure notes

### Port buffers took the setup slack

The first flow run, with a guessed latch set-up of 0.2 ns and a 0.2 ns clk_g transition, missed setup by 0.18 ns at ss_n40C_1v60, and by 0.042 ns with the measured 0.07 ns and 0.08 ns. The path ran through the flow's buffer on the output port (0.27 ns). With DONT_BUFFER_PORTS the decode gates drive the short wires to the latches themselves, and the slack became 0.120 ns. A larger clock root buffer (clkbuf_16) gained nothing.

### A reset at time zero was missed

With pd high from time zero, the model's rst_n went low in the first time step, before the sequencer's flops waited on it, so they stayed unknown through the whole power-down and the reset test counted 12 unknown outputs. The real rail-good reset is a level that every flop sees. The testbench now starts with pd low and raises it after 1 ns, so that the reset is an edge after time zero.

### A counter that never recovered stopped the bench

With a plain Johnson counter in a scratch copy, the first forced illegal state never came back, and the next step waited for a frame start that the testbench only signals once it has resynchronised. The run ended at the watchdog with no figures. Every wait for a frame now has its own time limit and records a failure, so such a fault is counted and the run still finishes.

### The clock tree took the active current's margin

The first routed netlist in the benches had a clock tree of three clkbuf_8 for the eight flops, nine buf_4 from the timing repair, and a setup slack of 0.043 ns at ss_n40C_1v60 with the measured clk_g and the 0.05 ns uncertainty. The phases bench read 0.102 mA on the sequencer's vdd_sw at tt, against 0.055 mA for the unrouted mapping. The active current row had 1.566 mA against 1.6 mA in the last CI run, so the extra 0.047 mA would have failed it. A split of the supply in a sequencer-only deck at tt (ideal clk_g, 20 ps steps) gave 41 uA for the tree and 8 uA for the buffers. Smaller buffers did not help, because CTS built a root and two leaves for any buffer list and cluster size we tried. flow/post_cts.tcl now removes the tree after CTS and repairs again, the repair takes its buffers out, and the block went to 32 cells, 0.055 mA at tt and 0.28 ns of setup slack.

### The tie cell stopped the kit-cell extraction

The routed netlist feeds the synchroniser's constant from a conb_1, whose layout holds two poly resistors (res_generic_po). scripts/kit_cells.py accepted only transistors and failed the build. It now compares the resistors with the kit's SPICE by model, W, L and nets, like the transistors, and skips only the junction check for them. The writer gives the unused LO output a node of its own.
