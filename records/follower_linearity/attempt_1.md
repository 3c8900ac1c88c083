# follower_linearity, attempt 1: longer follower on the same current source

Row follower_linearity, at least 75 dB, missed at ff_hot. Follower_dc bench, schematic follower pair with its bias cell.

Longer follower, current source as it was (60 times the diode, W = 240 um). L = 0.7 um gave
72.0 to 72.2 dB at ff_hot for widths from 240 to 720 um, and ss_cold fell to 62.2 to 75.0 dB
as the top output rose to 1.33 to 1.42 V. L = 1.0 um gave 74.2 to 75.2 dB at ff_hot and 50.3
to 69.5 dB at ss_cold, and at ss_cold the kick no longer settled in the window. Best: 75.2 dB
at ff_hot (L = 1.0 um, W = 720 um) with 69.5 dB at ss_cold and 117 fF of input capacitance.
