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

# Outputs with ready high that are dropped before the function and sfdr measures, while the bias settles.
SETTLE_OUTPUTS = 2

# The rejection fits take 32 outputs from the first settled one. An output is settled once it
# stays within the wakeup row's 1 mV of the sine fitted over the run's last 32 outputs, or within four
# times that fit's scatter where that is larger. The decks that fit run at reltol 1e-4, where the
# scatter is about 0.02 mV; at the default reltol single outputs carried up to 1.5 mV.
FIT_OUTPUTS = 32
SETTLE_BAND_V = 1e-3
SETTLE_SPREAD = 4

FIT_POINTS = 400

# The sfdr deck also writes the differential g node:
#   wrdata stages.txt v(xdut.gp)-v(xdut.gn)
STAGE_COLUMNS = ["g"]

# g and the output are read this long before the SAR switch closes, clear of its kick.
OPEN_LEAD_S = 0.1e-9

# A SAR window is 7.5 ns long, so a rise further back belongs to another output.
LONGEST_WINDOW_S = 10e-9

# The sfdr deck also writes each SAR switch's gate-source voltage and both banks' hold phases:
#   wrdata hold.txt v(xfix.xsarp.gate)-v(capp) v(xfix.xsarn.gate)-v(capn) v(xdut.phi_ha) v(xdut.phi_hb)
HOLD_COLUMNS = ["switch_p", "switch_n", "phi_ha", "phi_hb"]

# The sfdr deck also writes the output common mode, which the datasheet gives by corner:
#   wrdata common.txt (v(voutp)+v(voutn))/2
COMMON_COLUMNS = ["common"]

# The hold ends when the held bank's phi_h starts to fall, taken where it passes 0.9 vdd.
HOLD_END_FRACTION = 0.9

# The function deck also writes each switch's gate over its source plus threshold, the two input
# switches and then the eight steering switches of the p side and of the n side:
#   wrdata edges.txt main_p main_n steer_p0 ... steer_p7 steer_n0 ... steer_n7
EDGE_COLUMNS = (["main_p", "main_n"] + [f"steer_p{k}" for k in range(8)] + [f"steer_n{k}" for k in range(8)])

# The sampling-edge order is taken from one frame before the first output with ready high.
FRAME_S = 40e-9

# Every steering switch must open at least this often in the measured stretch.
LEAST_EDGES = 4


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

    def window_ends(self, sar_falls):
        """The next sar_sample rise after each SAR instant, or the end of the record."""
        index = np.searchsorted(self.sar_rises, sar_falls)
        later = np.append(self.sar_rises, self.time[-1])
        return later[index]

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


def switch_open_instants(time, gate_source, opens, ends):
    """The instant at which a SAR switch opened in each window: the last fall of its gate-source
    voltage through zero between the window's opening and the next one. A switch that closes again
    before the next window, or never opens, is refused."""
    falls = measure.crossings(time, gate_source, 0.0, -1)
    rises = measure.crossings(time, gate_source, 0.0, +1)
    instants = []
    for start, end in zip(opens, ends):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size == 0:
            raise MeasureError(f"the SAR switch does not open in the window opened at {start * 1e9:.4g} ns")
        if np.any((rises > inside[-1]) & (rises < end)):
            raise MeasureError(f"the SAR switch closes again after it opened at {inside[-1] * 1e9:.4g} ns")
        instants.append(inside[-1])
    return np.array(instants)


def hold_end_instants(time, phi_ha, phi_hb, opens, vdd):
    """The start of the hold's end behind each SAR window: the first fall through 0.9 vdd, after
    the window opened, of the phi_h that is high at the opening."""
    level = HOLD_END_FRACTION * vdd
    high = [measure.sample(time, phase, opens) > vdd / 2 for phase in (phi_ha, phi_hb)]
    falls = [measure.crossings(time, phase, level, -1) for phase in (phi_ha, phi_hb)]
    instants = []
    for index, start in enumerate(opens):
        banks = [bank for bank in (0, 1) if high[bank][index]]
        if len(banks) != 1:
            raise MeasureError(f"{len(banks)} banks hold at the SAR window opened at {start * 1e9:.4g} ns, expected one")
        after = falls[banks[0]][falls[banks[0]] > start]
        if after.size == 0:
            raise MeasureError(f"phi_h{'ab'[banks[0]]} does not fall after the SAR window opened at {start * 1e9:.4g} ns")
        instants.append(after[0])
    return np.array(instants)


