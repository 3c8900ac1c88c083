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
     - ordering measures and the sar_sample width in the function bench at every corner (ss_cold and ff_cold included); the flow bench is later work.
   * - R5
     - sar_sample fall, phi_h fall and phi_r rise on one edge leave the SAR switch no hold time at ss_cold. 4 ps of overlap costs one LSB.
     - high
     - sar_sample runs from t_5 + 2.5 ns to t_7, so the output holds 2.5 ns past the SAR instant.
     - function bench, sar_hold_error_lsb (SAR capacitor against the output at the sar_sample fall) at every corner.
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
     - wakeup bench (first output with ready high against final); the logic bench that asserts ready low at the first SAR instant is later work.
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
     - The budget counts about 60 transients and is checked against the measured CPU time of one sfdr run.
     - analysis_s printed by every channel bench; CPU times in the README.
