"""Noise bench of the AGAS channel: an estimate from kT/C and the follower's .noise.

ngspice has no periodic noise analysis, so the held output's noise is estimated from three terms:
the kT/C of each sampling capacitor averaged over four taps, the g-node reset, and the follower
with its bank, bias and SAR load integrated by .noise across its whole bandwidth.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
TAPS = 4
FREQUENCY = 1e6

CAPACITANCE_DECK = """* AGAS noise bench: sampling and g-node capacitance
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vvcm vcm 0 0.35
von on 0 {{vdd}}
* one unit on its steering switch, the bank's other switches open
vsamp samp 0 dc 0.35 ac 1
xbank samp gs vcm on 0 0 0 0 0 0 agas_tap_bank
rgs gs vcm 1g noisy=0
* g with both banks' sharing switches open, the reset switches open and the follower on it
vg g 0 dc 0.35 ac 1
xbank_a sa g vcm 0 0 0 0 0 0 0 agas_tap_bank
xbank_b sb g vcm 0 0 0 0 0 0 0 agas_tap_bank
vsa sa 0 0.35
vsb sb 0 0.35
* the core's own parts on g: two reset switches, open, and the wiring estimate
xreset_ga vcm 0 g 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_gb vcm 0 g 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cg_wire g 0 15f
xbias ibias 0 0 vdd vdd_sw pbias clk_g rst_n 0 agas_bias
iibias vdd ibias 10u
xfollower g out pbias vdd 0 agas_source_follower
xfollower_n gn outn pbias vdd 0 agas_source_follower
vgn gn 0 0.35
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let c_sample = abs(imag(vsamp#branch)) / (2 * pi * {frequency})
let c_g = abs(imag(vg#branch)) / (2 * pi * {frequency})
echo "c_sample = $&c_sample"
echo "c_g = $&c_g"
.endc
.end
"""

NOISE_DECK = """* AGAS noise bench: held output with its bank, follower, bias and SAR load
.include {header}
.include {netlist}
.include {root}/benches/sar_load.spice
* KLU from the header aborts .noise
.option sparse
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vvcm vcm 0 0.35
von on 0 {{vdd}}
vmid mid 0 {{vdd/2}}
iibias vbench ibias 10u
xbias ibias 0 0 vdd vdd_sw pbias clk_g rst_n 0 agas_bias
* Each side has bank A shared onto g and bank B's units at vcm through their reset switches,
* since they never float while the channel runs. g gets its DC through a noiseless resistor.
vin in 0 dc 0.35 ac 1
rgp in gp 1g noisy=0
rgn in gn 1g noisy=0
xreset_gpa vcm 0 gp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_gpb vcm 0 gp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_gna vcm 0 gn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_gnb vcm 0 gn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cgp_wire gp 0 15f
cgn_wire gn 0 15f
xbank_ap sap gp vcm 0 0 0 0 on 0 0 agas_tap_bank
xbank_bp sbp gp vcm 0 0 0 0 0 on 0 agas_tap_bank
xbank_an san gn vcm 0 0 0 0 on 0 0 agas_tap_bank
xbank_bn sbn gn vcm 0 0 0 0 0 on 0 agas_tap_bank
rsap sap vcm 1g noisy=0
rsbp sbp vcm 1g noisy=0
rsan san vcm 1g noisy=0
rsbn sbn vcm 1g noisy=0
xfollower_p gp outp pbias vdd 0 agas_source_follower
xfollower_n gn outn pbias vdd 0 agas_source_follower
* SAR model acquiring
xsarp outp capp on mid vbench 0 sar_load
xsarn outn capn on mid vbench 0 sar_load
.control
set num_threads=1
* totals in V^2, not in V
set sqrnoise
noise v(capp,capn) vin dec 20 1k 100g
setplot noise2
let follower = sqrt(onoise_total)
echo "follower_rms = $&follower"
.endc
.end
"""


def run(deck_text, path):
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SystemExit(f"noise_bench: ngspice failed on {path.name}, see {path.with_suffix('.log')}")
    return log


def value(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"noise_bench: expected one value of {name}, found {len(found)}")
    number = float(found[0])
    if not math.isfinite(number) or number <= 0:
        raise SystemExit(f"noise_bench: {name} = {found[0]} is not a positive number")
    return number


def estimate(c_sample, c_g, follower_rms, kelvin):
    """Differential rms noise terms in volts: sampling, g-node reset, follower."""
    kt = BOLTZMANN * kelvin
    shared = TAPS * c_sample + c_g
    sampling = math.sqrt(2 * kt / (TAPS * c_sample))
    reset = math.sqrt(2 * kt * c_g) / shared
    return sampling, reset, follower_rms


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"noise_bench: signoff environment incomplete ({error})") from error
    root = Path(__file__).resolve().parent.parent
    fields = {"header": header, "netlist": netlist, "root": root, "frequency": FREQUENCY}

    log = run(CAPACITANCE_DECK.format(**fields), run_dir / "capacitance.sp")
    c_sample, c_g = value(log, "c_sample"), value(log, "c_g")
    log = run(NOISE_DECK.format(**fields), run_dir / "noise.sp")
    follower_rms = value(log, "follower_rms")

    sampling, reset, follower = estimate(c_sample, c_g, follower_rms, celsius + 273.15)
    total = math.sqrt(sampling ** 2 + reset ** 2 + follower ** 2)
    print(f"c_sample_ff = {c_sample * 1e15:.4g}")
    print(f"c_g_ff = {c_g * 1e15:.4g}")
    print(f"ktc_uv = {sampling * 1e6:.4g}")
    print(f"greset_uv = {reset * 1e6:.4g}")
    print(f"follower_uv = {follower * 1e6:.4g}")
    print(f"noise_uv = {total * 1e6:.4g}")
    print("noise_uv is an estimate of the rms differential output noise: kT/C and the g-node reset "
          "by formula from the simulated capacitances, the follower from .noise, summed in power")


if __name__ == "__main__":
    sys.exit(main())
