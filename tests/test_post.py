import math

import numpy as np
import pytest

from scripts import post
from scripts.measure import MeasureError

VDD = 1.8
PERIOD = 5e-9
DRIVER = 0.2e-9
HOLD_LEAD = 7.5e-9  # the bank is shared onto g this long before the SAR window opens


def _square(time, high_from, high_to):
    return np.where((time >= high_from) & (time < high_to), VDD, 0.0)


def _channel(source, stop=700e-9, ready_at=150e-9, latency_slots=6, step=20e-12, held_error=None, held_source=None):
    """An ideal decimating track-and-hold: the mean of four samples, read 30 ns after the first.
    held_source, where given, is what the units see in place of the recorded source."""
    time = np.arange(0, stop, step)
    phase = time % PERIOD
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    phi_in = np.where((phase >= PERIOD / 2 + DRIVER) | (phase < DRIVER), VDD, 0.0)
    slot = (time - DRIVER) // PERIOD
    slot_phase = (time - DRIVER) % PERIOD
    in_frame = slot % 4
    sar = np.where(((in_frame == 1) & (slot_phase >= PERIOD / 2)) | (in_frame == 2), VDD, 0.0)
    sar[time < 40e-9] = 0.0
    held = np.zeros_like(time)
    output = np.zeros_like(time)
    read_slots = np.arange(7, int(stop / PERIOD), 4)
    for read in read_slots:
        first = read - latency_slots
        instants = (first + np.arange(4)) * PERIOD + DRIVER
        value = (held_source or source)(instants).mean()
        if held_error is not None:
            value += held_error(value)
        start = read * PERIOD + DRIVER - 7.5e-9
        held[time >= start] = value
        output[time >= start - HOLD_LEAD] = value
    ready = _square(time, ready_at, stop)
    return time, {"clk": clk, "source": source(time), "sar_sample": sar, "held": held,
                  "output": output, "ready": ready, "phi_in": phi_in}


def _write(path, time, waves, names=post.COLUMNS):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def _sine(amplitude, frequency, phase=0.3):
    return lambda t: amplitude * np.sin(2 * math.pi * frequency * t + phase)


def _cubic_coefficient(third_db, amplitude=0.5):
    """c of c * v**3, whose third harmonic c * A**3 / 4 lies third_db below a tone of amplitude A."""
    return 4 * 10 ** (-third_db / 20) / amplitude ** 2


def _two_tone(t):
    return 0.4 * np.sin(2 * math.pi * 3.125e6 * t + 0.2) + 0.1 * np.sin(2 * math.pi * 50e6 * t + 0.7)


# function (design review R10: alignment)

def test_function_of_an_ideal_channel_is_near_zero(tmp_path):
    _write(tmp_path / "wave.txt", *_channel(_two_tone))
    figures = post.function(tmp_path, VDD)
    assert figures["fir_error_pct"] < 0.02
    assert figures["fitted_gain"] == pytest.approx(1.0, abs=1e-3)
    assert figures["sar_width_min_ns"] == pytest.approx(7.5, abs=0.05)


def test_function_fails_a_channel_one_slot_late(tmp_path):
    _write(tmp_path / "wave.txt", *_channel(_two_tone, latency_slots=5))
    assert post.function(tmp_path, VDD)["fir_error_pct"] > 1.0


def test_function_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(MeasureError):
        post.function(tmp_path, VDD)


def test_function_refuses_a_run_that_never_becomes_ready(tmp_path):
    _write(tmp_path / "wave.txt", *_channel(_two_tone, ready_at=1.0))
    with pytest.raises(MeasureError):
        post.function(tmp_path, VDD)


# sfdr

def test_sfdr_of_a_channel_with_a_known_third_harmonic(tmp_path):
    third = _cubic_coefficient(70)

    def cubic(value):
        return third * value ** 3

    # c * A**3 / 4 at A = 0.5 V: a third harmonic 70 dB below the fundamental
    time, waves = _channel(_sine(0.5, 3.90625e6), stop=1.6e-6, held_error=cubic)
    _write(tmp_path / "wave.txt", time, waves)
    _write(tmp_path / "stages.txt", time, {"g": waves["output"]}, names=post.STAGE_COLUMNS)
    figures = post.sfdr(tmp_path, VDD)
    assert figures["outputs"] == 64
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.2)


