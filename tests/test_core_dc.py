"""The core_dc bench's harmonic, gain and residual measures, run in ngspice on curves with a known answer."""
import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "core_dc.sp"


def measures():
    """The lines of the bench from the weights to the last define."""
    lines = DECK.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("let weight ="))
    end = max(i for i, line in enumerate(lines) if line.startswith("define "))
    return "\n".join(lines[start:end + 1])


def run(expressions, tmp_path):
    body = "\n".join(f"let result_{n} = {text}\necho \"result_{n} = $&result_{n}\"" for n, text in enumerate(expressions))
    deck = f"""* core_dc measures on known curves
rload a 0 1k
.control
let level = 0.5 * cos(pi * vector(9) / 8)
{measures()}
{body}
quit
.endc
.end
"""
    path = tmp_path / "measures.sp"
    path.write_text(deck)
    log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    found = dict(re.findall(r"^result_(\d+) = (\S+)\s*$", log, re.MULTILINE))
    assert len(found) == len(expressions), log
    return [float(found[str(n)]) for n in range(len(expressions))]


def cubic_hd3(amplitude, third):
    harmonic = third * amplitude ** 3 / 4
    return 20 * math.log10(abs(harmonic) / abs(amplitude + 3 * harmonic))


def test_hd3_of_a_cubic_in_both_signs(tmp_path):
    rising, falling = run(["hd3(level + 0.1 * level ^ 3)", "hd3(level - 0.02 * level ^ 3)"], tmp_path)
    assert rising == pytest.approx(cubic_hd3(0.5, 0.1), abs=0.01)
    assert falling == pytest.approx(cubic_hd3(0.5, -0.02), abs=0.01)
    assert rising > falling + 10


def test_hd3_ignores_offset_and_second_order(tmp_path):
    plain, bent = run(["hd3(level + 0.01 * level ^ 3)", "hd3(0.2 + level + 0.3 * level ^ 2 + 0.01 * level ^ 3)"], tmp_path)
    assert bent == pytest.approx(plain, abs=0.01)


def test_gain_and_residual_of_a_line_and_a_bend(tmp_path):
    gain, line, bend = run(["gain(3 * level + 0.2)", "residual(3 * level + 0.2)", "residual(level + 0.001 * cos(3 * phase))"], tmp_path)
    assert gain == pytest.approx(3, rel=1e-9)
    assert line == pytest.approx(0, abs=1e-9)
    assert 0.5 < bend < 2.0
