"""Records from signoff sim runs: figures gathered from each run's log into a small CSV.

A record's first line names the make target, the runs and the netlists that made it; a header row
and the figures follow.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$", re.MULTILINE)
HIT_CHARGE = re.compile(r"^\s*hit_charge\s*=\s*(\S+)\s+from=", re.MULTILINE)
CHARGE_TOLERANCE = 0.01
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

JITTER_FIGURES = ("code", "thr_2fc", "gain_mv_fc", "rise_ns", "slope_mv_ns", "noise_uv", "jitter_ps",
                  "jitter_in_ps", "lead_ns")
PULSE_FIGURES = ("peak_mv", "peak_ns", "rise_ns", "bl_lift_mv", "bl_lift_ns", "bl_later_mv")
BLOCKS = ("tia", "sf", "baseline", "disc", "dac", "bias", "drv", "buf")
BLOCK_NAMES = {"tia": "TIA", "sf": "follower", "baseline": "baseline", "disc": "discriminator",
               "dac": "DAC", "bias": "bias", "drv": "driver", "buf": "kit buffers"}


class RecordError(ValueError):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise RecordError(f"{name} is not finite")
    return value


def read_figures(text, names):
    """Figures printed as 'name = number'; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise RecordError(f"expected one figure {name}, found {len(values)}")
        result[name] = number(values[0], name)
    return result


def read_log(folder, name):
    path = Path(folder) / name
    try:
        return path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None


def run_folders(out, bench):
    """The run folders of one bench under a signoff sim output folder, in name order."""
    base = Path(out) / "spec" / bench
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise RecordError(f"no runs of {bench} under {out}")
    return folders


def swept(folder, name):
    """Value of a swept parameter from the run folder's name (tt_cdet_6e-12_charge_2e-15)."""
    match = re.search(rf"_{name}_([^_]+)(?:_|$)", Path(folder).name)
    if not match:
        raise RecordError(f"run {Path(folder).name} has no value of {name} in its name")
    return number(match.group(1), name)


def corner_of(folder):
    name = Path(folder).name
    for corner in CORNERS:
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise RecordError(f"run {name} names no known corner")


def extracted_cells(folders):
    """Cells extracted by Magic in every one of the runs (from their cells.spice)."""
    common = None
    for folder in folders:
        cells = set(EXTRACTED.findall(read_log(folder, "cells.spice")))
        common = cells if common is None else common & cells
    return sorted(common or [])


def netlist_words(folders):
    cells = extracted_cells(folders)
    if not cells:
        return "schematic"
    return f"extracted core ({', '.join(cells)}), other cells schematic"


def write_record(path, first_line, names, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(first_line.rstrip() + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(names)
        for row in rows:
            writer.writerow([format_value(row[name]) for name in names])


def format_value(value):
    if isinstance(value, str):
        return value
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.5g}"


def read_record(path, names):
    """Header-named columns of a record written by write_record, as floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise RecordError(f"{path}: no first line naming its runs, or no rows")
    reader = csv.DictReader(lines[1:])
    missing = [name for name in names if name not in (reader.fieldnames or [])]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for line, row in enumerate(reader, start=3):
        for name in names:
            if row[name] is None:
                raise RecordError(f"{path} line {line}: too few fields")
            columns[name].append(number(row[name], f"{name} on line {line}"))
    return {name: np.array(values) for name, values in columns.items()}, lines[0]


def jitter_rows(out):
    folders = run_folders(out, "frontend")
    rows = []
    for folder in folders:
        charge = swept(folder, "charge")
        log = read_log(folder, "run.log")
        measured = HIT_CHARGE.findall(log)
        if len(measured) != 1:
            raise RecordError(f"{folder.name}: expected one hit_charge measure, found {len(measured)}")
        hit_charge = number(measured[0], "hit_charge")
        if abs(hit_charge - charge) > CHARGE_TOLERANCE * charge:
            raise RecordError(f"{folder.name}: the hit carried {hit_charge:.4g} C, not {charge:.4g} C")
        row = {"charge_fc": charge * 1e15}
        row.update(read_figures(log, JITTER_FIGURES))
        rows.append(row)
    rows.sort(key=lambda row: row["charge_fc"])
    return rows, folders


def pulse_rows(out):
    folders = run_folders(out, "pulses_fe")
    rows = []
    for folder in folders:
        row = {"charge_fc": swept(folder, "charge") * 1e15}
        row.update(read_figures(read_log(folder, "post.log"), PULSE_FIGURES))
        rows.append(row)
    rows.sort(key=lambda row: row["charge_fc"])
    return rows, folders


def power_rows(out):
    power = run_folders(out, "power")
    channel = run_folders(out, "channel")
    if len(power) != 1 or len(channel) != 1:
        raise RecordError(f"expected one run each of power and channel, found {len(power)} and {len(channel)}")
    names = [f"{block}_{unit}" for block in BLOCKS for unit in ("ua", "mw")] + ["sum_mw"]
    figures = read_figures(read_log(power[0], "run.log"), names)
    log = read_log(power[0], "run.log")
    if "Transient op finished" in log:
        raise RecordError("the power run's operating point failed and fell back to a transient one")
    power_mw = read_figures(read_log(channel[0], "run.log"), ["power_mw"])["power_mw"]
    rows = [{"block": BLOCK_NAMES[block], "current_ua": figures[f"{block}_ua"],
             "power_mw": figures[f"{block}_mw"]} for block in BLOCKS]
    rows.append({"block": "sum", "current_ua": sum(figures[f"{block}_ua"] for block in BLOCKS),
                 "power_mw": figures["sum_mw"]})
    rows.append({"block": "channel bench power_mw", "current_ua": "", "power_mw": power_mw})
    return rows, power + channel


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", choices=("jitter", "pulses", "power"))
    parser.add_argument("out", help="signoff sim output folder")
    parser.add_argument("target", help="record CSV to write")
    parser.add_argument("--made-by", required=True, help="make target and command, for the first line")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    if args.record == "jitter":
        rows, folders = jitter_rows(args.out)
        names = ["charge_fc", *JITTER_FIGURES]
    elif args.record == "pulses":
        rows, folders = pulse_rows(args.out)
        names = ["charge_fc", *PULSE_FIGURES]
    else:
        rows, folders = power_rows(args.out)
        names = ["block", "current_ua", "power_mw"]
    corners = sorted({corner_of(folder) for folder in folders}, key=CORNERS.index)
    first = f"{args.made_by}; corner {', '.join(corners)}; {netlist_words(folders)}"
    write_record(args.target, first, names, rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)
