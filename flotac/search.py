"""Reference rule of the start-up offset search (flotac_cal).

The comparator fires when the signal side exceeds the reference side; DAC code c raises the
reference by c LSB. The search finds F, the highest 6-bit code that fires on the baseline, and
returns c0 = F + 1, the lowest code that does not.
"""

from dataclasses import dataclass, field

SEARCH_BITS = 6
CODE_MAX = 127
CODE_LOW = 1
CODE_HIGH = 63
VERIFY_BELOW = 3
VERIFY_ABOVE = 2

WAIT_CYCLES = 4
EQUALISE_CYCLES = 1
SETTLE_CYCLES = 2
SYNC_STAGES = 2
SEARCH_READS = 3
VERIFY_READS = 1
SEARCH_TRIAL_CYCLES = EQUALISE_CYCLES + SETTLE_CYCLES + SEARCH_READS - 1 + SYNC_STAGES
VERIFY_TRIAL_CYCLES = EQUALISE_CYCLES + SETTLE_CYCLES + VERIFY_READS - 1 + SYNC_STAGES
FINISH_CYCLES = 3
CYCLE_LIMIT = 64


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
    # three codes below and two above, so that decision noise next to the trip cannot fail a good
    # calibration
    return max(trip - VERIFY_BELOW, 0), min(trip + VERIFY_ABOVE, CODE_MAX)


def majority(reads):
    return sum(reads) * 2 > len(reads)


def search(fires):
    """Run the search against fires(code) -> bool, one call per comparator read, in the logic's
    order; trials holds (code, decision) for each trial."""
    trials = []

    def trial(code, reads):
        decision = majority([bool(fires(code)) for _ in range(reads)])
        trials.append((code, decision))
        return decision

    highest = 0
    for bit in reversed(range(SEARCH_BITS)):
        candidate = highest | (1 << bit)
        if trial(candidate, SEARCH_READS):
            highest = candidate
    trip = highest + 1

    low, high = verify_codes(trip)
    low_fires = trial(low, VERIFY_READS)
    high_fires = trial(high, VERIFY_READS)
    in_range = CODE_LOW <= trip <= CODE_HIGH
    return Calibration(trip, low_fires and not high_fires, in_range, trials)


def trial_edges():
    """Edge at which each trial applies its code and raises eq, then the edge of the final code.

    Edge 1 is the first rising clock edge after rst_n rises. A trial decides at the edge that
    starts the next one, two edges after its last sample.
    """
    edges = [WAIT_CYCLES]
    for index in range(SEARCH_BITS + 2):
        length = SEARCH_TRIAL_CYCLES if index < SEARCH_BITS else VERIFY_TRIAL_CYCLES
        edges.append(edges[-1] + length)
    return edges


def read_edges():
    """Edge at which the synchroniser samples comp for each read, in the order of the calls."""
    edges = []
    for index, start in enumerate(trial_edges()[:-1]):
        reads = SEARCH_READS if index < SEARCH_BITS else VERIFY_READS
        first = start + EQUALISE_CYCLES + SETTLE_CYCLES
        edges.extend(range(first, first + reads))
    return edges


def threshold_code(trip, thr):
    if not 0 <= thr < 64:
        raise ValueError(f"thr {thr} is not a 6-bit value")
    return min(trip + thr, CODE_MAX)


def calibration_cycles():
    return (WAIT_CYCLES + SEARCH_BITS * SEARCH_TRIAL_CYCLES + 2 * VERIFY_TRIAL_CYCLES
            + FINISH_CYCLES)
