"""Figures of the AGAS channel benches from the waveforms that each deck writes.

Usage: python3 scripts/post.py BENCH [RUN_DIR]   (RUN_DIR defaults to $SIGNOFF_DIR)
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

# Columns written by every channel deck, in order:
#   wrdata wave.txt v(clk) v(srcp)-v(srcn) v(sar_sample) v(capp)-v(capn) v(voutp)-v(voutn) v(ready) v(xdut.phi_in)
COLUMNS = ["clk", "source", "sar_sample", "held", "output", "ready", "phi_in"]

# The SAR model holds its capacitor from the sar_sample fall until its reset switch closes.
READ_DELAY_S = 0.3e-9

# Outputs with ready high that are dropped before the function measure, while the bias settles.
SETTLE_OUTPUTS = 2

FIT_POINTS = 400

# The sfdr deck also writes the differential g node:
#   wrdata stages.txt v(xdut.gp)-v(xdut.gn)
STAGE_COLUMNS = ["g"]

# g and the output are read this long before the SAR switch closes, clear of its kick.
OPEN_LEAD_S = 0.1e-9

# A SAR window is 7.5 ns long, so a rise further back belongs to another output.
LONGEST_WINDOW_S = 10e-9


class Record:
    """One channel run: its waveforms and the events that the figures need."""

    def __init__(self, path, vdd):
        self.time, self.waves = measure.read_wrdata(path, COLUMNS)
        half = vdd / 2
        self.clock_rises = measure.crossings(self.time, self.waves["clk"], half, +1)
        self.phi_in_falls = measure.crossings(self.time, self.waves["phi_in"], half, -1)
        self.sar_rises = measure.crossings(self.time, self.waves["sar_sample"], half, +1)
        self.sar_falls = measure.crossings(self.time, self.waves["sar_sample"], half, -1)
        self.sar_falls = self.sar_falls[self.sar_falls + READ_DELAY_S < self.time[-1]]
        ready = measure.sample(self.time, self.waves["ready"], self.sar_falls)
        self.ready_falls = self.sar_falls[ready > half]

    def window_opens(self, sar_falls):
        """The sar_sample rise that opened the window of each SAR instant."""
        index = np.searchsorted(self.sar_rises, sar_falls) - 1
        if np.any(index < 0):
            raise MeasureError("a SAR instant has no window opening before it")
        opens = self.sar_rises[index]
        if np.any(sar_falls - opens > LONGEST_WINDOW_S):
            raise MeasureError("a SAR window is longer than 10 ns")
        return opens

    def held(self, instants):
        return measure.sample(self.time, self.waves["held"], np.asarray(instants) + READ_DELAY_S)

    def output(self, instants):
        return measure.sample(self.time, self.waves["output"], instants)

    def sampling_instants(self, sar_falls):
        """Instants at which the input switch opened for each output's four taps."""
        return opening_instants(sar_falls, self.clock_rises, self.phi_in_falls)

    def ideal(self, sar_falls):
        """The mean of the four source samples behind each output."""
        samples = measure.sample(self.time, self.waves["source"], self.sampling_instants(sar_falls))
        return samples.mean(axis=1)

    def outputs(self, count, skip=0):
        falls = self.ready_falls[skip:]
        if falls.size < count:
            raise MeasureError(f"only {falls.size} outputs with ready high after {skip} skipped, need {count}")
        return falls[:count]

    def source_amplitude(self, frequency, start, stop):
        grid = np.linspace(start, stop, FIT_POINTS)
        return measure.sine_fit(grid, measure.sample(self.time, self.waves["source"], grid), frequency)[0]


def opening_instants(sar_falls, clock_rises, phi_in_falls):
    """Input-switch openings behind each output's four taps, one row an output."""
    frames = measure.frame_instants(sar_falls, clock_rises)
    index = np.searchsorted(phi_in_falls, frames)
    if np.any(index >= phi_in_falls.size):
        raise MeasureError("a sampling clock edge has no input-switch opening after it")
    opened = phi_in_falls[index]
    if np.any(opened - frames > 2.5e-9):
        raise MeasureError("the input switch opened more than half a period after its clock edge")
    return opened


def two_tone_rejection(instants, held, source_time, source, frequencies):
    """Pass-band gain over alias-band gain in dB, each tone's held amplitude over its source amplitude,
    and the pass-band gain in dB."""
    held_pass, held_alias, _ = measure.two_tone_fit(instants, held, frequencies)
    window = (source_time >= instants[0]) & (source_time <= instants[-1])
    source_pass, source_alias, _ = measure.two_tone_fit(source_time[window], source[window], frequencies)
    gain_pass = held_pass / source_pass
    gain_alias = held_alias / source_alias
    return measure.db(gain_pass / gain_alias), measure.db(gain_pass)


