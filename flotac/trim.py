"""Offset of the discriminator before and after the start-up search, on one mismatch sample.

One ngspice session and one transient carry the whole sample, so every trial and every trip point
sees the same mismatch draw and the sample needs a single operating point.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from flotac import search as rule
from flotac.records import EXTRACTED
from flotac.wrdata import read_wrdata

BITS = 7
CELLS = ("flotac_bias", "flotac_tia", "flotac_sf", "flotac_baseline", "flotac_disc", "flotac_dac",
         "sky130_fd_sc_hd__buf_2")
CODE_UNTRIMMED = 32
CODE_BELOW_MIDDLE = 31
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
FRONTEND = ROOT / "spice" / "flotac_frontend.spice"
FE_OUT = "v(xfrontend.fe_out)"
LEVELS = [FE_OUT, "v(bl)"] + [f"v(xfrontend.{node})" for node in ("rs_top", "rs_bot", "rr_top", "rr_bot")]
O1P = "v(xfrontend.xdisc.o1p)"
O1N = "v(xfrontend.xdisc.o1n)"

# one transient carries the sample and never reaches its nominal stop
STEP_S = 10e-9
MAX_STEP_S = 20e-9
STOP_S = 1e-3
EDGE_S = 10e-9
SWEEP_FILE = "sweep.txt"
RESULT_FILE = "trim_result.txt"
SAVED = [FE_OUT, "v(bl)", "v(comp)", O1P, O1N] + LEVELS[2:]

# search trials: comp must move less than SETTLED_FRACTION of the supply over a trial's second half
TRIAL_S = 200e-9
TRIAL_TRIES = 3
SETTLED_FRACTION = 0.02

# trip point ramps of the bench current drawn from bl, up and back; the up and down crossings
# average out the comparator's delay; with gear integration at 20 ns steps a trip lay within
# 10 uV of one ramped at 1 mV/us with 5 ns steps over several step placements (tt, one sample),
# where trapezoidal steps of 20 ns scattered it by 30 uV
RAMP_SLOPE_MV_US = 4.0
RAMP_HOLD_S = 0.3e-6
RAMP_TAIL_S = 0.1e-6
# fe_out minus bl follows the ramp about 100 ns late (the baseline's own time constant), so each
# window is widened by that lag to be covered before the turn and before the end
BL_LAG_S = 0.12e-6
RESISTANCE_GUESS_OHM = 50e3
LSB_GUESS_MV = 0.5

# windows: the trip at c0 lies within a step above zero, its neighbour's a step above that, the
# untrimmed code's is placed from the first stage's output at code 32 in the search (calibrated by
# the ramp at c0) or else from the step between c0 and its neighbour, which was up to 1.4 mV off
# over 80 samples; a missed window is followed by one of 30 mV
C0_GUESS_MV = 0.3
C0_WINDOW_MV = 0.75
STEP_WINDOW_MV = 0.4
PLACED_WINDOW_MV = 0.5
FAR_MV = 3.0
WIDE_MV = 30.0

ERROR = re.compile(r"error|aborted|too small|singular|cannot|not found|no such", re.IGNORECASE)
VALUE = re.compile(r"^@value (\S+) (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def parse_value(text, name):
    """The number echoed as '@value NAME NUMBER'; exactly one such line must exist."""
    found = []
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1) == name:
            found.append(match.group(2))
    if len(found) != 1:
        raise BenchError(f"expected one value of {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"value of {name} is not a number: {found[0]!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"value of {name} is not finite")
    return value


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        vectors = read_wrdata(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"data file {path}: {error}") from None
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"data file {path} lacks {missing}")
    if len(vectors["time"]) < 2 or not all(np.all(np.isfinite(vectors[name])) for name in names):
        raise BenchError(f"data file {path} is garbled")
    return {name: vectors[name] for name in names}


def crossing(t, y, level, rising, start, stop):
    """Time of the first crossing of level by y within [start, stop] in the given direction."""
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if len(inside) < 2:
        return None
    for i, j in zip(inside[:-1], inside[1:]):
        below_then_above = y[i] < level <= y[j]
        above_then_below = y[i] > level >= y[j]
        if (rising and below_then_above) or (not rising and above_then_below):
            return t[i] + (level - y[i]) * (t[j] - t[i]) / (y[j] - y[i])
    return None


def trip_from_ramp(t, diff, out, level, turn):
    """Mean of diff at the rising edge of out before turn and the falling edge after it, or None.

    The ramp raises diff until turn and lowers it after, so the output must start low, rise once
    and fall once; the mean cancels the comparator's delay."""
    if out[0] >= level or out[-1] >= level:
        return None
    up = crossing(t, out, level, True, t[0], turn)
    down = crossing(t, out, level, False, turn, t[-1])
    if up is None or down is None:
        return None
    return 0.5 * (np.interp(up, t, diff) + np.interp(down, t, diff))