def sampling_edge_margins(time, main, steering, start):
    """Order of the input switch and one steering switch at the devices, from start to the input
    switch's last turn-on in the record. A steering turn-off (its overdrive falling through zero)
    must fall while the input switch is off. Returns the smallest time from the input switch's
    turn-off to the steering turn-off, the smallest time from the steering turn-off to the input
    switch's next turn-on, and the number of steering turn-offs. A turn-off while the input switch
    conducts is charged to the nearer of the two edges, as a negative time."""
    main_offs = measure.crossings(time, main, 0.0, -1)
    main_ons = measure.crossings(time, main, 0.0, +1)
    if main_ons.size == 0:
        raise MeasureError("the input switch never turns on")
    steer_offs = measure.crossings(time, steering, 0.0, -1)
    steer_offs = steer_offs[(steer_offs > start) & (steer_offs < main_ons[-1])]
    if steer_offs.size == 0:
        raise MeasureError(f"no steering turn-off between {start * 1e9:.4g} ns and the last input-switch turn-on")
    after, before = [], []
    for off in steer_offs:
        previous = main_offs[main_offs <= off]
        following = main_offs[main_offs > off]
        if previous.size == 0:
            raise MeasureError(f"the steering turn-off at {off * 1e9:.4g} ns comes before any input-switch turn-off")
        ons = main_ons[main_ons > previous[-1]]
        if off < ons[0] or off - ons[0] < following[0] - off:
            after.append(off - previous[-1])
            before.append(ons[0] - off)
        else:
            later = main_ons[main_ons > following[0]]
            if later.size == 0:
                raise MeasureError("the input switch does not turn on again after a sampling edge")
            after.append(off - following[0])
            before.append(later[0] - off)
    return float(min(after)), float(min(before)), steer_offs.size


def sampling_edge(edge_path, start):
    """Worst order of every steering switch against its side's input switch, in seconds."""
    time, waves = measure.read_wrdata(edge_path, EDGE_COLUMNS)
    after, before = [], []
    for side in "pn":
        for k in range(8):
            off, on, count = sampling_edge_margins(time, waves[f"main_{side}"], waves[f"steer_{side}{k}"], start)
            if count < LEAST_EDGES:
                raise MeasureError(f"steering switch {side}{k} opens {count} times, need {LEAST_EDGES}")
            after.append(off)
            before.append(on)
    return min(after), min(before)


def hold_margin(hold_path, record, sar_falls, vdd):
    """Smallest time from the later SAR switch opening to the start of the held bank's phi_h fall,
    over the given SAR instants, in seconds. Negative when the hold ends before a switch opens."""
    time, waves = measure.read_wrdata(hold_path, HOLD_COLUMNS)
    opens = record.window_opens(sar_falls)
    ends = record.window_ends(sar_falls)
    switch_open = np.maximum(switch_open_instants(time, waves["switch_p"], opens, ends),
                             switch_open_instants(time, waves["switch_n"], opens, ends))
    hold_end = hold_end_instants(time, waves["phi_ha"], waves["phi_hb"], opens, vdd)
    return float(np.min(hold_end - switch_open))


def settled_fit(instants, held, frequencies, count=FIT_OUTPUTS):
    """The count instants and held values from the first settled output on, and the first one's index."""
    start, _ = measure.settled_start(instants, held, frequencies, count, SETTLE_BAND_V, SETTLE_SPREAD)
    return instants[start:start + count], held[start:start + count], start


def source_grid(record, instants):
    grid = np.linspace(instants[0], instants[-1], FIT_POINTS)
    return grid, measure.sample(record.time, record.waves["source"], grid)


def tone_gain(instants, held, source_time, source, frequency):
    """Held amplitude over source amplitude of one tone, each by a sine fit at its known frequency."""
    return measure.sine_fit(instants, held, frequency)[0] / measure.sine_fit(source_time, source, frequency)[0]


def two_tone_rejection(instants, held, source_time, source, frequencies):
    """Pass-band gain over alias-band gain in dB of one record with both tones, each tone's held
    amplitude over its source amplitude, and the pass-band gain in dB."""
    held_pass, held_alias, _ = measure.two_tone_fit(instants, held, frequencies)
    window = (source_time >= instants[0]) & (source_time <= instants[-1])
    source_pass, source_alias, _ = measure.two_tone_fit(source_time[window], source[window], frequencies)
    gain_pass = held_pass / source_pass
    gain_alias = held_alias / source_alias
    return measure.db(gain_pass / gain_alias), measure.db(gain_pass)


def record_outputs(record):
    """Every output with ready high, as the mean of its four sampling instants, and its held value."""
    falls = record.ready_falls
    return record.sampling_instants(falls).mean(axis=1), record.held(falls), falls


def record_gain(record, frequency, count=FIT_OUTPUTS):
    """Gain of a single-tone run over count settled outputs, and the SAR instant of the first."""
    instants, held, falls = record_outputs(record)
    instants, held, start = settled_fit(instants, held, (frequency,), count)
    return tone_gain(instants, held, *source_grid(record, instants), frequency), falls[start]


