import math

import numpy as np
import pytest

from scripts import measure
from scripts.measure import MeasureError


# crossings and samples

def test_crossings_find_rise_and_fall_of_a_sine():
    time = np.linspace(0, 1e-6, 20001)
    wave = np.sin(2 * math.pi * 2e6 * time)
    rises = measure.crossings(time, wave, 0.5, +1)
    falls = measure.crossings(time, wave, 0.5, -1)
    assert rises[:2] == pytest.approx([1 / 12 / 2e6, 1 / 12 / 2e6 + 0.5e-6], abs=1e-11)
    assert falls[0] == pytest.approx(5 / 12 / 2e6, abs=1e-11)


def test_crossings_reject_bad_direction_and_lengths():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, 0)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, 1)


def test_sample_interpolates_and_refuses_instants_outside():
    assert measure.sample([0, 1], [0, 2], [0.25]) == pytest.approx([0.5])
    with pytest.raises(MeasureError):
        measure.sample([0, 1], [0, 2], [1.5])


# frame alignment (design review R10)

def test_frame_instants_take_edges_one_to_four_before_the_sar_instant():
    rises = np.arange(0, 20) * 5e-9
    frames = measure.frame_instants([35.3e-9, 55.3e-9], rises)
    assert frames[0] == pytest.approx([5e-9, 10e-9, 15e-9, 20e-9])
    assert frames[1] == pytest.approx([25e-9, 30e-9, 35e-9, 40e-9])


def test_frame_instants_refuse_a_sar_instant_too_early():
    with pytest.raises(MeasureError):
        measure.frame_instants([20.3e-9], np.arange(0, 20) * 5e-9)


# fitted error of the held outputs

def _orthogonal_bump(ideal, size):
    bump = np.where(np.arange(ideal.size) % 3 == 0, size, -size / 2)
    basis = np.column_stack([np.ones_like(ideal), ideal])
    return bump - basis @ np.linalg.lstsq(basis, bump, rcond=None)[0]


def test_fit_error_is_referred_to_the_input_by_the_fitted_gain():
    ideal = np.linspace(-0.4, 0.4, 24)
    bump = _orthogonal_bump(ideal, 0.004)
    error, gain, offset = measure.fit_error_pct(ideal, 0.5 * ideal + 0.02 + bump)
    assert gain == pytest.approx(0.5)
    assert offset == pytest.approx(0.02)
    assert error == pytest.approx(np.max(np.abs(bump)) / 0.5 * 100)


def test_fit_error_is_zero_for_a_pure_gain_and_offset():
    ideal = np.linspace(-0.4, 0.4, 10)
    assert measure.fit_error_pct(ideal, -0.9 * ideal + 0.3)[0] == pytest.approx(0, abs=1e-9)


def test_fit_error_refuses_a_flat_ideal_and_unequal_counts():
    with pytest.raises(MeasureError):
        measure.fit_error_pct([0.1, 0.1, 0.1], [0.2, 0.3, 0.1])
    with pytest.raises(MeasureError):
        measure.fit_error_pct([0.1, 0.2, 0.3], [0.2, 0.3])


# spectrum

def _record(spurs):
    n = np.arange(64)
    wave = 0.5 * np.sin(2 * math.pi * 5 * n / 64 + 0.3)
    for bin_, amplitude in spurs.items():
        wave = wave + amplitude * np.sin(2 * math.pi * bin_ * n / 64 + 1.1)
    return wave + 0.7


def test_sfdr_of_a_known_spur():
    assert measure.sfdr_db(_record({15: 0.5e-3})) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_picks_the_worst_spur_in_either_order():
    first = measure.sfdr_db(_record({10: 1e-3, 15: 0.25e-3}))
    second = measure.sfdr_db(_record({10: 0.25e-3, 15: 1e-3}))
    assert first == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=1e-6)
    assert second == pytest.approx(first, abs=1e-6)


def test_sfdr_refuses_nan_and_short_records():
    with pytest.raises(MeasureError):
        measure.sfdr_db([0.1] * 63 + [float("nan")])
    with pytest.raises(MeasureError):
        measure.sfdr_db([0.1, 0.2])


# sine fit, as in the rejection bench

def test_bank_offset_of_a_coherent_tone_with_alternate_outputs_raised():
    index = np.arange(64)
    tone = 0.4 * np.sin(2 * math.pi * 5 * index / 64 + 0.3)
    raised = tone + np.where(index % 2 == 0, 0.15e-3, -0.05e-3)
    assert measure.bank_offset(raised) == pytest.approx(0.2e-3, abs=1e-12)
    lowered = tone + np.where(index % 2 == 0, -0.05e-3, 0.15e-3)
    assert measure.bank_offset(lowered) == pytest.approx(-0.2e-3, abs=1e-12)
    assert measure.bank_offset(tone) == pytest.approx(0.0, abs=1e-12)


def test_bank_offset_refuses_an_odd_short_or_garbled_record():
    with pytest.raises(MeasureError):
        measure.bank_offset(np.zeros(63))
    with pytest.raises(MeasureError):
        measure.bank_offset([0.1, 0.2])
    with pytest.raises(MeasureError):
        measure.bank_offset([0.1, math.nan, 0.2, 0.3])


