"""Reference rule of the start-up offset search (flotac_cal).

The comparator fires when the signal side exceeds the reference side; DAC code c raises the
reference by c LSB. The search finds F, the highest 6-bit code that fires on the baseline, and
returns c0 = F + 1, the lowest code that does not.
"""

from dataclasses import dataclass, field

SEARCH_BITS = 6
CODE_MAX = 127
WAIT_CYCLES = 4
TRIAL_CYCLES = 5
FINISH_CYCLES = 3
CODE_LOW = 1
CODE_HIGH = 63


@dataclass
class Calibration:
    trip: int
    verify_ok: bool
    in_range: bool
    trials: list = field(default_factory=list)

    @property
    def err(self):
        return not (self.verify_ok and self.in_range)


def verify_codes(trip):
    # one code further out on each side than the search's own last pair, so that decision
    # noise near the trip cannot fail a good calibration
    return max(trip - 2, 0), min(trip + 1, CODE_MAX)


def search(fires):
    """Run the search against fires(code) -> bool, one call per trial, in the logic's order."""
    trials = []

    def trial(code):
        result = bool(fires(code))
        trials.append((code, result))
        return result

    highest = 0
    for bit in reversed(range(SEARCH_BITS)):
        candidate = highest | (1 << bit)
        if trial(candidate):
            highest = candidate
    trip = highest + 1

    low, high = verify_codes(trip)
    low_fires = trial(low)
    high_fires = trial(high)
    in_range = CODE_LOW <= trip <= CODE_HIGH
    return Calibration(trip, low_fires and not high_fires, in_range, trials)


def threshold_code(trip, thr):
    if not 0 <= thr < 64:
        raise ValueError(f"thr {thr} is not a 6-bit value")
    return min(trip + thr, CODE_MAX)


def calibration_cycles():
    trials = SEARCH_BITS + 2
    return WAIT_CYCLES + trials * TRIAL_CYCLES + FINISH_CYCLES
