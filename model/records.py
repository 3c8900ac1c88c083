"""Records of the AGAS model: its rejection curve from DC to 200 MHz and a long spectrum with kT/C noise.

Usage: python3 model/records.py PARAMETERS [--values VALUES_CSV ...] [--out DIR]
"""
import argparse
import csv
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import model_bench as bench  # noqa: E402
from scripts import measure, post  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

OUTPUT_RATE = 50e6
SAMPLE_RATE = 200e6
# odd multiples of 390.625 kHz never land on a multiple of 25 MHz, where a fit cannot see the tone
CURVE_STEP = 0.78125e6
CURVE_OUTPUTS = 128
CURVE_AMPLITUDE = 0.25

SPECTRUM_OUTPUTS = 4096
# bin 321 of 4096 at 50 MS/s, the odd coherent neighbour of 3.90625 MHz (bin 320)
SPECTRUM_BIN = 321
SPECTRUM_AMPLITUDE = 0.25
HARMONICS = 5

# Transistor rejection at 47.65625 MHz, whole channel on the extracted core, with the run that made each
REJECTION_BENCH = "rejection bench, two 900 ns runs, 32 outputs, clean-clone CI run of commit a82bc32"
MODEL_BENCH = "model bench, two tones in one 780 ns run, 28 outputs, signoff sim at commits 2050be6 and c3eaca9"
TRANSISTOR_POINTS = [
    ("rejection bench, tt", 24.74, REJECTION_BENCH),
    ("rejection bench, ss_cold", 24.79, REJECTION_BENCH),
    ("rejection bench, ss_hot", 24.87, REJECTION_BENCH),
    ("rejection bench, ff_cold", 24.70, REJECTION_BENCH),
    ("rejection bench, ff_hot", 24.64, REJECTION_BENCH),
    ("model bench, tt", 24.673, MODEL_BENCH),
    ("model bench, ss_cold", 24.957, MODEL_BENCH),
    ("model bench, ss_hot", 24.745, MODEL_BENCH),
    ("model bench, ff_cold", 24.800, MODEL_BENCH),
    ("model bench, ff_hot", 24.640, MODEL_BENCH),
]


def single_tone(frequency, amplitude, outputs, path):
    lines = bench.stimulus_lines(outputs)
    replaced = {"pass_frequency": f"{frequency:.10g}", "pass_amplitude": f"{amplitude}",
                "alias_amplitude": "0", "alias_frequency": f"{bench.ALIAS_FREQUENCY:.8g}"}
    text = []
    for line in lines:
        name = line.split()[0]
        text.append(f"{name} {replaced[name]}" if name in replaced else line)
    path.write_text("\n".join(text) + "\n")


def with_noise(parameters, noise, path):
    lines = []
    found = False
    for line in Path(parameters).read_text().splitlines():
        if line.split() and line.split()[0] == "noise":
            line = f"noise {1 if noise else 0}"
            found = True
        lines.append(line)
    if not found:
        raise MeasureError(f"{parameters} has no noise line")
    path.write_text("\n".join(lines) + "\n")
    return path


class Model:
    """The model's testbench, compiled once, rerun with a new stimulus each time."""

    def __init__(self, parameters, work, seed=1):
        self.work = Path(work)
        self.stimulus = self.work / "stimulus.txt"
        self.record = self.work / "model_record.txt"
        self.program = self.work / "model_tb.vvp"
        defines = [f'-DMODEL_PARAMETERS="{parameters}"', f'-DSTIMULUS="{self.stimulus}"',
                   f'-DRECORD="{self.record}"', f"-DSEED={seed}"]
        sources = [str(ROOT / name) for name in bench.MODEL_SOURCES]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(self.program)] + defines + sources,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed: {result.stderr.strip()}")

    def held(self, frequency, amplitude, outputs):
        """Instants (mean of each output's four sampling instants) and held differential outputs."""
        single_tone(frequency, amplitude, outputs, self.stimulus)
        result = subprocess.run(["vvp", "-n", str(self.program)], capture_output=True, text=True, cwd=self.work)
        if result.returncode != 0:
            raise MeasureError(f"the model stopped: {(result.stdout + result.stderr).strip()[-300:]}")
        record = bench.ModelRecord(self.record)
        falls = record.outputs(outputs, post.SETTLE_OUTPUTS)
        return post.opening_instants(falls, record.clock_rises, record.phi_in_falls).mean(axis=1), record.held(falls)


def curve_frequencies(stop=SAMPLE_RATE, step=CURVE_STEP):
    return np.arange(step / 2, stop, step)


def rejection_curve(model, frequencies, outputs=CURVE_OUTPUTS, amplitude=CURVE_AMPLITUDE):
    """Each frequency's gain over the pass-band gain at 0.78125 MHz, in dB (negative is rejected)."""
    def gain(frequency):
        instants, held = model.held(frequency, amplitude, outputs)
        return measure.sine_fit(instants, held, frequency)[0] / (2 * amplitude)

    reference = gain(bench.PASS_FREQUENCY)
    return np.array([measure.db(gain(frequency) / reference) for frequency in frequencies])


