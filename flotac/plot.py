"""Plot of fe_out, its trip level and hit_out around the hit, from the channel bench."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from flotac.pulses import read_wrdata


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source, target = argv
    vectors = read_wrdata(source)
    time = vectors["time"]
    window = (time > 3.98e-6) & (time < 4.03e-6)
    nanoseconds = (time[window] - 4.0e-6) * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot(nanoseconds, 1e3 * vectors["v(xchannel.fe_out)"][window], label="fe_out")
    upper.plot(nanoseconds, 1e3 * vectors["trip_at_fe_out"][window], label="trip level at fe_out")
    upper.set_ylabel("mV")
    upper.legend(loc="upper right")
    lower.plot(nanoseconds, vectors["v(hit_out)"][window], color="black")
    lower.set_ylabel("hit_out (V)")
    lower.set_xlabel("time after the 8 fC hit (ns)")
    figure.suptitle("flotac channel, tt, 6 pF (schematic)")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
