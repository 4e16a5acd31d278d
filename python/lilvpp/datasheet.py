# ==============================================================================
# datasheet.py                 Curves of the datasheet from run outputs
# ==============================================================================
"""Draws the datasheet's curves from the folders and files that runs left behind.

    python3 -m lilvpp.datasheet wake OUT.png --run tt=FOLDER --run slow=FOLDER --run fast=FOLDER --source TEXT
    python3 -m lilvpp.datasheet trip OUT.png FOLDER --source TEXT
    python3 -m lilvpp.datasheet wmargin OUT.png --run slow=FOLDER --run sf=FOLDER --source TEXT
    python3 -m lilvpp.datasheet load OUT.png tt=LOAD.csv [slow=LOAD.csv] --source TEXT
    python3 -m lilvpp.datasheet efficiency OUT.png tt=LOAD.csv [slow=LOAD.csv] --mark 50u=29.272 --source TEXT

Each plot carries the source text as a caption line, which names the run and the netlist or model.
"""

import argparse
import csv
import statistics
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure import MeasureError, number, read_wrdata  # noqa: E402
from .records import TABLE_COLUMNS as LOAD_COLUMNS  # noqa: E402
from .tripstats import TripStatsError, read_log_figure, sample_figures, trip_stats  # noqa: E402

WAKE_COLUMNS = ["vpp", "ipp", "fa", "fb", "dpa", "dpb", "goa", "gob", "gia", "gib"]
BAND = (1.14, 1.26)
TRIP_ROW = (1.155, 1.205)
CELL_WORDLINE = 1.14  # wordline of the wmargin bench: margin_v = 1.14 V - flip voltage
MARKS = ((0.9, "VDD 0.9 V"), (1.14, "1.14 V"), (1.20, "1.20 V"))


class DatasheetError(Exception):
    pass


def named_folders(items):
    """NAME=FOLDER arguments as (name, Path) pairs."""
    pairs = []
    for item in items:
        name, _, folder = item.partition("=")
        if not name or not folder:
            raise DatasheetError(f"expected NAME=FOLDER, not {item!r}")
        if not Path(folder).is_dir():
            raise DatasheetError(f"no folder {folder}")
        pairs.append((name, Path(folder)))
    return pairs


def log_figure(path, figure):
    """A figure that a run printed in a log, which must be there."""
    if not path.exists():
        raise DatasheetError(f"no {path}")
    value = read_log_figure(path, figure)
    if value is None:
        raise DatasheetError(f"{path} prints no {figure}")
    return value


