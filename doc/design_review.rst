Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand calculation and the kit's Liberty and model files, without simulation, and reported the faults below. Each fix is part of the architecture that the cells implement. The last column names the bench or test of this project that covers the finding, and says so where that coverage belongs to later work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With pd high the ibias diode stays biased, so the NMOS leg feeding the PMOS diode sinks 10 to 50 uA through the pull-up that holds the PMOS gates at vdd, 5 to 25 times the 2 uA row.
     - high
     - A series NMOS opens the leg in power-down. ibias comes from a bench source outside the macro's vdd, and the vdd pin alone is measured.
     - powerdown bench at ff_hot, row pd_current (vdd pin current, printed by branch, which bounds the leg current); wakeup bench at every corner for the leg's restart. There is no bench of the bias block alone.
   * - R2
     - At ff_hot with the bench clock running, a latch clock gate as the first stage costs 3.4 uA at 200 MHz, and each synchroniser flip-flop on the free clock 5 uA more.
     - high
     - The first gate on clk is a static NOR of clk and pd with the pd device at the rail end, on the always-on vdd. The clock gate and the synchroniser sit behind it.
     - powerdown bench at ff_hot, averaged over 80 clock cycles; wakeup bench, with pd released 30 ps after a rising clk edge.
   * - R3
     - About 17 flip-flops and 25 gates leak 1.7 to 2.8 uA at 125 C by the kit's Liberty, against a 0.8 uA share and the 2 uA row.
     - high
     - The sequencer sits behind the pfet_01v8_hvt header with the phase drivers (vdd_sw). A rail-good detector holds its reset until vdd_sw is up, and every vdd_sw output has a clamp driven by pd.
     - powerdown bench at ff_hot, with the mapped cells as transistors.
   * - R4
     - At ss_cold the slot edges arrive 1.8 to 2.7 ns after the clock, so a steering switch is still closed when the input switch opens and defines the sample itself.
     - high
     - Slot signals come straight from flip-flops on the falling edge half a period ahead and are retimed by one latch in the phase driver, with interlocks on every order of the timing table.
     - phases bench at every corner, row phase_order (every order of the timing table at the driver); function bench at every corner, row sampling_edge (each steering switch opens while its side's input switch is off, taken at the devices on the extracted core) and the sar_sample width it prints; the flow bench, rows flow_setup and flow_hold.
   * - R5
     - sar_sample fall, phi_h fall and phi_r rise on one edge leave the SAR switch no hold time at ss_cold. 4 ps of overlap costs one LSB.
     - high
     - sar_sample runs from t_5 + 2.5 ns to t_7, so the output holds 2.5 ns past the SAR instant.
     - sfdr bench at every corner: rows sar_hold_error (SAR capacitor against the output at the sar_sample fall, after the SAR model's fitted straight line) and sar_hold_margin (time from the later SAR switch opening to the held bank's phi_h fall).
   * - R6
     - At ss_cold, 250 uA into 2 pF slews for 3.6 to 4.3 ns on an upward SAR kick, leaving 3 to 5 mV at the top of the range.
     - high
     - The follower runs at about 510 uA a side at ss_cold (R15), the nonlinear part of the error at the SAR instant stays under 0.12 mV, and the bench's SAR switch is 100 ohm or less. The time constant with the SAR switch is 0.72 ns at ss_cold against a 0.7 ns budget.
     - kick bench at every corner, row kick_nonlinear, and at ss_cold row kick_tau (open, out of reach after three recorded attempts); sar bench, row sar_model_ron; sfdr bench at every corner, whose sfdr_output_sar_db shows the kick settled.
   * - R7
     - A 50 ohm steering NMOS injects a charge that grows as the input falls and raises the tap gain by 0.5 to 1.0 dB, taking the channel gain near the 0 dB ceiling.
     - medium
     - Steering switches of 8 um lvt, set by settling at ss_hot against injection at ff_hot (R16), with the injection term booked in the gain budget. The channel gain is -0.78 to -1.09 dB.
     - rejection bench, row gain at every corner; tap_gain bench, row tap_spread at every corner (each tap's gain).
   * - R8
     - The noise budget took a current-source ratio gm_cs/gm of 0.3, which the 0.27 V of headroom at ss_cold forbids, and left out the g-node reset term.
     - medium
     - Units of 0.5 pF, the ratio booked at 0.8 and the g-node term counted, 129 uV in all.
     - noise bench at 125 C, printing each term.
   * - R9
     - After release, bank B is shared onto g and read before it was ever sampled, while ready rises on an output that can be full-scale wrong.
     - medium
     - Bank B's hold and SAR window are suppressed in the first frame, and ready rises at bank A's first SAR instant.
     - wakeup bench (first output with ready high against final); the logic bench, which asserts ready low at the first sar_sample fall after release and high at the next, and bank B's hold and SAR window off in the first frame.
   * - R10
     - The plan gave 26.5 ns of latency, so a bench aligned with it compares the wrong samples and fails by up to 59 mV.
     - low
     - Latency is 30 ns from the first sample, 22.5 ns from the mean instant.
     - function bench alignment, with a test case of the measurement that fails a channel one slot late.
   * - R11
     - The main switch's gate-to-bulk voltage reaches vin + vdd, 2.6 V at ff_cold, so the rule that no device sees more than vdd could not hold.
     - low
     - The rule bounds gate-source, gate-drain and drain-source voltages by the corner's vdd and excludes the main switch's gate-to-bulk while its channel is formed.
     - bootstrap bench at every corner, rows bootstrap_stress (worst terminal voltage over vdd with settled phases) and bootstrap_ron, on the schematic switch driven by kit inverters. On the drawn core the stress is not measured: open.
   * - R12
     - Benches share no results, so the model bench and the fault reruns add about 20 whole-channel transients to the CI budget.
     - low
     - The budget counts about 60 transients and is checked against the measured CPU time of one sfdr run. The model bench's transistor side is one 840 ns run with two tones, and the half-unit fault is aimed at the model_params bench, which runs no whole-channel transient.
     - analysis_s printed by every channel bench and the model bench; CPU times of every bench in the README.

Review of the first cut on transistors
--------------------------------------

The first cut was run whole at every corner, and the findings below were measured on it, each with a short deck of its own where the channel run could not separate the causes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At ss_cold ready and sar_sample rose to 1.6 V for 2 ns just after the pd release, long before any bank was sampled, because the driver's clamps let go with pd before the header had brought vdd_sw up.
     - high
     - The driver makes its own reset from rst_n on the always-on vdd, and its clamps and self-holding latches stay reset until vdd_sw is good. Peaks are now 4 to 13 mV.
     - wakeup bench, rows wake_glitch_ready and wake_glitch_sar at every corner (a tenth of the lowest vdd).
   * - R14
     - The bench's kit transmission gate had a dead band at mid-supply at ss_cold, so the SAR capacitor reached 0.695 of the output.
     - high
     - The SAR model acquires through a bootstrapped NMOS of 90 ohm or less over 0.35 to 1.45 V, and its capacitor is reset through an lvt transmission gate.
     - sar bench, rows sar_model_ron and sar_model_sfdr at every corner.
   * - R15
     - The output at the SAR instant lost 6.9 dB at tt and 16.3 dB at ss_cold against the output just before the SAR switch closed.
     - high
     - The follower runs at about 510 uA a side at ss_cold (W 540 um, L 0.55 um) from a source 65 times the bias diode, and the source gates hang on the diode behind 100 kohm, so the kick no longer leaves a slow tail through the diode. The resistor is bypassed for the first 250 to 400 ns after the release. The time constant is 0.72 ns at ss_cold. 70 times the diode gave 0.69 ns but 1.65 mA of active current at tt with the drawn core, over the 1.6 mA limit, so kick_tau stays open. The output at the SAR instant reads the same SFDR as before the SAR switch closes at ss_cold, so the kick settles.
     - kick bench, rows kick_nonlinear (every corner) and kick_tau (ss_cold, pending); sfdr bench's sfdr_output_open_db and sfdr_output_sar_db.
   * - R16
     - The g node read -62 dBc at ss_hot. Two causes were found. Most of it was the default reltol of 1e-3, which leaves up to 2.6 mV of integration error on a held value, and the rest was the unit not settling through its 5 um steering switch in the track window at ss_hot.
     - high
     - The sfdr deck runs at reltol 1e-4 and the core_dc deck at 1e-5. The steering switches are 8 um, and the sharing switches 4 um.
     - core_dc bench, row core_linearity at every corner (met since the phase driver change of C2); sfdr bench's sfdr_g_open_db.
   * - R17
     - The follower pair alone gave -59.6 dBc at ff_hot, because its output conductance changes over the range at L 0.35 um.
     - medium
     - At ff_hot the follower's own output conductance sets it, at ss_cold the current source near dropout. L 0.55 um gives -68.8 dBc at ff_hot. Three attempts (longer follower, longer follower with a stronger source, a self-cascode) reached -75 dBc at ff_hot only by losing ss_cold, so the row is out of reach with a PMOS follower whose drain sits on vss.
     - follower_dc bench, row follower_linearity at every corner (out of reach at ff_hot, listed with its three attempts).
   * - R18
     - pd_current was 2.76 uA at ff_hot, not split by branch.
     - medium
     - The branches were split and the clock buffers, 2.35 uA of it, get hvt PMOS where they are off in power-down. 0.013 uA remains.
     - powerdown bench, which prints each branch, row pd_current.
   * - R19
     - The first cut's signoff run took 62 minutes, and ff_cold runs needed 9 Newton iterations a time point.
     - high
     - KLU in every run, the kit latches of the driver replaced by own resettable latches (the kit's special_nfet pass devices were the main cause at ff_cold), and a sequencer of 8 flops and 375 transistors against 711.
     - CI prints its wall time, the sum of ngspice analysis seconds and the slowest run.
   * - R20
     - The kick bench had no deck, and the noise deck's input source had no AC value.
     - low
     - Both decks are committed and run. The noise deck switches back to the sparse solver and reads its total with sqrnoise.
     - kick bench at every corner; noise bench at every corner at 125 C.
   * - R21
     - The kit cells are simulated without junction areas.
     - medium
     - The driver's latches are own cells with junction areas. The build extracts the sequencer's 13 kit cells with Magic from the kit's own layouts, with junction areas and the cells' wiring capacitance, and checks each cell's pins, models and sizes against the kit's SPICE. The sequencer's latest output after the falling clk edge moves from 1.22 to 1.76 ns at ss_cold, and phase_order stays at 0.17 ns or more.
     - phases bench at every corner (phase_order) and wakeup bench, both on the extracted cells.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - phi_h, phi_r and sar_sample each move on both clock edges, and a falling-edge signal launched late by the sequencer could shorten the SAR window and phi_r.
     - none found
     - Each falling-edge event is a signal latched at the previous rising edge and gated with the clock directly, so the sequencer's delay never reaches a phase. sar_sample is 7.43 to 7.58 ns wide and phi_r 2.10 to 2.37 ns at every corner.
     - phases bench at every corner, row phase_order.

Found while closing the corners
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the drawn core the channel drew 1.65 mA at tt against 1.6 mA, because the phase lines and the switches' inner wiring are now charged every cycle.
     - high
     - The follower source went from 70 to 65 times the bias diode (1.57 mA at tt), which leaves kick_tau at 0.72 ns at ss_cold, open.
     - sfdr bench, row active_current at tt; kick bench, row kick_tau.
   * - C2
     - With the followers' gate on g in place of a 15 fF estimate, the core_dc bench read 56.7 to 80.1 dB against 75 dB, while the channel's g node read 69.0 to 89.3 dB in the sfdr bench.
     - medium
     - The bench's kit inverters could not drive the reset lines at 1.62 V, so the units and g kept part of the previous level. The bench now takes its phases from the phase driver. It then showed the steering switch's charge at a 0.1 ns phi_t fall at tt and ff_cold, and the phi_t drivers now pull down with 1 um.
     - core_dc bench, row core_linearity at every corner; sfdr bench's sfdr_g_open_db.
   * - C3
     - On the drawn core the sfdr bench read 71.6 dB at tt against 77.9 dB on the schematic. The spur was the third harmonic, already on g, and part of it followed the wire on phi_in, whose slower edge let the main switch's turn-off instant move with the input.
     - low
     - The switches sit beside the middle, which took phi_in from 31 to 18 fF. Most of the rest was the steering switch's charge at a 0.1 ns phi_t fall (C2), and with the 1 um pull-downs tt reads 80.5 dB. Every corner meets 60 dB (63.4 dB worst, ff_hot, where the follower sets the figure).
     - sfdr bench at every corner on the extracted core.
   * - C4
     - Under mismatch the sfdr bench at tt gave 66.0 and 69.2 dB in two of four samples, against 77.9 dB without, from a spur at 25 MHz. An offset of 0.16 to 0.23 mV between banks A and B, already on g, is the cause.
     - low
     - Not fixed. Every sample meets 60 dB.
     - make sfdr-mismatch, outside CI (records/sfdr_mismatch.toml).

Review of the signed figures
----------------------------

Once every locked row was met, the cells, decks, layout, model and flow were read against that run to find figures that did not yet stand for the block as it would be built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The channel tracks were 0.16 um met2, so the series wiring from samp to the units was about 107, 85, 77 and 55 ohm to units A0 to A3, against a main switch of 60 ohm at ss_cold and 92 ohm at ss_hot, and the capacitance-only extraction saw none of it.
     - high
     - samp runs from the main switch to a met4 bus and spine beyond each array's edges and drops to every steering switch through matched met2, 4.8 ohm on every tap path, and vin runs on met3 and met4. The wide feed carries 156 fF where the first cut's tracks carried 69 fF, and core_linearity at ss_cold fell from 78.6 to 66.5 dB with it, which stays open (sampler note). With wire resistance sfdr at ss_hot reads 69.8 dB against 79.5 dB with capacitance only and core_linearity at ss_cold 65.1 against 66.5 dB, a loss in the input path's contacts to diffusion that is also open (RC record). A slotted met3 feed of 127 fF (a817685) was taken back.
     - scripts/path_resistance.py on a netlist extracted with wire resistance gives each tap path's series resistance (Core layout note); make rc-record runs sfdr at ss_hot and ff_hot and core_dc at ss_cold on the core extracted with resistance beside the C-only runs (open, signoff/pending, core_rc_loss); core_dc bench, row core_linearity (open).
   * - R23
     - The main switch was one 16 um finger with its gate contacted at one end, about 5.1 kohm of poly along 28 fF of gate, so the far end lagged by 50 to 70 ps.
     - medium
     - The main switch is eight 2 um fingers sharing diffusion, with its gate contacted at both ends.
     - signoff/core.toml, DRC and LVS; make rc-record; function bench, row sampling_edge at every corner.
   * - R24
     - The interlocks were checked only at the driver, into estimated loads below the drawn core's, and the device-level order was measured once, at tt.
     - medium
     - The phases bench drives the extracted core with the followers on g, and takes clk_g, vdd_sw and rst_n from the bias block. The function bench reads, on the extracted core, each switch's gate over its source plus a threshold taken from a copy of the device that follows samp, and times every steering switch's turn-off against its side's input-switch edges. The smallest margin over the corners is 0.14 ns (ff_cold, before the routed sequencer).
     - phases bench at every corner, row phase_order; function bench at every corner, row sampling_edge.
   * - R25
     - The benches simulated the unrouted Yosys mapping while the flow timed the routed block against an ideal 5 ns clk_g, with hold at one fast corner and check_setup warnings unread.
     - medium
     - `make sequencer` runs the stock flow, and the routed netlist is written as the kit's extracted cells for every channel bench. The flow takes out the clock tree after CTS, because its three buffers drew 41 uA at tt and added 0.46 ns to every output, so the bias block's buffer drives the eight flops as it drives the driver's latches. The SDC takes clk_g's measured high time (2.476 ns, ss_cold) and 0.05 ns of setup uncertainty. Setup is the worst of both slow Liberty corners and hold of both fast ones, and a check_setup warning or an endpoint without a setup or hold check fails the flow bench.
     - flow bench, rows flow_setup, flow_hold and flow_violations; phases, function and wakeup benches on the routed netlist, whose first line names the 6_final.v it was written from.
   * - R26
     - Rejection was fitted over 28 outputs of one two-tone run, and the pass tone's third harmonic lands on the alias tone's image at 50 MS/s.
     - medium
     - The rejection bench runs both tones for 840 ns and fits them together over 32 outputs from the first settled one, and fails with fewer. A recorded pair at ff_hot and ss_cold agreed with single-tone runs within 0.05 dB on the core of 74e8791 (0.005 and 0.046 dB), so one joint run stood, and the model bench does the same. On the slotted feed of a817685 (taken back) the pair read 0.064 and 0.083 dB apart, and the pair has not been recorded on the drawing that the benches run, which is open.
     - rejection bench, rows rejection, rejection_mismatch and gain; model bench, row model_agreement; make rejection-pair (verification note); open (signoff/pending, rejection_pair).
   * - R27
     - The held top plates were on the top drawn layer, so a met5 route over a unit would couple about 4.4 fF, three LSB for a 1.8 V edge.
     - medium
     - A met5 sheet on vss covers both unit arrays, and the datasheet names the layers that the macro uses and blocks.
     - signoff/core.toml, DRC and LVS with the sheet; the datasheet's Layers section.
   * - R28
     - core_linearity read 56.7 dB at ss_cold while the channel's g node read far better, and the pending row blamed the followers' gate charge.
     - medium
     - The bench's kit inverters could not drive the reset lines at 1.62 V. core_dc now takes its phases from the phase driver, and the phi_t pull-downs are 1 um (C2).
     - core_dc bench, row core_linearity at every corner.
   * - R29
     - The channel drew 1.567 mA at tt against 1.6 mA, and the followers' 1.12 mA scales one to one with ibias, so a 2.1 % error in ibias failed the row.
     - medium
     - The datasheet states the ibias tolerance that the rows allow, and the ends of it are recorded.
     - make ibias-ends (active_current at tt at the upper end, sfdr at ss_cold at the lower end), records/.
   * - R30
     - This table named a bias block bench that did not exist, ordering measures that the function bench did not make, and coverage without saying where it was open, and notes were stale.
     - medium
     - Every row above names what runs today and says open where it is open. The noise, output stage and sampler notes give the follower, its current and C_g as they are.
     - this table against signoff/agas.toml.
   * - R31
     - The datasheet gave no duty cycle, input load, source impedance, common-mode ranges, power-down output state, clk to sar_sample delay or layer use.
     - medium
     - The datasheet's Integration section gives the clock duty cycle, the input load and source impedance, the vcm tolerance and input common-mode range, the output common mode at each corner, the idle states and the clk to sar_sample delay, each with the run that made it.
     - make clock-duty, make vcm-range and make idle-states (records/); sfdr bench's output_cm_v at every corner; phases bench's sar_fall_ns at every corner.
   * - R32
     - The model's driver delay and rail ramp were the typical corner's at every corner, and no model figure used the mismatch set.
     - low
     - d and the rail ramp stay typical in the model, and the model note says so with the phases bench's delays at every corner. Rejection does not depend on them, because every tap is read at its own phi_in fall.
     - model note; make model-mismatch for the model's rejection under the mismatch set.
   * - R33
     - SFDR under mismatch had been run only at tt, where one sample lost 12 dB to a 25 MHz spur, and ff_hot had 5.7 dB of margin without mismatch.
     - medium
     - Four mismatch samples run at ff_hot and ss_cold on the extracted core, and the sfdr bench prints the offset between banks A and B.
     - make sfdr-mismatch (records/sfdr_mismatch.toml), figures in the verification note.
   * - R39
     - At ff, 1.62 V, -40 C, outside the five corners, phi_t fell before the main switch's charge had shared; core_dc read 59.3 dB.
     - high
     - Keepers let go on phi_in after two inverters.
     - Row sfdr_low_vdd; core_dc; sampler note.
