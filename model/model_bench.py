"""Model bench of the AGAS channel: block runs, the real-number model and the transistor rejection.

Usage (as a signoff command bench): python3 model/model_bench.py {model,params}
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import extract  # noqa: E402
from scripts import measure, post  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

VCM = 0.35
PASS_FREQUENCY = 0.78125e6
ALIAS_FREQUENCY = 47.65625e6
# each tone at half the rejection bench's 1 Vpp differential, so the sum spans the same range
TONE_AMPLITUDE = 0.125
PASS_PHASE_DEGREES = 20
ALIAS_PHASE_DEGREES = 0
PD_RELEASE_S = 20e-9
# the model's outputs are counted as the transistor run's are
FIT_OUTPUTS = post.FIT_OUTPUTS
MODEL_SPARE_OUTPUTS = 3

# The transistor side is the rejection bench's run: both tones for 840 ns, 32 settled outputs.
TRANSISTOR_STOP_S = 840e-9

CHANNEL_DECK = """* AGAS model bench: whole channel with a pass-band and an alias-band tone at once
.include {header}
.include {netlist}
.include {root}/benches/sar_load.spice
{channel}
{fixture}

vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* two tones in series a side, 50 ohm source
vpass_p srcp tone_p sin({vcm} {amplitude} {pass_frequency} 0 0 {pass_phase})
valias_p tone_p 0 sin(0 {amplitude} {alias_frequency} 0 0 {alias_phase})
vpass_n srcn tone_n sin({vcm} -{amplitude} {pass_frequency} 0 0 {pass_phase})
valias_n tone_n 0 sin(0 -{amplitude} {alias_frequency} 0 0 {alias_phase})
rinp srcp vinp 50
rinn srcn vinn 50

vpd pd_source 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
rpd pd_source pd 50

xdut vinp vinn voutp voutn vcm ibias clk pd sar_sample ready vdd 0 agas_channel
xfix clk vcm ibias voutp voutn capp capn sar_sample vbench 0 agas_fixture

* the rejection bench's numerics
.option reltol=1e-4

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(sar_sample) v(capp) v(capn) v(voutp) v(voutn) v(ready) v(xdut.phi_in)
tran 100p {stop}
wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
rusage all
.endc
.end
"""


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def channel_deck(header, netlist, stop=TRANSISTOR_STOP_S, pass_frequency=PASS_FREQUENCY):
    return CHANNEL_DECK.format(
        header=header, netlist=netlist, root=ROOT,
        channel=strip_includes((ROOT / "cells/agas_channel.spice").read_text()),
        fixture=strip_includes((ROOT / "benches/fixture.spice").read_text()),
        vcm=VCM, amplitude=TONE_AMPLITUDE, pass_frequency=pass_frequency, alias_frequency=ALIAS_FREQUENCY,
        pass_phase=PASS_PHASE_DEGREES, alias_phase=ALIAS_PHASE_DEGREES,
        release=PD_RELEASE_S, release_end=PD_RELEASE_S + 0.1e-9, stop=stop)

CAPACITANCE_DECK = """* AGAS model bench: unit capacitors of the core with every device on their nodes
.include {header}
.param vcm={vcm}
vquiet quiet 0 {vcm}
{units}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
{prints}
rusage all
.endc
.end
"""
CAPACITANCE_FREQUENCY = 1e6

# Frames of 40 ns: bank A samples in 5 to 20.4 ns and shares in 21 to 37.8 ns, bank B samples in
# 25 to 40.4 ns and shares in the next frame's 1 to 17.8 ns. Each input level holds for two frames,
# so that in the second one every unit is sampled while the other bank shares the same level, as
# with a slow input. Frames 1 and 3 give the tap gains, frames 2 and 3 the memory of a unit.
FRAME_S = 40e-9
LEVELS = (0.1, 0.1, 0.6, 0.6)
CORE_STOP_S = 162e-9

CORE_DECK = """* AGAS model bench: tap gains, reset residuals and sharing of the drawn core
.include {header}
.include {netlist}
.include {root}/benches/sar_load.spice
* reltol 1e-4 moves the tap gains by at most 0.03 % against 1e-5 at tt and halves the run (21 s)
.option reltol=1e-4

vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* phase buffers, sized like the phase driver's own output stages
.subckt bench_driver in out vdd vss
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends bench_driver

* phases, the clock edge plus a 0.3 ns driver delay, as in the tap_gain bench
vphase_in source_in 0 pulse(0 {{vdd}} 2.8n 100p 100p 2.4n 5n)
vphase_t0 source_t0 0 pulse(0 {{vdd}} 0.65n 100p 100p 4.75n 40n)
vphase_t1 source_t1 0 pulse(0 {{vdd}} 5.65n 100p 100p 4.75n 40n)
vphase_t2 source_t2 0 pulse(0 {{vdd}} 10.65n 100p 100p 4.75n 40n)
vphase_t3 source_t3 0 pulse(0 {{vdd}} 15.65n 100p 100p 4.75n 40n)
vphase_t4 source_t4 0 pulse(0 {{vdd}} 20.65n 100p 100p 4.75n 40n)
vphase_t5 source_t5 0 pulse(0 {{vdd}} 25.65n 100p 100p 4.75n 40n)
vphase_t6 source_t6 0 pulse(0 {{vdd}} 30.65n 100p 100p 4.75n 40n)
vphase_t7 source_t7 0 pulse(0 {{vdd}} 35.65n 100p 100p 4.75n 40n)
vphase_ha source_ha 0 pulse(0 {{vdd}} 21n 100p 100p 16.7n 40n)
vphase_hb source_hb 0 pulse(0 {{vdd}} 1n 100p 100p 16.7n 40n)
vphase_ra source_ra 0 pulse(0 {{vdd}} 38n 100p 100p 2.3n 40n)
vphase_rb source_rb 0 pulse(0 {{vdd}} 18n 100p 100p 2.3n 40n)
{drivers}

* inputs through 50 ohm, one level a bank frame
vsource_p source_p 0 pwl({input_p})
vsource_n source_n 0 pwl({input_n})
rsource_p source_p vinp 50
rsource_n source_n vinn 50
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50

xcore vinp vinn gp gn vcm phi_in phi_t0 phi_t1 phi_t2 phi_t3 phi_t4 phi_t5 phi_t6 phi_t7
+ phi_ha phi_hb phi_ra phi_rb vdd 0 agas_core

* g loaded by the followers on their own bias, pd and clk low
iref reference 0 10u
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpd pd 0 50
rclk clk 0 50
xbias ibias pd clk vdd vdd_sw pbias clk_g rst_n 0 agas_bias
xfollower_p gp outp pbias vdd 0 agas_source_follower
xfollower_n gn outn pbias vdd 0 agas_source_follower
coutp_wire outp 0 30f
coutn_wire outn 0 30f

* SAR models acquiring for 7.5 ns up to 2.5 ns before each share ends, as in the channel
vsar_window source_sar 0 pulse(0 {{vdd}} 7.8n 100p 100p 7.4n 20n)
xdrive_sar source_sar sar_sample vdd 0 bench_driver
vmid mid 0 {{vdd/2}}
xsarp outp capp sar_sample mid vbench 0 sar_load
xsarn outn capn sar_sample mid vbench 0 sar_load

