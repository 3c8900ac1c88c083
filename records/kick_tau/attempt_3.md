# kick_tau, attempt 3: the follower's width at the allowed current

Row kick_tau, at most 0.7 ns at ss_cold. Kick bench, schematic follower pair with its bias cell and the bench's SAR model.

With the source at 65 times the diode and L = 0.55 um, follower widths of 420, 480, 540, 600 and 680 um gave 0.720, 0.718, 0.720, 0.729 and 0.738 ns (`signoff sim` of the kick bench on commit 42c1aef, the width changed in a scratch copy). The optimum is flat near 480 um, because the gm that a wider device gains in weak inversion is lost to its larger junctions on the output.

The time constant is 2 pF times 1/gm plus the SAR switch (61 ohm at ss_cold), so at a fixed width it follows the follower current. Between 65 and 70 times the diode it moves by about 0.0056 ns per step, so 0.7 ns needs about 68 times. At 70 times the channel drew 1.65 mA at tt, and 68 times would draw about 1.63 mA against the active current row's 1.6 mA.