def _stage_record(tmp_path, g_third_db=None, kick_third_db=None):
    """A channel whose g node, or whose output once the SAR switch has closed, has a third harmonic."""
    time, waves = _channel(_sine(0.5, 3.90625e6), stop=1.6e-6)
    g = waves["output"].copy()
    if g_third_db is not None:
        g += _cubic_coefficient(g_third_db) * g ** 3
    if kick_third_db is not None:
        # the kick's error stays on the output from the window opening until the next phase
        rises = post.measure.crossings(time, waves["sar_sample"], VDD / 2, +1)
        window = np.zeros(time.size, dtype=bool)
        for rise in rises:
            window |= (time >= rise) & (time < rise + 9e-9)
        cubic = _cubic_coefficient(kick_third_db) * waves["output"] ** 3
        waves["output"] = np.where(window, waves["output"] + cubic, waves["output"])
    _write(tmp_path / "wave.txt", time, waves)
    _write(tmp_path / "stages.txt", time, {"g": g}, names=post.STAGE_COLUMNS)
    return post.sfdr(tmp_path, VDD)


def test_sfdr_stages_put_a_g_node_harmonic_on_g_alone(tmp_path):
    figures = _stage_record(tmp_path, g_third_db=65)
    assert figures["sfdr_g_open_db"] == pytest.approx(65.0, abs=0.2)
    assert figures["sfdr_output_open_db"] > 100
    assert figures["sfdr_output_sar_db"] > 100


def test_sfdr_stages_put_a_kick_on_the_output_at_the_sar_instant_alone(tmp_path):
    figures = _stage_record(tmp_path, kick_third_db=62)
    assert figures["sfdr_output_sar_db"] == pytest.approx(62.0, abs=0.2)
    assert figures["sfdr_output_open_db"] > 100
    assert figures["sfdr_g_open_db"] > 100


def test_sfdr_refuses_a_run_without_the_g_node(tmp_path):
    time, waves = _channel(_sine(0.5, 3.90625e6), stop=1.6e-6)
    _write(tmp_path / "wave.txt", time, waves)
    with pytest.raises(MeasureError):
        post.sfdr(tmp_path, VDD)


# rejection and gain: the ideal four-tap boxcar, both tones in one run

def _two_tones(low_scale=1.0, high_scale=1.0):
    low, high = _sine(0.125, 0.78125e6, 0.35), _sine(0.125, 47.65625e6, 0.0)
    return lambda t: low_scale * low(t) + high_scale * high(t)


def test_rejection_of_the_ideal_boxcar(tmp_path):
    _write(tmp_path / "wave.txt", *_channel(_two_tones(), stop=800e-9))
    figures = post.rejection(tmp_path, VDD)
    assert figures["rejection_db"] == pytest.approx(25.35, abs=0.1)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.02)


def test_rejection_and_gain_move_the_right_way_with_each_tone(tmp_path):
    for low_scale, high_scale, rejection, gain in ((1.0, 2.0, 25.35 - 6.02, 0.0), (2.0, 1.0, 25.35 + 6.02, 6.02)):
        held = _two_tones(low_scale, high_scale)
        _write(tmp_path / "wave.txt", *_channel(_two_tones(), stop=800e-9, held_source=held))
        figures = post.rejection(tmp_path, VDD)
        assert figures["rejection_db"] == pytest.approx(rejection, abs=0.1)
        assert figures["gain_db"] == pytest.approx(gain, abs=0.05)


def test_rejection_needs_its_outputs(tmp_path):
    _write(tmp_path / "wave.txt", *_channel(_two_tones(), stop=500e-9))
    with pytest.raises(MeasureError):
        post.rejection(tmp_path, VDD)


def test_rejection_without_its_wave_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        post.rejection(tmp_path, VDD)


# wake-up

def test_wakeup_of_a_settling_output(tmp_path):
    release = 100e-9

    def settling(value):
        return 0.0

    time, waves = _channel(lambda t: 0.3 + 0 * t, stop=700e-9, ready_at=250e-9, held_error=settling)
    falls = post.measure.crossings(time, waves["sar_sample"], VDD / 2, -1)
    for fall in falls:
        after = time >= fall - 7.5e-9
        waves["held"][after] = 0.3 + 0.05 * math.exp(-(fall - release) / 40e-9)
    _write(tmp_path / "wave.txt", time, waves)
    _write(tmp_path / "pd.txt", time, {"pd": _square(time, 0, release)}, names=["pd"])
    figures = post.wakeup(tmp_path, VDD)
    # 0.05 * exp(-t / 40 ns) < 1 mV from t = 156.5 ns after release, so from the SAR instant at 275.2 ns
    assert figures["wakeup_ns"] == pytest.approx(175.2, abs=0.1)
    assert figures["ready_ns"] == pytest.approx(155.2, abs=0.1)
    assert figures["first_ready_error_mv"] == pytest.approx(50 * math.exp(-155.2 / 40), rel=0.01)


def test_main_refuses_an_unknown_bench_and_a_missing_directory(monkeypatch):
    with pytest.raises(SystemExit):
        post.main(["post.py", "nokit"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["post.py", "function"])
