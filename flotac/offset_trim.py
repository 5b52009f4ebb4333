"""Offset before and after calibration per corner, from a signoff spec values.csv, and the DAC step
from the trim runs' logs beside it when they are there."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from flotac.records import CORNERS, RecordError, extracted_cells, number, read_figures, write_record

BEFORE = "offset_before_trim"
AFTER = "offset_after_trim"
BUDGET_MV = 1.5
WHERE = re.compile(r"^(\S+) sample (\d+)$")
STEP_FIGURES = ("lsb_mv", "step_mid_mv", "code")


def read_offsets(path):
    """{corner: {sample: (before, after)}} in mV, and the netlist words of those rows."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    needed = ("row", "where", "value", "unit", "netlist")
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in needed):
        raise RecordError(f"{path}: not a values.csv (columns {', '.join(needed)})")
    values = {BEFORE: {}, AFTER: {}}
    netlists = set()
    for line, row in enumerate(reader, start=2):
        if row["row"] not in values:
            continue
        if None in row.values() or row["value"] is None:
            raise RecordError(f"{path} line {line}: too few fields")
        match = WHERE.match(row["where"].strip())
        if not match or match.group(1) not in CORNERS:
            raise RecordError(f"{path} line {line}: cannot read where {row['where']!r}")
        if row["unit"] != "mV":
            raise RecordError(f"{path} line {line}: unit {row['unit']!r}, not mV")
        key = (match.group(1), int(match.group(2)))
        if key in values[row["row"]]:
            raise RecordError(f"{path} line {line}: {row['row']} at {row['where']} twice")
        values[row["row"]][key] = number(row["value"], f"{row['row']} on line {line}")
        netlists.add(row["netlist"])
    if not values[BEFORE] or not values[AFTER]:
        raise RecordError(f"{path}: no {BEFORE} or no {AFTER} rows")
    if set(values[BEFORE]) != set(values[AFTER]):
        odd = sorted(set(values[BEFORE]) ^ set(values[AFTER]))
        raise RecordError(f"{path}: before and after rows differ at {odd[:3]}")
    offsets = {}
    for (corner, sample), before in values[BEFORE].items():
        offsets.setdefault(corner, {})[sample] = (before, values[AFTER][(corner, sample)])
    return offsets, sorted(netlists)


def read_steps(trim_folder, offsets):
    """{corner: {sample: figures}} from each sample's trim log; every sample must have one."""
    steps = {}
    for corner, samples in offsets.items():
        for sample in samples:
            log = Path(trim_folder) / f"{corner}_sample_{sample}" / "command.log"
            try:
                text = log.read_text()
            except OSError as error:
                raise RecordError(f"cannot read {log}: {error}") from None
            steps.setdefault(corner, {})[sample] = read_figures(text, STEP_FIGURES)
    return steps


def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise RecordError("no values to pick the worst of")
    return max(values, key=abs)


def summary(offsets, steps=None):
    rows = []
    for corner in sorted(offsets, key=CORNERS.index):
        samples = sorted(offsets[corner])
        before = np.array([offsets[corner][s][0] for s in samples])
        after = np.array([offsets[corner][s][1] for s in samples])
        row = {
            "corner": corner,
            "samples": len(samples),
            "before_mean_mv": before.mean(),
            "before_sigma_mv": before.std(ddof=1) if len(before) > 1 else 0.0,
            "before_min_mv": before.min(),
            "before_max_mv": before.max(),
            "after_min_mv": after.min(),
            "after_max_mv": after.max(),
            "after_worst_mv": worst(after),
            "after_within_budget": int(np.count_nonzero(np.abs(after) <= BUDGET_MV)),
        }
        if steps is not None:
            lsb = np.array([steps[corner][s]["lsb_mv"] for s in samples])
            middle = np.array([steps[corner][s]["step_mid_mv"] for s in samples])
            row.update({
                "lsb_mean_mv": lsb.mean(),
                "lsb_sigma_mv": lsb.std(ddof=1) if len(lsb) > 1 else 0.0,
                "lsb_min_mv": lsb.min(),
                "lsb_max_mv": lsb.max(),
                "step_mid_min_mv": middle.min(),
                "step_mid_max_mv": middle.max(),
            })
        rows.append(row)
    return rows


def plot(offsets, steps, target, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted(offsets, key=CORNERS.index)
    panels = 2 if steps is not None else 1
    figure, axes = plt.subplots(1, panels, figsize=(4.2 * panels, 3.6), squeeze=False)
    spread = np.random.default_rng(1)
    offset_axis = axes[0][0]
    for position, corner in enumerate(corners):
        samples = sorted(offsets[corner])
        before = [offsets[corner][s][0] for s in samples]
        after = [offsets[corner][s][1] for s in samples]
        shift = spread.uniform(-0.12, 0.12, len(samples))
        offset_axis.plot(position - 0.18 + shift, before, "o", mfc="none", color="tab:blue", ms=4,
                         label="before (code 32)" if position == 0 else None)
        offset_axis.plot(position + 0.18 + shift, after, "o", color="tab:red", ms=4,
                         label="after calibration" if position == 0 else None)
    for level in (-BUDGET_MV, BUDGET_MV):
        offset_axis.axhline(level, color="grey", ls="--", lw=0.8)
    offset_axis.set_xticks(range(len(corners)), corners)
    offset_axis.set_ylabel("offset at fe_out (mV)")
    offset_axis.legend(loc="upper right", fontsize=8)
    offset_axis.set_title("trip against bl, per seed", fontsize=9)
    if steps is not None:
        step_axis = axes[0][1]
        for position, corner in enumerate(corners):
            samples = sorted(steps[corner])
            shift = spread.uniform(-0.12, 0.12, len(samples))
            step_axis.plot(position - 0.18 + shift, [steps[corner][s]["lsb_mv"] for s in samples], "o",
                           color="tab:green", ms=4, label="at c0" if position == 0 else None)
            step_axis.plot(position + 0.18 + shift, [steps[corner][s]["step_mid_mv"] for s in samples],
                           "s", mfc="none", color="tab:purple", ms=4,
                           label="code 31 to 32" if position == 0 else None)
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
    parser.add_argument("values", help="a signoff spec values.csv")
    parser.add_argument("record", help="CSV to write")
    parser.add_argument("picture", help="PNG to write")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    offsets, netlists = read_offsets(args.values)
    trim_folder = Path(args.values).parent / "trim"
    steps = read_steps(trim_folder, offsets) if trim_folder.is_dir() else None
    samples = sum(len(s) for s in offsets.values())
    netlist = f"netlist {', '.join(netlists)}"
    if steps is not None:
        folders = [trim_folder / f"{c}_sample_{s}" for c in offsets for s in offsets[c]]
        cells = extracted_cells(folders)
        netlist = f"extracted core ({', '.join(cells)})" if cells else "schematic"
        source = f"trim bench, {samples} runs; DAC step from the trim logs; {netlist}"
    else:
        source = f"trim bench, {samples} runs; no trim logs beside it, so no DAC step"
    first = (f"make doc/offset_trim.png VALUES={shown(args.values)} (a signoff run of signoff/flotac.toml): rows {BEFORE} and {AFTER} "
             f"(values.csv netlist column: {', '.join(netlists)}); {source}")
    rows = summary(offsets, steps)
    write_record(args.record, first, list(rows[0]), rows)
    counts = sorted({len(s) for s in offsets.values()})
    seeds = f"{counts[0]} seeds a corner" if len(counts) == 1 else f"{counts[0]} to {counts[-1]} seeds a corner"
    plot(offsets, steps, args.picture, f"trim bench, {seeds}, {netlist}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)