.control
set num_threads=1
save {saves}
tran 10p {stop} 0 50p
wrdata core.txt {saves}
rusage all
.endc
.end
"""

FOLLOWER_DECK = """* AGAS model bench: DC transfer of the follower pair on its bias
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
iref reference 0 10u
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpd pd 0 50
rclk clk 0 50
xbias ibias pd clk vdd vdd_sw pbias clk_g rst_n 0 agas_bias
vgate level 0 {vcm}
rgp level gp 1k
rgn level gn 1k
xfollower_p gp outp pbias vdd 0 agas_source_follower
xfollower_n gn outn pbias vdd 0 agas_source_follower
.control
set num_threads=1
dc vgate 0.1 0.6 0.025
wrdata follower.txt v(gp) v(outp) v(gn) v(outn)
rusage all
.endc
.end
"""

MODEL_SOURCES = ["model/model_tb.sv", "model/agas_model.sv", "rtl/agas_sequencer.sv"]


class BenchError(RuntimeError):
    """A block run or the model that did not give a usable result."""


def run_spice(deck_text, path):
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=path.parent)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"ngspice failed on {path.name}, see {path.with_suffix('.log')}")
    return log


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) =\s*([0-9.eE+-]+)", log)
    if not found:
        raise BenchError("a run log holds no analysis time")
    return sum(float(value) for value in found)


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one value of {name}, found {len(found)}")
    number = float(found[0])
    if not math.isfinite(number):
        raise BenchError(f"{name} = {found[0]} is not a number")
    return number


# block runs

def unit_capacitances(header, netlist_text, run_dir):
    units = extract.unit_devices(netlist_text)
    lines, prints = [], []
    for key in sorted(units):
        lines += extract.unit_circuit(key, units[key])
        tag = "".join(str(part) for part in key)
        prints.append(f"let c_{tag} = abs(imag(vunit_{tag}#branch)) / (2 * pi * {CAPACITANCE_FREQUENCY})")
        prints.append(f'echo "c_{tag} = $&c_{tag}"')
    deck = CAPACITANCE_DECK.format(header=header, vcm=VCM, units="\n".join(lines),
                                   frequency=CAPACITANCE_FREQUENCY, prints="\n".join(prints))
    log = run_spice(deck, run_dir / "capacitance.sp")
    values = {key: printed(log, "c_" + "".join(str(part) for part in key)) for key in units}
    if min(values.values()) <= 0:
        raise BenchError("a unit capacitance is not positive")
    return values, analysis_seconds(log)


def unit_probe(side, bank, index):
    return f"v(xcore.xbank_{bank}{side}_unit_{index})"


def level_pwl(levels, swap):
    """PWL points of the input: each level holds two bank frames, A's then B's, from 1 ns on."""
    points = []
    time = 0.0
    for number, level in enumerate(levels):
        value = 2 * VCM - level if swap else level
        start = number * FRAME_S + 1e-9
        if number == 0:
            points.append(f"0 {value}")
        else:
            points.append(f"{start * 1e9:.3f}n {previous}")
            points.append(f"{start * 1e9 + 0.1:.3f}n {value}")
        previous = value
        time = start
    points.append(f"{(time + 2 * FRAME_S) * 1e9:.3f}n {previous}")
    return " ".join(points)


CORE_PROBES = [unit_probe(side, bank, index) for side in "pn" for bank in "ab" for index in range(4)]
CORE_PROBES += ["v(gp)", "v(gn)"]


def core_run(header, netlist, run_dir):
    drivers = "\n".join(f"xdrive_{name} source_{name} phi_{name} vdd 0 bench_driver"
                        for name in ["in"] + [f"t{k}" for k in range(8)] + ["ha", "hb", "ra", "rb"])
    deck = CORE_DECK.format(header=header, netlist=netlist, root=ROOT, drivers=drivers, vcm=VCM,
                            input_p=level_pwl(LEVELS, False), input_n=level_pwl(LEVELS, True),
                            saves=" ".join(CORE_PROBES), stop=f"{CORE_STOP_S * 1e9:.0f}n")
    log = run_spice(deck, run_dir / "core.sp")
    time, waves = measure.read_wrdata(run_dir / "core.txt", CORE_PROBES)
    return time, waves, analysis_seconds(log)


def core_figures(time, waves, capacitance):
    """Tap gains and offsets, the units' memories, g's reset residual and effective capacitance.

    A unit remembers two things: what its own reset left of its last shared value (residual_unit),
    and the step of g at the other bank's reset, which couples in through its open sharing switch
    while it holds a sample (coupling_g). The unit that is still tracking then takes no step. Frames
    2 and 3 have the same input, so their difference holds only these two terms, and a least-squares
    fit over all sixteen units separates them."""
    def at(probe, instant):
        return float(measure.sample(time, waves[probe], [instant])[0])

    # read times inside frame m: the bank's units before sharing (g is then just past the other
    # bank's reset), its shared value before its own reset, and g after that reset; bank B is
    # shifted by half a frame and shares in the next frame
    read = {"a": (20.85e-9, 37.5e-9, 40.85e-9), "b": (40.85e-9, 57.5e-9, 60.85e-9)}
    other_reset = 3.35e-9
    swing = LEVELS[3] - LEVELS[1]
    rows, changes, records = [], [], {}
    g_residuals, g_capacitances = [], []
    for side in "pn":
        g_probe = f"v(g{side})"
        for bank in "ab":
            held, shared, cleared = read[bank]
            g_shared = {m: at(g_probe, m * FRAME_S + shared) for m in (0, 1, 2)}
            g_cleared = {m: at(g_probe, m * FRAME_S + cleared) for m in (1, 2)}
            g_before = {m: at(g_probe, m * FRAME_S + held) for m in (1, 2, 3)}
            step = {m: g_before[m] - at(g_probe, m * FRAME_S + held - other_reset) for m in (1, 2, 3)}
            units = {}
            for index in range(4):
                units[index] = {m: at(unit_probe(side, bank, index), m * FRAME_S + held) for m in (1, 2, 3)}
                coupled = index < 3
                rows.append([g_shared[2] - g_shared[1], (step[3] - step[2]) if coupled else 0.0])
                changes.append(units[index][3] - units[index][2])
                records[(side, bank, index)] = (units[index], g_shared, step, coupled)
            change = g_shared[2] - g_shared[1]
            g_residuals.append((g_cleared[2] - g_cleared[1]) / change)
            charge = sum(capacitance[(side, bank, index)] * (units[index][2] - units[index][1] - change)
                         for index in range(4))
            g_capacitances.append(charge / (change - (g_before[2] - g_before[1])))
    (unit_residual, coupling), *_ = np.linalg.lstsq(np.array(rows), np.array(changes), rcond=None)

    gains, offsets = {}, {}
    for key, (units, g_shared, step, coupled) in records.items():
        sign = 1 if key[0] == "p" else -1
        kappa = coupling if coupled else 0.0
        gains[key] = sign * (units[3] - units[1] - unit_residual * (g_shared[2] - g_shared[0])
                             - kappa * (step[3] - step[1])) / swing
        offsets[key] = float(np.mean([
            units[m] - VCM - sign * gains[key] * (LEVELS[m] - VCM) - unit_residual * (g_shared[m - 1] - VCM)
            - kappa * step[m] for m in (1, 3)]))
    return (gains, offsets, float(unit_residual), float(coupling), float(np.mean(g_residuals)),
            float(np.mean(g_capacitances)))


def follower_run(header, netlist, run_dir):
    log = run_spice(FOLLOWER_DECK.format(header=header, netlist=netlist, vcm=VCM), run_dir / "follower.sp")
    _, waves = measure.read_wrdata(run_dir / "follower.txt", ["gp", "outp", "gn", "outn"])
    gains, offsets = {}, {}
    for side in "pn":
        gains[side], offsets[side] = np.polyfit(waves[f"g{side}"], waves[f"out{side}"], 1)
    return gains, offsets, analysis_seconds(log)


# parameters and the model

def parameter_lines(capacitance, gains, offsets, unit_residual, coupling, g_residual, c_g, follower_gains,
                    follower_offsets, celsius, noise):
    c_unit = float(np.median(list(capacitance.values())))
    lines = [f"vcm {VCM}", f"c_unit {c_unit:.6e}", f"c_g {c_g:.6e}", f"temperature {celsius:g}",
             f"noise {1 if noise else 0}", f"residual_unit {unit_residual:.6e}", f"residual_g {g_residual:.6e}",
             f"coupling_g {coupling:.6e}"]
    for side in "pn":
        lines += [f"follower_gain_{side} {follower_gains[side]:.6f}", f"follower_offset_{side} {follower_offsets[side]:.6f}"]
        for bank in "ab":
            for index in range(4):
                key = (side, bank, index)
                lines += [f"tap_gain_{side}_{bank}_{index} {gains[key]:.6f}",
                          f"tap_offset_{side}_{bank}_{index} {offsets[key]:.6e}",
                          f"weight_{side}_{bank}_{index} {capacitance[key] / c_unit:.6f}"]
    return lines


def tap_spread_pct(gains):
    """Largest spread of the four tap gains of one bank and side, over their mean, in percent."""
    worst = None
    for side in "pn":
        for bank in "ab":
            values = np.array([gains[(side, bank, index)] for index in range(4)])
            spread = float((values.max() - values.min()) / values.mean() * 100)
            worst = spread if worst is None else max(worst, spread)
    return worst


def stimulus_lines(outputs, pass_frequency=PASS_FREQUENCY):
    return [f"vcm {VCM}", f"pass_frequency {pass_frequency:.8g}", f"pass_amplitude {TONE_AMPLITUDE}",
            f"pass_phase_degrees {PASS_PHASE_DEGREES}", f"alias_frequency {ALIAS_FREQUENCY:.8g}",
            f"alias_amplitude {TONE_AMPLITUDE}", f"alias_phase_degrees {ALIAS_PHASE_DEGREES}",
            f"pd_release {PD_RELEASE_S:.6g}", f"outputs {outputs + MODEL_SPARE_OUTPUTS}"]


def run_model(parameters, stimulus, run_dir, seed=1):
    """Compile and run the model's testbench in Icarus, and return its record file."""
    record = run_dir / "model_record.txt"
    program = run_dir / "model_tb.vvp"
    defines = [f'-DMODEL_PARAMETERS="{parameters}"', f'-DSTIMULUS="{stimulus}"', f'-DRECORD="{record}"', f"-DSEED={seed}"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + defines + [str(ROOT / name) for name in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or not record.is_file():
        raise BenchError(f"the model stopped, see {run_dir / 'model.log'}: {(result.stdout + result.stderr).strip()[-300:]}")
    return record


class ModelRecord:
    """Events of one model run: clock edges with the source at each sampling instant, input-switch
    openings, and each SAR instant with the held output and ready."""

    def __init__(self, path):
        clocks, sources, openings, sars = [], [], [], []
        try:
            for line in Path(path).read_text().splitlines():
                words = line.split()
                if not words:
                    continue
                if words[0] == "clk" and len(words) == 4:
                    clocks.append(float(words[1]))
                    sources.append((float(words[2]), float(words[3])))
                elif words[0] == "in" and len(words) == 2:
                    openings.append(float(words[1]))
                elif words[0] == "sar" and len(words) == 4:
                    sars.append((float(words[1]), float(words[2]), int(words[3])))
                else:
                    raise MeasureError(f"{path}: cannot read the line '{line}'")
        except (OSError, ValueError) as error:
            raise MeasureError(f"{path}: cannot read the model record ({error})") from error
        if not clocks or not openings or not sars:
            raise MeasureError(f"{path}: the record lacks clock, sampling or SAR events")
        self.clock_rises = np.array(clocks)
        self.phi_in_falls = np.array(openings)
        self.source_time = np.array([time for time, _ in sources])
        self.source = np.array([value for _, value in sources])
        self.sar_falls = np.array([time for time, _, _ in sars])
        self.sar_held = np.array([value for _, value, _ in sars])
        self.ready_falls = np.array([time for time, _, ready in sars if ready])

    def outputs(self, count, skip=0):
        falls = self.ready_falls[skip:]
        if falls.size < count:
            raise MeasureError(f"only {falls.size} model outputs with ready high after {skip} skipped, need {count}")
        return falls[:count]

    def held(self, falls):
        index = np.searchsorted(self.sar_falls, falls)
        return self.sar_held[index]


def model_rejection(parameters, run_dir, outputs=FIT_OUTPUTS, seed=1, frequencies=(PASS_FREQUENCY, ALIAS_FREQUENCY)):
    """The model's rejection and pass-band gain in dB, both tones fitted together over 32 settled outputs."""
    stimulus = run_dir / "stimulus.txt"
    stimulus.write_text("\n".join(stimulus_lines(outputs)) + "\n")
    record = ModelRecord(run_model(parameters, stimulus, run_dir, seed))
    falls = record.ready_falls
    instants = post.opening_instants(falls, record.clock_rises, record.phi_in_falls).mean(axis=1)
    instants, held, _ = post.settled_fit(instants, record.held(falls), frequencies, outputs)
    return post.two_tone_rejection(instants, held, record.source_time, record.source, frequencies)


def transistor_rejection(wave_path, vdd, frequencies=(PASS_FREQUENCY, ALIAS_FREQUENCY)):
    rejection_db, gain_db, _ = post.joint_rejection(post.Record(wave_path, vdd), frequencies)
    return rejection_db, gain_db


# the bench

def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete ({error})") from error
    return header, netlist, run_dir, celsius, vdd


def block_parameters(header, netlist, run_dir, celsius, noise=False):
    """Run the block runs, write the model's parameter file, and return it with the figures."""
    netlist_text = Path(netlist).read_text()
    capacitance, seconds = unit_capacitances(header, netlist_text, run_dir)
    time, waves, core_seconds = core_run(header, netlist, run_dir)
    gains, offsets, unit_residual, coupling, g_residual, c_g = core_figures(time, waves, capacitance)
    follower_gains, follower_offsets, follower_seconds = follower_run(header, netlist, run_dir)
    if not c_g > 0:
        raise BenchError(f"g's effective capacitance came out at {c_g:.3g} F")
    lines = parameter_lines(capacitance, gains, offsets, unit_residual, coupling, g_residual, c_g,
                            follower_gains, follower_offsets, celsius, noise)
    parameters = run_dir / "model_parameters.txt"
    parameters.write_text("\n".join(lines) + "\n")
    c_unit = float(np.median(list(capacitance.values())))
    figures = {
        "tap_spread_pct": tap_spread_pct(gains),
        "weight_spread_pct": (max(capacitance.values()) - min(capacitance.values())) / c_unit * 100,
        "c_unit_ff": c_unit * 1e15,
        "c_g_ff": c_g * 1e15,
        "residual_unit": unit_residual,
        "residual_g": g_residual,
        "coupling_g": coupling,
        "follower_gain": (follower_gains["p"] + follower_gains["n"]) / 2,
    }
    return parameters, figures, seconds + core_seconds + follower_seconds


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "params"):
        raise SystemExit("usage: model_bench.py {model,params}")
    try:
        header, netlist, run_dir, celsius, vdd = environment()
        parameters, figures, seconds = block_parameters(header, netlist, run_dir, celsius)
        model_db, model_gain_db = model_rejection(parameters, run_dir)
        figures["model_rejection_db"] = model_db
        figures["model_gain_db"] = model_gain_db
        if argv[1] == "model":
            log = run_spice(channel_deck(header, netlist), run_dir / "channel.sp")
            seconds += analysis_seconds(log)
            transistor_db, transistor_gain_db = transistor_rejection(run_dir / "wave.txt", vdd)
            figures["transistor_rejection_db"] = transistor_db
            figures["transistor_gain_db"] = transistor_gain_db
            figures["rejection_error_db"] = abs(model_db - transistor_db)
        figures["analysis_s"] = seconds
    except (BenchError, MeasureError, extract.ExtractError) as error:
        raise SystemExit(f"model_bench: {error}") from error
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("model figures come from the real-number model with parameters from this corner's block runs "
          "on the extracted core; transistor figures from the whole channel with the extracted core")


if __name__ == "__main__":
    main(sys.argv)
