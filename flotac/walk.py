"""Time walk against time over threshold from the model's Landau hits, and its ToT correction.

Walk is a hit's time of arrival less the asymptotic one (a noiseless hit of very large charge). The
correction is a polynomial in time over threshold fitted to the walk; what remains after it is the
walk left (its rms and full range).
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from flotac.records import RecordError, number, write_record

MOST_PROBABLE_FC = 8.0
# scipy's Landau has a full width at half maximum of 2.56 scales: 1.5 fC gives 3.8 fC, about half
# the most probable charge of a 50 um sensor
SCALE_FC = 1.5
LOWEST_FC = 1.0
HIGHEST_FC = 60.0
DEGREE = 5


@dataclass
class Hit:
    charge_fc: float
    toa_ns: float
    tot_ns: float


@dataclass
class WalkFit:
    coefficients: np.ndarray
    walk_rms_ps: float
    walk_range_ps: float
    left_rms_ps: float
    left_range_ps: float

    def correction(self, tot_ns):
        return np.polyval(self.coefficients, tot_ns)


def landau_mode():
    """Mode of scipy's standard Landau density."""
    return optimize.minimize_scalar(lambda x: -stats.landau.pdf(x), bracket=(-1.0, 0.0, 1.0)).x


def landau_charges(count, seed, most_probable=MOST_PROBABLE_FC, scale=SCALE_FC, lowest=LOWEST_FC,
                   highest=HIGHEST_FC):
    """count Landau charges in fC with their mode at most_probable, drawn again until inside
    [lowest, highest]."""
    if count < 1 or scale <= 0 or not lowest < most_probable < highest:
        raise ValueError("count, scale or range out of order")
    rng = np.random.default_rng(seed)
    location = most_probable - scale * landau_mode()
    kept = np.empty(0)
    while len(kept) < count:
        draw = stats.landau.rvs(loc=location, scale=scale, size=2 * count, random_state=rng)
        kept = np.concatenate([kept, draw[(draw >= lowest) & (draw <= highest)]])
    return kept[:count]


