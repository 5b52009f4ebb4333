"""Residual offset and false err of the start-up calibration over noise seeds, from the model's
calibration bench at each corner.

The residual is the threshold at c0 less the true trip, at fe_out: (c0 - 32) LSB + DISC_OFFSET
less the trim that placed the trip. Every trip lies inside the search's range, so every err is false.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from flotac.offset_trim import worst
from flotac.records import CORNERS, RecordError, number, write_record

BUDGET_MV = 1.5
ERR_BUDGET = 0.002
SIG_UNITS = 32
CONFIDENCE = 0.95


@dataclass
class Params:
    offset_mv: float
    lsb_mv: float
    trip_code: int
    cal_noise_uv: float
    cal_tau_ns: float


@dataclass
class Run:
    lane: int
    run: int
    trim_mv: float
    code: int
    err: int
    done: int
    cycles: int


def read_runs(path):
    """The bench's params line and its run lines; anything else fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    params, runs = [], []
    for index, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"{path} line {index}"
        if not fields:
            continue
        if fields[0] == "params" and len(fields) == 6:
            offset, lsb, trip, noise, tau = (number(field, where) for field in fields[1:])
            if lsb <= 0 or not float(trip).is_integer():
                raise RecordError(f"{where}: step {lsb} or trip code {trip} out of order")
            params.append(Params(offset, lsb, int(trip), noise, tau))
        elif fields[0] == "run" and len(fields) == 8:
            values = [number(field, where) for field in fields[1:]]
            integers = [values[i] for i in (0, 1, 3, 4, 5, 6)]
            if not all(float(v).is_integer() for v in integers):
                raise RecordError(f"{where}: a count or code is not a whole number")
            lane, run, code, err, done, cycles = (int(v) for v in integers)
            if not (0 <= code <= 127 and err in (0, 1) and done in (0, 1)):
                raise RecordError(f"{where}: code, err or done out of range")
            runs.append(Run(lane, run, values[2], code, err, done, cycles))
        else:
            raise RecordError(f"{where}: cannot read {line!r}")
    if len(params) != 1:
        raise RecordError(f"{path}: expected one params line, found {len(params)}")
    if not runs:
        raise RecordError(f"{path}: no runs")
    return params[0], runs


def true_trip_code(trim_mv, params):
    """The code, as a real number, at which the noiseless overdrive is zero."""
    return SIG_UNITS + (trim_mv - params.offset_mv) / params.lsb_mv


def residual_mv(run, params):
    return (run.code - SIG_UNITS) * params.lsb_mv + params.offset_mv - run.trim_mv


def err_upper(errors, count, confidence=CONFIDENCE):
    """One-sided upper bound of a rate from errors in count trials (Clopper-Pearson)."""
    if count <= 0 or not 0 <= errors <= count:
        raise RecordError("error count out of range")
    if errors == count:
        return 1.0
    return float(stats.beta.ppf(confidence, errors + 1, count - errors))


def summary(corner, params, runs, expected=None):
    if expected is not None and len(runs) != expected:
        raise RecordError(f"{corner}: {len(runs)} calibrations, expected {expected}")
    residuals = np.array([residual_mv(run, params) for run in runs])
    noiseless = np.array([math.ceil(true_trip_code(run.trim_mv, params)) for run in runs])
    codes = np.array([run.code for run in runs])
    errors = sum(run.err for run in runs)
    finished = sum(run.done for run in runs)
    count = len(runs)
    return {
        "corner": corner,
        "calibrations": count,
        "trim_positions": len({run.lane for run in runs}),
        "cal_noise_uv": params.cal_noise_uv,
        "cal_tau_ns": params.cal_tau_ns,
        "lsb_mv": params.lsb_mv,
        "residual_min_mv": float(residuals.min()),
        "residual_max_mv": float(residuals.max()),
        "residual_worst_mv": float(worst(residuals)),
        "residual_sigma_mv": float(residuals.std()),
        "residual_outside_budget": int(np.count_nonzero(np.abs(residuals) > BUDGET_MV)),
        "code_off_noiseless": int(np.count_nonzero(codes != noiseless)),
        "code_off_most": int(np.max(np.abs(codes - noiseless))),
        "err": errors,
        "err_rate": errors / count,
        "err_rate_upper95": err_upper(errors, count),
        "done": finished,
        "neither": sum(1 for run in runs if not run.err and not run.done),
    }


def line(row):
    residual = "within" if row["residual_outside_budget"] == 0 else "outside"
    rate = "below" if row["err_rate_upper95"] < ERR_BUDGET else "not shown below"
    return (f"{row['corner']}: {row['calibrations']} calibrations, residual {row['residual_min_mv']:+.2f} to "
            f"{row['residual_max_mv']:+.2f} mV ({residual} +-{BUDGET_MV} mV), false err {row['err']} "
            f"({100 * row['err_rate']:.2f} %, upper 95 % bound {100 * row['err_rate_upper95']:.2f} %, {rate} "
            f"{100 * ERR_BUDGET:.1f} %), {row['code_off_noiseless']} codes off the noiseless search")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("results", nargs="+", help="bench outputs named CORNER.txt")
    parser.add_argument("--record", required=True)
    parser.add_argument("--expected", type=int, required=True, help="calibrations a corner")
    parser.add_argument("--made-by", required=True)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    rows = []
    for path in args.results:
        corner = Path(path).stem
        if corner not in CORNERS:
            raise RecordError(f"{path} is not named after a corner")
        params, runs = read_runs(path)
        rows.append(summary(corner, params, runs, args.expected))
    rows.sort(key=lambda row: CORNERS.index(row["corner"]))
    write_record(args.record, args.made_by, list(rows[0]), rows)
    for row in rows:
        print(line(row))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)
