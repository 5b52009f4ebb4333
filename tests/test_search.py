import math

import numpy as np
import pytest

from flotac import search

LSB_MV = 0.5
NOISE_MV = 0.15
DRAWS = 4000
SEED = 7


def comparator(trip):
    return lambda code: code < trip


def recorder(fires):
    calls = []

    def wrapped(code):
        calls.append(code)
        return fires(code)

    return wrapped, calls


def wrong_reads(fires, indices):
    """Inverts the reads at these call indices, counted from 0."""
    calls = []

    def wrapped(code):
        calls.append(code)
        return bool(fires(code)) != (len(calls) - 1 in indices)

    return wrapped


def first_read_only(fires):
    """The slip of deciding a search trial on its first read: the other two repeat it."""
    calls = []

    def wrapped(code):
        if len(calls) < search.SEARCH_BITS * search.SEARCH_READS and len(calls) % 3:
            value = calls[-1]
        else:
            value = bool(fires(code))
        calls.append(value)
        return value

    return wrapped


def noisy_draws(decide=lambda fires: fires, noise=NOISE_MV):
    """Searches against a noisy comparator, trips spread over the range: (c0, noiseless c0)."""
    rng = np.random.default_rng(SEED)
    results = []
    for _ in range(DRAWS):
        offset = rng.uniform(2.0, 62.0) * LSB_MV

        def fires(code):
            return code * LSB_MV + rng.normal(0.0, noise) < offset

        results.append((search.search(decide(fires)), math.ceil(offset / LSB_MV), offset))
    return results


@pytest.fixture(scope="module")
def majority_draws():
    return noisy_draws()


@pytest.fixture(scope="module")
def single_draws():
    return noisy_draws(first_read_only)


@pytest.mark.parametrize("trip", range(1, 64))
def test_finds_the_lowest_code_that_does_not_fire(trip):
    fires, calls = recorder(comparator(trip))
    result = search.search(fires)
    assert result.trip == trip
    assert not result.err
    assert len(result.trials) == 8
    assert len(calls) == len(search.read_edges()) == 20


def test_three_reads_a_search_trial_one_a_verify_trial_in_order():
    fires, calls = recorder(comparator(20))
    result = search.search(fires)
    codes = [code for code, _ in result.trials]
    assert codes == [32, 16, 24, 20, 18, 19, 17, 22]
    assert calls == [code for code in codes[:6] for _ in range(3)] + codes[6:]


def test_trips_out_of_range_on_both_sides_raise_err():
    below = search.search(comparator(0))
    above = search.search(comparator(90))
    assert below.err and below.trip == 1 and not below.verify_ok and below.in_range
    assert above.err and above.trip == 64 and not above.in_range
    edge = search.search(comparator(64))
    assert edge.err and edge.verify_ok and not edge.in_range


def test_verify_reads_three_below_and_two_above():
    result = search.search(comparator(20))
    assert result.trials[6:] == [(17, True), (22, False)]
    assert search.verify_codes(40) == (37, 42)
    assert search.verify_codes(2) == (0, 4)
    assert search.verify_codes(126) == (123, 127)


def test_a_hit_during_the_search_fails_the_verify():
    reads = iter([True, True, False] + [False] * 17)
    fires, calls = recorder(lambda code: next(reads))
    result = search.search(fires)
    assert result.trip == 33
    assert result.err and not result.verify_ok
    assert len(calls) == 20


def test_one_wrong_read_a_trial_is_outvoted():
    for position in range(3):
        indices = {3 * trial + (trial + position) % 3 for trial in range(search.SEARCH_BITS)}
        for trip in (1, 20, 33, 63):
            result = search.search(wrong_reads(comparator(trip), indices))
            assert result.trip == trip and not result.err


def test_threshold_adds_and_saturates():
    assert search.threshold_code(30, 40) == 70
    assert search.threshold_code(63, 63) == 126
    assert search.threshold_code(64, 63) == 127
    with pytest.raises(ValueError):
        search.threshold_code(30, 64)
    with pytest.raises(ValueError):
        search.threshold_code(30, -1)


def test_cycle_budget():
    assert search.SEARCH_TRIAL_CYCLES == 7
    assert search.VERIFY_TRIAL_CYCLES == 5
    assert search.calibration_cycles() == 59 <= search.CYCLE_LIMIT


def test_cycle_map():
    assert search.trial_edges() == [4, 11, 18, 25, 32, 39, 46, 51, 56]
    assert search.read_edges() == [7, 8, 9, 14, 15, 16, 21, 22, 23, 28, 29, 30, 35, 36, 37,
                                   42, 43, 44, 49, 54]
    assert search.trial_edges()[-1] + search.FINISH_CYCLES == search.calibration_cycles()


def test_decision_noise_rarely_fails_a_good_calibration(majority_draws):
    # 0.15 mV rms on each read against a 0.5 mV step: 0 of 4000 false err, 15.6 % of c0 one
    # code from the noiseless one, none further (seed 7)
    false_errors = sum(result.err for result, _, _ in majority_draws)
    assert false_errors / DRAWS < 0.002
    good = [(result.trip, clean) for result, clean, _ in majority_draws if not result.err]
    assert all(abs(trip - clean) <= 1 for trip, clean in good)
    moved = sum(trip != clean for trip, clean in good) / len(good)
    assert 0.05 < moved < 0.25


def test_noisy_search_matches_the_noiseless_one_without_noise():
    for result, clean, _ in noisy_draws(noise=0.0)[:500]:
        assert result.trip == clean and not result.err


def test_majority_beats_one_read_on_a_wrong_read():
    # the first read at code 32 misses a trip of 40
    assert search.search(wrong_reads(comparator(40), {0})).trip == 40
    slipped = search.search(first_read_only(wrong_reads(comparator(40), {0})))
    assert slipped.trip == 32 and slipped.err


def test_majority_beats_one_read_under_noise(majority_draws, single_draws):
    # seed 7: c0 off the noiseless code in 15.6 % against 24.2 %, residual offset -0.28 to
    # +0.75 mV against -0.48 to +0.92 mV
    def moved(draws):
        return sum(result.trip != clean for result, clean, _ in draws) / len(draws)

    def spread(draws):
        return np.std([result.trip * LSB_MV - offset for result, _, offset in draws])

    assert moved(majority_draws) < 0.75 * moved(single_draws)
    assert spread(majority_draws) < 0.9 * spread(single_draws)
