import subprocess

import pytest

from flotac import logic

BENCH_LOG = """\
ok trip 1 thr 37
FAIL trip 2 thr 10: code 13, rule 12;
ok 60 fC hit in the first trial
FAIL noise seed 1000 trip 20.50: err on a good channel;
cases = 4
failures = 2
"""

RESET_LOG = """\
unknown at 1.000 ns: d 0100000 cal 1 eq x done 0 err 0
unknown at 2.000 ns: d 0100000 cal 1 eq x done 0 err 0
reset_unknowns = 2
"""


# the bench's log

def test_counts_failures_and_keeps_their_lines():
    failures, failing = logic.parse_bench(BENCH_LOG)
    assert failures == 2
    assert failing == ["FAIL trip 2 thr 10: code 13, rule 12;",
                       "FAIL noise seed 1000 trip 20.50: err on a good channel;"]


def test_clean_bench_has_no_failures():
    text = "ok trip 1 thr 37\nok trip 2 thr 10\ncases = 2\nfailures = 0\n"
    assert logic.parse_bench(text) == (0, [])


@pytest.mark.parametrize("text", [
    "",
    BENCH_LOG.replace("failures = 2\n", ""),
    BENCH_LOG.replace("cases = 4\n", ""),
    BENCH_LOG.replace("failures = 2", "failures = 0"),
    BENCH_LOG.replace("cases = 4", "cases = 5"),
    BENCH_LOG + "failures = 2\n",
    BENCH_LOG.replace("ok trip 1 thr 37", "trip 1 thr 37 passed"),
    BENCH_LOG.replace(": code 13, rule 12;", ""),
    BENCH_LOG + "tb/flotac_logic_tb.sv:300: $finish called\n",
    "cases = 0\nfailures = 0\n",
])
def test_missing_or_garbled_bench_log_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text)


# the reset test's log

def test_counts_unknown_samples():
    assert logic.parse_reset(RESET_LOG) == 2
    assert logic.parse_reset("reset_unknowns = 0\n") == 0


def test_long_runs_of_unknowns_list_only_the_first():
    listed = "".join(f"unknown at {index}.000 ns: d 0100000 cal 1 eq x done 0 err 0\n"
                     for index in range(1, 11))
    assert logic.parse_reset(listed + "reset_unknowns = 187\n") == 187


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("reset_unknowns = 2\n", ""),
    RESET_LOG.replace("reset_unknowns = 2", "reset_unknowns = 0"),
    RESET_LOG.replace("reset_unknowns = 2", "reset_unknowns = two"),
    RESET_LOG + "reset_unknowns = 2\n",
    RESET_LOG + "VCD warning: no dump file\n",
])
def test_missing_or_garbled_reset_log_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


# the reset test itself, on the RTL and on a copy that leaves eq out of its reset

def run_reset_test(tmp_path, rtl):
    image = tmp_path / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                               str(logic.ROOT / "tb" / "flotac_cal_reset_tb.sv"), str(rtl)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return logic.parse_reset(run.stdout)


def test_reset_test_passes_the_rtl(tmp_path):
    assert run_reset_test(tmp_path, logic.ROOT / "rtl" / "flotac_cal.sv") == 0


def test_reset_test_sees_an_output_left_out_of_reset(tmp_path):
    source = (logic.ROOT / "rtl" / "flotac_cal.sv").read_text()
    reset_line = "            eq <= 1'b0;\n            done <= 1'b0;\n"
    assert reset_line in source
    broken = tmp_path / "flotac_cal.sv"
    broken.write_text(source.replace(reset_line, "            done <= 1'b0;\n", 1))
    assert run_reset_test(tmp_path, broken) > 0
