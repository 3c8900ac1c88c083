# follower_linearity, attempt 2: longer follower on a stronger current source

Row follower_linearity, at least 75 dB, missed at ff_hot. Follower_dc bench, schematic follower pair with its bias cell.

Longer follower with a stronger current source for ss_cold (W = 240 to 960 um at L = 0.5 and
1.0 um, the diode scaled with it). With L = 0.8 um, W = 480 um: 73.6 dB at ff_hot, 72.8 dB at
ss_cold, 85.0 dB at tt, 109 fF at ff_hot. With L = 1.0 um: 75.4 dB at ff_hot but at most 68.9 dB
at ss_cold. The source's dropout at ss_cold is set by its overdrive (gm/ID of pfet_01v8 stays
near 21 at ss_cold), so neither width nor length buys the 0.1 V that a longer follower needs.
