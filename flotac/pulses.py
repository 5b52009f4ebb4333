"""Output pulses and time of arrival from a bench's wrdata file.

A pulse is counted when the output rises from below 30 % of the supply to above 70 %; its time is
the 50 % crossing. The time of arrival is taken from the hit marker's rising edge to the first
pulse after it.
"""

import os
import sys

import numpy as np

from flotac.wrdata import read_wrdata

LOW = 0.3
HIGH = 0.7


def rising_edges(time, volts, supply):
    """Times of the 50 % crossings of full rising edges."""
    if supply <= 0:
        raise ValueError("supply must be positive")
    low, high, half = LOW * supply, HIGH * supply, 0.5 * supply
    edges = []
    armed = volts[0] < low
    crossing = None
    for index in range(1, len(volts)):
        if volts[index] < low:
            armed = True
            crossing = None
        elif armed and crossing is None and volts[index - 1] < half <= volts[index]:
            fraction = (half - volts[index - 1]) / (volts[index] - volts[index - 1])
            crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
        if armed and volts[index] > high:
            if crossing is None:
                crossing = time[index]
            edges.append(crossing)
            armed = False
            crossing = None
    return edges


def first_rise(time, volts, level):
    above = np.nonzero(volts >= level)[0]
    if len(above) == 0:
        raise ValueError("the marker never rises")
    return time[above[0]]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[0] if argv else "pulses.txt")
    supply = float(os.environ["SIGNOFF_VDD"])
    vectors = read_wrdata(path)
    time = vectors["time"]
    output = vectors.get("v(hit_out)")
    if output is None:
        raise ValueError(f"{path}: no v(hit_out)")
    edges = rising_edges(time, output, supply)
    print(f"pulses = {len(edges)}")

    marker = vectors.get("v(mark)")
    if marker is None:
        return 0
    hit = first_rise(time, marker, 0.5)
    after = [edge for edge in edges if edge >= hit]
    if not after:
        print("no output pulse after the hit", file=sys.stderr)
        return 1
    print(f"toa_ns = {(after[0] - hit) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
