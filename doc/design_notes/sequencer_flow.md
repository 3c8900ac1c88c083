# Sequencer flow and logic bench

The sequencer (rtl/agas_sequencer.sv) is checked twice outside ngspice. The stock OpenROAD flow places and routes it for sky130hd and times the result against the phase driver's latches, and an Icarus testbench runs it inside the real-number channel model and checks every phase of the timing table frame after frame. Both are command benches that print their figures as `name = number`.

## Flow

`python3 flow/run.py` runs ORFS from $FLOW_HOME with flow/config.mk, from synthesis to the final report, at 200 MHz on clk_g. Yosys reads the SystemVerilog through ORFS's slang front end (SYNTH_HDL_FRONTEND = slang). Everything the flow writes goes to build/flow/ through WORK_HOME, and the script empties that folder first. The flow repairs against CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95, the slower of the two slow files for this block) with a hold margin of 0.05 ns. The flow's `make lvs` fails as installed and is not called.

After routing, the script opens 6_final.odb with the flow's own SPEF once for each Liberty file, in a fresh OpenROAD session each (flow/timing.tcl), with a derate of 1.05 late and 0.95 early. It prints:

| Figure | Meaning |
|---|---|
| setup_slack_ns | the worse setup slack of ss_100C_1v60 and ss_n40C_1v60, recovery and the rst_n bound included |
| hold_slack_ns | hold slack at ff_n40C_1v95, removal included |
| violations | detailed routing violations listed in 5_route_drc.rpt (checked against the router's last count in its log) plus antenna violations from the flow's check_antennas |

A failed make step, a missing report, a slack that is not a number or that shows an untimed design, and a DRC report that disagrees with the router's log all stop the script with a non-zero exit. The run takes about 80 s of wall time and 95 s of CPU, and OpenROAD uses two threads (NUM_CORES).

### Constraints

The sequencer's flops load on the rising edge of clk_g. Its outputs go to the phase driver's latches, which open on the next falling edge of clk_g (the rising clk edge, half a period later) and close on the rising edge after that, which is the edge that moves the sequencer again. So an output has half a period less the latch's set-up to settle, and it must not move before the latch has closed.

| Item | Constraint |
|---|---|
| clk_g | 5 ns, input transition 0.08 ns (the bias block's buffer at ss_cold) |
| outputs, setup | output delay 0.07 ns against the falling edge of clk_g, the latch's set-up |
| outputs, hold | output delay -0.05 ns against the rising edge of clk_g |
| outputs, load | 12 fF, one latch and about 40 um of wire |
| rst_n | asynchronous, into the two-flop synchroniser: a 5 ns bound, no hold check |
| derate | 1.05 late, 0.95 early |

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

From `python3 flow/run.py` on commit 2b241bb (the run printed by `signoff sim` through a configuration with the flow bench):

| Liberty | setup slack (ns) | hold slack (ns) | latest output after clk_g (ns) |
|---|---|---|---|
| ss_100C_1v60 | 0.153 | 0.670 | 2.277 |
| ss_n40C_1v60 | 0.120 | 0.683 | 2.309 |
| ff_n40C_1v95 | 1.690 | 0.203 | 0.741 |

Routing left no DRC and no antenna violation. The worst setup path is a lap bit through two gates to slot[0], and the worst hold path is the synchroniser's second stage.

The architecture gives the sequencer 1.5 ns after the falling clk edge at the slow corner. In the flow's own timing the last output settles 2.31 ns after clk_g at ss_n40C_1v60 with the derate, 0.46 ns of it in the two-level clock tree and 0.87 ns in the flop, so the 1.5 ns is not met by the kit's Liberty, although the latches' own requirement of 2.43 ns is. The transistor-level phase bench gave 1.39 ns at ss_cold for the netlist that scripts/map_sequencer.py maps without a clock tree (Sequencer and phase driver, Extracted kit cells). The netlist that the flow routes is not the one that the SPICE benches simulate, because the flow adds its clock tree, resizes gates and puts a delay cell on the synchroniser's output for removal at the fast corner.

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