def read_record_table(path):
    """Rows of the load table that lilvpp.records writes, as dictionaries of numbers."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no {path}")
    with open(path, newline="") as handle:
        lines = [line for line in csv.reader(handle) if line and not line[0].startswith("#")]
    if not lines or lines[0] != LOAD_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(LOAD_COLUMNS)}")
    rows = []
    for number_, line in enumerate(lines[1:], 2):
        if len(line) != len(LOAD_COLUMNS):
            raise DatasheetError(f"{path}:{number_}: {len(line)} fields, expected {len(LOAD_COLUMNS)}")
        try:
            rows.append({name: float(value) for name, value in zip(LOAD_COLUMNS, line)})
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: unreadable line {line}") from None
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def save(figure, out, source):
    lines = textwrap.wrap(source, 125)
    height = figure.get_size_inches()[1]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="dimgrey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, (0.04 + 0.11 * len(lines)) / height, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    # The PNG names its generator in its own text chunk
    figure.savefig(out, metadata={"Software": "python3 -m lilvpp.datasheet", "Description": source})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_wake(out, runs, enable, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for name, folder in runs:
        time, values = read_wrdata(str(folder / "wake.txt"), WAKE_COLUMNS)
        wake = log_figure(folder / "post.log", "wake_us")
        micro = [(moment - enable) * 1e6 for moment in time]
        keep = [n for n, moment in enumerate(micro) if moment >= -0.05]
        axis.plot([micro[n] for n in keep], [values["vpp"][n] for n in keep], linewidth=0.8,
                  label=f"{name}, wake {wake:.3f} us")
    axis.axhspan(*BAND, color="tab:green", alpha=0.08)
    for level in BAND:
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.6)
    axis.set_xlabel("time from EN rise (us)")
    axis.set_ylabel("VPP (V)")
    axis.set_title("Wake from VPP at VDD, 50 uA, band 1.14 to 1.26 V")
    axis.legend(loc="lower right", fontsize=8)
    save(figure, out, source)


def plot_trip(out, folder, source):
    stats = trip_stats(folder)
    values, _, _ = sample_figures(Path(folder) / "spec" / "trip", "vpp_trip_v")
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.hist([1000 * value for value in values], bins=24, color="tab:blue", alpha=0.75)
    for level, style, label in ((stats["mean"], "-", f"mean {stats['mean']:.5f} V"),
                                (stats["low"], "--", f"mean - 3 sigma {stats['low']:.4f} V"),
                                (stats["high"], "--", f"mean + 3 sigma {stats['high']:.4f} V")):
        axis.axvline(1000 * level, color="black", linestyle=style, linewidth=0.8, label=label)
    for level in TRIP_ROW:
        axis.axvline(1000 * level, color="tab:red", linewidth=1.0)
    axis.axvspan(1000 * TRIP_ROW[0], 1000 * TRIP_ROW[1], color="tab:red", alpha=0.05, label="row 1.155 to 1.205 V")
    axis.set_xlabel("trip referred to VPP (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Trip at slow, {stats['finished']} of {stats['runs']} samples, "
                   f"sigma {1000 * stats['sigma']:.2f} mV")
    axis.legend(loc="upper left", fontsize=7)
    save(figure, out, source)


def margin_curve(margins, wordlines):
    """Mean and mean minus 3 sigma of WL - flip voltage at each wordline, from the bench's margins at 1.14 V."""
    flips = [CELL_WORDLINE - margin for margin in margins]
    mean, sigma = statistics.fmean(flips), statistics.stdev(flips)
    return [level - mean for level in wordlines], [level - mean - 3 * sigma for level in wordlines], mean, sigma


def plot_wmargin(out, runs, source):
    wordlines = [0.80 + 0.005 * n for n in range(93)]
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for (name, folder), color in zip(runs, ("tab:blue", "tab:orange", "tab:green")):
        margins, failed, _ = sample_figures(folder, "margin_v")
        mean_line, low_line, flip, sigma = margin_curve(margins, wordlines)
        note = f", {len(failed)} failed" if failed else ""
        axis.plot(wordlines, mean_line, color=color, linewidth=1.0,
                  label=f"{name} mean ({len(margins)} samples{note}, flip {flip:.3f} V, sigma {1000 * sigma:.1f} mV)")
        axis.plot(wordlines, low_line, color=color, linewidth=1.0, linestyle="--", label=f"{name} mean - 3 sigma")
    axis.axhline(0, color="black", linewidth=0.6)
    for level, label in MARKS:
        axis.axvline(level, color="grey", linestyle=":", linewidth=0.8)
        axis.text(level, axis.get_ylim()[1], label, fontsize=7, ha="center", va="bottom")
    axis.set_xlabel("wordline (V)")
    axis.set_ylabel("write margin WL - flip (V)")
    axis.legend(loc="upper left", fontsize=6.5)
    save(figure, out, source)


def named_tables(items):
    """NAME=TABLE arguments as (name, rows) pairs."""
    pairs = []
    for item in items:
        name, _, path = item.partition("=")
        if not name or not path:
            raise DatasheetError(f"expected NAME=TABLE, not {item!r}")
        pairs.append((name, read_record_table(path)))
    return pairs


