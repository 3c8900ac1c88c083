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
     - powerdown bench at ff_hot (vdd pin current, which bounds the leg current); bias block bench (leg current); wakeup bench at every corner for the leg's restart.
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
     - ordering measures and the sar_sample width in the function bench at every corner (ss_cold and ff_cold included); the flow bench, whose SDC asks every sequencer output to settle half a period less the latch's set-up after the falling clk edge, at ss_100C_1v60 and ss_n40C_1v60 with a 5 % derate.
   * - R5
     - sar_sample fall, phi_h fall and phi_r rise on one edge leave the SAR switch no hold time at ss_cold. 4 ps of overlap costs one LSB.
     - high
     - sar_sample runs from t_5 + 2.5 ns to t_7, so the output holds 2.5 ns past the SAR instant.
     - sfdr bench at every corner: rows sar_hold_error (SAR capacitor against the output at the sar_sample fall, after the SAR model's fitted straight line) and sar_hold_margin (time from the later SAR switch opening to the held bank's phi_h fall).
   * - R6
     - At ss_cold, 250 uA into 2 pF slews for 3.6 to 4.3 ns on an upward SAR kick, leaving 3 to 5 mV at the top of the range.
     - high
     - The follower runs at 350 uA with a time constant of 0.7 ns or less with the SAR switch, the nonlinear part of the error at the SAR instant stays under 0.12 mV, and the SAR switch is 100 ohm or less.
     - kick bench of the follower alone at ss_cold, tt and ff_cold; sfdr bench at ss_cold and ss_hot.
   * - R7
     - A 50 ohm steering NMOS injects a charge that grows as the input falls and raises the tap gain by 0.5 to 1.0 dB, taking the channel gain near the 0 dB ceiling.
     - medium
     - Steering switches near 200 ohm, the injection term booked in the gain budget, a net target of -0.5 dB.
     - gain row at every corner; tap_gain bench (each tap's gain) at ss_cold, tt and ff_cold.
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
     - bootstrap bench (worst terminal voltage) at ff_cold, ss_cold and tt.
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
     - core_dc bench, row core_linearity at every corner; sfdr bench's sfdr_g_open_db.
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