def read_hits(path):
    """Hits from the walk bench: 'hit CHARGE TOA TOT' for a hit that fired, 'miss CHARGE' for one
    that did not, and one 'asymptote TOA' line; any other line fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    hits, missed, asymptote = [], [], []
    for index, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path} line {index}"
        if fields[0] == "hit" and len(fields) == 4:
            charge, toa, tot = (number(field, where) for field in fields[1:])
            if tot <= 0:
                raise RecordError(f"{where}: time over threshold {tot} is not positive")
            hits.append(Hit(charge, toa, tot))
        elif fields[0] == "miss" and len(fields) == 2:
            missed.append(number(fields[1], where))
        elif fields[0] == "asymptote" and len(fields) == 2:
            asymptote.append(number(fields[1], where))
        else:
            raise RecordError(f"{where}: cannot read {line!r}")
    if len(asymptote) != 1:
        raise RecordError(f"{path}: expected one asymptote line, found {len(asymptote)}")
    if len(hits) <= DEGREE + 1:
        raise RecordError(f"{path}: {len(hits)} hits fired, too few to fit")
    return hits, missed, asymptote[0]


def read_parts(paths):
    """Hits of several runs of the bench; their noiseless asymptotes must agree to the picosecond."""
    hits, missed, asymptotes = [], [], []
    for path in paths:
        part_hits, part_missed, asymptote = read_hits(path)
        hits += part_hits
        missed += part_missed
        asymptotes.append(asymptote)
    if max(asymptotes) - min(asymptotes) > 0.001:
        raise RecordError(f"asymptotic times of arrival differ between parts: {asymptotes}")
    return hits, missed, asymptotes[0]


def fit_walk(tot_ns, walk_ns, degree=DEGREE):
    """Least-squares polynomial of the walk in time over threshold, and the walk left after it."""
    tot_ns, walk_ns = np.asarray(tot_ns, dtype=float), np.asarray(walk_ns, dtype=float)
    if len(tot_ns) != len(walk_ns) or len(tot_ns) <= degree + 1:
        raise RecordError("too few or unequal points to fit the walk")
    if not (np.all(np.isfinite(tot_ns)) and np.all(np.isfinite(walk_ns))):
        raise RecordError("walk or time over threshold is not finite")
    coefficients = np.polyfit(tot_ns, walk_ns, degree)
    left = walk_ns - np.polyval(coefficients, tot_ns)
    return WalkFit(
        coefficients=coefficients,
        walk_rms_ps=1e3 * float(np.std(walk_ns)),
        walk_range_ps=1e3 * float(np.ptp(walk_ns)),
        left_rms_ps=1e3 * float(np.std(left)),
        left_range_ps=1e3 * float(np.ptp(left)),
    )


def plot(hits, asymptote, fit, target, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    charge = np.array([hit.charge_fc for hit in hits])
    tot = np.array([hit.tot_ns for hit in hits])
    walk = np.array([hit.toa_ns for hit in hits]) - asymptote
    left = walk - fit.correction(tot)
    figure, (first, second, third) = plt.subplots(1, 3, figsize=(10, 3.3))
    first.hist(charge, bins=np.linspace(0, HIGHEST_FC, 61), color="tab:grey")
    first.set_xlabel("charge (fC)")
    first.set_ylabel("hits")
    first.set_title(f"Landau, most probable {MOST_PROBABLE_FC:g} fC", fontsize=9)
    order = np.argsort(tot)
    second.plot(tot, walk, ".", ms=2, color="tab:blue", label="hits")
    second.plot(tot[order], fit.correction(tot[order]), color="tab:red", label=f"degree {DEGREE} fit")
    second.set_xlabel("time over threshold (ns)")
    second.set_ylabel("walk (ns)")
    second.legend(fontsize=8)
    third.plot(tot, 1e3 * left, ".", ms=2, color="tab:green")
    third.set_xlabel("time over threshold (ns)")
    third.set_ylabel("walk left after correction (ps)")
    third.set_title(f"rms {fit.left_rms_ps:.1f} ps, full range {fit.left_range_ps:.0f} ps", fontsize=9)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("charges", help="write Landau charges, one a line")
    draw.add_argument("target")
    draw.add_argument("--count", type=int, default=3000)
    draw.add_argument("--seed", type=int, default=1)
    record = commands.add_parser("record", help="fit the bench's hits, write the CSV and the plot")
    record.add_argument("hits", nargs="+", help="the bench's outputs, one for each part of the charges")
    record.add_argument("--record", required=True)
    record.add_argument("--picture", required=True)
    record.add_argument("--expected", type=int, required=True, help="hits in all the parts")
    record.add_argument("--made-by", required=True)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    if args.command == "charges":
        charges = landau_charges(args.count, args.seed)
        Path(args.target).write_text("".join(f"{charge:.6f}\n" for charge in charges))
        return 0

    hits, missed, asymptote = read_parts(args.hits)
    if len(hits) + len(missed) != args.expected:
        raise RecordError(f"{len(hits) + len(missed)} hits in the bench's outputs, expected {args.expected}")
    tot = np.array([hit.tot_ns for hit in hits])
    walk = np.array([hit.toa_ns for hit in hits]) - asymptote
    fit = fit_walk(tot, walk)
    rows = [
        {"figure": "hits", "value": len(hits) + len(missed)},
        {"figure": "hits_fired", "value": len(hits)},
        {"figure": "least_charge_fired_fc", "value": min(hit.charge_fc for hit in hits)},
        {"figure": "greatest_charge_missed_fc", "value": max(missed) if missed else float("nan")},
        {"figure": "asymptotic_toa_ns", "value": asymptote},
        {"figure": "walk_rms_ps", "value": fit.walk_rms_ps},
        {"figure": "walk_range_ps", "value": fit.walk_range_ps},
        {"figure": "left_rms_ps", "value": fit.left_rms_ps},
        {"figure": "left_range_ps", "value": fit.left_range_ps},
    ]
    # the same fit against the true charge, which no real channel knows, gives the walk that noise
    # alone leaves at a given charge
    by_charge = fit_walk(np.log([hit.charge_fc for hit in hits]), walk)
    rows.append({"figure": "left_by_charge_rms_ps", "value": by_charge.left_rms_ps})
    rows += [{"figure": f"correction_c{power}_ns", "value": value}
             for power, value in zip(range(DEGREE, -1, -1), fit.coefficients)]
    write_record(args.record, args.made_by, ["figure", "value"], rows)
    plot(hits, asymptote, fit, args.picture,
         f"walk record bench, model at tt, noise on, {len(hits) + len(missed)} Landau hits, threshold for 2 fC")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)