def test_sine_fit_over_half_a_period():
    time = np.arange(32) * 20e-9
    wave = 0.3 * np.sin(2 * math.pi * 0.78125e6 * time + 0.4) - 0.05
    amplitude, phase, offset = measure.sine_fit(time, wave, 0.78125e6)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert offset == pytest.approx(-0.05, abs=1e-9)


def test_sine_fit_of_an_aliased_tone_keeps_its_amplitude():
    time = np.arange(32) * 20e-9 + 3e-9
    wave = 0.02 * np.sin(2 * math.pi * 47.65625e6 * time)
    assert measure.sine_fit(time, wave, 47.65625e6)[0] == pytest.approx(0.02, rel=1e-9)


def test_sine_fit_refuses_a_frequency_on_the_sampling_rate():
    time = np.arange(32) * 20e-9
    with pytest.raises(MeasureError):
        measure.sine_fit(time, np.ones(32), 50e6)


def test_db_refuses_zero():
    assert measure.db(0.1) == pytest.approx(-20)
    with pytest.raises(MeasureError):
        measure.db(0)


# settling and current

def test_settle_time_is_the_first_instant_after_the_last_miss():
    instants = np.arange(8) * 20e-9
    values = np.array([0.0, 0.5, 0.9, 0.9995, 1.0015, 0.9999, 1.0, 1.0])
    assert measure.settle_time(instants, values, 1.0, 1e-3) == pytest.approx(100e-9)
    reversed_values = np.array([1.0015, 0.9995, 0.9, 0.5, 0.9999, 1.0, 1.0, 1.0])
    assert measure.settle_time(instants, reversed_values, 1.0, 1e-3) == pytest.approx(80e-9)


def test_settle_time_refuses_a_record_that_never_settles():
    with pytest.raises(MeasureError):
        measure.settle_time([0, 1, 2], [0.0, 0.5, 0.9], 1.0, 1e-3)


def _settling_sine(count=40, error_outputs=0, scatter=0.0):
    instants = 170e-9 + 20e-9 * np.arange(count)
    values = 0.4 * np.sin(2 * math.pi * 0.78125e6 * instants + 0.4) + 0.02
    values[:error_outputs] += 5e-3 * np.linspace(1, 0.5, error_outputs)
    values += scatter * np.where(np.arange(count) % 2, 1.0, -1.0)
    return instants, values


def test_settled_start_is_the_output_after_the_last_one_off_the_sine():
    instants, values = _settling_sine(error_outputs=5)
    start, band = measure.settled_start(instants, values, (0.78125e6,), 32, 1e-3, 4)
    assert start == 5
    assert band == pytest.approx(1e-3)


def test_settled_start_of_a_settled_record_is_its_first_output():
    instants, values = _settling_sine()
    assert measure.settled_start(instants, values, (0.78125e6,), 32, 1e-3, 4)[0] == 0


def test_settled_start_widens_its_band_to_the_fit_scatter():
    # 0.5 mV of alternating scatter reads as a sigma of 0.74 mV, so the band is 2.97 mV and a 1.5 mV
    # step is inside it
    instants, values = _settling_sine(scatter=0.5e-3)
    values[:3] += 1.5e-3
    start, band = measure.settled_start(instants, values, (0.78125e6,), 32, 1e-3, 4)
    assert band == pytest.approx(4 * 1.4826 * 0.5e-3, rel=0.02)
    assert start == 0


def test_settled_start_refuses_fewer_than_count_settled_outputs():
    instants, values = _settling_sine(count=36, error_outputs=6)
    with pytest.raises(MeasureError, match="settled outputs"):
        measure.settled_start(instants, values, (0.78125e6,), 32, 1e-3, 4)
    with pytest.raises(MeasureError, match="need 32"):
        measure.settled_start(instants[:20], values[:20], (0.78125e6,), 32, 1e-3, 4)


def test_settled_start_refuses_unequal_or_garbled_records():
    instants, values = _settling_sine()
    with pytest.raises(MeasureError):
        measure.settled_start(instants, values[:-1], (0.78125e6,), 32, 1e-3, 4)
    values[3] = math.nan
    with pytest.raises(MeasureError):
        measure.settled_start(instants, values, (0.78125e6,), 32, 1e-3, 4)


def test_mean_current_of_a_pulse_train_on_an_uneven_grid():
    time = np.sort(np.concatenate([np.linspace(0, 100e-9, 1001), np.linspace(40e-9, 41e-9, 37)]))
    current = np.where((time % 10e-9) < 2.5e-9, 4e-3, 0.0)
    assert measure.mean_current(time, current, 10e-9, 90e-9) == pytest.approx(1e-3, rel=0.02)


def test_mean_current_refuses_a_window_outside_the_record():
    with pytest.raises(MeasureError):
        measure.mean_current([0, 1], [1, 1], 0.5, 2)


# waveform files

def test_read_wrdata_pairs_columns_with_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 -1.0\n 1e-9 2.0 1e-9 -2.0\n")
    time, waves = measure.read_wrdata(path, ["a", "b"])
    assert time == pytest.approx([0, 1e-9])
    assert waves["b"] == pytest.approx([-1, -2])


def test_read_wrdata_refuses_garbled_missing_and_short_files(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1e-9 oops\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["a"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    narrow = tmp_path / "narrow.txt"
    narrow.write_text(" 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(narrow, ["a", "b"])
