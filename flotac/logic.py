"""The calibration logic's bench around the real-number model, and its reset test, in Icarus.

Both are compiled and run in $SIGNOFF_DIR. The bench prints one line a case (ok or FAIL) and its
counts; the reset test lists the first unknown outputs it saw and their count. Any other line, or
counts that disagree with the lines, is an error.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["model/params/tt.svh", "model/flotac_frontend_model.sv", "model/flotac_dac_model.sv",
         "model/flotac_disc_model.sv", "model/flotac_channel_model.sv"]
BENCH = MODEL + ["rtl/flotac_cal.sv", "tb/flotac_logic_lane.sv", "tb/flotac_logic_tb.sv"]
RESET = ["rtl/flotac_cal.sv", "tb/flotac_cal_reset_tb.sv"]
LISTED_UNKNOWNS = 10

CASE = re.compile(r"^(ok|FAIL) (\S.*?)(?::(.*))?$")
COUNT = re.compile(r"^(cases|failures|reset_unknowns) = (\d+)$")
UNKNOWN = re.compile(r"^unknown at \d+\.\d+ ns: .*$")


class LogicError(RuntimeError):
    pass


def counts(lines):
    """{name: value} of the count lines; each at most once."""
    found = {}
    for line in lines:
        match = COUNT.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise LogicError(f"{name} printed twice")
            found[name] = int(value)
    return found


def parse_bench(text):
    """Failure count and the failing cases' lines, from the bench's log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    passed = 0
    failing = []
    for line in lines:
        if COUNT.match(line):
            continue
        match = CASE.match(line)
        if not match:
            raise LogicError(f"unparsed line {line!r}")
        verdict, _, problems = match.groups()
        if verdict == "ok":
            if problems is not None:
                raise LogicError(f"a passing case with problems: {line!r}")
            passed += 1
        else:
            if not problems or not problems.strip():
                raise LogicError(f"a failing case without its problems: {line!r}")
            failing.append(line)
    found = counts(lines)
    if set(found) != {"cases", "failures"}:
        raise LogicError(f"the bench printed counts {sorted(found)}, not cases and failures")
    if found["cases"] == 0:
        raise LogicError("the bench ran no case")
    if found["cases"] != passed + len(failing) or found["failures"] != len(failing):
        raise LogicError(f"counts {found} disagree with {passed} passing and {len(failing)} "
                         f"failing lines")
    return found["failures"], failing


def parse_reset(text):
    """Unknown output samples counted by the reset test."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    listed = 0
    for line in lines:
        if UNKNOWN.match(line):
            listed += 1
        elif not COUNT.match(line):
            raise LogicError(f"unparsed line {line!r}")
    found = counts(lines)
    if set(found) != {"reset_unknowns"}:
        raise LogicError(f"the reset test printed counts {sorted(found)}, not reset_unknowns")
    unknowns = found["reset_unknowns"]
    if listed != min(unknowns, LISTED_UNKNOWNS):
        raise LogicError(f"{listed} unknowns listed against a count of {unknowns}")
    return unknowns


def simulate(name, sources, workdir):
    """Compile with Icarus and run; the run's output."""
    image = workdir / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                               *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    (workdir / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"{name} did not compile, see {workdir / f'{name}.compile.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / f"{name}.log").write_text(run.stdout)
    (workdir / f"{name}.err").write_text(run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name} failed ({run.returncode}), see {workdir / f'{name}.err'}")
    return run.stdout


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    workdir.mkdir(parents=True, exist_ok=True)
    errors = []
    try:
        failures, failing = parse_bench(simulate("logic_bench", BENCH, workdir))
    except LogicError as error:
        errors.append(error)
    try:
        unknowns = parse_reset(simulate("reset_test", RESET, workdir))
    except LogicError as error:
        errors.append(error)
    if errors:
        for error in errors:
            print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in failing:
        print(f"# {line}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
