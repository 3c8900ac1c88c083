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


def _channel(source, stop=700e-9, ready_at=150e-9, latency_slots=6, step=20e-12, held_error=None, held_source=None,
             cap_error=None):
    """An ideal decimating track-and-hold: the mean of four samples, read 30 ns after the first.
    held_source, where given, is what the units see in place of the recorded source. held_error
    moves the output and the SAR capacitor alike, cap_error the SAR capacitor alone."""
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
        held[time >= start] = value + (cap_error(value) if cap_error is not None else 0.0)
        output[time >= start - HOLD_LEAD] = value
    ready = _square(time, ready_at, stop)
    return time, {"clk": clk, "source": source(time), "sar_sample": sar, "held": held,
                  "output": output, "ready": ready, "phi_in": phi_in}


def _write(path, time, waves, names=post.COLUMNS):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def _write_common(path, time, level=lambda t: 1.0 + 0 * t):
    _write(path / "common.txt", time, {"common": level(time)}, names=post.COMMON_COLUMNS)


def _sine(amplitude, frequency, phase=0.3):
    return lambda t: amplitude * np.sin(2 * math.pi * frequency * t + phase)


def _cubic_coefficient(third_db, amplitude=0.5):
    """c of c * v**3, whose third harmonic c * A**3 / 4 lies third_db below a tone of amplitude A."""
    return 4 * 10 ** (-third_db / 20) / amplitude ** 2


def _two_tone(t):
    return 0.4 * np.sin(2 * math.pi * 3.125e6 * t + 0.2) + 0.1 * np.sin(2 * math.pi * 50e6 * t + 0.7)


# function (design review R10: alignment)

