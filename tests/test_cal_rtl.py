import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from flotac import search

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "flotac_cal_tb.sv", ROOT / "rtl" / "flotac_cal.sv"]

TRIAL_EDGES = search.trial_edges()
READ_EDGES = search.read_edges()
FINISH_EDGE = TRIAL_EDGES[-1]
MASK_EDGES = 64
RESET_LINE = ("0100000", "1", "0", "0", "0")
NO_HOLD = (-1, -1)


@dataclass
class Case:
    trip: int
    thr: int = 0
    hold: tuple = NO_HOLD
    length: int = 80
    flips: frozenset = frozenset()

    def mask(self):
        if any(not 1 <= edge <= MASK_EDGES for edge in self.flips):
            raise ValueError(f"flip outside edges 1 to {MASK_EDGES}")
        return sum(1 << (edge - 1) for edge in self.flips)

    def line(self):
        return (f"{self.trip} {self.thr} {self.hold[0]} {self.hold[1]} {self.length} "
                f"{self.mask():016x}")

    def fields(self):
        return (self.trip, self.thr, self.hold[0], self.hold[1], self.length, self.mask())


@dataclass
class Edge:
    comp: int
    code: int
    cal: int
    eq: int
    done: int
    err: int


@dataclass
class Run:
    case: tuple
    edges: list = field(default_factory=list)
    trip: int = None
    reset: tuple = None


EDGE = re.compile(r"edge (\d+) ([01]) ([01]{7}) ([01]) ([01]) ([01]) ([01])")
CASE = re.compile(r"case (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) ([0-9a-f]{16})")
TRIP = re.compile(r"trip (\d+)")
RESET = re.compile(r"reset (\S{7}) (\S) (\S) (\S) (\S)")


