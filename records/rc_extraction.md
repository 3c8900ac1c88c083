# Core extracted with wire resistance

This record compares the channel benches on the core extracted with capacitance only (as CI runs
them) and with Magic's resistance extraction as well (design review, R22 and R23). Every figure is
from the extracted core, with the follower, phase driver and bias as schematics and the sequencer as
extracted kit cells. The C-only figures come from signoff/agas.toml, the RC figures from
records/rc_extraction.toml, which includes the locked limits and lists agas_core with
parasitics = "rc" and the two benches as signoff/agas.toml has them. `make rc-record` runs all six
and writes records/rc_extraction.csv. The resistance extraction takes about 3 s, and an RC sfdr run
took 1140 to 1210 s of analysis against 830 to 960 s with capacitance only.

## Drawing of 8e4a3ef

The drawing is that of 33bab63 (8e4a3ef only added a script). All six figures are from one
`make rc-record` run at 8e4a3ef, and records/rc_extraction.csv holds them.

| Figure | Bench, corner | C only | RC | RC against C |
|---|---|---|---|---|
| sfdr_db | sfdr, ss_hot | 79.54 dB | 69.84 dB | -9.70 dB |
| sfdr_db | sfdr, ff_hot | 66.90 dB | 68.20 dB | +1.30 dB |
| core_linearity_db | core_dc, ss_cold | 66.46 dB | 65.11 dB | -1.35 dB |

In Magic's network the path from the vin port to every steering switch is 35.05 to 35.07 ohm
(scripts/path_resistance.py, Core layout note), of which about 22 ohm are licon contacts. The
C-only netlist has none of it. The two figures at ss_hot and ss_cold are more than 1 dB worse with
resistance, so the drawing was mended at the input path's largest own term, the main switch's
contacts (3dcf566, below), and the two figures were run again.

## Drawing of 3dcf566

The main switch's source and drain columns hold two rows of contacts, which takes Magic's path
from the vin port to a steering switch from 35.1 to 27.6 ohm. The four runs were made one by one
with `signoff sim` in a checkout of 3dcf566 (the same commands that `make rc-record` runs), and
ff_hot was not repeated.

| Figure | Bench, corner | C only | RC | RC against C |
|---|---|---|---|---|
| sfdr_db | sfdr, ss_hot | 77.65 dB | 68.51 dB | -9.14 dB |
| sfdr_g_open_db | sfdr, ss_hot | 72.24 dB | 72.24 dB | 0.00 dB |
| sfdr_output_open_db | sfdr, ss_hot | 77.10 dB | 69.21 dB | -7.89 dB |
| core_linearity_db | core_dc, ss_cold | 64.33 dB | no figure | |

The RC core_dc run of 3dcf566 was ended by a SIGTERM from outside the run after 23 minutes, at its
operating point's printout, and gave no figure. It was not repeated, because the change was taken
back (93430ee, the drawing of 8e4a3ef again): every figure that both drawings have is lower with two
rows of contacts, by 1.9 dB (sfdr, ss_hot, C only), 1.3 dB (sfdr, ss_hot, RC) and 2.1 dB
(core_linearity, ss_cold, C only).

The mend did not move the loss at ss_hot, and the figures show where it is. g reads the same
72.24 dB before the SAR window opens in both runs, so the held value does not depend on samp's
resistance. The loss appears between g and the output, once the follower's input and the SAR
switch load g. In Magic's network the gp port is 81 to 128 ohm from the sharing switches of the
eight units (unit 3 nearest, unit 0 farthest), because g runs on the 0.16 um channel tracks, which
the redraw left as they were. The follower's input and the SAR kick reach the units' charge only
through that resistance. g's wiring is the cause that is still open: it needs the same treatment
as samp (a wide, resistance-matched feed) and a new pair of runs, neither of which has been done.

Outside the table, the RC runs read sar_hold_error 0.038 and 0.077 LSB at ss_hot and ff_hot
(8e4a3ef) and 0.028 LSB at ss_hot (3dcf566), against 0.021, 0.058 and 0.010 LSB with capacitance
only, all under the 0.1 LSB row. sfdr stays above its 60 dB row in every run. core_linearity misses
75 dB at ss_cold in both extractions (signoff/pending).
