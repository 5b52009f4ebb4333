"""Plots of the records for the datasheet."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker
import numpy as np

from flotac.fe_pulse import BASELINE, FRONT_END, level_before
from flotac.records import RecordError, netlist_words, pulse_rows, read_record, run_folders, swept
from flotac.wrdata import read_wrdata

HIT_S = 10e-9
DPI = 80


def jitter(record, target):
    columns, _ = read_record(record, ["charge_fc", "jitter_ps", "slope_mv_ns", "thr_2fc"])
    charge = columns["charge_fc"]
    thresholds = sorted(set(columns["thr_2fc"].astype(int)))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    left.loglog(charge, columns["jitter_ps"], "o-", color="tab:red")
    left.set_xlabel("charge (fC)")
    left.set_ylabel("jitter estimate (ps)")
    left.set_title(".noise at o1 over its slope at the crossing", fontsize=9)
    left.grid(True, which="both", lw=0.3)
    right.loglog(charge, columns["slope_mv_ns"], "s-", color="tab:blue")
    right.set_xlabel("charge (fC)")
    right.set_ylabel("slope of o1 at the crossing (mV/ns)")
    right.grid(True, which="both", lw=0.3)
    for axis in (left, right):
        axis.xaxis.set_major_locator(ticker.FixedLocator(charge))
        axis.xaxis.set_minor_locator(ticker.NullLocator())
        axis.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
        axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    figure.suptitle(f"frontend bench, tt, 6 pF, extracted core, threshold for 2 fC "
                    f"({', '.join(str(t) for t in thresholds)} steps)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def pulses(out, target):
    folders = run_folders(out, "pulses_fe")
    runs = []
    for folder in folders:
        vectors = read_wrdata(folder / "pulse.txt")
        for name in (FRONT_END, BASELINE):
            if name not in vectors:
                raise RecordError(f"{folder}: no {name}")
        runs.append((swept(folder, "charge") * 1e15, vectors))
    runs.sort(key=lambda run: run[0])

    figure, (front, peak, base) = plt.subplots(1, 3, figsize=(10, 3.4))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(runs)))
    for (charge, vectors), colour in zip(runs, colours):
        time = vectors["time"]
        nanoseconds = (time - HIT_S) * 1e9
        fe = 1e3 * (vectors[FRONT_END] - level_before(time, vectors[FRONT_END], HIT_S))
        bl = 1e3 * (vectors[BASELINE] - level_before(time, vectors[BASELINE], HIT_S))
        window = (nanoseconds > -2) & (nanoseconds < 30)
        front.plot(nanoseconds[window], fe[window], color=colour, label=f"{charge:g} fC")
        base.plot(nanoseconds, bl, color=colour)
    front.set_xlabel("time after the hit (ns)")
    front.set_ylabel("fe_out above its level (mV)")
    front.legend(fontsize=7, loc="upper right")
    rows, _ = pulse_rows(out)
    charges = np.array([row["charge_fc"] for row in rows])
    peaks = np.array([row["peak_mv"] for row in rows])
    gain = np.interp(8.0, charges, peaks) / 8.0
    peak.plot(charges, peaks, "o-", color="tab:blue", label="peak at fe_out")
    peak.plot(charges, gain * charges, "--", color="grey", lw=0.8, label=f"{gain:.2f} mV/fC (8 fC)")
    peak.set_xlabel("charge (fC)")
    peak.set_ylabel("peak above its level (mV)")
    peak.legend(fontsize=7, loc="upper left")
    base.set_xlabel("time after the hit (ns)")
    base.set_ylabel("bl above its level (mV)")
    figure.suptitle(f"pulses_fe bench, tt, 6 pF, {netlist_words(folders)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("plot", choices=("jitter", "pulses"))
    parser.add_argument("source", help="record CSV (jitter) or signoff sim output folder (pulses)")
    parser.add_argument("target")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if args.plot == "jitter":
        jitter(args.source, args.target)
    else:
        pulses(args.source, args.target)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
