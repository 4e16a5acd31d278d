# ==============================================================================
# tripstats.py                   Mean, sigma and failed runs of a trip run
# ==============================================================================
"""Reads a mismatch run that `signoff sim ... --out FOLDER` left behind.

    python3 -m lilvpp.tripstats build/signoff/trip200
"""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class TripStatsError(Exception):
    pass


def read_log_figure(path, figure):
    """The figure that an ngspice run printed in its log, or None if the run printed none."""
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)", re.M)
    match = pattern.search(path.read_text(errors="replace"))
    if not match:
        return None
    try:
        value = float(match[1])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_row(path, row):
    """Values of one row in spec/values.csv, with the number of samples named in its where column."""
    if not path.exists():
        raise TripStatsError(f"no {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TripStatsError(f"{path}: header is not {','.join(HEADER)}")
    values, counts = [], set()
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise TripStatsError(f"{path}:{number}: {len(line)} fields, expected {len(HEADER)}")
        if line[0] != row:
            continue
        try:
            values.append(float(line[2]))
        except ValueError:
            raise TripStatsError(f"{path}:{number}: unreadable value {line[2]!r}") from None
        match = re.search(r"3sigma of (\d+) samples", line[1])
        if not match:
            raise TripStatsError(f"{path}:{number}: {line[1]!r} names no 3-sigma sample count")
        counts.add(int(match[1]))
    if len(counts) > 1:
        raise TripStatsError(f"{path}: row {row} names sample counts {sorted(counts)}")
    return values, counts.pop() if counts else None


def sample_figures(folder, figure):
    """The figure of every sample run below a bench folder, the names of the runs that printed none, and all runs."""
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise TripStatsError(f"no sample runs under {folder}")
    values, failed = [], []
    for run in runs:
        log = run / "run.log"
        value = read_log_figure(log, figure) if log.exists() else None
        if value is None:
            failed.append(run.name)
        else:
            values.append(value)
    if len(values) < 3:
        raise TripStatsError(f"{len(values)} finished runs under {folder} are too few for a sigma")
    return values, failed, runs


def trip_stats(folder, bench="trip", figure="vpp_trip_v", row="trip_spread"):
    """Mean and sigma of the figure over the finished sample runs of a bench, and the number of failed runs.

    A sample run that printed no figure (a time step too small, a measure that found nothing) is failed. Every
    finished run is counted. The row in values.csv, mean minus and plus 3 sigma over the samples, must agree
    with the logs. signoff writes no value there when any run failed, so the row is then left out."""
    spec = Path(folder) / "spec"
    samples, failed, runs = sample_figures(spec / bench, figure)
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)

    values, count = read_row(spec / "values.csv", row)
    if values:
        low, high = min(values), max(values)
        if count != len(runs) or failed:
            raise TripStatsError(f"values.csv holds {count} samples, the folder {len(runs)} runs with {len(failed)} failed")
        # ngspice prints seven digits, so the logs give the limits to a few uV
        if not (math.isclose(low, mean - 3 * sigma, abs_tol=1e-5) and math.isclose(high, mean + 3 * sigma, abs_tol=1e-5)):
            raise TripStatsError(f"values.csv gives {low:.6f} to {high:.6f}, the logs {mean - 3 * sigma:.6f} to {mean + 3 * sigma:.6f}")
    return {"runs": len(runs), "finished": len(samples), "failed": len(failed), "failed_runs": failed,
            "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="the --out folder of the run")
    parser.add_argument("--bench", default="trip")
    parser.add_argument("--figure", default="vpp_trip_v")
    parser.add_argument("--row", default="trip_spread")
    args = parser.parse_args(argv)
    try:
        stats = trip_stats(args.folder, args.bench, args.figure, args.row)
    except (TripStatsError, OSError) as error:
        print(f"tripstats: {error}", file=sys.stderr)
        return 2
    print(f"runs        = {stats['runs']}")
    print(f"failed      = {stats['failed']}" + (f" ({', '.join(stats['failed_runs'])})" if stats["failed"] else ""))
    print(f"mean_v      = {stats['mean']:.5f}")
    print(f"sigma_mv    = {1000 * stats['sigma']:.2f}")
    print(f"mean_3sigma = {stats['low']:.4f} to {stats['high']:.4f}")
    return 1 if stats["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
