import math

import numpy as np
import pytest
from test_post import VDD, _channel, _cubic_coefficient, _sine, _square, _write

from scripts import datasheet_plots, post
from scripts.measure import MeasureError


def _sfdr_run(folder, third_db):
    third = _cubic_coefficient(third_db)
    time, waves = _channel(_sine(0.5, 3.90625e6), stop=1.6e-6, held_error=lambda value: third * value ** 3)
    folder.mkdir(parents=True)
    _write(folder / "wave.txt", time, waves)


def _wakeup_run(folder, release=100e-9):
    time, waves = _channel(lambda t: 0.3 + 0 * t, stop=700e-9, ready_at=250e-9, held_error=lambda value: 0.0)
    for fall in post.measure.crossings(time, waves["sar_sample"], VDD / 2, -1):
        waves["held"][time >= fall - 7.5e-9] = 0.3 + 0.05 * math.exp(-(fall - release) / 40e-9)
    folder.mkdir(parents=True)
    _write(folder / "wave.txt", time, waves)
    _write(folder / "pd.txt", time, {"pd": _square(time, 0, release)}, names=["pd"])


def test_spectrum_puts_a_known_third_harmonic_in_its_bin(tmp_path):
    _sfdr_run(tmp_path / "sfdr", 70)
    frequency, relative, sfdr = datasheet_plots.spectrum(tmp_path / "sfdr")
    tone = int(np.argmax(relative))
    assert frequency[tone] == pytest.approx(3.90625e6)
    assert relative[tone] == 0.0
    assert relative[3 * tone] == pytest.approx(-70.0, abs=0.2)
    assert sfdr == pytest.approx(70.0, abs=0.2)
    assert frequency[-1] == pytest.approx(25e6)


def test_plots_are_written(tmp_path):
    _sfdr_run(tmp_path / "agas" / "spec" / "sfdr" / "tt", 65)
    _wakeup_run(tmp_path / "agas" / "spec" / "wakeup" / "tt")
    datasheet_plots.main(["a test run", "--build", str(tmp_path), "--out", str(tmp_path / "plots")])
    for name in ("output_spectrum.png", "wakeup.png"):
        assert (tmp_path / "plots" / name).stat().st_size > 10_000


def test_wakeup_plot_marks_the_measured_time(tmp_path):
    _wakeup_run(tmp_path / "wakeup")
    assert datasheet_plots.plot_wakeup(tmp_path / "wakeup", tmp_path / "wakeup.png") == pytest.approx(175.2, abs=0.1)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet_plots.spectrum(tmp_path)
    with pytest.raises(SystemExit, match="datasheet_plots"):
        datasheet_plots.main(["a test run", "--build", str(tmp_path), "--out", str(tmp_path / "plots")])


def test_wakeup_without_a_release_fails(tmp_path):
    _wakeup_run(tmp_path / "wakeup")
    time = np.linspace(0, 700e-9, 100)
    _write(tmp_path / "wakeup" / "pd.txt", time, {"pd": np.full_like(time, VDD)}, names=["pd"])
    with pytest.raises(MeasureError, match="release"):
        datasheet_plots.plot_wakeup(tmp_path / "wakeup", tmp_path / "wakeup.png")
