# kick_tau, attempt 2: the bias leg and its filter

Row kick_tau, at most 0.7 ns at ss_cold. Kick bench, schematic follower pair with its bias cell and the bench's SAR model.

Four times the leg current (40 uA, diode W = 16 um, source 15 times) gave 1.03 ns, because the stronger diode restores more charge during the dip and pbias overshoots by 0.85 mV. A resistor between the diode and pbias keeps the gates' charge over the kick instead. With 20, 50 and 100 kohm it gave 0.746, 0.672 and 0.709 ns at the current of the time, and 0.692 ns at 70 times the diode with 100 kohm. Once the source was cut to 65 times for the active current row, 100, 200 and 400 kohm gave 0.720, 0.715 and 0.712 ns (`signoff sim` of the kick bench on commit 70d1713).
