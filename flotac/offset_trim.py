"""Offset before and after calibration and the DAC step per corner, from the result files that the
trim bench writes in each of its run folders."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from flotac.records import CORNERS, RecordError, format_value, read_figures, write_record

RESULT_FILE = "trim_result.txt"
FIGURES = ("offset_before_mv", "offset_after_mv", "lsb_mv", "step_mid_mv", "code")
HEADING = re.compile(r"^(corner|sample|netlist) (.+)$")
# the specification's limit, drawn on the plot for reference
LIMIT_MV = 1.5


def read_result(path):
    """(corner, sample, netlist, figures) from one trim result file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    headings = {}
    for line in text.splitlines():
        match = HEADING.match(line.strip())
        if match:
            if match.group(1) in headings:
                raise RecordError(f"{path}: {match.group(1)} given twice")
            headings[match.group(1)] = match.group(2).strip()
    missing = [name for name in ("corner", "sample", "netlist") if name not in headings]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    if headings["corner"] not in CORNERS:
        raise RecordError(f"{path}: corner {headings['corner']!r} is not a locked corner")
    if not headings["sample"].isdigit():
        raise RecordError(f"{path}: sample {headings['sample']!r} is not a seed")
    try:
        figures = read_figures(text, FIGURES)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    return headings["corner"], int(headings["sample"]), headings["netlist"], figures


def read_results(folder):
    """{corner: {sample: figures}} and the netlists named, from every result file under folder."""
    paths = sorted(Path(folder).glob(f"*/{RESULT_FILE}"))
    if not paths:
        raise RecordError(f"no {RESULT_FILE} under {folder}")
    results = {}
    netlists = set()
    for path in paths:
        corner, sample, netlist, figures = read_result(path)
        if sample in results.get(corner, {}):
            raise RecordError(f"{path}: {corner} sample {sample} twice")
        results.setdefault(corner, {})[sample] = figures
        netlists.add(netlist)
    return results, sorted(netlists)


def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise RecordError("no values to pick the worst of")
    return max(values, key=abs)


def seed_rows(results):
    return [{"corner": corner, "sample": sample, **results[corner][sample]}
            for corner in sorted(results, key=CORNERS.index) for sample in sorted(results[corner])]


def summary(results):
    rows = []
    for corner in sorted(results, key=CORNERS.index):
        samples = sorted(results[corner])

        def column(name):
            return np.array([results[corner][sample][name] for sample in samples])

        before, after = column("offset_before_mv"), column("offset_after_mv")
        lsb, middle = column("lsb_mv"), column("step_mid_mv")
        rows.append({
            "corner": corner,
            "samples": len(samples),
            "before_mean_mv": before.mean(),
            "before_sigma_mv": before.std(ddof=1) if len(before) > 1 else 0.0,
            "before_min_mv": before.min(),
            "before_max_mv": before.max(),
            "after_min_mv": after.min(),
            "after_max_mv": after.max(),
            "after_worst_mv": worst(after),
            "lsb_mean_mv": lsb.mean(),
            "lsb_sigma_mv": lsb.std(ddof=1) if len(lsb) > 1 else 0.0,
            "lsb_min_mv": lsb.min(),
            "lsb_max_mv": lsb.max(),
            "step_mid_min_mv": middle.min(),
            "step_mid_max_mv": middle.max(),
        })
    return rows


def plot(results, target, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted(results, key=CORNERS.index)
    figure, (offset_axis, step_axis) = plt.subplots(1, 2, figsize=(8.4, 3.6))
    spread = np.random.default_rng(1)

    # offsets
    for position, corner in enumerate(corners):
        samples = sorted(results[corner])
        shift = spread.uniform(-0.12, 0.12, len(samples))
        offset_axis.plot(position - 0.18 + shift, [results[corner][s]["offset_before_mv"] for s in samples],
                         "o", mfc="none", color="tab:blue", ms=4, label="before (code 32)" if position == 0 else None)
        offset_axis.plot(position + 0.18 + shift, [results[corner][s]["offset_after_mv"] for s in samples],
                         "o", color="tab:red", ms=4, label="after calibration" if position == 0 else None)
    for level in (-LIMIT_MV, LIMIT_MV):
        offset_axis.axhline(level, color="grey", ls="--", lw=0.8)
    offset_axis.set_xticks(range(len(corners)), corners)
    offset_axis.set_ylabel("offset at fe_out (mV)")
    offset_axis.legend(loc="upper right", fontsize=8)
    offset_axis.set_title("trip against bl, per seed", fontsize=9)

    # dac steps
    for position, corner in enumerate(corners):
        samples = sorted(results[corner])
        shift = spread.uniform(-0.12, 0.12, len(samples))
        step_axis.plot(position - 0.18 + shift, [results[corner][s]["lsb_mv"] for s in samples], "o",
                       color="tab:green", ms=4, label="at c0" if position == 0 else None)
        step_axis.plot(position + 0.18 + shift, [results[corner][s]["step_mid_mv"] for s in samples],
                       "s", mfc="none", color="tab:purple", ms=4, label="code 31 to 32" if position == 0 else None)
    step_axis.set_xticks(range(len(corners)), corners)
    step_axis.set_ylabel("DAC step at fe_out (mV)")
    step_axis.legend(loc="best", fontsize=8)
    step_axis.set_title("DAC step, per seed", fontsize=9)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def shown(path):
    """The path from its run's build folder on, as any checkout of the project names it."""
    parts = Path(path).parts
    if "build" in parts:
        index = len(parts) - 1 - parts[::-1].index("build")
        return str(Path(*parts[index:]))
    return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", help="the trim bench's folder of a signoff run, holding one folder a run")
    parser.add_argument("record", help="CSV to write")
    parser.add_argument("picture", help="PNG to write")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    results, netlists = read_results(args.runs)
    samples = sum(len(s) for s in results.values())
    first = (f"make doc/offset_trim.png TRIM={shown(args.runs)}: {samples} trim runs, each from its own "
             f"{RESULT_FILE}, one row a run; netlist {'; '.join(netlists)}")
    write_record(args.record, first, ["corner", "sample"] + list(FIGURES), seed_rows(results))
    rows = summary(results)
    print(",".join(rows[0]))
    for row in rows:
        print(",".join(format_value(row[name]) for name in row))
    counts = sorted({len(s) for s in results.values()})
    seeds = f"{counts[0]} seeds a corner" if len(counts) == 1 else f"{counts[0]} to {counts[-1]} seeds a corner"
    plot(results, args.picture, f"trim bench, {seeds}, netlist {'; '.join(netlists)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)