def code_bits(code):
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is not a {BITS}-bit value")
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


class Session:
    """ngspice in pipe mode; every command batch ends at a marker and is checked for errors."""

    def __init__(self, deck, workdir, log):
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

    def run(self, commands):
        self.count += 1
        marker = f"@done {self.count}"
        for command in list(commands) + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError("ngspice ended early")
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        bad = [line for line in lines if ERROR.search(line) and "echo" not in line]
        if bad:
            raise BenchError("ngspice: " + bad[0].strip())
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)


class Trim:
    """Noiseless DC decisions of the comparator by operating points, one per code."""

    def __init__(self, session, vdd, workdir):
        self.session = session
        self.vdd = vdd
        self.workdir = workdir
        self.decisions = {}

    def set_code(self, code, cal):
        commands = [f"alter vd{bit} dc = {level * self.vdd}"
                    for bit, level in zip(reversed(range(BITS)), code_bits(code))]
        commands.append(f"alter vcal dc = {self.vdd if cal else 0}")
        self.session.run(commands)

    def op(self, names):
        text = self.session.run(["op"] + [f'echo "@value {n} $&{n}"' for n in names])
        return {n: parse_value(text, n) for n in names}

    def fires(self, code):
        # a dc point has no noise, so repeated reads of one code give the first answer
        if code not in self.decisions:
            self.set_code(code, cal=True)
            self.session.run(["alter @ibl[pwl] = [ 0 0 1 0 ]"])
            self.decisions[code] = self.op(["v(comp)"])["v(comp)"] > 0.5 * self.vdd
        return self.decisions[code]


