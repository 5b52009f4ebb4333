import numpy as np
import pytest

from flotac import search


def comparator(trip):
    return lambda code: code < trip


@pytest.mark.parametrize("trip", range(1, 64))
def test_finds_the_lowest_code_that_does_not_fire(trip):
    result = search.search(comparator(trip))
    assert result.trip == trip
    assert not result.err
    assert len(result.trials) == 8


def test_trips_out_of_range_on_both_sides_raise_err():
    below = search.search(comparator(0))
    above = search.search(comparator(90))
    assert below.err and below.trip == 1 and not below.verify_ok
    assert above.err and above.trip == 64 and not above.in_range


def test_verify_reads_one_code_further_out_than_the_search():
    result = search.search(comparator(20))
    searched = [code for code, _ in result.trials[:6]]
    assert 19 in searched and 20 in searched
    assert result.trials[6:] == [(18, True), (21, False)]


def test_a_hit_during_the_search_fails_the_verify():
    trials = iter([True, False, False, False, False, False, False, False])
    result = search.search(lambda code: next(trials))
    assert result.trip == 33
    assert result.err


def test_threshold_adds_and_saturates():
    assert search.threshold_code(30, 40) == 70
    assert search.threshold_code(63, 63) == 126
    assert search.threshold_code(64, 63) == 127
    with pytest.raises(ValueError):
        search.threshold_code(30, 64)


def test_cycle_budget():
    assert search.calibration_cycles() == 47


def test_decision_noise_rarely_fails_a_good_calibration():
    # 0.15 mV rms decision noise against a 0.5 mV step, trips spread over the range
    rng = np.random.default_rng(7)
    lsb, noise = 0.5, 0.15
    false_errors = 0
    runs = 2000
    for _ in range(runs):
        offset = rng.uniform(5.0, 58.0) * lsb
        result = search.search(lambda code: code * lsb + rng.normal(0.0, noise) < offset)
        false_errors += result.err
    assert false_errors / runs < 0.01
