import numpy as np
import pytest

from scripts import post
from scripts.measure import MeasureError

PERIOD = 5e-9
STEP = 1e-12


def _time(stop=80e-9):
    return np.arange(0, stop, STEP)


def _main(time):
    """Input switch overdrive: on for the second half of every period, off at each period start."""
    return np.where((time % PERIOD) >= PERIOD / 2, 1.0, -1.0)


def _steering(time, offs, length=4e-9):
    """Steering overdrive: on for length before each turn-off."""
    wave = -np.ones_like(time)
    for off in offs:
        wave[(time >= off - length) & (time < off)] = 1.0
    return wave


def test_a_steering_switch_opening_after_the_input_switch():
    time = _time()
    offs = [20e-9 + 0.3e-9, 40e-9 + 0.3e-9]
    after, before, count = post.sampling_edge_margins(time, _main(time), _steering(time, offs), 0.0)
    assert after == pytest.approx(0.3e-9, abs=3e-12)
    assert before == pytest.approx(2.2e-9, abs=3e-12)
    assert count == 2


def test_a_steering_switch_opening_first_is_negative_not_a_period_late():
    time = _time()
    after, before, _ = post.sampling_edge_margins(time, _main(time), _steering(time, [40e-9 - 0.2e-9]), 0.0)
    assert after == pytest.approx(-0.2e-9, abs=3e-12)
    assert before == pytest.approx(2.7e-9, abs=3e-12)


def test_a_steering_switch_still_on_when_the_input_switch_closes_again():
    time = _time()
    after, before, _ = post.sampling_edge_margins(time, _main(time), _steering(time, [40e-9 + 2.6e-9]), 0.0)
    assert after == pytest.approx(2.6e-9, abs=3e-12)
    assert before < 0


@pytest.mark.parametrize("offs", [[20.3e-9, 40.5e-9], [20.5e-9, 40.3e-9]])
def test_the_worst_edge_is_taken_in_either_order(offs):
    time = _time()
    after, _, _ = post.sampling_edge_margins(time, _main(time), _steering(time, offs), 0.0)
    assert after == pytest.approx(0.3e-9, abs=3e-12)


def test_edges_before_the_start_are_left_out():
    time = _time()
    offs = [10e-9 - 0.5e-9, 30e-9 + 0.4e-9]
    after, _, count = post.sampling_edge_margins(time, _main(time), _steering(time, offs), 20e-9)
    assert after == pytest.approx(0.4e-9, abs=3e-12)
    assert count == 1


def test_a_steering_switch_that_never_opens_fails():
    time = _time()
    with pytest.raises(MeasureError):
        post.sampling_edge_margins(time, _main(time), -np.ones_like(time), 0.0)


def test_an_input_switch_that_never_turns_off_fails():
    time = _time()
    with pytest.raises(MeasureError):
        post.sampling_edge_margins(time, np.ones_like(time), _steering(time, [20.3e-9]), 0.0)


def _edge_file(path, worst_name, worst_delay, offs_count=4):
    time = np.arange(0, 200e-9, 2e-12)
    waves = {"main_p": _main(time), "main_n": _main(time)}
    for name in post.EDGE_COLUMNS[2:]:
        delay = worst_delay if name == worst_name else 0.5e-9
        waves[name] = _steering(time, [40e-9 * (i + 1) + delay for i in range(offs_count)])
    columns = []
    for name in post.EDGE_COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("worst", ["steer_p2", "steer_n7"])
def test_the_worst_switch_of_either_side_sets_the_figure(tmp_path, worst):
    _edge_file(tmp_path / "edges.txt", worst, 0.15e-9)
    after, before = post.sampling_edge(tmp_path / "edges.txt", 0.0)
    assert after == pytest.approx(0.15e-9, abs=5e-12)
    assert before == pytest.approx(2.0e-9, abs=5e-12)


def test_too_few_steering_edges_fail(tmp_path):
    _edge_file(tmp_path / "edges.txt", "steer_p0", 0.5e-9, offs_count=2)
    with pytest.raises(MeasureError):
        post.sampling_edge(tmp_path / "edges.txt", 0.0)


def test_a_missing_or_short_edge_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.sampling_edge(tmp_path / "edges.txt", 0.0)
    np.savetxt(tmp_path / "edges.txt", np.zeros((10, 6)))
    with pytest.raises(MeasureError):
        post.sampling_edge(tmp_path / "edges.txt", 0.0)