def parse(text):
    """Split the bench's log into runs; anything unexpected is an error."""
    first_reset = None
    runs = []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if finished:
            raise ValueError(f"output after end: {line!r}")
        if match := EDGE.fullmatch(line):
            if not runs:
                raise ValueError("edge before any case")
            number, comp, code, *flags = match.groups()
            edges = runs[-1].edges
            if int(number) != len(edges) + 1:
                raise ValueError(f"edge {number} out of order")
            edges.append(Edge(int(comp), int(code, 2), *map(int, flags)))
        elif match := CASE.fullmatch(line):
            *numbers, mask = match.groups()
            runs.append(Run((*map(int, numbers), int(mask, 16))))
        elif match := TRIP.fullmatch(line):
            if not runs:
                raise ValueError("trip before any case")
            runs[-1].trip = int(match.group(1))
        elif match := RESET.fullmatch(line):
            if runs:
                runs[-1].reset = match.groups()
            else:
                first_reset = match.groups()
        elif line == "end":
            finished = True
        else:
            raise ValueError(f"unparsed line {line!r}")
    if not finished:
        raise ValueError("the bench did not reach its end")
    if first_reset is None:
        raise ValueError("no reset line before the first case")
    for run in runs:
        if run.trip is None or run.reset is None or len(run.edges) != run.case[4]:
            raise ValueError(f"incomplete run {run.case}")
    return first_reset, runs


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("cal")
    image = folder / "cal_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    def run(cases):
        cases_file = folder / "cases.txt"
        cases_file.write_text("".join(case.line() + "\n" for case in cases))
        result = subprocess.run(["vvp", "-n", str(image), f"+cases={cases_file}"],
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stderr
        first_reset, runs = parse(result.stdout)
        assert first_reset == RESET_LINE
        assert [run.case for run in runs] == [case.fields() for case in cases]
        return runs

    return run


def forced(case, edge):
    """Whether the bench forces comp high at the sample taken on this edge."""
    return case.hold[0] <= edge - 1 < case.hold[1]


def expected(case):
    """The reference rule against the bench's comparator, with the edge and value of each read."""
    edges = iter(READ_EDGES)
    reads = []

    def fires(code):
        edge = next(edges)
        value = forced(case, edge) or ((code < case.trip) != (edge in case.flips))
        reads.append((edge, value))
        return value

    return search.search(fires), reads


def trial_codes(run):
    codes = []
    for start, stop in zip(TRIAL_EDGES[:-1], TRIAL_EDGES[1:]):
        held = {run.edges[edge - 1].code for edge in range(start, stop)}
        assert len(held) == 1, f"code moved during the trial from edge {start}: {held}"
        codes.append(held.pop())
    return codes


def first_edge(run, flag):
    rises = [number for number, edge in enumerate(run.edges, 1) if getattr(edge, flag)]
    return rises[0] if rises else None


def quiet_edge(run):
    """First edge from the finish whose two synchronised reads of comp are low."""
    comp = [None] + [edge.comp for edge in run.edges]
    for number in range(FINISH_EDGE + 3, len(run.edges) + 1):
        if comp[number - 3] == 0 and comp[number - 2] == 0:
            return number
    return None


def check(case, run):
    calibration, reads = expected(case)
    for edge, value in reads:
        assert run.edges[edge - 1].comp == value, f"bench and rule disagree at edge {edge}"
    assert trial_codes(run) == [code for code, _ in calibration.trials]
    assert run.trip == calibration.trip
    assert run.edges[-1].code == search.threshold_code(calibration.trip, case.thr)
    assert [edge.code for edge in run.edges[:TRIAL_EDGES[0]]] == [32] * TRIAL_EDGES[0]

    cal = [edge.cal for edge in run.edges]
    assert cal == [1] * (FINISH_EDGE - 1) + [0] * (len(cal) - FINISH_EDGE + 1)
    eq = [number for number, edge in enumerate(run.edges, 1) if edge.eq]
    assert eq == TRIAL_EDGES[:-1]

    quiet = quiet_edge(run)
    late = quiet is None or quiet > search.CYCLE_LIMIT
    done = first_edge(run, "done")
    assert done == (None if calibration.err or late else quiet)
    if done is not None:
        assert all(edge.done for edge in run.edges[done - 1:])
        assert run.edges[done - 1].comp == 0

    error = first_edge(run, "err")
    if calibration.err:
        assert error == FINISH_EDGE
    elif late:
        assert error == search.CYCLE_LIMIT
    else:
        assert error is None
    if error is not None:
        assert all(edge.err for edge in run.edges[error - 1:])
    assert not any(edge.done and edge.err for edge in run.edges)
    assert run.reset == RESET_LINE
    return calibration, done


def one_flip_a_trial(trip):
    """One read of every search trial inverted, its position turning with the trial and the trip."""
    return frozenset(READ_EDGES[3 * index + (index + trip) % 3]
                     for index in range(search.SEARCH_BITS))


def test_search_matches_reference_over_trip_codes(bench):
    cases = [Case(trip) for trip in range(71)]
    for case, run in zip(cases, bench(cases)):
        calibration, done = check(case, run)
        if 1 <= case.trip <= 63:
            assert calibration.trip == case.trip and not calibration.err
            assert done == search.calibration_cycles() == 59
        else:
            assert calibration.err and done is None
        assert run.edges[-1].err == int(not 1 <= case.trip <= 63)


def test_out_of_range_sides_keep_done_low(bench):
    cases = [Case(0, length=120), Case(64, length=120), Case(65), Case(100)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
        assert first_edge(run, "done") is None
        assert first_edge(run, "err") == FINISH_EDGE
    assert [run.trip for run in runs] == [1, 64, 64, 64]
    assert quiet_edge(runs[0]) == search.calibration_cycles()


def test_threshold_added_and_saturated(bench):
    cases = [Case(trip, thr) for trip in (1, 17, 32, 40, 63, 64, 70)
             for thr in (0, 1, 5, 31, 32, 63)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
    finals = {(case.trip, case.thr): run.edges[-1].code for case, run in zip(cases, runs)}
    assert finals[(17, 5)] == 22
    assert finals[(63, 63)] == 126
    assert finals[(64, 63)] == 127
    assert finals[(70, 63)] == 127


def test_equalise_and_settle_cycles_are_not_read(bench):
    wrong = frozenset(range(1, MASK_EDGES + 1)) - frozenset(READ_EDGES)
    cases = [Case(trip, flips=wrong) for trip in range(0, 71, 3)]
    for case, run in zip(cases, bench(cases)):
        calibration, _ = check(case, run)
        if 1 <= case.trip <= 63:
            assert calibration.trip == case.trip and not calibration.err


def test_majority_outvotes_one_wrong_read(bench):
    cases = [Case(trip, flips=one_flip_a_trial(trip)) for trip in range(1, 64, 2)]
    for case, run in zip(cases, bench(cases)):
        calibration, done = check(case, run)
        assert calibration.trip == case.trip and not calibration.err
        assert done == 59


def test_two_wrong_reads_turn_a_decision(bench):
    first, second, third = READ_EDGES[:3]
    cases = [Case(20, flips=frozenset({first, second})), Case(20, flips=frozenset({second, third})),
             Case(20, flips=frozenset({first, third})), Case(40, flips=frozenset(READ_EDGES[3:5]))]
    runs = bench(cases)
    calibrations = [check(case, run)[0] for case, run in zip(cases, runs)]
    assert [calibration.trials[0] for calibration in calibrations[:3]] == [(32, True)] * 3
    assert calibrations[3].trials[1] == (48, True)
    assert all(calibration.err for calibration in calibrations)
    assert [run.trip for run in runs] == [33, 33, 33, 49]


def test_hit_during_a_trial(bench):
    first = READ_EDGES[0]
    high = READ_EDGES[-1]
    cases = [Case(20, hold=(first - 1, first + 1)),
             Case(45, hold=(READ_EDGES[4] - 1, READ_EDGES[5])),
             Case(30, hold=(high - 1, high)),
             Case(20, hold=(first - 1, first)),
             Case(45, hold=(READ_EDGES[5] - 1, READ_EDGES[5]))]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
    assert [first_edge(run, "err") for run in runs] == [FINISH_EDGE] * 3 + [None] * 2
    assert [run.trip for run in runs] == [33, 49, 30, 20, 45]
    assert [first_edge(run, "done") for run in runs] == [None] * 3 + [59] * 2


def test_done_waits_for_comp_low(bench):
    cases = [Case(37, hold=(FINISH_EDGE - 1, end)) for end in range(FINISH_EDGE, FINISH_EDGE + 12)]
    cases += [Case(37, hold=(FINISH_EDGE - 1, 500), length=100)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
        done = first_edge(run, "done")
        if case.hold[1] + 4 <= search.CYCLE_LIMIT:
            assert done == max(search.calibration_cycles(), case.hold[1] + 4)
        else:
            assert done is None and first_edge(run, "err") == search.CYCLE_LIMIT
    ends = {case.hold[1]: first_edge(run, "done") for case, run in zip(cases, runs)}
    assert ends[60] == search.CYCLE_LIMIT and ends[61] is None
    assert first_edge(runs[-1], "err") == search.CYCLE_LIMIT


def test_failed_calibration_holds_until_reset(bench):
    cases = [Case(0, length=150), Case(30), Case(37, hold=(FINISH_EDGE - 1, 70), length=150),
             Case(37)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
    assert first_edge(runs[0], "done") is None and runs[0].edges[-1].err == 1
    assert first_edge(runs[2], "done") is None and runs[2].edges[-1].err == 1
    for run in runs[1::2]:
        assert first_edge(run, "done") == 59 and first_edge(run, "err") is None


def test_reset_during_search_restarts(bench):
    cases = [Case(50, length=23), Case(12), Case(40, length=54), Case(41, 7)]
    runs = bench(cases)
    for run in runs:
        assert run.reset == RESET_LINE
    for case, run in zip(cases[1::2], runs[1::2]):
        _, done = check(case, run)
        assert done == 59


def test_case_mask_reaches_the_bench(bench):
    edges = frozenset({1, 9, 64})
    assert Case(5, flips=edges).mask() == (1 << 0) | (1 << 8) | (1 << 63)
    with pytest.raises(ValueError):
        Case(5, flips=frozenset({65})).mask()
    run = bench([Case(0, length=12, flips=edges)])[0]
    assert [edge.comp for edge in run.edges[:10]] == [1, 0, 0, 0, 0, 0, 0, 0, 1, 0]


GOOD_LOG = ("reset 0100000 1 0 0 0\ncase 3 0 -1 -1 2 0000000000000001\nedge 1 1 0100000 1 1 0 0\n"
            "edge 2 0 0000011 0 0 1 1\ntrip 3\nreset 0100000 1 0 0 0\nend\n")


@pytest.mark.parametrize("text", [
    "",
    "reset 0100000 1 0 0 0\n",
    GOOD_LOG.replace("end\n", ""),
    GOOD_LOG.replace("edge 2 0 0000011", "edge 2 0 00x0011"),
    GOOD_LOG.replace("edge 2 0 0000011 0 0 1 1\n", ""),
    GOOD_LOG.replace("edge 2 ", "edge 3 "),
    GOOD_LOG.replace("0 0 1 1\n", "0 1 1\n"),
    GOOD_LOG.replace("trip 3\n", ""),
    GOOD_LOG.replace("0000000000000001", "1"),
    GOOD_LOG + "edge 1 0 0100000 1 0 0 0\n",
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(ValueError):
        parse(text)


def test_parse_reads_a_known_log():
    first_reset, runs = parse(GOOD_LOG)
    assert first_reset == RESET_LINE
    assert runs[0].case == (3, 0, -1, -1, 2, 1)
    assert runs[0].edges == [Edge(1, 32, 1, 1, 0, 0), Edge(0, 3, 0, 0, 1, 1)]
    assert runs[0].trip == 3


def test_reset_with_unknown_outputs_is_caught(bench):
    runs = bench([Case(5, length=50)])
    assert "x" not in "".join(runs[0].reset)
    assert parse("reset 0100000 1 0 0 0\nend\n")[0] == RESET_LINE
    assert parse("reset xxxxxxx x x x x\nend\n")[0] != RESET_LINE
