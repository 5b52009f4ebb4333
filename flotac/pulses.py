"""Output pulses, time of arrival and output ring from a channel bench's wrdata file.

A pulse is counted when the output rises from below 30 % of the supply to above 70 %, and an edge
is any such full swing, up or down; its time is the 50 % crossing. The marker v(mark) steps by one
at each hit. After its hits the bench repeats them with the driver disabled, marked the same way by
v(reference), so that the difference between a hit's front-end output and its repeat's is the
movement that the output causes (the ring).
"""

import argparse
import os
import sys

import numpy as np
from scipy import signal

from flotac.wrdata import read_wrdata

LOW = 0.3
HIGH = 0.7
RING_AFTER_S = 30e-9
RING_BAND_HZ = 1e9
RESAMPLE_S = 5e-12
OUTPUT = "v(hit_board)"
MARK = "v(mark)"
REFERENCE = "v(reference)"
FRONT_END = "v(xchannel.xfrontend.fe_out)"


def edges(time, volts, supply):
    """(time, direction) of every full swing, +1 up and -1 down, timed at the 50 % crossing."""
    if supply <= 0:
        raise ValueError("supply must be positive")
    low, high, half = LOW * supply, HIGH * supply, 0.5 * supply
    found = []
    state = -1 if volts[0] < half else 1
    crossing = None
    for index in range(1, len(volts)):
        before, after = volts[index - 1], volts[index]
        if (before < half) != (after < half):
            fraction = (half - before) / (after - before)
            crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
        if state < 0 and after > high:
            found.append((crossing if crossing is not None else time[index], 1))
            state, crossing = 1, None
        elif state > 0 and after < low:
            found.append((crossing if crossing is not None else time[index], -1))
            state, crossing = -1, None
    return found


def rising_edges(time, volts, supply):
    """Times of the 50 % crossings of full rising edges."""
    return [when for when, direction in edges(time, volts, supply) if direction > 0]


def step_times(time, marker):
    """Times at which a marker steps up through 0.5, 1.5, 2.5 and so on."""
    count = int(np.floor(np.max(marker) + 0.5))
    times = []
    for number in range(1, count + 1):
        above = np.nonzero(marker >= number - 0.5)[0]
        times.append(time[above[0]])
    return times


def low_pass(time, volts, band=RING_BAND_HZ, step=RESAMPLE_S):
    """A waveform resampled on a uniform grid and passed through a first-order low-pass."""
    uniform = np.arange(time[0], time[-1], step)
    samples = np.interp(uniform, time, volts)
    keep = np.exp(-2 * np.pi * band * step)
    numerator, denominator = [1 - keep], [1, -keep]
    start = signal.lfilter_zi(numerator, denominator) * samples[0]
    filtered, _ = signal.lfilter(numerator, denominator, samples, zi=start)
    return uniform, filtered


def ring(time, front_end, hits, repeats, edge_times, after=RING_AFTER_S):
    """Largest movement that the output causes at the front end, in volts.

    For each output edge, the window runs from the hit before it to `after` past the edge, so that
    a slow edge's own span and the switching that leads it are inside. The movement is the hit's
    front-end output less its repeat's (driver disabled), low-passed at 1 GHz, against its value at
    the hit. The bond wires ring with the die's few hundred femtofarads near 10 GHz, and neither the
    comparator nor the sensor's charge follows that.
    """
    if not edge_times:
        raise ValueError("no output edge to measure the ring after")
    if len(repeats) < len(hits):
        raise ValueError(f"{len(hits)} hits but {len(repeats)} repeats with the driver disabled")
    worst = 0.0
    for edge in edge_times:
        earlier = [number for number, hit in enumerate(hits) if hit <= edge]
        if not earlier:
            raise ValueError(f"output edge at {edge * 1e9:.2f} ns before any hit")
        number = earlier[-1]
        start, stop = hits[number], edge + after
        shift = repeats[number] - start
        if stop + shift > time[-1]:
            raise ValueError(f"the record ends before the ring window after {edge * 1e9:.2f} ns")
        span = (time >= start - 1e-9) & (time <= stop + 1e-9)
        repeat = np.interp(time[span] + shift, time, front_end)
        uniform, difference = low_pass(time[span], front_end[span] - repeat)
        inside = (uniform >= start) & (uniform <= stop)
        level = np.interp(start, uniform, difference)
        worst = max(worst, float(np.max(np.abs(difference[inside] - level))))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--file", default="pulses.txt")
    parser.add_argument("--toa", action="store_true", help="print the first hit's time of arrival")
    parser.add_argument("--later", metavar="NAME", help="print NAME = the number of output pulses after the second hit")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    supply = float(os.environ["SIGNOFF_VDD"])
    vectors = read_wrdata(path)
    for name in (OUTPUT, MARK, REFERENCE, FRONT_END):
        if name not in vectors:
            raise ValueError(f"{path}: no {name}")
    time = vectors["time"]
    hits = step_times(time, vectors[MARK])
    repeats = step_times(time, vectors[REFERENCE])
    if not hits:
        raise ValueError(f"{path}: the hit marker never rises")
    found = edges(time, vectors[OUTPUT], supply)
    rises = [when for when, direction in found if direction > 0]

    ends = hits[1:] + [repeats[0] if repeats else np.inf]
    print(f"pulses = {sum(1 for when in rises if when < ends[0])}")

    if args.toa:
        after = [when for when in rises if hits[0] <= when < ends[0]]
        if not after:
            print("no output pulse after the first hit", file=sys.stderr)
            return 1
        print(f"toa_ns = {(after[0] - hits[0]) * 1e9:.4f}")

    if args.later:
        if len(hits) < 2:
            raise ValueError(f"{path}: --later needs a second hit on the marker")
        late_end = hits[2] if len(hits) > 2 else ends[1]
        print(f"{args.later} = {sum(1 for when in rises if hits[1] <= when < late_end)}")

    ring_volts = ring(time, vectors[FRONT_END], hits, repeats, [when for when, _ in found])
    print(f"ring_mv = {ring_volts * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
