# Noise bench

The noise figure is an estimate, because ngspice has no periodic noise analysis. scripts/noise_bench.py
adds three terms in power, each differential: the kT/C of the sampling capacitance averaged over the
four taps (kT/(2C) for the pair), the g-node reset charge shared with the four units, and the follower
with its current source, the bank's sharing switches, the bias and the SAR load, from `.noise` on the
SAR capacitors integrated from 1 kHz to 100 GHz. The capacitances are read from an AC run of the tap
bank at the same corner, so the low cap corner gives the smallest C.

## Results

From the noise bench in the clean-clone CI run of project commit 1157044, schematic tap bank with the
follower and bias on transistors, every corner at 125 C.

| Corner | c_sample (fF) | c_g (fF) | ktc (uV) | greset (uV) | follower (uV) | noise_uv |
|---|---|---|---|---|---|---|
| tt | 546.5 | 108.2 | 70.9 | 15.0 | 113.2 | 134.4 |
| ss_cold | 614.1 | 107.4 | 66.9 | 13.4 | 99.3 | 120.5 |
| ss_hot | 614.1 | 107.4 | 66.9 | 13.4 | 99.3 | 120.5 |
| ff_cold | 482.5 | 109.9 | 75.5 | 17.0 | 125.5 | 147.5 |
| ff_hot | 482.5 | 109.9 | 75.5 | 17.0 | 125.5 | 147.5 |

c_g is g with both banks' sharing switches open, the two g-node resets, a 15 fF wiring estimate and
the follower's gate (W 540 um, L 0.55 um). With the earlier 5 um steering and 2 um sharing switches and a smaller follower the total
was 127.9 uV at tt and 139.7 uV at ff, and c_g was 46 fF.

The hot and cold corners of one process give the same figure because the row is taken at 125 C at
each of them. The follower term is above the 100 uV of the budget at tt and the fast corners, and
the total is 2.5 uV under the 150 uV row at ff. At tt the two current sources give 42 % of the
follower term's power, the two follower devices 33 % and the SAR switches and sharing switches most of the
rest (per-device totals of `.noise`, scratch run of the same deck with 2 um sharing switches).

## Failures met

### .noise aborted
The input source had no AC value, and the configuration's KLU header made ngspice refuse the noise
analysis. The deck now gives `vin` an AC value and says `.option sparse` after the header.

### Follower term read as 10 mV
Without `set sqrnoise`, ngspice gives onoise_total in V rather than V^2, and the script took its
square root a second time. The deck now sets sqrnoise, so the total is a power, and a test checks
that the deck keeps it.
