import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from flotac import search

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "flotac_cal_tb.sv", ROOT / "rtl" / "flotac_cal.sv"]

START_EDGE = 4
SAMPLE_OFFSET = 3
FINISH_EDGE = START_EDGE + (search.SEARCH_BITS + 2) * search.TRIAL_CYCLES
CYCLE_LIMIT = 64
RESET_LINE = ("0100000", "1", "0", "0")
NO_HOLD = (-1, -1)


@dataclass
class Case:
    trip: int
    thr: int = 0
    mode: int = 0
    hold: tuple = NO_HOLD
    length: int = 80

    def line(self):
        return f"{self.trip} {self.thr} {self.mode} {self.hold[0]} {self.hold[1]} {self.length}"


@dataclass
class Run:
    case: tuple
    edges: list = field(default_factory=list)
    trip: int = None
    reset: tuple = None


EDGE = re.compile(r"edge (\d+) ([01]) ([01]{7}) ([01]) ([01]) ([01])")
CASE = re.compile(r"case (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)")
TRIP = re.compile(r"trip (\d+)")
RESET = re.compile(r"reset (\S{7}) (\S) (\S) (\S)")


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
            number, comp, code, cal, done, err = match.groups()
            edges = runs[-1].edges
            if int(number) != len(edges) + 1:
                raise ValueError(f"edge {number} out of order")
            edges.append((int(comp), int(code, 2), int(cal), int(done), int(err)))
        elif match := CASE.fullmatch(line):
            runs.append(Run(tuple(int(value) for value in match.groups())))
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
        if run.trip is None or run.reset is None or len(run.edges) != run.case[-1]:
            raise ValueError(f"incomplete run {run.case}")
    return first_reset, runs


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("cal")
    image = folder / "cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)

    def run(cases):
        cases_file = folder / "cases.txt"
        cases_file.write_text("".join(case.line() + "\n" for case in cases))
        result = subprocess.run(["vvp", "-n", str(image), f"+cases={cases_file}"],
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stderr
        first_reset, runs = parse(result.stdout)
        assert first_reset == RESET_LINE
        assert [run.case for run in runs] == [tuple(map(int, case.line().split())) for case in cases]
        return runs

    return run


def forced(case, edge):
    """Whether the bench forces comp high at the sample taken on this edge."""
    return case.hold[0] <= edge - 1 < case.hold[1]


def expected(case):
    trial = iter(range(search.SEARCH_BITS + 2))

    def fires(code):
        sample = START_EDGE + next(trial) * search.TRIAL_CYCLES + SAMPLE_OFFSET
        return forced(case, sample) or code < case.trip

    return search.search(fires)


def trials_seen(run):
    trials = []
    for index in range(search.SEARCH_BITS + 2):
        start = START_EDGE + index * search.TRIAL_CYCLES
        codes = {run.edges[edge - 1][1] for edge in range(start, start + search.TRIAL_CYCLES)}
        assert len(codes) == 1, f"code moved during trial {index}: {codes}"
        trials.append((codes.pop(), bool(run.edges[start + SAMPLE_OFFSET - 1][0])))
    return trials


def done_edge(run):
    rises = [number for number, edge in enumerate(run.edges, 1) if edge[3]]
    return rises[0] if rises else None


def quiet_edge(run):
    """First edge from the finish on whose two synchronised reads of comp are low."""
    comp = [None] + [edge[0] for edge in run.edges]
    for number in range(FINISH_EDGE + 3, len(run.edges) + 1):
        if comp[number - 3] == 0 and comp[number - 2] == 0:
            return number
    return None


def check(case, run):
    calibration = expected(case)
    assert trials_seen(run) == calibration.trials
    assert run.trip == calibration.trip
    final = run.edges[-1]
    assert final[1] == search.threshold_code(calibration.trip, case.thr)

    cal = [edge[2] for edge in run.edges]
    assert cal == [1] * (FINISH_EDGE - 1) + [0] * (len(cal) - FINISH_EDGE + 1)

    done = done_edge(run)
    assert done == quiet_edge(run)
    if done is not None:
        assert all(edge[3] for edge in run.edges[done - 1:])
        assert run.edges[done - 1][0] == 0
    late = done is None or done > CYCLE_LIMIT
    assert final[4] == int(calibration.err or late)
    assert run.reset == RESET_LINE
    return calibration, done


def test_search_matches_reference_over_trip_codes(bench):
    cases = [Case(trip) for trip in range(71)]
    for case, run in zip(cases, bench(cases)):
        calibration, done = check(case, run)
        if search.threshold_code(calibration.trip, case.thr) < case.trip:
            assert done is None
        else:
            assert done == search.calibration_cycles() == 47
        if 1 <= case.trip <= 63:
            assert calibration.trip == case.trip and not calibration.err
        assert run.edges[-1][4] == int(not 1 <= case.trip <= 63)


def test_out_of_range_sides(bench):
    cases = [Case(0), Case(64), Case(65), Case(100)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
        assert run.edges[-1][4] == 1
    assert [run.trip for run in runs] == [1, 64, 64, 64]


def test_threshold_added_and_saturated(bench):
    cases = [Case(trip, thr) for trip in (1, 17, 32, 40, 63, 64, 70) for thr in (0, 1, 5, 31, 32, 63)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
    finals = {(case.trip, case.thr): run.edges[-1][1] for case, run in zip(cases, runs)}
    assert finals[(17, 5)] == 22
    assert finals[(63, 63)] == 126
    assert finals[(64, 63)] == 127
    assert finals[(70, 63)] == 127


def test_sample_point_decides(bench):
    cases = [Case(trip, mode=1) for trip in range(0, 71, 3)]
    for case, run in zip(cases, bench(cases)):
        calibration, _ = check(case, run)
        if 1 <= case.trip <= 63:
            assert calibration.trip == case.trip and not calibration.err


def test_hit_during_search_sets_error(bench):
    trial_sample = START_EDGE + SAMPLE_OFFSET
    cases = [Case(20, hold=(trial_sample - 2, trial_sample + 1)),
             Case(45, hold=(trial_sample + 4, trial_sample + 6)),
             Case(30, hold=(trial_sample + 34, trial_sample + 36))]
    for case, run in zip(cases, bench(cases)):
        calibration, _ = check(case, run)
        assert calibration.err and run.edges[-1][4] == 1


def test_done_waits_for_comp_low(bench):
    cases = [Case(37, hold=(FINISH_EDGE - 1, end)) for end in range(FINISH_EDGE, FINISH_EDGE + 18, 2)]
    cases += [Case(37, hold=(FINISH_EDGE - 1, 60)), Case(37, hold=(FINISH_EDGE - 1, 61)),
              Case(37, hold=(FINISH_EDGE - 1, 500), length=100)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        check(case, run)
        done = done_edge(run)
        if done is not None:
            assert done == max(search.calibration_cycles(), case.hold[1] + 4)
    assert done_edge(runs[-3]) == CYCLE_LIMIT and runs[-3].edges[-1][4] == 0
    assert done_edge(runs[-2]) == CYCLE_LIMIT + 1 and runs[-2].edges[-1][4] == 1
    stuck = runs[-1]
    assert done_edge(stuck) is None
    errors = [edge[4] for edge in stuck.edges]
    assert errors.index(1) == CYCLE_LIMIT - 1


def test_reset_during_search_restarts(bench):
    cases = [Case(50, length=23), Case(12), Case(40, length=46), Case(41, 7)]
    runs = bench(cases)
    for case, run in zip(cases, runs):
        assert run.reset == RESET_LINE
    for case, run in zip(cases[1::2], runs[1::2]):
        _, done = check(case, run)
        assert done == 47


@pytest.mark.parametrize("text", [
    "",
    "reset 0100000 1 0 0\n",
    "reset 0100000 1 0 0\ncase 3 0 0 -1 -1 1\nedge 1 0 0100000 1 0 0\ntrip 3\nreset 0100000 1 0 0\n",
    "reset 0100000 1 0 0\ncase 3 0 0 -1 -1 1\nedge 1 0 01x0000 1 0 0\ntrip 3\nreset 0100000 1 0 0\nend\n",
    "reset 0100000 1 0 0\ncase 3 0 0 -1 -1 2\nedge 1 0 0100000 1 0 0\ntrip 3\nreset 0100000 1 0 0\nend\n",
    "reset 0100000 1 0 0\ncase 3 0 0 -1 -1 1\nedge 2 0 0100000 1 0 0\ntrip 3\nreset 0100000 1 0 0\nend\n",
    "reset 0100000 1 0 0\nend\nedge 1 0 0100000 1 0 0\n",
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(ValueError):
        parse(text)


def test_parse_reads_a_known_log():
    text = ("reset 0100000 1 0 0\ncase 3 0 0 -1 -1 2\nedge 1 1 0100000 1 0 0\n"
            "edge 2 0 0000011 0 1 1\ntrip 3\nreset 0100000 1 0 0\nend\n")
    first_reset, runs = parse(text)
    assert first_reset == RESET_LINE
    assert runs[0].edges == [(1, 32, 1, 0, 0), (0, 3, 0, 1, 1)]
    assert runs[0].trip == 3


def test_reset_with_unknown_outputs_is_caught(bench):
    runs = bench([Case(5, length=50)])
    assert "x" not in "".join(runs[0].reset)
    assert parse("reset 0100000 1 0 0\nend\n")[0] == RESET_LINE
    assert parse("reset xxxxxxx x x x\nend\n")[0] != RESET_LINE
