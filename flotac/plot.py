"""Plot of the channel bench around the hit: front-end output, comparator inputs and hit_out."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from flotac.wrdata import read_wrdata

HIT_S = 4.0e-6


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source, target = argv
    vectors = read_wrdata(source)
    time = vectors["time"]
    window = (time > HIT_S - 10e-9) & (time < HIT_S + 50e-9)
    nanoseconds = (time[window] - HIT_S) * 1e9

    def trace(name):
        return 1e3 * vectors[f"v(xchannel.{name})"][window]

    figure, (front, comparator, output) = plt.subplots(3, 1, sharex=True, figsize=(6, 6))
    front.plot(nanoseconds, trace("xfrontend.fe_out"), label="fe_out")
    front.plot(nanoseconds, trace("bl"), label="bl (baseline)")
    front.set_ylabel("mV")
    front.legend(loc="upper right")
    comparator.plot(nanoseconds, trace("xfrontend.rs_bot"), label="rs_bot (signal)")
    comparator.plot(nanoseconds, trace("xfrontend.rr_bot"), label="rr_bot (reference)")
    comparator.set_ylabel("mV")
    comparator.legend(loc="upper right")
    output.plot(nanoseconds, vectors["v(hit_board)"][window], color="black")
    output.set_ylabel("hit_out at the board (V)")
    output.set_xlabel("time after the 8 fC hit (ns)")
    figure.suptitle("channel in its package, tt, 6 pF, 8 fC (core extracted)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
