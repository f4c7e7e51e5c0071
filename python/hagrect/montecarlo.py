import argparse
import csv
import math
import re
import sys
from pathlib import Path

LIMIT_PCT = 5.0
POINTS = ["low_rail_no_load", "low_rail_full_load", "high_rail_no_load", "high_rail_full_load"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*error:\s*(.*)$")


class MonteCarloError(RuntimeError):
    pass


def _finite(*numbers):
    return all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers)


# ONE SAMPLE
def worst_point(signed):
    """The point whose signed error lies furthest from zero, as (name, magnitude)."""
    if not signed:
        raise MonteCarloError("no points to pick a worst from")
    if not _finite(*signed.values()):
        raise MonteCarloError(f"a point's error is not a finite number: {signed!r}")
    name = max(signed, key=lambda point: abs(signed[point]))
    return name, abs(signed[name])


def figures(text):
    """The printed figures of one sample's bench log, with its worst point checked against the bench's."""
    errors = ERROR.findall(text)
    if errors:
        raise MonteCarloError(errors[0].strip() or "the bench reported an error")
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MonteCarloError(f"an unread figure line: {line.strip()!r}") from None
    wanted = [f"{point}_pct" for point in POINTS] + ["error_pct", "trim_code"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MonteCarloError(f"the log has no {', '.join(missing)}")
    if not _finite(*(found[name] for name in wanted)):
        raise MonteCarloError("a figure is not a finite number")
    _, worst = worst_point({point: found[f"{point}_pct"] for point in POINTS})
    if abs(worst - found["error_pct"]) > 1e-5 * max(1.0, worst):
        raise MonteCarloError(f"error_pct {found['error_pct']:g} is not the worst point's {worst:g}")
    return {name: found[name] for name in wanted}


def read_sample(folder):
    """One sample's figures, or None and the reason it failed. A missing run counts as failed."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None, f"no log in {folder}"
    try:
        return figures(log.read_text()), ""
    except MonteCarloError as error:
        return None, str(error)


def read_corner(folder, corner, samples):
    """Every sample of a corner from signoff's run folders, in seed order, as (seed, figures, reason)."""
    if samples < 1:
        raise MonteCarloError(f"no samples asked for at {corner}")
    return [(seed, *read_sample(Path(folder) / f"{corner}_sample_{seed}")) for seed in range(1, samples + 1)]


# STATISTICS
def spread(values):
    """Mean, sigma and mean plus 3 sigma of a list, with the sample (n - 1) sigma."""
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} values give no sigma")
    if not _finite(*values):
        raise MonteCarloError("a value is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean + 3 * sigma


def summary(corner, records, limit=LIMIT_PCT):
    """One corner's row. A failed sample leaves the corner unmet, whatever the others give."""
    errors = [found["error_pct"] for _, found, _ in records if found is not None]
    failed = len(records) - len(errors)
    row = {"corner": corner, "samples_run": len(records), "samples_failed": failed,
           "mean_pct": None, "sigma_pct": None, "mean_3sigma_pct": None, "largest_pct": None,
           "limit_pct": limit, "met": False}
    if len(errors) >= 2:
        mean, sigma, high = spread(errors)
        row |= {"mean_pct": mean, "sigma_pct": sigma, "mean_3sigma_pct": high, "largest_pct": max(errors),
                "met": failed == 0 and high <= limit}
    return row


def line(row):
    """A one-line summary of a corner's row."""
    verdict = "met" if row["met"] else "NOT MET"
    counts = f"{row['samples_run']} samples, {row['samples_failed']} failed"
    if row["mean_pct"] is None:
        return f"{row['corner']}: {counts}, no statistics, {verdict}"
    return (f"{row['corner']}: {counts}, mean {row['mean_pct']:.3f} %, sigma {row['sigma_pct']:.3f} %, "
            f"mean + 3 sigma {row['mean_3sigma_pct']:.3f} % against {row['limit_pct']:g} %, {verdict}")


# OUTPUT FILES
SUMMARY_COLUMNS = ["corner", "samples_run", "samples_failed", "mean_pct", "sigma_pct", "mean_3sigma_pct",
                   "largest_pct", "limit_pct", "met"]
SAMPLE_COLUMNS = ["corner", "seed", "status", "trim_code", *(f"{point}_pct" for point in POINTS), "error_pct", "reason"]


def _cell(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.4f}"
    return str(value)


def write_summary(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(SUMMARY_COLUMNS)
        for row in rows:
            writer.writerow([_cell(row[column]) for column in SUMMARY_COLUMNS])


def write_samples(corners, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(SAMPLE_COLUMNS)
        for corner, records in corners.items():
            for seed, found, reason in records:
                values = found or {}
                writer.writerow([corner, seed, "failed" if found is None else "ok",
                                 _cell(int(values["trim_code"]) if values else None),
                                 *(_cell(values.get(f"{point}_pct")) for point in POINTS),
                                 _cell(values.get("error_pct")), reason])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagrect.montecarlo")
    parser.add_argument("runs", type=Path, help="signoff's folder of the bench's runs")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--summary", type=Path, required=True)
    parser.add_argument("--per-sample", type=Path, required=True)
    options = parser.parse_args(arguments)

    corners = {corner: read_corner(options.runs, corner, options.samples) for corner in options.corners}
    rows = [summary(corner, records) for corner, records in corners.items()]
    write_summary(rows, options.summary)
    write_samples(corners, options.per_sample)
    for (corner, records), row in zip(corners.items(), rows):
        print(line(row))
        for seed, found, reason in records:
            if found is None:
                print(f"  {corner} sample {seed} failed: {reason}")
    return 0 if all(row["met"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
