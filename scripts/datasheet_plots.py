"""Output spectrum and wake-up plots of the datasheet, from the tt runs of a signoff build.

Usage: python3 scripts/datasheet_plots.py LABEL [--build BUILD_DIR] [--out doc/plots]
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure, post  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

OUTPUT_RATE_HZ = 50e6
TT_VDD = 1.80
FIGURE_SIZE = (7.0, 3.6)


def spectrum(run_dir, vdd=TT_VDD, count=64):
    """Power of each bin of the held outputs in dB against the fundamental, as the sfdr measure takes them."""
    record = post.Record(Path(run_dir) / "wave.txt", vdd)
    held = record.held(record.outputs(count, post.SETTLE_OUTPUTS))
    power = np.abs(np.fft.rfft(held - held.mean())) ** 2
    power[0] = 0.0
    tone = int(np.argmax(power))
    floor = power[tone] * 1e-14
    relative = 10 * np.log10(np.maximum(power, floor) / power[tone])
    frequency = np.arange(power.size) * OUTPUT_RATE_HZ / count
    return frequency, relative, measure.sfdr_db(held)


def footer(figure, label):
    if label:
        figure.text(0.01, 0.005, f"From {label}, drawn by scripts/datasheet_plots.py", fontsize=7, color="dimgray",
                    ha="left", va="bottom")


def plot_spectrum(run_dir, path, label=""):
    frequency, relative, sfdr = spectrum(run_dir)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.vlines(frequency[1:] / 1e6, -150, relative[1:], color="tab:blue", linewidth=2)
    axes.axhline(-sfdr, color="tab:red", linestyle="--", linewidth=1)
    axes.annotate(f"SFDR {sfdr:.1f} dB", (frequency[-1] / 1e6, -sfdr), xytext=(0, 4),
                  textcoords="offset points", ha="right", color="tab:red")
    axes.set_xlim(0, OUTPUT_RATE_HZ / 2e6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (MHz), 64 outputs at 50 MS/s")
    axes.set_ylabel("power (dBc)")
    axes.set_title("Held output, 3.90625 MHz at 1 Vpp, tt (sfdr bench, extracted core)", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return sfdr


def plot_wakeup(run_dir, path, label="", vdd=TT_VDD, tolerance=1e-3):
    run_dir = Path(run_dir)
    record = post.Record(run_dir / "wave.txt", vdd)
    pd_time, pd = measure.read_wrdata(run_dir / "pd.txt", ["pd"])
    release = measure.crossings(pd_time, pd["pd"], vdd / 2, -1)
    if release.size != 1:
        raise MeasureError(f"expected one power-down release, found {release.size}")
    figures = post.wakeup(run_dir, vdd)
    falls = record.sar_falls[record.sar_falls > release[0]]
    held = record.held(falls)
    final = held[-3:].mean()
    time_ns = record.time * 1e9

    figure, (logic, analog, error) = plt.subplots(3, 1, figsize=(7.0, 6.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [1, 1.2, 1.2]})
    logic.plot(pd_time * 1e9, pd["pd"] + 4.0, color="black")
    logic.plot(time_ns, record.waves["ready"] + 2.0, color="tab:green")
    logic.plot(time_ns, record.waves["sar_sample"], color="tab:orange")
    logic.set_yticks([0.9, 2.9, 4.9], ["sar_sample", "ready", "pd"])
    logic.set_ylim(-0.3, 6.2)

    analog.plot(time_ns, record.waves["output"] * 1e3, color="tab:gray", linewidth=0.8, label="voutp - voutn")
    analog.plot(falls * 1e9, held * 1e3, "o", color="tab:blue", markersize=3, label="SAR capacitor, held")
    analog.set_ylabel("differential (mV)")
    analog.legend(loc="lower right", fontsize=8)

    # the 1 mV band is invisible on the full scale, so the held values get their own panel
    error.plot(falls * 1e9, (held - final) * 1e3, "o-", color="tab:blue", markersize=3, linewidth=0.8)
    error.axhspan(-tolerance * 1e3, tolerance * 1e3, color="tab:blue", alpha=0.2)
    error.set_ylim(-8 * tolerance * 1e3, 8 * tolerance * 1e3)
    error.set_ylabel("held - final (mV)")
    error.set_xlabel("time (ns), pd released at the dotted line")

    done = release[0] * 1e9 + figures["wakeup_ns"]
    for axes in (logic, analog, error):
        axes.axvline(release[0] * 1e9, color="black", linestyle=":", linewidth=1)
        axes.axvline(done, color="tab:red", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    error.annotate(f"wake-up {figures['wakeup_ns']:.1f} ns", (done, 0), xytext=(4, 14),
                   textcoords="offset points", color="tab:red")
    logic.set_title("Wake-up at tt with a DC input (wakeup bench, extracted core)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return figures["wakeup_ns"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("label", help='words for the run, e.g. "the clean-clone CI run of commit a82bc32"')
    parser.add_argument("--build", default="build/signoff", help="folder that holds agas/ of a signoff run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    spec = Path(args.build) / "agas" / "spec"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sfdr = plot_spectrum(spec / "sfdr" / "tt", out / "output_spectrum.png", args.label)
        wakeup = plot_wakeup(spec / "wakeup" / "tt", out / "wakeup.png", args.label)
    except MeasureError as error:
        raise SystemExit(f"datasheet_plots: {error}") from error
    print(f"sfdr_db = {sfdr:.6g}")
    print(f"wakeup_ns = {wakeup:.6g}")


if __name__ == "__main__":
    main()
