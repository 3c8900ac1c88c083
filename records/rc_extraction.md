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
`make rc-record` run at 8e4a3ef, and records/rc_extraction.csv held them until the runs of
58f4a1e (below) were written to it.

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

## Which resistance costs sfdr at ss_hot

To find the net behind the loss, the RC netlist of the 93430ee drawing (the same as 8e4a3ef's) was
copied and the resistors of one group of nets were set to 1 milliohm, leaving every capacitor and device
as extracted. Each copy ran as `signoff sim` of a scratch copy of records/rc_extraction.toml with
`extracted` pointing at the edited netlist, sfdr at ss_hot, from the checkout of 4a76cf3. Neither the
copies nor the netlists are kept.

| Resistors taken out | Count | sfdr_db | sfdr_g_open_db |
|---|---|---|---|
| none (make rc-record, 8e4a3ef) | | 69.84 dB | |
| gp and gn | 38 | 69.58 dB | 74.27 dB |
| phi_t0 to phi_t7 | 56 | 69.29 dB | 73.47 dB |
| samp, vin and the sixteen unit top plates | 281 | 75.73 dB | 75.29 dB |
| all (C only, make rc-record, 8e4a3ef) | 1792 | 79.54 dB | |

g's wiring is not the cause, and neither are the steering-phase tracks. In Magic's network phi_t
reaches each steering switch through 630 to 680 ohm, but about 520 ohm of it lies in the branches to
the two fingers' gates, mostly poly, and taking all of it out moved sfdr by half a dB. The input path carries most of the loss.
With samp, vin and the units' top plates free of resistance the figure comes back by 5.9 dB, so
about 3.8 dB still sit on the other nets (vss, vdd, vcm, the hold and reset phases and the
bootstrapped switch's own nodes), which were not split. Most of the input path's resistance is
contacts to diffusion: 22 of the 35 ohm from the vin port to a steering switch (Core layout note,
Input path), and on the unit's side each steering finger's drain column reads 23.4 ohm, behind
6.2 ohm from the strap to the MIM. ss_hot is the corner where the unit settles least completely
through the steering switch (Sampler note, Static linearity), so series resistance there shows up
as a settling error that depends on the input.

## Drawing of 58f4a1e

g runs on a met1 and met2 band along each array's middle line and a 0.65 um trunk (Core layout
note, Routing). In Magic's network the gp port is 38.6 to 41.2 ohm from the eight sharing switches
of a side (6.9 %), where the channel tracks read 81.3 to 128.0 ohm, and gp and gn carry 79.7 fF of
wire each against 69.2 fF. The two sfdr runs at ss_hot were made by hand in a checkout of 58f4a1e,
with the commands that `make rc-record` runs (`signoff sim records/rc_extraction.toml sfdr --corner
ss_hot` and `signoff sim signoff/agas.toml sfdr --corner ss_hot`). sfdr at ff_hot and core_dc at
ss_cold were not run on this drawing.

| Figure | Bench, corner | C only | RC | RC against C |
|---|---|---|---|---|
| sfdr_db | sfdr, ss_hot | 76.81 dB | 69.59 dB | -7.22 dB |
| sfdr_output_open_db | sfdr, ss_hot | 76.88 dB | 70.64 dB | -6.24 dB |
| sfdr_g_open_db | sfdr, ss_hot | 73.11 dB | 74.29 dB | +1.18 dB |

The RC figure is where it was (69.84 dB on 8e4a3ef), as the runs with g's resistors taken out
predicted. The C-only figure fell by 2.7 dB with g's 10.5 fF of added wire. We read that as a
cancellation at ss_hot that the C-only core happens to meet and that a small change of load undoes:
ss_cold and ff_hot read 66.7 and 66.9 dB on the C-only core of 33bab63 and 8e4a3ef (Sampler note,
Core layout note), not far from the RC core at ss_hot. The g band was taken back, because it did
not move the RC figure and added 10.5 fF to the held node, and g runs on the channel tracks again in
the drawing below. The next drawing change belongs in the input path, on the contacts of the
steering switches and of the main switch, and needs the other nets split further as well.

Outside the table, sar_hold_error reads 0.029 LSB with resistance and 0.012 LSB with capacitance
only, and active_current 1.547 and 1.549 mA.

## Drawing of a817685 (taken back)

samp's drops cross the dummy rows on met3 in slots of the plate sheet, and samp carries 127.2 fF a
side against 155.6 fF (Core layout note, Input path). g runs on the channel tracks as in 8e4a3ef.
The five runs of `make rc-record` beside C-only core_dc were made one by one with `signoff sim` (the
Makefile's commands, five at a time) in a checkout of 6ee60a3, whose drawing is that of a817685. The
C-only core_dc at ss_cold is the run of the sampler note, made in a checkout of a817685.
records/rc_extraction.csv holds all six, written from their values.csv files in the Makefile's form.

| Figure | Bench, corner | C only | RC | RC against C |
|---|---|---|---|---|
| sfdr_db | sfdr, ss_hot | 76.87 dB | 71.45 dB | -5.42 dB |
| sfdr_output_open_db | sfdr, ss_hot | 76.96 dB | 72.48 dB | -4.48 dB |
| sfdr_g_open_db | sfdr, ss_hot | 72.65 dB | 75.57 dB | +2.92 dB |
| sfdr_db | sfdr, ff_hot | 66.44 dB | 68.14 dB | +1.70 dB |
| core_linearity_db | core_dc, ss_cold | 67.63 dB | 65.00 dB | -2.63 dB |

The slotted feed gains 1.6 dB of RC sfdr at ss_hot against 8e4a3ef (71.45 against 69.84 dB), but
both ss_hot and ss_cold stay more than 1 dB worse with resistance, so the loss stays open
(signoff/pending, core_rc_loss). The RC core_dc run shows the mechanism at ss_cold: the unit is
3.50 mV short of the input as phi_in starts to fall, against 1.26 mV with capacitance only, and the
largest term moves from the sample term (-69.7 dBc, C only) to the steering term (-64.8 dBc), while
the sample term falls to -88.7 dBc. The series resistance of the input path's contacts slows the
unit's settling through the steering switch, and the shortfall depends on the input. As at ss_hot,
the remedy lies in the contacts to diffusion on the main switch and on both sides of each steering
switch, or in a longer track window, and neither has been drawn. The drawing itself was taken back
in 0464eb3 (Core layout note), so the table of 8e4a3ef above stands for the core that the benches run.

Outside the table, sar_hold_error reads 0.022 and 0.064 LSB with resistance at ss_hot and ff_hot
against 0.015 and 0.055 LSB with capacitance only, and active_current at ss_hot 1.547 and 1.549 mA.
Every run meets the 60 dB sfdr row.