def record_rejection(record, count, frequencies):
    """Two-tone rejection and pass-band gain of a channel run, over count outputs after the settling ones."""
    falls = record.outputs(count, SETTLE_OUTPUTS)
    instants = record.sampling_instants(falls).mean(axis=1)
    grid = np.linspace(instants[0], instants[-1], FIT_POINTS)
    source = measure.sample(record.time, record.waves["source"], grid)
    return two_tone_rejection(instants, record.held(falls), grid, source, frequencies)


def analysis_seconds(run_dir):
    """ngspice's own analysis time from the deck's log (printed by 'rusage all')."""
    log = Path(run_dir) / "run.log"
    if not log.is_file():
        return None
    found = re.findall(r"Total analysis time \(seconds\) =\s*([0-9.eE+-]+)", log.read_text(errors="replace"))
    return sum(float(value) for value in found) if found else None


def function(run_dir, vdd):
    record = Record(Path(run_dir) / "wave.txt", vdd)
    falls = record.ready_falls[SETTLE_OUTPUTS:]
    if falls.size < 8:
        raise MeasureError(f"only {falls.size} settled outputs, need 8")
    error, gain, _ = measure.fit_error_pct(record.ideal(falls), record.held(falls))
    output = record.output(falls)
    hold_error = np.max(np.abs(record.held(falls) - output)) / measure.LSB_V
    widths = [fall - rise for rise, fall in zip(record.sar_rises, record.sar_falls) if fall > rise]
    return {
        "fir_error_pct": error,
        "fitted_gain": gain,
        "outputs": falls.size,
        "sar_hold_error_lsb": hold_error,
        "sar_width_min_ns": min(widths) * 1e9,
    }


def sfdr(run_dir, vdd, count=64):
    record = Record(Path(run_dir) / "wave.txt", vdd)
    falls = record.outputs(count, SETTLE_OUTPUTS)
    stage_time, stages = measure.read_wrdata(Path(run_dir) / "stages.txt", STAGE_COLUMNS)
    before = record.window_opens(falls) - OPEN_LEAD_S
    return {
        "sfdr_db": measure.sfdr_db(record.held(falls)),
        "sfdr_output_sar_db": measure.sfdr_db(record.output(falls)),
        "sfdr_output_open_db": measure.sfdr_db(record.output(before)),
        "sfdr_g_open_db": measure.sfdr_db(measure.sample(stage_time, stages["g"], before)),
        "outputs": falls.size,
    }


def rejection(run_dir, vdd, low=0.78125e6, high=47.65625e6, count=28):
    """Both tones of one run: each held amplitude over its source amplitude, fitted together."""
    rejection_db, gain_db = record_rejection(Record(Path(run_dir) / "wave.txt", vdd), count, (low, high))
    return {"rejection_db": rejection_db, "gain_db": gain_db}


def wakeup(run_dir, vdd, tolerance=1e-3, final_outputs=3):
    record = Record(Path(run_dir) / "wave.txt", vdd)
    _, pd = measure.read_wrdata(Path(run_dir) / "pd.txt", ["pd"])
    release = measure.crossings(record.time, pd["pd"], vdd / 2, -1)
    if release.size != 1:
        raise MeasureError(f"expected one power-down release, found {release.size}")
    falls = record.sar_falls[record.sar_falls > release[0]]
    if record.ready_falls.size < final_outputs + 1:
        raise MeasureError("too few outputs with ready high to find the final value")
    values = record.held(falls)
    final = values[-final_outputs:].mean()
    settled = measure.settle_time(falls, values, final, tolerance)
    first_ready = record.ready_falls[0]
    return {
        "wakeup_ns": (max(settled, first_ready) - release[0]) * 1e9,
        "ready_ns": (first_ready - release[0]) * 1e9,
        "first_ready_error_mv": abs(record.held([first_ready])[0] - final) * 1e3,
    }


def powerdown(run_dir, vdd):
    """The deck measures its own current, so only the analysis time is added."""
    return {}


BENCHES = {"function": function, "sfdr": sfdr, "rejection": rejection, "wakeup": wakeup, "powerdown": powerdown}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}} [RUN_DIR]")
    run_dir = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        raise SystemExit("post.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        figures = BENCHES[argv[1]](run_dir, float(vdd))
    except MeasureError as error:
        raise SystemExit(f"post.py {argv[1]}: {error}") from error
    seconds = analysis_seconds(run_dir)
    if seconds is not None:
        figures["analysis_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
