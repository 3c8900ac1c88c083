# Noise bench

The noise figure is an estimate, because ngspice has no periodic noise analysis. scripts/noise_bench.py
adds three terms in power, each differential: the kT/C of the sampling capacitance averaged over the
four taps (kT/(2C) for the pair), the g-node reset charge shared with the four units, and the follower
with its current source, the bank's sharing switches, the bias and the SAR load, from `.noise` on the
SAR capacitors integrated from 1 kHz to 100 GHz. The capacitances are read from an AC run of the tap
bank at the same corner, so the low cap corner gives the smallest C.

## Results

From `signoff sim signoff/agas.toml noise --corner C`, schematic, every corner at 125 C.

| Corner | c_sample (fF) | c_g (fF) | ktc (uV) | greset (uV) | follower (uV) | noise_uv |
|---|---|---|---|---|---|---|
| tt | 549.5 | 58.1 | 70.7 | 11.2 | 107.1 | 128.8 |
| ss_cold | 617.1 | 58.4 | 66.7 | 10.0 | 96.3 | 117.6 |
| ss_hot | 617.1 | 58.4 | 66.7 | 10.0 | 96.3 | 117.6 |
| ff_cold | 485.5 | 58.1 | 75.2 | 12.6 | 116.9 | 139.6 |
| ff_hot | 485.5 | 58.1 | 75.2 | 12.6 | 116.9 | 139.6 |

These are with 8 um steering and 4 um sharing switches. With the earlier 5 um and 2 um the total was
127.9 uV at tt and 139.7 uV at ff, and c_g was 46 fF.

The hot and cold corners of one process give the same figure because the row is taken at 125 C at
each of them. The follower term is above the 100 uV of the budget at tt and the fast corners, and
the total keeps 10 uV of margin at ff. At tt the two current sources give 42 % of the follower
term's power, the two follower devices 33 % and the SAR switches and sharing switches most of the
rest (per-device totals of `.noise`, scratch run of the same deck with 2 um sharing switches).

## Failures met

### .noise aborted
The input source had no AC value, and the configuration's KLU header made ngspice refuse the noise
analysis. The deck now gives `vin` an AC value and says `.option sparse` after the header.

### Follower term read as 10 mV
Without `set sqrnoise`, ngspice gives onoise_total in V rather than V^2, and the script took its
square root a second time. The deck now sets sqrnoise, so the total is a power, and a test checks
that the deck keeps it.