def settled(values, span):
    """True when the second half of a segment's values stays within span."""
    values = np.asarray(values, float)
    if len(values) < 2:
        return False
    tail = values[len(values) // 2:]
    return float(tail.max() - tail.min()) < span


def fitted_slope(x, y):
    """Least-squares slope of y against x; x must spread."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 3 or np.ptp(x) <= 0:
        raise BenchError("too few distinct points for a slope")
    return float(np.polyfit(x, y, 1)[0])


class Sweep:
    """One transient for the whole sample. It pauses at the end of each segment, where the code or
    the bench current drawn from bl changes, and resumes, so the sample needs one operating point.
    A DC point has no cal capacitor, so the trials run with cal low, which settles well within a
    trial; a trial's decision is comp at its end, once it has settled."""

    def __init__(self, session, vdd, workdir):
        self.session = session
        self.vdd = vdd
        self.workdir = workdir
        self.started = False
        self.now = 0.0
        self.corners = [(0.0, 0.0), (1.0, 0.0)]
        self.decisions = {}
        self.first_stage_mv = {}
        self.levels = None
        self.resistance = RESISTANCE_GUESS_OHM
        self.ramps = []

    def current(self, t):
        times, values = zip(*self.corners)
        return np.interp(t, times, values)

    def set_code(self, code):
        self.session.run([f"alter vd{bit} dc = {level * self.vdd}"
                          for bit, level in zip(reversed(range(BITS)), code_bits(code))])

    def advance(self, until, corners=()):
        """Run on to until, the bench current through new pwl corners (times after now) if any,
        and return the segment from now on as a table."""
        until = float(f"{until:.9e}")
        if corners:
            self.corners = [(self.now, float(self.current(self.now)))] + list(corners)
            points = " ".join(f"{t:.6e} {i:.6e}" for t, i in self.corners)
            self.session.run([f"alter @ibl[pwl] = [ {points} ]"])
        start = f"tran {STEP_S:.3e} {STOP_S:.3e} 0 {MAX_STEP_S:.3e}"
        self.session.run(["delete all", f"stop when time > {until:.9e}",
                          "resume" if self.started else start,
                          f"wrdata {SWEEP_FILE} " + " ".join(SAVED)])
        self.started = True
        table = read_table(self.workdir / SWEEP_FILE, ["time"] + SAVED)
        t = table["time"]
        if t[-1] < until:
            raise BenchError(f"the transient ended at {t[-1]:.4e} s, before {until:.4e} s")
        if self.levels is None:
            self.levels = {name: table[name][0] for name in LEVELS}
        keep = t >= self.now
        self.now = float(t[-1])
        return {name: values[keep] for name, values in table.items()}

    def fires(self, code):
        # a dc decision has no noise, so repeated reads of one code give the first answer
        if code in self.decisions:
            return self.decisions[code]
        self.set_code(code)
        for _ in range(TRIAL_TRIES):
            segment = self.advance(self.now + TRIAL_S)
            if settled(segment["v(comp)"], SETTLED_FRACTION * self.vdd):
                break
        else:
            raise BenchError(f"comp does not settle at code {code}")
        self.decisions[code] = bool(segment["v(comp)"][-1] > 0.5 * self.vdd)
        self.first_stage_mv[code] = (segment[O1P][-1] - segment[O1N][-1]) * 1e3
        return self.decisions[code]

    def trip(self, code, tries):
        """fe_out minus bl in mV at which the comparator switches at this code, from a ramp of the
        bench current up and back, with the ramp's figures; tries are (guess, half window) pairs in
        mV, and the first whose ramp holds a trip gives it."""
        self.set_code(code)
        for guess_mv, window_mv in tries:
            span_mv = window_mv + RAMP_SLOPE_MV_US * 1e6 * BL_LAG_S
            low = (guess_mv - span_mv) * 1e-3 / self.resistance
            high = (guess_mv + span_mv) * 1e-3 / self.resistance
            ramp = 2 * span_mv / RAMP_SLOPE_MV_US * 1e-6
            begin = self.now + RAMP_HOLD_S
            turn = begin + ramp
            stop = turn + ramp
            segment = self.advance(stop + RAMP_TAIL_S, [(self.now + EDGE_S, low), (begin, low),
                                                        (turn, high), (stop, low)])
            keep = segment["time"] >= begin
            t = segment["time"][keep]
            diff = (segment[FE_OUT][keep] - segment["v(bl)"][keep]) * 1e3
            comp = segment["v(comp)"][keep]
            found = trip_from_ramp(t, diff, comp, 0.5 * self.vdd, turn)
            self.ramps.append((code, guess_mv, window_mv, found))
            if found is None:
                continue
            first_stage = (segment[O1P][keep] - segment[O1N][keep]) * 1e3
            rising = (t >= 0.5 * (begin + turn)) & (t <= turn)
            ramp_figures = {
                "resistance_ohm": fitted_slope(self.current(t[rising]), diff[rising] * 1e-3),
                "gain": fitted_slope(diff[rising], first_stage[rising]),
                "first_stage_mv": trip_from_ramp(t, first_stage, comp, 0.5 * self.vdd, turn),
            }
            return found, ramp_figures
        raise BenchError(f"no trip at code {code} within {tries[-1][1]} mV of {tries[-1][0]:.2f} mV")


def guess_from_first_stage(first_stage_mv, at_trip_mv, gain):
    """Trip in mV at a code whose first stage sat at first_stage_mv with fe_out on bl, from the
    first stage's level at a measured trip and its gain from fe_out minus bl."""
    if not np.isfinite(gain) or abs(gain) < 1.0:
        raise BenchError(f"first-stage gain {gain} is no amplifier's")
    return (at_trip_mv - first_stage_mv) / gain


def neighbour_of(c0):
    return c0 + 1 if c0 + 1 < 1 << BITS else c0 - 1


def figures(calibration, trips):
    """Printed figures from the search result and the trip points (mV) keyed by code."""
    c0 = min(calibration.trip, (1 << BITS) - 1)
    neighbour = neighbour_of(c0)
    for code in (CODE_UNTRIMMED, CODE_BELOW_MIDDLE, c0, neighbour):
        if code not in trips:
            raise BenchError(f"no trip point at code {code}")
    step = (trips[neighbour] - trips[c0]) / (neighbour - c0)
    return {
        "offset_before_mv": trips[CODE_UNTRIMMED],
        "offset_after_mv": trips[c0],
        "code": c0,
        "lsb_mv": step,
        "step_mid_mv": trips[CODE_UNTRIMMED] - trips[CODE_BELOW_MIDDLE],
        "sat": 1 if calibration.err else 0,
    }


def trip_points(sweep, c0):
    """Trips in mV at c0, at its neighbour, at the untrimmed code and at the code below it, and the
    figures of the ramp at c0."""
    neighbour = neighbour_of(c0)

    trips = {}
    trips[c0], ramp = sweep.trip(c0, [(C0_GUESS_MV, C0_WINDOW_MV), (C0_GUESS_MV, WIDE_MV)])
    if ramp["resistance_ohm"] <= 0:
        raise BenchError("bench current from bl does not lower bl")
    sweep.resistance = ramp["resistance_ohm"]

    guess = trips[c0] + (neighbour - c0) * LSB_GUESS_MV
    trips[neighbour], _ = sweep.trip(neighbour, [(guess, STEP_WINDOW_MV), (guess, WIDE_MV)])
    step = (trips[neighbour] - trips[c0]) / (neighbour - c0)

    if CODE_UNTRIMMED not in trips:
        stepped = trips[c0] + (CODE_UNTRIMMED - c0) * step
        tries = [(stepped, FAR_MV), (stepped, WIDE_MV)]
        if CODE_UNTRIMMED in sweep.first_stage_mv:
            placed = guess_from_first_stage(sweep.first_stage_mv[CODE_UNTRIMMED], ramp["first_stage_mv"],
                                            ramp["gain"])
            tries.insert(0, (placed, PLACED_WINDOW_MV))
        trips[CODE_UNTRIMMED], _ = sweep.trip(CODE_UNTRIMMED, tries)

    if CODE_BELOW_MIDDLE not in trips:
        guess = trips[CODE_UNTRIMMED] - step
        trips[CODE_BELOW_MIDDLE], _ = sweep.trip(CODE_BELOW_MIDDLE, [(guess, STEP_WINDOW_MV), (guess, WIDE_MV)])
    return trips, ramp


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cdet = os.environ.get("SIGNOFF_CDET", "6e-12")
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}: list them in the bench's cell")
    deck = workdir / "trim.sp"
    text = DECK.read_text().replace("@HEADER@", header).replace("@NETLIST@", netlist)
    text = text.replace("@FRONTEND@", str(FRONTEND))
    deck.write_text(text.replace("@CDET@", cdet))

    with open(workdir / "trim.log", "w") as log:
        session = Session(deck, workdir, log)
        try:
            sweep = Sweep(session, vdd, workdir)
            calibration = rule.search(sweep.fires)
            c0 = min(calibration.trip, (1 << BITS) - 1)
            trips, ramp = trip_points(sweep, c0)
        finally:
            session.close()

    results = figures(calibration, trips)
    extracted = sorted(set(EXTRACTED.findall(Path(netlist).read_text())))
    lines = [f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}",
             f"sample {os.environ.get('SIGNOFF_SEED', 'none')}",
             "netlist " + (f"extracted {' '.join(extracted)}" if extracted else "schematic"),
             "trials " + " ".join(f"{code}:{int(result)}" for code, result in calibration.trials),
             "levels at code 32 " + " ".join(f"{n} {v:.4f}" for n, v in sweep.levels.items()),
             f"ramp at c0: bl resistance {ramp['resistance_ohm'] / 1e3:.1f} kohm (for the windows; the lag makes it low), "
             f"first-stage gain {ramp['gain']:.2f}",
             "ramps " + " ".join(f"{code}:{guess:.3f}+-{window:g}:{'none' if found is None else f'{found:.4f}'}"
                                 for code, guess, window, found in sweep.ramps)]
    lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in results.items()]
    (workdir / RESULT_FILE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"trim failed: {error!r}", file=sys.stderr)
        sys.exit(1)