def plot_load(out, tables, source):
    figure, (level, ripple) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for (name, rows), color in zip(tables, ("tab:blue", "tab:orange", "tab:green")):
        loads = [row["load_ua"] for row in rows]
        level.plot(loads, [row["mean_v"] for row in rows], color=color, marker="o", markersize=3, label=f"{name} mean")
        level.fill_between(loads, [row["low_v"] for row in rows], [row["high_v"] for row in rows], color=color,
                           alpha=0.15, label=f"{name} lowest to highest")
        ripple.plot(loads, [row["ripple_mv"] for row in rows], color=color, marker="o", markersize=3, label=name)
    for limit in BAND:
        level.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
    level.set_ylabel("VPP (V)")
    level.set_title("VPP in regulation against load, band 1.14 to 1.26 V")
    level.set_ylim(1.10, 1.27)
    level.legend(loc="lower center", ncol=3, fontsize=6.5)
    ripple.set_ylabel("ripple (mV p-p)")
    ripple.set_xlabel("load from VPP (uA)")
    ripple.set_ylim(bottom=0)
    ripple.legend(loc="lower right", fontsize=7)
    save(figure, out, source)


def plot_efficiency(out, tables, marks, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for name, rows in tables:
        axis.plot([row["load_ua"] for row in rows], [row["eff_pct"] for row in rows], marker="o", markersize=3,
                  label=f"model, {name}")
    for load, value in marks:
        axis.plot([load * 1e6], [value], marker="s", color="tab:red", linestyle="none",
                  label=f"transistors, tt, {value:.2f} % at {load * 1e6:g} uA")
    axis.axhline(50, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("load from VPP (uA)")
    axis.set_ylabel("efficiency (%)")
    axis.set_title("VPP x load over VDD x supply current")
    axis.legend(loc="lower right", fontsize=7)
    save(figure, out, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    wake = commands.add_parser("wake", help="VPP against time from EN at several corners")
    wake.add_argument("out")
    wake.add_argument("--run", action="append", required=True, help="CORNER=FOLDER holding wake.txt and post.log")
    wake.add_argument("--enable", default="0.6u", help="EN rise in the wake bench")
    trip = commands.add_parser("trip", help="histogram of a trip mismatch run")
    trip.add_argument("out")
    trip.add_argument("folder", help="the --out folder of the run")
    wmargin = commands.add_parser("wmargin", help="write margin against wordline voltage")
    wmargin.add_argument("out")
    wmargin.add_argument("--run", action="append", required=True, help="CORNER=FOLDER holding the sample runs")
    load = commands.add_parser("load", help="VPP and ripple against load from load record tables")
    load.add_argument("out")
    load.add_argument("table", nargs="+", help="NAME=TABLE, a load.csv of lilvpp.records")
    efficiency = commands.add_parser("efficiency", help="efficiency against load from load record tables")
    efficiency.add_argument("out")
    efficiency.add_argument("table", nargs="+", help="NAME=TABLE, a load.csv of lilvpp.records")
    efficiency.add_argument("--mark", action="append", default=[], help="LOAD=PERCENT of a transistor run")
    for command in (wake, trip, wmargin, load, efficiency):
        command.add_argument("--source", required=True, help="caption naming the run and its netlist or model")
    args = parser.parse_args(argv)
    try:
        if args.command == "wake":
            plot_wake(args.out, named_folders(args.run), number(args.enable), args.source)
        elif args.command == "trip":
            plot_trip(args.out, args.folder, args.source)
        elif args.command == "wmargin":
            plot_wmargin(args.out, named_folders(args.run), args.source)
        elif args.command == "load":
            plot_load(args.out, named_tables(args.table), args.source)
        else:
            marks = []
            for item in args.mark:
                load, _, value = item.partition("=")
                marks.append((number(load), number(value)))
            plot_efficiency(args.out, named_tables(args.table), marks, args.source)
    except (DatasheetError, MeasureError, TripStatsError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