def single_tone_rejection(pass_record, alias_record, frequencies, count=FIT_OUTPUTS):
    """Rejection and pass-band gain in dB from one run of each tone, with each fit's first SAR instant."""
    gain_pass, pass_start = record_gain(pass_record, frequencies[0], count)
    gain_alias, alias_start = record_gain(alias_record, frequencies[1], count)
    return measure.db(gain_pass / gain_alias), measure.db(gain_pass), pass_start, alias_start


def joint_rejection(record, frequencies, count=FIT_OUTPUTS):
    """Rejection and pass-band gain in dB of a run with both tones at once, over count settled outputs."""
    instants, held, falls = record_outputs(record)
    instants, held, start = settled_fit(instants, held, frequencies, count)
    rejection_db, gain_db = two_tone_rejection(instants, held, *source_grid(record, instants), frequencies)
    return rejection_db, gain_db, falls[start]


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
    widths = [fall - rise for rise, fall in zip(record.sar_rises, record.sar_falls) if fall > rise]
    steering_after, main_after = sampling_edge(Path(run_dir) / "edges.txt", record.ready_falls[0] - FRAME_S)
    return {
        "fir_error_pct": error,
        "fitted_gain": gain,
        "outputs": falls.size,
        "sar_width_min_ns": min(widths) * 1e9,
        "steering_after_main_ns": steering_after * 1e9,
        "main_after_steering_ns": main_after * 1e9,
        "sampling_edge_margin_ns": min(steering_after, main_after) * 1e9,
    }


def sfdr(run_dir, vdd, count=64):
    record = Record(Path(run_dir) / "wave.txt", vdd)
    # ready rises at bank A's first SAR instant, so with an even skip bank A holds the even outputs
    falls = record.outputs(count, SETTLE_OUTPUTS)
    stage_time, stages = measure.read_wrdata(Path(run_dir) / "stages.txt", STAGE_COLUMNS)
    before = record.window_opens(falls) - OPEN_LEAD_S
    held, output = record.held(falls), record.output(falls)
    g_open = measure.sample(stage_time, stages["g"], before)
    # The SAR capacitor against the output at the SAR instant (design review R5), after the SAR
    # model's own straight-line transfer, whose gain comes from its switch's overlap charge.
    residual, transfer_gain, _ = measure.line_residual(output, held, ("output", "SAR capacitor"))
    margin = hold_margin(Path(run_dir) / "hold.txt", record, falls, vdd)
    common_time, common = measure.read_wrdata(Path(run_dir) / "common.txt", COMMON_COLUMNS)
    levels = measure.sample(common_time, common["common"], falls)
    return {
        "sfdr_db": measure.sfdr_db(held),
        "sfdr_output_sar_db": measure.sfdr_db(output),
        "sfdr_output_open_db": measure.sfdr_db(record.output(before)),
        "sfdr_g_open_db": measure.sfdr_db(g_open),
        "bank_offset_mv": measure.bank_offset(held) * 1e3,
        "bank_offset_g_mv": measure.bank_offset(g_open) * 1e3,
        "sar_hold_error_lsb": residual / measure.LSB_V,
        "sar_transfer_gain": transfer_gain,
        "sar_hold_raw_lsb": np.max(np.abs(held - output)) / measure.LSB_V,
        "sar_hold_margin_ns": margin * 1e9,
        "output_cm_v": float(levels.mean()),
        "output_cm_min_v": float(levels.min()),
        "output_cm_max_v": float(levels.max()),
        "outputs": falls.size,
    }


def rejection(run_dir, vdd, low=0.78125e6, high=47.65625e6):
    """Both tones of one run: each held amplitude over its source amplitude, fitted together."""
    rejection_db, gain_db, start = joint_rejection(Record(Path(run_dir) / "wave.txt", vdd), (low, high))
    return {"rejection_db": rejection_db, "gain_db": gain_db, "fit_start_ns": start * 1e9}


def rejection_single(run_dir, vdd, low=0.78125e6, high=47.65625e6):
    """One run of each tone, fitted apart, for the recorded pair against the joint run."""
    pass_record = Record(Path(run_dir) / "pass.txt", vdd)
    alias_record = Record(Path(run_dir) / "alias.txt", vdd)
    rejection_db, gain_db, pass_start, alias_start = single_tone_rejection(pass_record, alias_record, (low, high))
    return {"single_rejection_db": rejection_db, "single_gain_db": gain_db,
            "pass_fit_start_ns": pass_start * 1e9, "alias_fit_start_ns": alias_start * 1e9}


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


BENCHES = {"function": function, "sfdr": sfdr, "rejection": rejection, "rejection_single": rejection_single,
           "wakeup": wakeup, "powerdown": powerdown}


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