def spectrum_figures(samples, tone_bin, harmonics=HARMONICS):
    """SFDR, SNR and SNDR in dB of a coherent record with its tone on tone_bin (no window).

    Harmonics are folded into the first Nyquist zone; SNR leaves them out, SNDR counts them."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or not 0 < tone_bin < count // 2:
        raise MeasureError("need at least 16 samples and a tone between DC and Nyquist")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    signal = power[tone_bin]
    if signal <= 0:
        raise MeasureError("the record holds no tone")
    others = power.copy()
    others[tone_bin] = 0.0
    harmonic_bins = set()
    for order in range(2, harmonics + 1):
        folded = (order * tone_bin) % count
        harmonic_bins.add(min(folded, count - folded))
    harmonic_bins.discard(0)
    distortion = sum(others[index] for index in harmonic_bins)
    noise = others.sum() - distortion
    return {
        "sfdr_db": 10 * math.log10(signal / others.max()),
        "snr_db": 10 * math.log10(signal / noise),
        "sndr_db": 10 * math.log10(signal / others.sum()),
    }


def transistor_points(values_files):
    """Rejection at 47.65625 MHz by run: the typed-in figures, or the rejection rows of signoff values.csv files."""
    if not values_files:
        return list(TRANSISTOR_POINTS)
    points = []
    for path in values_files:
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
            for row in rows:
                if row["row"] == "rejection":
                    points.append((f"rejection row, {row['where']}", float(row["value"]), str(path)))
        except (OSError, KeyError, ValueError) as error:
            raise MeasureError(f"{path}: cannot read signoff values ({error})") from error
    if not points:
        raise MeasureError("no rejection row found in the values files given")
    return points


def plot_curve(frequencies, curve, points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequencies / 1e6, curve, color="tab:blue", linewidth=1, label="model, tt block runs")
    for index, (name, value, _) in enumerate(points):
        axes.plot([bench.ALIAS_FREQUENCY / 1e6], [-value], marker="x", linestyle="none", color=f"C{index + 1}", label=name)
    axes.axhline(-22, color="gray", linestyle=":", linewidth=1, label="-22 dB")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("gain over 0.78125 MHz (dB)")
    axes.set_xlim(0, 200)
    axes.set_ylim(-60, 3)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectrum(samples, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = power[1:].min()
    relative = 10 * np.log10(power / power.max())
    frequency = np.arange(power.size) * OUTPUT_RATE / samples.size / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency, relative, linewidth=0.5)
    axes.set_xlabel("output frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_xlim(0, OUTPUT_RATE / 2e6)
    axes.set_title(f"model, 4096 outputs, kT/C on: SFDR {figures['sfdr_db']:.1f} dB, "
                   f"SNR {figures['snr_db']:.1f} dB, SNDR {figures['sndr_db']:.1f} dB", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", type=Path, help="model_parameters.txt written by a block run")
    parser.add_argument("--values", type=Path, nargs="*", default=[], help="signoff values.csv files")
    parser.add_argument("--out", type=Path, default=ROOT)
    parser.add_argument("--run", default=None, help="the block run that wrote the parameters")
    arguments = parser.parse_args(argv[1:])
    if not arguments.parameters.is_file():
        raise SystemExit(f"records: no parameter file {arguments.parameters}")
    try:
        points = transistor_points(arguments.values)
        with tempfile.TemporaryDirectory() as work:
            work = Path(work)
            quiet = Model(with_noise(arguments.parameters, False, work / "quiet.txt"), work)
            frequencies = curve_frequencies()
            curve = rejection_curve(quiet, frequencies)
            at_alias = -rejection_curve(quiet, [bench.ALIAS_FREQUENCY])[0]

            noisy_dir = work / "noisy"
            noisy_dir.mkdir()
            noisy = Model(with_noise(arguments.parameters, True, work / "noisy.txt"), noisy_dir)
            tone = SPECTRUM_BIN * OUTPUT_RATE / SPECTRUM_OUTPUTS
            _, held = noisy.held(tone, SPECTRUM_AMPLITUDE, SPECTRUM_OUTPUTS)
            figures = spectrum_figures(held, SPECTRUM_BIN)
    except MeasureError as error:
        raise SystemExit(f"records: {error}") from error

    plots = arguments.out / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot_curve(frequencies, curve, points, plots / "rejection_curve.png")
    plot_spectrum(held, figures, plots / "model_spectrum.png")

    nulls = {}
    for null in (50e6, 100e6, 150e6):
        window = np.abs(frequencies - null) < 1e6
        nulls[null] = float(curve[window].min())
    lines = [
        "# Written by model/records.py (make records) from the model with one block run's parameters.",
        f"parameters: {arguments.run or arguments.parameters}",
        "",
        "## Rejection curve (model, kT/C off)",
        f"points: {frequencies.size}, {frequencies[0] / 1e6:.6g} to {frequencies[-1] / 1e6:.6g} MHz, "
        f"{CURVE_OUTPUTS} outputs each, sine fit",
        f"model rejection at 47.65625 MHz (single tone): {at_alias:.2f} dB",
    ]
    lines += [f"deepest point within 1 MHz of {null / 1e6:.0f} MHz: {value:.1f} dB" for null, value in nulls.items()]
    lines += ["", "## Transistor rejection at 47.65625 MHz"]
    lines += [f"{name}: {value:.2f} dB ({source})" for name, value, source in points]
    lines += ["", "## Spectrum (model, kT/C on, seed 1)",
              f"outputs: {SPECTRUM_OUTPUTS}, tone {tone / 1e6:.6f} MHz (bin {SPECTRUM_BIN}), "
              f"{2 * SPECTRUM_AMPLITUDE:g} V peak differential, no window"]
    lines += [f"{name}: {value:.2f}" for name, value in figures.items()]
    records = arguments.out / "records" / "model_records.txt"
    records.parent.mkdir(parents=True, exist_ok=True)
    records.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
