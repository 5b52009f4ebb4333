import re
import subprocess
from pathlib import Path

import pytest

from flotac import search

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "logic_cosim.sp"
LIBRARY = ROOT / "build" / "flotac_cal_cosim.so"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)")


def run_deck(folder):
    text = DECK.read_text()
    text = text.replace(".include spice/flotac_logic.spice",
                        f".param vdd=1.8\n.include {ROOT / 'spice' / 'flotac_logic.spice'}")
    logic = (ROOT / "spice" / "flotac_logic.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "flotac_logic.spice").write_text(logic)
    text = text.replace(str(ROOT / "spice" / "flotac_logic.spice"), str(folder / "flotac_logic.spice"))
    deck = folder / "logic_cosim.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert "error" not in output.lower(), output[-2000:]
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    assert LIBRARY.is_file(), "build the logic library first (make logic)"
    return run_deck(tmp_path_factory.mktemp("cosim"))


def test_cosim_trials_follow_the_reference_rule(figures):
    expected = search.search(lambda code: code < 37)
    trials = [round(figures[f"trial{index}"]) for index in range(1, 9)]
    assert trials == [code for code, _ in expected.trials]


def test_cosim_applies_the_threshold_and_finishes_in_budget(figures):
    assert round(figures["code_reset"]) == 32
    assert round(figures["code_final"]) == search.threshold_code(37, 5)
    assert figures["err"] < 0.9
    assert figures["cal_cycles"] == search.calibration_cycles()
