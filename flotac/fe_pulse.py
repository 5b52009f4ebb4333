"""Peak, 10-90 % rise time and the baseline's lift of one front-end pulse (pulses_fe bench)."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from flotac.wrdata import read_wrdata

FRONT_END = "v(xchannel.xfrontend.fe_out)"
BASELINE = "v(xchannel.bl)"
LEVEL_BEFORE_S = 1e-9
LATER_S = 100e-9


class MeasureError(ValueError):
    pass


@dataclass
class Pulse:
    peak_mv: float
    peak_ns: float
    rise_ns: float
    bl_lift_mv: float
    bl_lift_ns: float
    bl_later_mv: float


def level_before(time, volts, hit):
    """Mean of the waveform over the nanosecond before the hit."""
    window = (time >= hit - LEVEL_BEFORE_S) & (time < hit)
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two points in the nanosecond before the hit")
    return float(np.mean(volts[window]))


def first_rise(time, volts, level, start, stop):
    """Time at which volts first rises through level within [start, stop], interpolated."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for i, j in zip(inside[:-1], inside[1:]):
        if volts[i] < level <= volts[j]:
            return time[i] + (level - volts[i]) * (time[j] - time[i]) / (volts[j] - volts[i])
    return None


def measure(time, front_end, baseline, hit):
    """Peak and 10-90 % rise of fe_out, and bl's largest rise and its value 100 ns after it.

    Every figure is against the signal's own level in the nanosecond before the hit. A pulse that
    does not rise, or a record that ends before the later point, fails."""
    time, front_end, baseline = (np.asarray(a, dtype=float) for a in (time, front_end, baseline))
    if not (len(time) == len(front_end) == len(baseline)) or len(time) < 3:
        raise MeasureError("time and waveforms differ in length or are too short")
    if not (np.all(np.isfinite(front_end)) and np.all(np.isfinite(baseline)) and np.all(np.isfinite(time))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    after = time >= hit
    fe_base = level_before(time, front_end, hit)
    index = np.nonzero(after)[0]
    top = index[np.argmax(front_end[index])]
    amplitude = front_end[top] - fe_base
    if amplitude <= 0:
        raise MeasureError("fe_out does not rise after the hit")
    t10 = first_rise(time, front_end, fe_base + 0.1 * amplitude, hit, time[top])
    t90 = first_rise(time, front_end, fe_base + 0.9 * amplitude, hit, time[top])
    if t10 is None or t90 is None:
        raise MeasureError("no 10 % or 90 % crossing on the rising edge")

    bl_base = level_before(time, baseline, hit)
    bl_top = index[np.argmax(baseline[index])]
    later = time[bl_top] + LATER_S
    if later > time[-1]:
        raise MeasureError(f"the record ends before {later * 1e9:.1f} ns, 100 ns after bl's top")
    return Pulse(
        peak_mv=1e3 * amplitude,
        peak_ns=1e9 * (time[top] - hit),
        rise_ns=1e9 * (t90 - t10),
        bl_lift_mv=1e3 * (baseline[bl_top] - bl_base),
        bl_lift_ns=1e9 * (time[bl_top] - hit),
        bl_later_mv=1e3 * (float(np.interp(later, time, baseline)) - bl_base),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--file", default="pulse.txt")
    parser.add_argument("--hit", type=float, required=True, help="start of the hit in seconds")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    vectors = read_wrdata(path)
    for name in (FRONT_END, BASELINE):
        if name not in vectors:
            raise MeasureError(f"{path}: no {name}")
    pulse = measure(vectors["time"], vectors[FRONT_END], vectors[BASELINE], args.hit)
    for name, value in vars(pulse).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
