"""Offset of the discriminator before and after the start-up search, on one mismatch sample.

One ngspice session carries the whole sample, so every trial and every trip point sees the same
mismatch draw.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from flotac import search as rule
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

# trip point ramp: bench current from bl, up and back
RAMP_SLOPE_MV_US = 2.0
RAMP_HOLD_S = 0.5e-6
# each trip is first looked for near its guess, and only then over 30 mV; a guess one step away
# from a measured trip is good to a step's mismatch, while the untrimmed code's guess, up to 16
# steps from c0, was up to 1.4 mV off over 80 samples
WINDOWS_NEAR_MV = (1.0, 30.0)
WINDOWS_FAR_MV = (3.0, 30.0)
LSB_GUESS_MV = 0.5
PROBE_CURRENT = 1e-6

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
    def __init__(self, session, vdd, workdir):
        self.session = session
        self.vdd = vdd
        self.workdir = workdir
        self.ramps = 0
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

    def bl_resistance(self):
        """Resistance from bl's probe current to fe_out minus bl, and the levels without it."""
        self.session.run([f"alter @ibl[pwl] = [ 0 {PROBE_CURRENT} 1 {PROBE_CURRENT} ]"])
        shifted = self.op([FE_OUT, "v(bl)"])
        self.session.run(["alter @ibl[pwl] = [ 0 0 1 0 ]"])
        quiet = self.op(LEVELS)
        shift = (shifted[FE_OUT] - shifted["v(bl)"]) - (quiet[FE_OUT] - quiet["v(bl)"])
        if shift <= 0:
            raise BenchError("bench current from bl does not lower bl")
        return shift / PROBE_CURRENT, quiet

    def trip(self, code, guess_mv, resistance, windows):
        """fe_out minus bl in mV at which the comparator switches at this code, cal low."""
        self.set_code(code, cal=False)
        for window in windows:
            low = (guess_mv - window) * 1e-3 / resistance
            high = (guess_mv + window) * 1e-3 / resistance
            ramp = 2 * window / RAMP_SLOPE_MV_US * 1e-6
            turn = RAMP_HOLD_S + ramp
            stop = turn + ramp
            self.ramps += 1
            name = f"trip{self.ramps}.txt"
            self.session.run([
                f"alter @ibl[pwl] = [ 0 {low} {RAMP_HOLD_S} {low} {turn} {high} {stop} {low} ]",
                f"tran 10n {stop} 0 20n",
                f"wrdata {name} {FE_OUT} v(bl) v(comp)"])
            table = read_table(self.workdir / name, ["time", FE_OUT, "v(bl)", "v(comp)"])
            t = table["time"]
            keep = t >= RAMP_HOLD_S
            diff = (table[FE_OUT] - table["v(bl)"]) * 1e3
            result = trip_from_ramp(t[keep], diff[keep], table["v(comp)"][keep], 0.5 * self.vdd, turn)
            if result is not None:
                return result
        raise BenchError(f"no trip within {windows[-1]} mV of {guess_mv:.1f} mV at code {code}")


def figures(calibration, trips):
    """Printed figures from the search result and the trip points (mV) keyed by code."""
    c0 = min(calibration.trip, (1 << BITS) - 1)
    neighbour = c0 + 1 if c0 + 1 < 1 << BITS else c0 - 1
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
            trim = Trim(session, vdd, workdir)
            calibration = rule.search(trim.fires)
            c0 = min(calibration.trip, (1 << BITS) - 1)
            resistance, levels = trim.bl_resistance()
            neighbour = c0 + 1 if c0 + 1 < 1 << BITS else c0 - 1
            # the trip at c0 lies within a step above zero; the step measured between c0 and its
            # neighbour then places the trip at the untrimmed code, and that trip the one below it
            trips = {c0: trim.trip(c0, 0.5 * LSB_GUESS_MV, resistance, WINDOWS_NEAR_MV)}
            trips[neighbour] = trim.trip(neighbour, trips[c0] + (neighbour - c0) * LSB_GUESS_MV,
                                         resistance, WINDOWS_NEAR_MV)
            step = (trips[neighbour] - trips[c0]) / (neighbour - c0)
            if CODE_UNTRIMMED not in trips:
                trips[CODE_UNTRIMMED] = trim.trip(CODE_UNTRIMMED, trips[c0] + (CODE_UNTRIMMED - c0) * step,
                                                  resistance, WINDOWS_FAR_MV)
            if CODE_BELOW_MIDDLE not in trips:
                trips[CODE_BELOW_MIDDLE] = trim.trip(CODE_BELOW_MIDDLE, trips[CODE_UNTRIMMED] - step,
                                                     resistance, WINDOWS_NEAR_MV)
        finally:
            session.close()

    print("trials " + " ".join(f"{code}:{int(result)}" for code, result in calibration.trials))
    print("dc levels " + " ".join(f"{n} {v:.4f}" for n, v in levels.items()))
    print(f"r_bl {resistance / 1e3:.1f} kohm")
    for name, value in figures(calibration, trips).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"trim failed: {error!r}", file=sys.stderr)
        sys.exit(1)