def _write_edges(path, time, steering_delay=0.3e-9):
    """Switch overdrives of a channel whose steering switches open steering_delay after the input
    switch, unit k in slot k of an eight-slot frame."""
    phase = time % PERIOD
    main = np.where((phase >= PERIOD / 2 + DRIVER) | (phase < DRIVER), 1.0, -1.0)
    slot = ((time - DRIVER - steering_delay) // PERIOD) % 8
    columns = [time, main, time, main]
    for name in post.EDGE_COLUMNS[2:]:
        k = int(name[-1])
        columns += [time, np.where(slot == k, 1.0, -1.0)]
    np.savetxt(path, np.column_stack(columns))


def test_function_of_an_ideal_channel_is_near_zero(tmp_path):
    time, waves = _channel(_two_tone)
    _write(tmp_path / "wave.txt", time, waves)
    _write_edges(tmp_path / "edges.txt", time)
    figures = post.function(tmp_path, VDD)
    assert figures["steering_after_main_ns"] == pytest.approx(0.3, abs=0.03)
    assert figures["main_after_steering_ns"] == pytest.approx(2.2, abs=0.03)
    assert figures["sampling_edge_margin_ns"] == pytest.approx(0.3, abs=0.03)
    assert figures["fir_error_pct"] < 0.02
    assert figures["fitted_gain"] == pytest.approx(1.0, abs=1e-3)
    assert figures["sar_width_min_ns"] == pytest.approx(7.5, abs=0.05)
    # the hold at the SAR instant is judged in the sfdr bench, at its tighter tolerance
    assert "sar_hold_error_lsb" not in figures


def test_function_fails_a_channel_one_slot_late(tmp_path):
    time, waves = _channel(_two_tone, latency_slots=5)
    _write(tmp_path / "wave.txt", time, waves)
    _write_edges(tmp_path / "edges.txt", time)
    assert post.function(tmp_path, VDD)["fir_error_pct"] > 1.0


def test_function_fails_a_steering_switch_that_opens_before_the_input_switch(tmp_path):
    time, waves = _channel(_two_tone)
    _write(tmp_path / "wave.txt", time, waves)
    _write_edges(tmp_path / "edges.txt", time, steering_delay=-0.2e-9)
    assert post.function(tmp_path, VDD)["sampling_edge_margin_ns"] == pytest.approx(-0.2, abs=0.03)


def test_function_refuses_a_run_without_its_edge_record(tmp_path):
    _write(tmp_path / "wave.txt", *_channel(_two_tone))
    with pytest.raises(MeasureError):
        post.function(tmp_path, VDD)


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
    _write(tmp_path / "hold.txt", time, _hold_waves(time, waves), names=post.HOLD_COLUMNS)
    _write_common(tmp_path, time)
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
    _write(tmp_path / "hold.txt", time, _hold_waves(time, waves), names=post.HOLD_COLUMNS)
    _write_common(tmp_path, time)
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


def test_sfdr_gives_the_output_common_mode_at_the_sar_instants(tmp_path):
    # 0.9 V rising by 0.1 V a microsecond; the 64 outputs after two settling ones fall at
    # 195.2 to 1455.2 ns, so the mean is read at 825.2 ns
    time, _ = _hold_record(tmp_path)
    _write_common(tmp_path, time, lambda t: 0.9 + 0.1e6 * t)
    figures = post.sfdr(tmp_path, VDD)
    assert figures["output_cm_v"] == pytest.approx(0.98252, abs=1e-4)
    assert figures["output_cm_min_v"] == pytest.approx(0.91952, abs=1e-4)
    assert figures["output_cm_max_v"] == pytest.approx(1.04552, abs=1e-4)
    (tmp_path / "common.txt").unlink()
    with pytest.raises(MeasureError, match="common.txt"):
        post.sfdr(tmp_path, VDD)


def test_sfdr_refuses_a_run_without_the_g_node(tmp_path):
    time, waves = _channel(_sine(0.5, 3.90625e6), stop=1.6e-6)
    _write(tmp_path / "wave.txt", time, waves)
    with pytest.raises(MeasureError):
        post.sfdr(tmp_path, VDD)


# hold of the output at the SAR instant (design review R5)

LSB = 1.0 / 1024
SWITCH_EDGE = 0.1e-9  # the gate-source voltage falls from +0.9 V to -0.9 V in this time
HOLD_EDGE = 0.4e-9  # phi_h falls from vdd to zero in this time


def _hold_waves(time, waves, open_delay=(0.2e-9, 0.5e-9), hold_after=2.5e-9, inverted=(), dip=(), stuck=()):
    """Gate-source voltages of both SAR switches and both banks' phi_h around the SAR windows.

    Side p and side n open open_delay after each sar_sample fall. The bank of window k (A for even
    k) is high from 5 ns before the window opens and passes 0.9 vdd on its fall hold_after past the
    sar_sample fall; hold_after may be a dict of window index to delay, with 2.5 ns for the others.
    Windows in inverted have side n's voltage upside down, windows in dip a dip of side p below
    zero in mid-window, and windows in stuck their bank's phi_h high to the end."""
    rises = post.measure.crossings(time, waves["sar_sample"], VDD / 2, +1)
    falls = post.measure.crossings(time, waves["sar_sample"], VDD / 2, -1)
    falls = falls[falls > rises[0]]
    switch_t, switch_v = [[time[0]], [time[0]]], [[-0.9], [-0.9]]
    phase_t, phase_v = [[time[0]], [time[0]]], [[0.0], [0.0]]
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        for side in (0, 1):
            on = rise + 0.3e-9
            off = fall + open_delay[side]
            points = [(on - SWITCH_EDGE / 2, -0.9), (on + SWITCH_EDGE / 2, 0.9)]
            if side == 0 and index in dip:
                middle = (on + fall) / 2
                points += [(middle - SWITCH_EDGE, 0.9), (middle, -0.9), (middle + SWITCH_EDGE, 0.9)]
            points += [(off - SWITCH_EDGE / 2, 0.9), (off + SWITCH_EDGE / 2, -0.9)]
            for at, value in points:
                switch_t[side].append(at)
                switch_v[side].append(-value if side == 1 and index in inverted else value)
        bank = index % 2
        delay = hold_after.get(index, 2.5e-9) if isinstance(hold_after, dict) else hold_after
        end = fall + delay
        phase_t[bank] += [rise - 5.2e-9, rise - 5e-9]
        phase_v[bank] += [0.0, VDD]
        if index in stuck:
            break
        phase_t[bank] += [end - 0.1 * HOLD_EDGE, end + 0.9 * HOLD_EDGE]
        phase_v[bank] += [VDD, 0.0]
    out = {}
    for side, name in enumerate(("switch_p", "switch_n")):
        out[name] = np.interp(time, switch_t[side], switch_v[side])
    for bank, name in enumerate(("phi_ha", "phi_hb")):
        out[name] = np.interp(time, phase_t[bank], phase_v[bank])
    return out


def _chebyshev3(x):
    """T3(x) = 4 x**3 - 3 x: on a coherent sine x = sin(theta) it is -sin(3 theta), orthogonal to a line."""
    return 4 * x ** 3 - 3 * x


# output amplitude of the four-tap mean of a 0.5 V tone at 3.90625 MHz with taps 5 ns apart
OUTPUT_AMPLITUDE = 0.5 * abs(math.sin(4 * math.pi * 3.90625e6 * PERIOD) / (4 * math.sin(math.pi * 3.90625e6 * PERIOD)))


def _hold_record(tmp_path, cap_error=None, names=post.HOLD_COLUMNS, **hold):
    time, waves = _channel(_sine(0.5, 3.90625e6), stop=1.6e-6, cap_error=cap_error)
    _write(tmp_path / "wave.txt", time, waves)
    _write(tmp_path / "stages.txt", time, {"g": waves["output"]}, names=post.STAGE_COLUMNS)
    _write(tmp_path / "hold.txt", time, _hold_waves(time, waves, **hold), names=names)
    _write_common(tmp_path, time)
    return time, waves


def test_sar_hold_error_takes_out_the_sar_model_gain_and_keeps_a_cubic_bump(tmp_path):
    gain, offset, bump = 0.998, 0.5 * LSB, 0.3

    def cap_error(value):
        return (gain - 1) * value + offset + bump * LSB * _chebyshev3(value / OUTPUT_AMPLITUDE)

    _hold_record(tmp_path, cap_error=cap_error)
    figures = post.sfdr(tmp_path, VDD)
    # the 64 outputs put the third harmonic on 64 distinct phases, so its peak is within 0.12 % of 1
    assert figures["sar_hold_error_lsb"] == pytest.approx(bump, rel=0.005)
    assert figures["sar_transfer_gain"] == pytest.approx(gain, abs=1e-6)
    x = np.linspace(-1, 1, 20001)
    raw = np.max(np.abs(cap_error(x * OUTPUT_AMPLITUDE))) / LSB
    assert figures["sar_hold_raw_lsb"] == pytest.approx(raw, rel=0.01)
    assert figures["sar_hold_raw_lsb"] > 1.2


def test_sar_hold_error_of_a_cap_that_follows_the_output_is_zero(tmp_path):
    _hold_record(tmp_path)
    figures = post.sfdr(tmp_path, VDD)
    assert figures["sar_hold_error_lsb"] < 1e-6
    assert figures["sar_hold_raw_lsb"] < 1e-6
    assert figures["sar_transfer_gain"] == pytest.approx(1.0, abs=1e-9)


def test_sar_hold_margin_is_the_held_phase_fall_after_the_later_switch(tmp_path):
    for open_delay in ((0.2e-9, 0.5e-9), (0.5e-9, 0.2e-9)):
        _hold_record(tmp_path, open_delay=open_delay, hold_after=2.5e-9)
        assert post.sfdr(tmp_path, VDD)["sar_hold_margin_ns"] == pytest.approx(2.0, abs=0.005)


def test_sar_hold_margin_is_the_smallest_over_the_outputs_in_either_bank(tmp_path):
    for window in (30, 31):
        _hold_record(tmp_path, hold_after={window: 1.2e-9})
        assert post.sfdr(tmp_path, VDD)["sar_hold_margin_ns"] == pytest.approx(0.7, abs=0.005)


def test_sar_hold_margin_is_negative_when_the_hold_ends_before_the_switch_opens(tmp_path):
    # phi_h passes 0.9 vdd after the sar_sample fall but before the switch opens, then before the fall itself
    for hold_after, margin in ((0.3e-9, -0.2), (-1.0e-9, -1.5)):
        _hold_record(tmp_path, hold_after={40: hold_after})
        assert post.sfdr(tmp_path, VDD)["sar_hold_margin_ns"] == pytest.approx(margin, abs=0.005)


def test_sar_hold_margin_takes_the_last_fall_of_the_gate_not_a_dip_or_a_rise(tmp_path):
    # A dip below zero in mid-window is followed by the switch closing again, so it is not the
    # opening. Taken as one, it would hide the short hold of window 30 behind the others' 2.0 ns.
    _hold_record(tmp_path, open_delay=(0.5e-9, 0.2e-9), hold_after={30: 1.2e-9}, dip=(30,))
    assert post.sfdr(tmp_path, VDD)["sar_hold_margin_ns"] == pytest.approx(0.7, abs=0.005)
    # a gate that rises through the capacitor's voltage at the SAR instant leaves the switch closed
    _hold_record(tmp_path, inverted=(30,))
    with pytest.raises(MeasureError, match="closes again"):
        post.sfdr(tmp_path, VDD)


def test_sar_hold_margin_refuses_a_held_phase_that_never_falls(tmp_path):
    # the last used output's bank stays high from its window to the end of the record
    time, waves = _hold_record(tmp_path)
    used = post.Record(tmp_path / "wave.txt", VDD).outputs(64, post.SETTLE_OUTPUTS)
    rises = post.measure.crossings(time, waves["sar_sample"], VDD / 2, +1)
    window = int(np.searchsorted(rises, used[-1])) - 1
    assert window < rises.size - 1
    _hold_record(tmp_path, stuck=(window,))
    with pytest.raises(MeasureError, match="does not fall"):
        post.sfdr(tmp_path, VDD)


def test_sar_hold_margin_refuses_a_switch_that_never_opens(tmp_path):
    time, waves = _hold_record(tmp_path)
    hold = _hold_waves(time, waves)
    hold["switch_n"] = np.full(time.size, 0.9)
    _write(tmp_path / "hold.txt", time, hold, names=post.HOLD_COLUMNS)
    _write_common(tmp_path, time)
    with pytest.raises(MeasureError, match="does not open"):
        post.sfdr(tmp_path, VDD)


def test_sar_hold_refuses_a_missing_or_short_hold_record(tmp_path):
    _hold_record(tmp_path, names=post.HOLD_COLUMNS[:3])
    with pytest.raises(MeasureError, match="columns"):
        post.sfdr(tmp_path, VDD)
    (tmp_path / "hold.txt").unlink()
    with pytest.raises(MeasureError, match="hold.txt"):
        post.sfdr(tmp_path, VDD)


# rejection and gain: the ideal four-tap boxcar, both tones in one run and one run a tone

PASS, ALIAS = 0.78125e6, 47.65625e6
BOXCAR_DB = 25.35


def _settled(time, waves, settle):
    if settle is not None:
        until, error = settle
        waves["held"] = np.where(time < until, waves["held"] + error, waves["held"])


def _joint_run(tmp_path, pass_scale=1.0, alias_scale=1.0, stop=840e-9, settle=None):
    """wave.txt of an ideal channel with both tones at 0.25 V, each tone's held value scaled.
    settle, where given, adds an error to the held values of outputs read before a time."""
    low, high = _sine(0.25, PASS, 0.35), _sine(0.25, ALIAS, 0.0)
    time, waves = _channel(lambda t: low(t) + high(t), stop=stop,
                           held_source=lambda t: pass_scale * low(t) + alias_scale * high(t))
    _settled(time, waves, settle)
    _write(tmp_path / "wave.txt", time, waves)


def _tone_runs(tmp_path, pass_scale=1.0, alias_scale=1.0, stop=840e-9, settle=None):
    """pass.txt and alias.txt of an ideal channel, each tone alone at 0.5 V, the held values scaled."""
    for name, frequency, phase, scale in (("pass", PASS, 0.35, pass_scale), ("alias", ALIAS, 0.0, alias_scale)):
        tone = _sine(0.5, frequency, phase)
        time, waves = _channel(tone, stop=stop, held_source=lambda t, tone=tone, scale=scale: scale * tone(t))
        _settled(time, waves, settle)
        _write(tmp_path / f"{name}.txt", time, waves)


def test_rejection_of_the_ideal_boxcar(tmp_path):
    _joint_run(tmp_path)
    figures = post.rejection(tmp_path, VDD)
    assert figures["rejection_db"] == pytest.approx(BOXCAR_DB, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_rejection_and_gain_move_the_right_way_with_each_tone(tmp_path):
    for pass_scale, alias_scale, rejection, gain in ((1.0, 2.0, BOXCAR_DB - 6.02, 0.0),
                                                     (2.0, 1.0, BOXCAR_DB + 6.02, 6.02)):
        _joint_run(tmp_path, pass_scale, alias_scale)
        figures = post.rejection(tmp_path, VDD)
        assert figures["rejection_db"] == pytest.approx(rejection, abs=0.05)
        assert figures["gain_db"] == pytest.approx(gain, abs=0.02)


def test_rejection_is_negative_when_the_alias_tone_passes_better(tmp_path):
    # a pass-band gain of 0.02 is -33.98 dB, 8.63 dB below the boxcar's alias gain
    _joint_run(tmp_path, pass_scale=0.02)
    assert post.rejection(tmp_path, VDD)["rejection_db"] == pytest.approx(BOXCAR_DB - 33.98, abs=0.05)


def test_rejection_fit_starts_after_the_outputs_settle(tmp_path):
    # 3 mV on every output read before 240 ns; the ideal channel's SAR instants fall at
    # 155.2 + 20 n ns, so the first settled one is at 255.2 ns
    _joint_run(tmp_path, stop=962e-9, settle=(240e-9, 3e-3))
    figures = post.rejection(tmp_path, VDD)
    assert figures["fit_start_ns"] == pytest.approx(255.2, abs=0.1)
    assert figures["rejection_db"] == pytest.approx(BOXCAR_DB, abs=0.05)


def test_rejection_needs_32_settled_outputs(tmp_path):
    _joint_run(tmp_path, stop=760e-9)
    with pytest.raises(MeasureError, match="need 32"):
        post.rejection(tmp_path, VDD)
    _joint_run(tmp_path, settle=(240e-9, 3e-3))
    with pytest.raises(MeasureError, match="settled outputs"):
        post.rejection(tmp_path, VDD)


def test_rejection_without_its_wave_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(MeasureError, match="wave.txt"):
        post.rejection(tmp_path, VDD)
    _joint_run(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="wave.txt"):
        post.rejection(tmp_path, VDD)


def test_single_tone_rejection_of_the_ideal_boxcar_and_of_a_doubled_tone(tmp_path):
    _tone_runs(tmp_path)
    figures = post.rejection_single(tmp_path, VDD)
    assert figures["single_rejection_db"] == pytest.approx(BOXCAR_DB, abs=0.05)
    assert figures["single_gain_db"] == pytest.approx(0.0, abs=0.01)
    _tone_runs(tmp_path, alias_scale=2.0)
    assert post.rejection_single(tmp_path, VDD)["single_rejection_db"] == pytest.approx(BOXCAR_DB - 6.02, abs=0.05)
    _tone_runs(tmp_path, pass_scale=0.02)
    assert post.rejection_single(tmp_path, VDD)["single_rejection_db"] == pytest.approx(BOXCAR_DB - 33.98, abs=0.05)


def test_single_tone_fits_start_after_the_outputs_settle_and_need_32(tmp_path):
    _tone_runs(tmp_path, stop=962e-9, settle=(240e-9, 3e-3))
    figures = post.rejection_single(tmp_path, VDD)
    assert figures["pass_fit_start_ns"] == pytest.approx(255.2, abs=0.1)
    assert figures["alias_fit_start_ns"] == pytest.approx(255.2, abs=0.1)
    _tone_runs(tmp_path, settle=(240e-9, 3e-3))
    with pytest.raises(MeasureError, match="settled outputs"):
        post.rejection_single(tmp_path, VDD)


def test_single_tone_rejection_without_a_tone_run_fails(tmp_path):
    _tone_runs(tmp_path)
    (tmp_path / "alias.txt").unlink()
    with pytest.raises(MeasureError, match="alias.txt"):
        post.rejection_single(tmp_path, VDD)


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
