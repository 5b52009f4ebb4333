import subprocess
from pathlib import Path

import numpy as np
import pytest

from flotac import search
from flotac.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "logic_cosim.sp"
LIBRARY = ROOT / "build" / "flotac_cal_cosim.so"
THR = 5
PERIOD = 25e-9
FLAGS = ("cal", "equalise", "done", "err")


def run_deck(folder, trip):
    logic = (ROOT / "spice" / "flotac_logic.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "flotac_logic.spice").write_text(logic)
    text = DECK.read_text().replace(".include spice/flotac_logic.spice",
                                    ".param vdd=1.8\n.include flotac_logic.spice")
    if ".param trip=37 " not in text:
        raise ValueError("the deck sets no trip code")
    text = text.replace(".param trip=37 ", f".param trip={trip} ")
    deck = folder / "logic_cosim.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert "error" not in output.lower(), output[-2000:]
    return read_wrdata(folder / "logic_cosim.txt")


def level(value, half):
    if abs(value - half) < 0.6 * half:
        raise ValueError(f"level {value:.3f} V is neither low nor high")
    return int(value > half)


def cycles(vectors):
    """Outputs in the middle of each cycle, keyed by edge number from reset release."""
    names = ("time", "v(dvdd)", "v(clk)", "v(rst_n)", "v(code)", *(f"v({flag})" for flag in FLAGS))
    for name in names:
        if name not in vectors:
            raise ValueError(f"no vector {name}")
    time = vectors["time"]
    half = 0.5 * vectors["v(dvdd)"][-1]
    released = np.nonzero((vectors["v(rst_n)"][:-1] < half) & (vectors["v(rst_n)"][1:] >= half))[0]
    if len(released) != 1:
        raise ValueError(f"{len(released)} reset releases")
    clock = vectors["v(clk)"]
    rising = np.nonzero((clock[:-1] < half) & (clock[1:] >= half))[0]
    edges = [time[i] for i in rising if time[i] > time[released[0]]]
    table = {}
    for number, edge in enumerate(edges, 1):
        middle = edge + PERIOD / 2
        if middle > time[-1]:
            break
        sample = {name: np.interp(middle, time, vectors[f"v({name})"]) for name in ("code", *FLAGS)}
        code = sample["code"]
        if abs(code - round(code)) > 0.01:
            raise ValueError(f"code {code:.3f} at edge {number}")
        table[number] = (round(code), *(level(sample[flag], half) for flag in FLAGS))
    return table


def schedule(edges, trip):
    """The rule's outputs after each edge: code, cal, eq, done, err."""
    calibration = search.search(lambda code: code < trip)
    starts = search.trial_edges()
    final = search.threshold_code(calibration.trip, THR)
    table = {}
    for number in range(1, edges + 1):
        code = 32 if number < starts[0] else final
        for (trial_code, _), start, stop in zip(calibration.trials, starts, starts[1:]):
            if start <= number < stop:
                code = trial_code
        finished = number >= starts[-1]
        table[number] = (code, int(not finished), int(number in starts[:-1]),
                         int(number >= search.calibration_cycles() and not calibration.err),
                         int(finished and calibration.err))
    return table


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert LIBRARY.is_file(), "build the logic library first (make logic)"
    return {trip: cycles(run_deck(tmp_path_factory.mktemp("cosim"), trip)) for trip in (37, 0)}


@pytest.fixture
def table(runs):
    return runs[37]


@pytest.mark.parametrize("trip", [37, 0])
def test_cosim_follows_the_reference_rule_every_cycle(runs, trip):
    table = runs[trip]
    assert len(table) >= 70
    expected = schedule(len(table), trip)
    wrong = [(number, row, expected[number]) for number, row in table.items()
             if row != expected[number]]
    assert not wrong, wrong[:5]


def test_cosim_equalises_the_first_cycle_of_each_trial(table):
    assert [number for number, row in table.items() if row[2]] == search.trial_edges()[:-1]


def test_cosim_applies_the_threshold_and_finishes_in_budget(table):
    assert table[1][0] == 32
    assert table[len(table)][0] == search.threshold_code(37, THR) == 42
    done = min(number for number, row in table.items() if row[3])
    assert done == search.calibration_cycles() == 59
    assert not any(row[4] for row in table.values())


def test_cosim_failed_calibration_keeps_done_low(runs):
    table = runs[0]
    assert not any(row[3] for row in table.values())
    assert min(number for number, row in table.items() if row[4]) == search.trial_edges()[-1]
    assert table[len(table)][0] == search.threshold_code(1, THR)


def waveform(levels, code=32.0, supply=1.8, step=0.5e-9):
    """A clock released after 10 ns and flag vectors that take the given level per cycle."""
    time = np.arange(0.0, (len(levels) + 2) * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    vectors = {"time": time, "v(dvdd)": np.full_like(time, supply),
               "v(clk)": np.where(phase < 0.5, supply, 0.0),
               "v(rst_n)": np.where(time > 10e-9, supply, 0.0), "v(code)": np.full_like(time, code)}
    cycle = np.clip(((time - 10e-9) // PERIOD).astype(int), 0, len(levels) - 1)
    for index, flag in enumerate(FLAGS):
        vectors[f"v({flag})"] = np.array([levels[i][index] for i in cycle]) * supply
    return vectors


def test_cycles_reads_a_known_waveform():
    levels = [(1, 0, 0, 0), (1, 1, 0, 0), (0, 0, 1, 0), (0, 0, 1, 1)]
    table = cycles(waveform(levels))
    assert table[1] == (32, 1, 1, 0, 0)
    assert table[2] == (32, 0, 0, 1, 0)
    assert table[3] == (32, 0, 0, 1, 1)


@pytest.mark.parametrize("change", ["missing", "middle", "code", "no_release"])
def test_cycles_rejects_a_garbled_waveform(change):
    vectors = waveform([(1, 0, 0, 0)] * 4)
    if change == "missing":
        del vectors["v(equalise)"]
    elif change == "middle":
        vectors["v(done)"][:] = 0.9
    elif change == "code":
        vectors["v(code)"][:] = 31.5
    else:
        vectors["v(rst_n)"][:] = 0.0
    with pytest.raises(ValueError):
        cycles(vectors)
