import math

import pytest

from scripts import noise_bench


def test_sampling_term_of_the_budget():
    # kT/(2C) with C = 0.44 pF at 125 C is the budget's 79 uV
    sampling, reset, follower = noise_bench.estimate(0.44e-12, 80e-15, 70e-6, 398.15)
    assert sampling == pytest.approx(79.0e-6, rel=0.005)
    assert follower == 70e-6


def test_reset_term_grows_with_the_g_node_and_falls_with_the_bank():
    small = noise_bench.estimate(0.5e-12, 40e-15, 0, 300)[1]
    large = noise_bench.estimate(0.5e-12, 80e-15, 0, 300)[1]
    assert large > small
    kt = noise_bench.BOLTZMANN * 300
    assert large == pytest.approx(math.sqrt(2 * kt * 80e-15) / 2.08e-12, rel=1e-9)


def test_sampling_term_doubles_its_variance_at_half_the_capacitance():
    full = noise_bench.estimate(0.5e-12, 0, 0, 300)[0]
    half = noise_bench.estimate(0.25e-12, 0, 0, 300)[0]
    assert half / full == pytest.approx(math.sqrt(2), rel=1e-9)


def test_value_reads_one_positive_number():
    assert noise_bench.value("c_g = 7.5e-14\nother = 1\n", "c_g") == 7.5e-14


@pytest.mark.parametrize("log", ["", "c_g = 1e-14\nc_g = 2e-14\n", "c_g = nan\n", "c_g = -1e-14\n", "c_g = 0\n"])
def test_value_refuses_missing_repeated_and_bad_numbers(log):
    with pytest.raises(SystemExit):
        noise_bench.value(log, "c_g")


def test_noise_deck_keeps_the_sparse_solver_an_ac_input_and_squared_totals():
    deck = noise_bench.NOISE_DECK
    assert ".option sparse" in deck
    assert "set sqrnoise" in deck
    assert any(line.startswith("vin ") and " ac 1" in line for line in deck.splitlines())
