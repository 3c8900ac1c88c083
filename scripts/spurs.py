"""Named spurs of the sfdr bench's held outputs, for the spur columns of the records.

Usage: python3 scripts/spurs.py RUN_DIR [RUN_DIR ...]
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure, post  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

OUTPUT_RATE_HZ = 50e6
COUNT = 64
# a named spur smaller than the fourth largest is left blank
LISTED = 4
NAMES = ("third harmonic", "image", "half rate")


def spur_levels(samples):
    """The tone's bin and each bin's level below the tone in dB, taken as sfdr_db takes them: no
    window and the mean removed. DC, the tone and empty bins read infinite."""
    power, tone = measure.power_spectrum(samples)
    levels = np.full(power.size, np.inf)
    spur = power > 0
    levels[spur] = 10 * np.log10(power[tone] / power[spur])
    levels[tone] = np.inf
    return tone, levels


def folded(bin_, count):
    bin_ %= count
    return min(bin_, count - bin_)


def named_spurs(samples, listed=LISTED):
    """The third harmonic, the tone's image about a quarter of the output rate (half the rate less
    the tone) and the spur at half the rate, in dBc, each None where it is not among the listed
    largest spurs. Also the largest spur's bin and level, which is sfdr_db."""
    tone, levels = spur_levels(samples)
    count = len(samples)
    bins = dict(zip(NAMES, (folded(3 * tone, count), count // 2 - tone, count // 2)))
    largest = [int(index) for index in np.argsort(levels, kind="stable")[:listed] if np.isfinite(levels[index])]
    figures = {name: float(levels[index]) if index in largest else None for name, index in bins.items()}
    figures["largest_bin"] = largest[0] if largest else None
    figures["largest_dbc"] = float(levels[largest[0]]) if largest else np.inf
    figures["tone_bin"] = tone
    return figures


def run_vdd(run_dir):
    deck = Path(run_dir) / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no deck to read vdd from")
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", deck.read_text(errors="replace"), re.MULTILINE)
    values = {float(value) for value in found}
    if len(values) != 1:
        raise MeasureError(f"{deck}: '.param vdd' gives {sorted(values) or 'nothing'}, expected one value")
    return values.pop()


def run_spurs(run_dir, count=COUNT):
    """Named spurs of the held outputs that the sfdr bench's sfdr_db takes from one run."""
    record = post.Record(Path(run_dir) / "wave.txt", run_vdd(run_dir))
    held = record.held(record.outputs(count, post.SETTLE_OUTPUTS))
    figures = named_spurs(held)
    figures["sfdr_db"] = measure.sfdr_db(held)
    return figures


def row(run_dir, figures, count=COUNT):
    def cell(value):
        return "" if value is None else f"{value:.1f}"

    largest = figures["largest_bin"]
    frequency = "" if largest is None else f"{largest * OUTPUT_RATE_HZ / count / 1e6:.2f} MHz"
    return " | ".join([str(run_dir), f"{figures['sfdr_db']:.2f}"] + [cell(figures[name]) for name in NAMES]
                      + [frequency])


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: spurs.py RUN_DIR [RUN_DIR ...]")
    print(" | ".join(["run", "sfdr_db"] + [f"{name} (dBc)" for name in NAMES] + ["largest spur"]))
    for run_dir in argv[1:]:
        try:
            figures = run_spurs(run_dir)
        except MeasureError as error:
            raise SystemExit(f"spurs.py: {error}") from error
        print(row(run_dir, figures))


if __name__ == "__main__":
    main(sys.argv)
