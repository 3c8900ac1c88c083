import math

import numpy as np
import pytest

from scripts import measure, spurs
from scripts.measure import MeasureError
from test_post import VDD, _channel, _cubic_coefficient, _sine, _write

TONE = 0.5


def _record(spur_dbc, half_rate=0.0):
    """64 outputs with a tone on bin 5, a spur on each given bin that many dB below it, and an
    alternation of +-half_rate between even and odd outputs."""
    n = np.arange(64)
    wave = TONE * np.sin(2 * math.pi * 5 * n / 64 + 0.3) + 0.7
    for bin_, dbc in spur_dbc.items():
        wave = wave + TONE * 10 ** (-dbc / 20) * np.sin(2 * math.pi * bin_ * n / 64 + 1.1)
    return wave + half_rate * (-1.0) ** n


def test_named_spurs_of_a_known_record():
    # +-50 uV alternation is a bank offset of 0.1 mV, which sfdr_db's bins put at 20 log10(0.5 V / 0.1 mV)
    figures = spurs.named_spurs(_record({15: 60, 27: 70}, half_rate=50e-6))
    assert figures["tone_bin"] == 5
    assert figures["third harmonic"] == pytest.approx(60.0, abs=1e-6)
    assert figures["image"] == pytest.approx(70.0, abs=1e-6)
    assert figures["half rate"] == pytest.approx(20 * math.log10(TONE / 0.1e-3), abs=1e-6)
    assert figures["largest_bin"] == 15


def test_largest_spur_is_sfdr_db_in_either_order():
    first = _record({15: 62, 27: 66})
    second = _record({15: 66, 27: 62})
    assert spurs.named_spurs(first)["largest_bin"] == 15
    assert spurs.named_spurs(second)["largest_bin"] == 27
    for record in (first, second):
        assert spurs.named_spurs(record)["largest_dbc"] == pytest.approx(measure.sfdr_db(record), abs=1e-9)
        assert spurs.named_spurs(record)["largest_dbc"] == pytest.approx(62.0, abs=1e-6)


def test_a_spur_below_the_fourth_largest_is_blank():
    figures = spurs.named_spurs(_record({15: 60, 8: 64, 10: 64, 20: 64, 27: 70}))
    assert figures["third harmonic"] == pytest.approx(60.0, abs=1e-6)
    assert figures["image"] is None
    assert figures["half rate"] is None


def test_third_harmonic_folds_about_half_the_rate():
    n = np.arange(64)
    record = TONE * np.sin(2 * math.pi * 13 * n / 64) + 1e-3 * np.sin(2 * math.pi * 25 * n / 64)
    figures = spurs.named_spurs(record)
    assert figures["tone_bin"] == 13
    assert figures["third harmonic"] == pytest.approx(20 * math.log10(TONE / 1e-3), abs=1e-6)


def test_named_spurs_refuse_nan_short_and_toneless_records():
    with pytest.raises(MeasureError):
        spurs.named_spurs([0.1] * 63 + [float("nan")])
    with pytest.raises(MeasureError):
        spurs.named_spurs([0.1, 0.2, 0.3])
    with pytest.raises(MeasureError):
        spurs.named_spurs(np.full(64, 0.35))


def _run(path, vdd_line=f".param vdd={VDD}\n"):
    third = _cubic_coefficient(70)
    time, waves = _channel(_sine(0.5, 3.90625e6), stop=1.6e-6, held_error=lambda value: third * value ** 3)
    _write(path / "wave.txt", time, waves)
    (path / "run.sp").write_text("* sfdr run\n" + vdd_line + ".end\n")


def test_run_spurs_of_a_channel_with_a_known_third_harmonic(tmp_path):
    # signoff's run deck repeats the corner's vdd after the deck
    _run(tmp_path, vdd_line=f".param vdd={VDD}\n.param vdd={VDD}\n")
    figures = spurs.run_spurs(tmp_path)
    assert figures["largest_bin"] == 15
    assert figures["third harmonic"] == pytest.approx(70.0, abs=0.2)
    assert figures["sfdr_db"] == pytest.approx(figures["third harmonic"], abs=1e-9)
    assert "11.72 MHz" in spurs.row(tmp_path, figures)


def test_run_spurs_refuse_a_missing_wave_or_deck(tmp_path):
    _run(tmp_path)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(MeasureError, match="run.sp"):
        spurs.run_spurs(tmp_path)
    _run(tmp_path, vdd_line="")
    with pytest.raises(MeasureError, match="vdd"):
        spurs.run_spurs(tmp_path)
    _run(tmp_path, vdd_line=f".param vdd={VDD}\n.param vdd=1.62\n")
    with pytest.raises(MeasureError, match="vdd"):
        spurs.run_spurs(tmp_path)
    _run(tmp_path)
    (tmp_path / "wave.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        spurs.run_spurs(tmp_path)
    with pytest.raises(SystemExit):
        spurs.main(["spurs.py", str(tmp_path / "absent")])
